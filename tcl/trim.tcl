# Offset and trim steps from a trim bench record
source [file join [file dirname [info script]] measure.tcl]

namespace eval ::trim {
    # x1 is read in phase 1, this long before the clock falls
    variable x1_lead 10e-9
    # the decision and the code are read in phase 2, and the reference just before it ends
    variable pin_delay 50e-9
    variable reference_lead 5e-9
    # bench pin edges after the rising clock edge: decisions as from the comparator,
    # codes in the middle of phase 1
    variable decision_delay 5e-9
    variable code_delay 40e-9
    variable edge 1e-9
    # largest x1 (differential) over which the integrator counts as linear
    variable x1_limit 0.6
    # the operating point must leave x1's common mode near vcm
    variable common_limit 0.05
    variable columns_needed {time v(x1p) v(x1n) v(refp) v(refn) v(vcm) v(xint1.bsp) v(xint1.bsn)
        v(p1) v(q) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)}
}

# Decision of cycle n: +1 on even cycles, so that any even run of cycles cancels the DAC
proc ::trim::decision {n} {
    expr {$n % 2 == 0 ? 1 : -1}
}

# Codes of cycles 0 .. N-1 from a schedule of code and cycle count pairs
proc ::trim::codes {schedule} {
    set codes {}
    foreach {code count} $schedule {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "trim: code '$code' is not 0 .. 31"
        }
        if {![string is integer -strict $count] || $count < 2 || $count % 2} {
            error "trim: code $code runs $count cycles, which is not an even count of at least 2"
        }
        lappend codes {*}[lrepeat $count $code]
    }
    return $codes
}

# PWL points for a logic pin that takes levels(n) from time (n + 1/2) tclk + delay; the
# level before cycle 0 is first
proc ::trim::pwl {first levels tclk delay vdd} {
    variable edge
    set points [list 0 [expr {$first * $vdd}]]
    set previous $first
    set n 0
    foreach level $levels {
        if {$level != $previous} {
            set t [expr {($n + 0.5) * $tclk + $delay}]
            lappend points [format %.4e $t] [expr {$previous * $vdd}] \
                [format %.4e [expr {$t + $edge}]] [expr {$level * $vdd}]
            set previous $level
        }
        incr n
    }
    return "PWL([join $points])"
}

# Deck lines for q, qb and trim4 .. trim0 through 1 kOhm. With settable, each trim pin's
# source stands on a DC source Vset4 .. Vset0 of 0 V, for alter. On the ground side it
# leaves the operating point exactly as without it; in series on the pin side, one
# mismatch sample's operating point failed.
proc ::trim::pin_sources {schedule tclk vdd {settable 0}} {
    variable decision_delay
    variable code_delay
    set codes [codes $schedule]
    set high {}
    for {set n 0} {$n < [llength $codes]} {incr n} {
        lappend high [expr {[decision $n] > 0}]
    }
    set low [lmap level $high {expr {!$level}}]

    # cycle -1 runs phase 2 from t = 0 with the opposite decision and the first code
    set lines {}
    lappend lines "Vq q_src 0 [pwl 0 $high $tclk $decision_delay $vdd]" "Rq q_src q 1k"
    lappend lines "Vqb qb_src 0 [pwl 1 $low $tclk $decision_delay $vdd]" "Rqb qb_src qb 1k"
    foreach bit {4 3 2 1 0} {
        set levels [lmap code $codes {expr {($code >> $bit) & 1}}]
        set ground [expr {$settable ? "t${bit}_set" : 0}]
        lappend lines "Vt$bit t${bit}_src $ground [pwl [lindex $levels 0] $levels $tclk $code_delay $vdd]"
        if {$settable} {
            lappend lines "Vset$bit t${bit}_set 0 0"
        }
        lappend lines "Rt$bit t${bit}_src trim$bit 1k"
    }
    return [join $lines \n]
}

# One dict a cycle: x1 (differential) before and after its phase 2, its code, decision
# and reference. Cycle n has phase 1 from (n + 1/2) tclk and phase 2 from (n + 1) tclk.
proc ::trim::readings {columns vdd tclk} {
    variable columns_needed
    variable x1_lead
    variable pin_delay
    variable reference_lead
    foreach name $columns_needed {
        if {![dict exists $columns $name]} {
            error "trim: the record has no $name column"
        }
    }
    set times [dict get $columns time]
    set end [lindex $times end]
    foreach name {x1p x1n refp refn q trim4 trim3 trim2 trim1 trim0} {
        set wave($name) [dict get $columns v($name)]
    }

    set cycles {}
    for {set n 0} {($n + 2) * $tclk - $x1_lead <= $end} {incr n} {
        set x1 {}
        foreach t [list [expr {($n + 1) * $tclk - $x1_lead}] [expr {($n + 2) * $tclk - $x1_lead}]] {
            lappend x1 [expr {[measure::sample $times $wave(x1p) $t] - [measure::sample $times $wave(x1n) $t]}]
        }
        set t [expr {($n + 1) * $tclk + $pin_delay}]
        set code 0
        foreach bit {4 3 2 1 0} {
            set level [measure::to_bit [measure::sample $times $wave(trim$bit) $t] $vdd]
            set code [expr {2 * $code + ($level > 0)}]
        }
        set decision [measure::to_bit [measure::sample $times $wave(q) $t] $vdd]
        set t [expr {($n + 1.5) * $tclk - $reference_lead}]
        set reference [expr {[measure::sample $times $wave(refp) $t] - [measure::sample $times $wave(refn) $t]}]
        lappend cycles [dict create start [lindex $x1 0] end [lindex $x1 1] code $code \
            decision $decision reference $reference]
    }
    if {[llength $cycles] == 0} {
        error "trim: the record ends before the first cycle"
    }
    return $cycles
}

