package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl measure.tcl]
set cases [file join [file dirname [info script]] cases]

test triangle-4 {weights rise then fall} {
    measure::triangle_weights 4
} {1 2 2 1}

test triangle-odd {an odd window is refused} -body {
    measure::triangle_weights 5
} -returnCodes error -match glob -result {*even length*}

test mean-all-high {all ones give +1} {
    measure::weighted_mean {1 1 1 1 1 1}
} 1.0

test mean-all-low {all minus ones give -1} {
    measure::weighted_mean {-1 -1 -1 -1}
} -1.0

test mean-edge-weight {a lone +1 at the window edge weighs 1 of 6} {
    # uniform weights would give -0.5 and a swapped window -1/3
    format %.6f [measure::weighted_mean {1 -1 -1 -1}]
} -0.666667

test mean-inner-weight {a lone +1 inside the window weighs 2 of 6} {
    format %.6f [measure::weighted_mean {-1 1 -1 -1}]
} -0.333333

test mean-bad-bit {a 0/1 stream is refused} -body {
    measure::weighted_mean {1 0 1 0}
} -returnCodes error -match glob -result {*not +1 or -1*}

test sample-interpolates {halfway between two points} {
    measure::sample {0 1 2} {0 10 20} 1.5
} 15.0

test sample-outside {a time outside the record fails} -body {
    measure::sample {0 1 2} {0 10 20} 2.5
} -returnCodes error -match glob -result {*outside the record*}

test bit-high {a high level is +1} {
    measure::to_bit 1.75 1.8
} 1

test bit-low {a low level is -1} {
    measure::to_bit 0.02 1.8
} -1

test bit-unsettled {a mid-rail level fails} -body {
    measure::to_bit 0.9 1.8
} -returnCodes error -match glob -result {*not settled*}

test settle-ringing {the last excursion sets the time} {
    measure::settle_time {0 1 2 3 4} {1 0 0.5 0.05 0} {0 0 0 0 0} 0.1
} 3

test settle-target-moves {targets are taken sample by sample} {
    measure::settle_time {0 1 2} {0.9 0.9 0.9} {0.5 0.89 0.91} 0.02
} 1

test settle-never {a record that ends outside fails} -body {
    measure::settle_time {0 1 2} {0 0 1} {0 0 0} 0.1
} -returnCodes error -match glob -result {*still more than*}

test read-good {columns by name} {
    set columns [measure::read_columns [file join $cases wrdata_good.dat]]
    list [dict keys $columns] [lindex [dict get $columns v(dout)] 1]
} {{time v(dout) v(x1p)} 1.800000e+00}

test read-garbled {a field that is no number fails} -body {
    measure::read_columns [file join $cases wrdata_garbled.dat]
} -returnCodes error -match glob -result {*line 3*not a number*}

test read-short-row {a short row fails} -body {
    measure::read_columns [file join $cases wrdata_short_row.dat]
} -returnCodes error -match glob -result {*line 3 has 2 fields*}

