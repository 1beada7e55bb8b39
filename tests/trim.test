package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl trim.tcl]
set cases [file join [file dirname [info script]] cases]

set tclk 195.3125e-9
set vdd 1.8
set schedule {16 4 17 2 18 2 20 2 24 2 0 2}

# Ideal trim record on a grid of step seconds. The offset at code k is offset plus the
# steps of the bits that k sets and 16 does not, less those that 16 sets and k does not.
# x1 moves by a1 (offset - decision reference) in the first 20 ns of each phase 2, and
# each Cs1 bottom plate sits at vcm plus its deviation until 12 ns after phase 2 begins.
proc ideal_record {args} {
    set options [dict merge {offset 3.2e-3 steps {1e-3 2e-3 4e-3 8e-3 16e-3} a1 0.2
        refp 1.3498 refn 0.4502 deviations {20e-6 -50e-6} x1 0.09 common 0.9
        schedule {16 4 17 2 18 2 20 2 24 2 0 2} step 5e-9 swapped {}} $args]
    dict with options {}
    global tclk vdd
    set codes [trim::codes $schedule]
    set count [llength $codes]

    # x1 before each phase 2
    set levels [list $x1]
    for {set n 0} {$n < $count} {incr n} {
        set code [lindex $codes $n]
        set value $offset
        foreach bit {0 1 2 3 4} size $steps {
            set value [expr {$value + ((($code >> $bit) & 1) - ((16 >> $bit) & 1)) * $size}]
        }
        set x1 [expr {$x1 + $a1 * ($value - [trim::decision $n] * ($refp - $refn))}]
        lappend levels $x1
    }

    set names {time v(x1p) v(x1n) v(refp) v(refn) v(vcm) v(xint1.bsp) v(xint1.bsn) v(p1)
        v(q) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)}
    set columns [dict create]
    set stop [expr {($count + 1) * $tclk}]
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]

        # cycle whose phase 1 holds t, and where t sits in it
        set n [expr {int(floor($t / $tclk - 0.5))}]
        set into [expr {$t - ($n + 0.5) * $tclk}]
        set phase2 [expr {$into >= $tclk / 2}]
        set held [expr {$n < 0 ? 0 : min($n, $count)}]
        set x1 [lindex $levels $held]
        if {$phase2 && $n >= 0 && $n < $count} {
            set share [expr {min(1.0, ($into - $tclk / 2) / 20e-9)}]
            set x1 [expr {$x1 + $share * ([lindex $levels [expr {$n + 1}]] - $x1)}]
        }
        set p1 [expr {$n >= 0 && $into >= 1e-9 && $into < $tclk / 2 + 1.5e-9 ? $vdd : 0.0}]

        # pins: the decision from 5 ns and the code from 40 ns into phase 1
        set latest [expr {$into >= 5e-9 ? $n : $n - 1}]
        set decision [expr {$latest < 0 ? -[trim::decision 0] : [trim::decision [expr {min($latest, $count - 1)}]]}]
        set latest [expr {$into >= 40e-9 ? $n : $n - 1}]
        set code [lindex $codes [expr {max(0, min($latest, $count - 1))}]]
        foreach {first second} $swapped {
            set bit_first [expr {($code >> $first) & 1}]
            set bit_second [expr {($code >> $second) & 1}]
            set code [expr {$code & ~((1 << $first) | (1 << $second)) | ($bit_first << $second) | ($bit_second << $first)}]
        }

        if {$p1 > 0 || ($n >= 0 && $into < $tclk / 2 + 12e-9)} {
            set bsp [expr {0.9 + [lindex $deviations 0]}]
            set bsn [expr {0.9 + [lindex $deviations 1]}]
        } elseif {$decision > 0} {
            set bsp $refp
            set bsn $refn
        } else {
            set bsp $refn
            set bsn $refp
        }
        set row [list $t [expr {$common + $x1 / 2}] [expr {$common - $x1 / 2}] $refp $refn 0.9 \
            $bsp $bsn $p1 [expr {$decision > 0 ? $vdd : 0.0}]]
        foreach bit {4 3 2 1 0} {
            lappend row [expr {(($code >> $bit) & 1) * $vdd}]
        }
        foreach name $names value $row {
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc millivolts {value} {
    format %.4f [expr {1e3 * $value}]
}

proc figures {columns} {
    trim::analyse $columns $::vdd $::tclk 2
}

# Schedule and pins
test codes-expand {each code repeats for its cycles} {
    trim::codes {16 2 0 4}
} {16 16 0 0 0 0}

test codes-odd {an odd count would leave the DAC uncancelled} -body {
    trim::codes {16 3}
} -returnCodes error -match glob -result {*not an even count*}

test codes-range {a code beyond five bits is refused} -body {
    trim::codes {32 2}
} -returnCodes error -match glob -result {*not 0 .. 31*}

test decision-alternates {cycle 0 decides +1, then -1} {
    lmap n {0 1 2 3} {trim::decision $n}
} {1 -1 1 -1}

test pwl-edges {a pin moves 1 ns after (n + 1/2) tclk + delay, only where it changes} {
    trim::pwl 0 {1 1 0} 1.0 0.25 2.0
} {PWL(0 0.0 7.5000e-01 0.0 7.5000e-01 2.0 2.7500e+00 2.0 2.7500e+00 0.0)}

test pin-sources-code {bit 0 rises for code 17 and falls for code 18} {
    set lines [split [trim::pin_sources {16 2 17 2 18 2} $tclk $vdd] \n]
    set bit0 [lsearch -inline $lines {Vt0 *}]
    regexp -all -inline {[0-9.e+-]+} [string range $bit0 [string first PWL $bit0] end]
} [list 0 0.0 [format %.4e [expr {2.5 * $tclk + 40e-9}]] 0.0 [format %.4e [expr {2.5 * $tclk + 41e-9}]] 1.8 \
    [format %.4e [expr {4.5 * $tclk + 40e-9}]] 1.8 [format %.4e [expr {4.5 * $tclk + 41e-9}]] 0.0]

# Known answers
test known-offset {a +3.2 mV offset at code 16, 1 mV steps} {
    set result [figures [ideal_record]]
    list [millivolts [dict get $result offsets 16]] [format %.4f [dict get $result a1]]
} {3.2000 0.2000}

test known-negative {a negative offset keeps its sign} {
    millivolts [dict get [figures [ideal_record offset -4.7e-3]] offsets 16]
} -4.7000

test known-steps {each bit's full step, bit 4 from codes 16 and 0} {
    lmap step [dict get [figures [ideal_record steps {1.1e-3 2.3e-3 4.2e-3 7.7e-3 16.9e-3}]] steps] {
        millivolts $step
    }
} {1.1000 2.3000 4.2000 7.7000 16.9000}

test known-codes {offset of each code, with the half step that code 16 holds} {
    set offsets [dict get [figures [ideal_record offset 0.5e-3]] offsets]
    lmap code {16 17 18 20 24 0} {millivolts [dict get $offsets $code]}
} {0.5000 1.5000 2.5000 4.5000 8.5000 -15.5000}

test known-gain {a1 comes from the DAC step, not from a constant} {
    format %.4f [dict get [figures [ideal_record a1 0.25]] a1]
} 0.2500

test swapped-controls {bits 1 and 2 swapped in the drive show in their steps} {
    set steps [dict get [figures [ideal_record swapped {1 2}]] steps]
    list [lmap step $steps {millivolts $step}] [format %.1f [trim::weight_error $steps]]
} {{1.0000 4.0000 2.0000 8.0000 16.0000} 100.0}

test x1-peak {the worst x1 of the record, 0.09 V and the drift through cycle 11} {
    format %.4f [dict get [figures [ideal_record]] x1_peak]
} 0.1037

# Worst picks
test weight-worst-low {bit 1's error outweighs bit 4's} {
    format %.2f [trim::weight_error {1.0 2.2 4.0 8.0 16.8}]
} 10.00

test weight-worst-high {bit 4's error outweighs bit 1's} {
    format %.2f [trim::weight_error {1.0 2.1 4.0 8.0 17.6}]
} 10.00

test weight-short {a bit with seven units in place of eight} {
    format %.2f [trim::weight_error {1.0 2.0 4.0 7.0 16.0}]
} 12.50

test weight-dead {a dead bit 0 fails} -body {
    trim::weight_error {0.0 2.0 4.0 8.0 16.0}
} -returnCodes error -match glob -result {*bit 0 has no step*}

test cal-worst-p {the P plate is the worse} {
    millivolts [dict get [figures [ideal_record deviations {0.3e-3 -0.1e-3}]] cal_deviation]
} 0.3000

test cal-worst-n {the N plate is the worse} {
    millivolts [dict get [figures [ideal_record deviations {0.1e-3 -0.3e-3}]] cal_deviation]
} 0.3000

test cal-falling {edges by linear interpolation} {
    trim::falling_edges {0 1 2 3 4} {0 2 2 0 2} 1.0
} 2.5

# Records that must fail
test unbalanced {a code with unequal decisions fails} -body {
    set columns [ideal_record]
    trim::offsets [lrange [trim::readings $columns $vdd $tclk] 1 3] 0.2
} -returnCodes error -match glob -result {*code 16 has 3 cycles*}

test missing-code {a record without code 0 gives no step for bit 4} -body {
    figures [ideal_record schedule {16 4 17 2 18 2 20 2 24 2}]
} -returnCodes error -match glob -result {*no cycles at code 0 for bit 4*}

test missing-column {a record without p1 fails} -body {
    figures [dict remove [ideal_record] v(p1)]
} -returnCodes error -match glob -result {*no v(p1) column*}

test short-record {a record that ends inside the settling cycles fails} -body {
    figures [ideal_record schedule {16 2}]
} -returnCodes error -match glob -result {*no cycle after the 2 settling cycles*}

test x1-range {x1 beyond the linear range fails} -body {
    figures [ideal_record x1 0.65]
} -returnCodes error -match glob -result {*beyond the 0.6 V linear range*}

test common-mode {x1's common mode far from vcm fails} -body {
    figures [ideal_record common 0.8]
} -returnCodes error -match glob -result {*common mode is -100.0 mV from vcm*}

test cal-never {a record in which p1 never falls fails} -body {
    set columns [ideal_record]
    dict set columns v(p1) [lrepeat [llength [dict get $columns time]] 0.0]
    figures $columns
} -returnCodes error -match glob -result {*p1 never falls*}

# Files
test file-record {a written record gives its known offset and steps} {
    set result [figures [measure::read_columns [file join $cases trim_record.dat]]]
    list [millivolts [dict get $result offsets 16]] [lmap step [dict get $result steps] {millivolts $step}]
} {-2.6000 {0.9500 1.9000 3.8000 7.6000 15.2000}}

test file-garbled {a garbled record fails} -body {
    measure::read_columns [file join $cases trim_garbled.dat]
} -returnCodes error -match glob -result {*line 4*not a number*}

test file-missing {a missing record fails} -body {
    measure::read_columns [file join $cases no_such_trim.dat]
} -returnCodes error -match glob -result {*cannot read*}

# Search step
test model-t8 {design review T8: V16 = +0.67 mV, 1.14 mV steps, code 15 is -0.47 mV} {
    millivolts [trim::model_residual 0.67e-3 {1.14e-3 2.28e-3 4.56e-3 9.12e-3 18.24e-3} 15]
} -0.4700

test model-code16 {code 16 is V16 itself} {
    millivolts [trim::model_residual 2.1e-3 {1e-3 2e-3 4e-3 8e-3 16e-3} 16]
} 2.1000

test model-code0 {code 0 takes bit 4's step away} {
    millivolts [trim::model_residual 0.5e-3 {1e-3 2e-3 4e-3 8e-3 16e-3} 0]
} -15.5000

test after-negative {a large negative residual gives a large positive offset_after_mv} {
    set columns [ideal_record schedule {16 2 0 4}]
    set residual [trim::held_offset $columns $vdd $tclk 2 4 0.2 0]
    list [millivolts $residual] [format %.4f [trim::offset_after_mv $residual]]
} {-12.8000 12.8000}

test after-positive {a positive residual keeps its size} {
    format %.4f [trim::offset_after_mv 0.9e-3]
} 0.9000

test after-order {of two samples the negative one is the worse, in either order} {
    list [lsort -real -decreasing [lmap value {-1.6e-3 1.2e-3} {trim::offset_after_mv $value}]] \
        [lsort -real -decreasing [lmap value {1.2e-3 -1.6e-3} {trim::offset_after_mv $value}]]
} {{1.6 1.2} {1.6 1.2}}

test after-wrong-code {a record that holds another code than the chosen one fails} -body {
    trim::held_offset [ideal_record schedule {16 2 0 4}] $vdd $tclk 2 4 0.2 13
} -returnCodes error -match glob -result {*shows code 0 where code 13 was applied*}

test after-short {a record that ends before the held cycles fails} -body {
    trim::held_offset [ideal_record schedule {16 2 0 2}] $vdd $tclk 2 4 0.2 0
} -returnCodes error -match glob -result {*holds 2 of the 4 cycles*}

test search-file {the search run's output gives its code and the model's residual} {
    set search [trim::read_search_file [file join $cases search_good.log]]
    list [dict get $search code] [millivolts [dict get $search model_residual]] \
        [lmap step [dict get $search steps] {millivolts $step}]
} {13 -1.0159 {1.0017 2.0523 3.9490 7.7930 15.9485}}

test search-missing {a missing search output fails} -body {
    trim::read_search_file [file join $cases no_such_search.log]
} -returnCodes error -match glob -result {*cannot read*}

test search-garbled {a garbled code fails} -body {
    trim::read_search_file [file join $cases search_garbled.log]
} -returnCodes error -match glob -result {*code '1e'*}

test search-stopped {a run that stopped before its code fails} -body {
    trim::read_search_file [file join $cases search_stopped.log]
} -returnCodes error -match glob -result {*no completion line*}

test search-error {a run that printed an error fails} -body {
    trim::read_search "error: done not asserted after 5410 cycles\nsearch complete\n"
} -returnCodes error -match glob -result {*search run failed*}

test search-nan {a residual that is not a number fails} -body {
    set text [string map {-1.015894 NaN} [read [open [file join $cases search_good.log]]]]
    trim::read_search $text
} -returnCodes error -match glob -result {*model_residual_mv 'NaN'*}

test search-twice {two codes in one output fail} -body {
    set text [read [open [file join $cases search_good.log]]]
    trim::read_search "code = 12\n$text"
} -returnCodes error -match glob -result {*2 lines of code*}

test search-raw {the levels that take the pins from code 0 to code 13} {
    lrange [split [trim::search_raw 13 0 1.8] \n] end-5 end
} [list " 0\t13" "\t1.8" "\t0.0" "\t1.8" "\t1.8" "\t0.0"]

test search-raw-down {a bit that the last code sets and the chosen one clears goes down} {
    lindex [split [trim::search_raw 0 16 1.8] \n] end
} "\t-1.8"

test truncate {rows after the stop are left out} {
    dict get [trim::truncate {time {0 1 2 3} v(a) {5 6 7 8}} 2.5] v(a)
} {5 6 7}

test truncate-empty {a record that starts after the stop fails} -body {
    trim::truncate {time {3 4} v(a) {5 6}} 2.5
} -returnCodes error -match glob -result {*starts after*}

cleanupTests