# Gain from the input to x1, measured on the DAC: each cycle moves x1 by
# a1 (offset - decision reference), and the offsets cancel when every code's cycles
# hold as many +1 as -1 decisions
proc ::trim::gain {cycles} {
    set moved 0.0
    set total 0.0
    foreach cycle $cycles {
        dict with cycle {
            set moved [expr {$moved - $decision * ($end - $start)}]
            set total [expr {$total + $reference}]
        }
    }
    if {$total <= 0} {
        error "trim: no reference to measure the gain with"
    }
    return [expr {$moved / $total}]
}

# Input-referred offset of each code, in volts: the mean drift of x1 a cycle over a1
proc ::trim::offsets {cycles a1} {
    set drift [dict create]
    set balance [dict create]
    foreach cycle $cycles {
        dict with cycle {
            dict lappend drift $code [expr {$end - $start}]
            dict incr balance $code $decision
        }
    }
    set offsets [dict create]
    dict for {code moves} $drift {
        if {[llength $moves] < 2 || [dict get $balance $code] != 0} {
            error "trim: code $code has [llength $moves] cycles with unequal +1 and -1 decisions"
        }
        set sum 0.0
        foreach move $moves {
            set sum [expr {$sum + $move}]
        }
        dict set offsets $code [expr {$sum / [llength $moves] / $a1}]
    }
    return $offsets
}

# Step of each bit 0 .. 4: the offset with the bit set less the offset with it clear,
# both next to code 16
proc ::trim::steps {offsets} {
    set steps {}
    foreach bit {0 1 2 3 4} {
        set other [expr {16 ^ (1 << $bit)}]
        foreach code [list 16 $other] {
            if {![dict exists $offsets $code]} {
                error "trim: the record has no cycles at code $code for bit $bit"
            }
        }
        set step [expr {[dict get $offsets 16] - [dict get $offsets $other]}]
        lappend steps [expr {$bit == 4 ? $step : -$step}]
    }
    return $steps
}

# Worst relative error of a step against its binary weight times the step of bit 0, in %
proc ::trim::weight_error {steps} {
    if {[llength $steps] != 5} {
        error "trim: five steps expected, got [llength $steps]"
    }
    set unit [lindex $steps 0]
    if {$unit == 0} {
        error "trim: bit 0 has no step"
    }
    set worst 0.0
    foreach bit {1 2 3 4} {
        set weight [expr {(1 << $bit) * $unit}]
        set worst [expr {max($worst, abs(([lindex $steps $bit] - $weight) / $weight))}]
    }
    return [expr {100.0 * $worst}]
}

# Times at which values fall through level
proc ::trim::falling_edges {times values level} {
    set edges {}
    set previous_t {}
    foreach t $times value $values {
        if {$previous_t ne {} && $previous_value >= $level && $value < $level} {
            lappend edges [expr {$previous_t + ($previous_value - $level) * ($t - $previous_t)
                / ($previous_value - $value)}]
        }
        set previous_t $t
        set previous_value $value
    }
    return $edges
}

# Worst distance of either Cs1 bottom plate from vcm just before the top plates open,
# from time start on. Cs1's charge is frozen there, and the top-plate kick starts as p1
# falls, so the plates are read 1 ns before p1 falls through vdd/2.
proc ::trim::cal_deviation {columns vdd start} {
    set times [dict get $columns time]
    set vcm [dict get $columns v(vcm)]
    set edges [lmap t [falling_edges $times [dict get $columns v(p1)] [expr {$vdd / 2.0}]] {
        if {$t < $start} continue
        expr {$t - 1e-9}
    }]
    if {[llength $edges] == 0} {
        error "trim: p1 never falls after [format %.3g $start] s"
    }
    set worst 0.0
    foreach t $edges {
        set reference [measure::sample $times $vcm $t]
        foreach plate {bsp bsn} {
            set deviation [expr {[measure::sample $times [dict get $columns v(xint1.$plate)] $t] - $reference}]
            set worst [expr {max($worst, abs($deviation))}]
        }
    }
    return $worst
}