test read-missing {a missing file fails} -body {
    measure::read_columns [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*cannot read*}

test bitstream-edges {each decision is read at the falling edge after its rising edge} {
    # rising edges at 0.5 and 1.5, falling at 1 and 2; dout high from 0.6 to 1.4 only
    set columns [dict create time {0 0.6 0.61 1.4 1.41 2.5} v(dout) {0 0 1.8 1.8 0 0}]
    measure::bitstream $columns 1.8 1.0 0 2
} {1 -1}

test bitstream-no-dout {a record without dout fails} -body {
    measure::bitstream [dict create time {0 1}] 1.8 1.0 0 1
} -returnCodes error -match glob -result {*no time or v(dout)*}

# clock-to-output delay

proc record {tclk delays} {
    # a clock with 1 ns edges and a dout that toggles each cycle after the given delay
    set times {}
    set clock {}
    set dout {}
    set level 0.0
    for {set n 0} {$n < [llength $delays]} {incr n} {
        set edge [expr {($n + 0.5) * $tclk}]
        set change [expr {$edge + [lindex $delays $n]}]
        foreach t [list [expr {$n * $tclk}] [expr {$edge - 0.5e-9}] [expr {$edge + 0.5e-9}] \
                [expr {$change - 0.5e-9}] [expr {$change + 0.5e-9}] [expr {($n + 1) * $tclk - 0.5e-9}]] \
                c [list 0 0 1.8 1.8 1.8 1.8] d [list $level $level $level $level [expr {1.8 - $level}] [expr {1.8 - $level}]] {
            lappend times $t
            lappend clock $c
            lappend dout $d
        }
        set level [expr {1.8 - $level}]
    }
    return [dict create time $times v(clk) $clock v(dout) $dout]
}

test delay-known {each delay is read from the clock's mid-level crossing} {
    set delays [measure::clock_to_output [record 200e-9 {5e-9 12e-9 7e-9}] 1.8 200e-9 0 3]
    lmap d $delays {format %.2f [expr {$d * 1e9}]}
} {5.00 12.00 7.00}

test delay-order {the longest delay is found first or last} {
    set early [measure::clock_to_output [record 200e-9 {20e-9 3e-9}] 1.8 200e-9 0 2]
    set late [measure::clock_to_output [record 200e-9 {3e-9 20e-9}] 1.8 200e-9 0 2]
    list [format %.1f [expr {1e9 * [tcl::mathfunc::max {*}$early]}]] \
        [format %.1f [expr {1e9 * [tcl::mathfunc::max {*}$late]}]]
} {20.0 20.0}

test delay-cycles {each change comes with the cycle whose clock edge caused it} {
    lmap change [measure::output_changes [record 200e-9 {5e-9 12e-9 7e-9}] 1.8 200e-9 1 2] {
        format "%d %.2f" [lindex $change 0] [expr {1e9 * [lindex $change 1]}]
    }
} {{1 12.00} {2 7.00}}

test delay-law {a known regeneration law comes back from delays at several |x2|} {
    # 9 ns plus 0.5 ns per e-fold below 1 V
    set pairs [lmap level {0.3 0.02 0.1 0.005 0.05} {
        list [expr {9e-9 + 0.5e-9 * log(1.0 / $level)}] $level
    }]
    lassign [measure::delay_law $pairs] t0 tau
    format "%.3f %.3f" [expr {1e9 * $t0}] [expr {1e9 * $tau}]
} {9.000 0.500}

test delay-law-garbled {a zero |x2| fails} -body {
    measure::delay_law {{9e-9 0.1} {9e-9 0.2} {9e-9 0.0} {9e-9 0.3}}
} -returnCodes error -match glob -result {*not a delay and a positive |x2|}

test delay-no-clock {a record with no clock edge fails} -body {
    set columns [record 200e-9 {5e-9 5e-9}]
    dict set columns v(clk) [lrepeat [llength [dict get $columns time]] 0]
    measure::clock_to_output $columns 1.8 200e-9 0 2
} -returnCodes error -match glob -result {*no rising clock edge*}

test delay-no-column {a record without dout fails} -body {
    measure::clock_to_output [dict create time {0 1} v(clk) {0 1}] 1.8 200e-9 0 1
} -returnCodes error -match glob -result {*no v(dout) column*}

test delay-still {a dout that never changes fails} -body {
    set columns [record 200e-9 {5e-9 5e-9}]
    dict set columns v(dout) [lrepeat [llength [dict get $columns time]] 0]
    measure::clock_to_output $columns 1.8 200e-9 0 2
} -returnCodes error -match glob -result {*did not change*}

test extremes-window {lowest and highest sample inside a window} {
    measure::extremes {0 1 2 3 4 5} {0.9 0.8 1.2 0.7 1.0 0.1} 1 4
} {0.7 1.2}

test extremes-empty {a window without samples fails} -body {
    measure::extremes {0 1 2} {0.9 0.8 1.2} 5 6
} -returnCodes error -match glob -result {*no sample*}

test dip-after-edge {the fall after each edge, from the level before it} {
    # edges at 2 and 6: 0.9 before the first falls to 0.82, 0.9 before the second to 0.85
    format %.3f [measure::largest_dip {0 1 2 3 4 5 6 7 8 9} \
        {0.9 0.9 0.9 0.82 0.88 0.9 0.9 0.85 0.9 0.9} {2 6} 1 3]
} 0.080


test range-limit {the level where the gain crosses 60 dB, interpolated} {
    format %.3f [measure::range_limit {0.0 0.3 0.4 0.5} {69.0 65.0 62.0 58.0} 60.0]
} 0.450

test range-limit-never {a gain that never falls fails} -body {
    measure::range_limit {0.0 0.3} {69.0 65.0} 60.0
} -returnCodes error -match glob -result {*stays above*}

test range-limit-start {a gain already below the limit at vcm fails} -body {
    measure::range_limit {0.0 0.3} {55.0 50.0} 60.0
} -returnCodes error -match glob -result {*already below*}

# p sweeps of both OTAs, each from vcm down and up, as the swing deck prints them
set swing_record {
swing_point ota1 1 0 70.0
swing_point ota1 1 -0.4 64.0
swing_point ota1 1 -0.5 56.0
swing_point ota1 1 0 70.0
swing_point ota1 1 0.4 62.0
swing_point ota1 1 0.44 58.0
swing_point ota2 1 0 70.0
swing_point ota2 1 -0.5 61.0
swing_point ota2 1 -0.6 59.0
swing_point ota2 1 0 70.0
swing_point ota2 1 0.36 65.0
swing_point ota2 1 0.4 55.0
}

test swing-limits-p {each p sweep's 60 dB crossing, the vcm point shared by both directions} {
    set limits [measure::swing_limits $swing_record p 60.0]
    lmap key {{ota1 p below} {ota1 p above} {ota2 p below} {ota2 p above}} {
        format %.3f [dict get $limits $key]
    }
} {0.450 0.420 0.550 0.380}

test swing-limits-missing-side {a record without the n sweeps fails when both sides are asked for} -body {
    measure::swing_limits $swing_record {p n} 60.0
} -returnCodes error -match glob -result {*holds 4 of the 8 sweeps*}

test swing-limits-garbled {a gain that is no number fails} -body {
    measure::swing_limits [string map {{0.44 58.0} {0.44 5B.0}} $swing_record] p 60.0
} -returnCodes error -match glob -result {*is not two numbers*}

test swing-limits-nan {a gain that ngspice printed as nan fails} -body {
    measure::swing_limits [string map {{0.44 58.0} {0.44 nan}} $swing_record] p 60.0
} -returnCodes error -match glob -result {*is not two numbers*}

cleanupTests