# Figures of a record whose first settle cycles are left out: a1, the offset of each
# code, the five steps (volts), the worst x1 and the worst cal deviation (volts)
proc ::trim::analyse {columns vdd tclk settle} {
    variable x1_limit
    variable common_limit
    set cycles [lrange [readings $columns $vdd $tclk] $settle end]
    if {[llength $cycles] == 0} {
        error "trim: the record holds no cycle after the $settle settling cycles"
    }
    set peak 0.0
    foreach cycle $cycles {
        set peak [expr {max($peak, abs([dict get $cycle start]), abs([dict get $cycle end]))}]
    }
    if {$peak > $x1_limit} {
        error "trim: x1 reached [format %.3f $peak] V, beyond the $x1_limit V linear range"
    }
    set t [expr {($settle + 1) * $tclk - $trim::x1_lead}]
    set times [dict get $columns time]
    set common [expr {([measure::sample $times [dict get $columns v(x1p)] $t]
        + [measure::sample $times [dict get $columns v(x1n)] $t]) / 2.0
        - [measure::sample $times [dict get $columns v(vcm)] $t]}]
    if {abs($common) > $common_limit} {
        error "trim: x1's common mode is [format %.1f [expr {1e3 * $common}]] mV from vcm after the settling cycles"
    }
    set a1 [gain $cycles]
    set offsets [offsets $cycles $a1]
    return [dict create a1 $a1 offsets $offsets steps [steps $offsets] x1_peak $peak \
        cal_deviation [cal_deviation $columns $vdd [expr {($settle + 0.5) * $tclk}]]]
}

# Model residual of a code: r(k) = V16 + sum over b of (bit_b(k) - bit_b(16)) s_b
proc ::trim::model_residual {v16 steps code} {
    if {[llength $steps] != 5} {
        error "trim: five steps expected, got [llength $steps]"
    }
    set residual $v16
    foreach bit {0 1 2 3 4} step $steps {
        set residual [expr {$residual + ((($code >> $bit) & 1) - ((16 >> $bit) & 1)) * $step}]
    }
    return $residual
}

# Figures of the search run's output: the chosen code, the model's residual at it (volts)
# and the offset and steps that the model took (volts)
proc ::trim::read_search {text} {
    if {[regexp -nocase -line {^.*(error|fatal).*$} $text line]} {
        error "trim: the search run failed: $line"
    }
    if {![regexp -line {^search complete$} $text]} {
        error "trim: the search run has no completion line"
    }
    set figures [dict create]
    foreach name {code model_residual_mv v16_mv step0_mv step1_mv step2_mv step3_mv step4_mv} {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $found] != 2} {
            error "trim: the search run printed [expr {[llength $found] / 2}] lines of $name, not one"
        }
        set value [lindex $found 1]
        if {$name eq "code"} {
            if {![string is integer -strict $value] || $value < 0 || $value > 31} {
                error "trim: the search chose code '$value', which is not 0 .. 31"
            }
            dict set figures code $value
        } else {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e3} {
                error "trim: $name '$value' from the search run is not a finite number in mV"
            }
            dict set figures [string range $name 0 end-3] [expr {1e-3 * $value}]
        }
    }
    dict set figures steps [lmap bit {0 1 2 3 4} {dict get $figures step$bit}]
    return $figures
}

proc ::trim::read_search_file {path} {
    if {![file readable $path]} {
        error "trim: cannot read the search run's output $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [read_search $text]
}

# offset_after_mv: the magnitude, so that the worst sample is the largest one either way
proc ::trim::offset_after_mv {residual} {
    expr {1e3 * abs($residual)}
}

# Offset in volts over count cycles from cycle first, all at one code, with a1 from the
# schedule's cycles
proc ::trim::held_offset {columns vdd tclk first count a1 code} {
    set cycles [lrange [readings $columns $vdd $tclk] $first [expr {$first + $count - 1}]]
    if {[llength $cycles] != $count} {
        error "trim: the record holds [llength $cycles] of the $count cycles from cycle $first"
    }
    foreach cycle $cycles {
        if {[dict get $cycle code] != $code} {
            error "trim: the record shows code [dict get $cycle code] where code $code was applied"
        }
    }
    return [dict get [offsets $cycles $a1] $code]
}

# Columns up to time stop
proc ::trim::truncate {columns stop} {
    set last -1
    foreach t [dict get $columns time] {
        if {$t > $stop} break
        incr last
    }
    if {$last < 0} {
        error "trim: the record starts after [format %.4g $stop] s"
    }
    dict map {name values} $columns {
        lrange $values 0 $last
    }
}

# ngspice ASCII raw file of one point: the search's code and the level (volts) that each
# trim pin's series source must add to the schedule's last level to reach it
proc ::trim::search_raw {code last vdd} {
    set names [list code]
    set values [list $code]
    foreach bit {0 1 2 3 4} {
        lappend names set$bit
        lappend values [expr {((($code >> $bit) & 1) - (($last >> $bit) & 1)) * $vdd}]
    }
    set lines [list "Title: trim search" "Date: none" "Plotname: Search" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: 1" "Variables:"]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\tvoltage"
        incr index
    }
    lappend lines "Values:" " 0\t[lindex $values 0]"
    foreach value [lrange $values 1 end] {
        lappend lines "\t$value"
    }
    return [join $lines \n]
}
