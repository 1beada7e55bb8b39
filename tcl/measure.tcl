# Waveform measurements shared by the bench scripts
source [file join [file dirname [info script]] curve.tcl]

namespace eval ::measure {}

# Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames.
# Returns a dict from column name to a list of numbers.
proc ::measure::read_columns {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 2} {
        error "measure: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path line $number has [llength $fields] fields, expected $width"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $number: '$field' is not a number"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

# Value of a column at time t, linearly interpolated
proc ::measure::sample {times values t} {
    set count [llength $times]
    if {$count == 0 || $count != [llength $values]} {
        error "measure: sample needs equal, non-empty time and value lists"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t is outside the record [lindex $times 0] .. [lindex $times end]"
    }

    # bisection for the last time at or before t
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Triangular weights 1, 2 .. n/2, n/2 .. 1 for an even n
proc ::measure::triangle_weights {n} {
    if {$n < 2 || $n % 2} {
        error "measure: triangular window needs an even length, got $n"
    }
    set weights {}
    for {set i 1} {$i <= $n / 2} {incr i} {
        lappend weights $i
    }
    for {set i [expr {$n / 2}]} {$i >= 1} {incr i -1} {
        lappend weights $i
    }
    return $weights
}

# Triangular-weighted mean of a bitstream given as +1/-1
proc ::measure::weighted_mean {bits} {
    set weights [triangle_weights [llength $bits]]
    set sum 0.0
    set total 0.0
    foreach bit $bits weight $weights {
        if {$bit != 1 && $bit != -1} {
            error "measure: bit '$bit' is not +1 or -1"
        }
        set sum [expr {$sum + $weight * $bit}]
        set total [expr {$total + $weight}]
    }
    return [expr {$sum / $total}]
}

# Logic level to +1/-1 by the mid-supply threshold; a level within 10% of vdd of
# the threshold is an error, because dout should be settled when it is sampled
proc ::measure::to_bit {level vdd} {
    if {abs($level - $vdd / 2.0) < 0.4 * $vdd} {
        error "measure: logic level $level V is not settled at vdd $vdd V"
    }
    return [expr {$level > $vdd / 2.0 ? 1 : -1}]
}

# Time of the first sample after which every sample stays within tol of target.
# Fails when the last sample is still outside.
proc ::measure::settle_time {times values targets tol} {
    if {[llength $times] == 0 || [llength $times] != [llength $values]
            || [llength $times] != [llength $targets]} {
        error "measure: settle_time needs equal, non-empty lists"
    }
    set settled {}
    foreach t $times value $values target $targets {
        if {abs($value - $target) > $tol} {
            set settled {}
        } elseif {$settled eq {}} {
            set settled $t
        }
    }
    if {$settled eq {}} {
        error "measure: the last sample is still more than $tol from its target"
    }
    return $settled
}

# Decisions of clock cycles first .. first+count-1 from a dout record. The
# decision of the rising edge at (n + 1/2) tclk is read at the falling edge after it.
proc ::measure::bitstream {columns vdd tclk first count} {
    if {![dict exists $columns time] || ![dict exists $columns v(dout)]} {
        error "measure: the record has no time or v(dout) column"
    }
    set times [dict get $columns time]
    set levels [dict get $columns v(dout)]
    set bits {}
    for {set n $first} {$n < $first + $count} {incr n} {
        lappend bits [to_bit [sample $times $levels [expr {($n + 1) * $tclk}]] $vdd]
    }
    return $bits
}

# Time at which a record first crosses level between t_from and t_to, rising or
# falling as direction says (rise, fall or either), linearly interpolated.
# Returns an empty string when there is no crossing.
proc ::measure::crossing {times values level t_from t_to direction} {
    if {[llength $times] == 0 || [llength $times] != [llength $values]} {
        error "measure: crossing needs equal, non-empty time and value lists"
    }
    if {$direction ni {rise fall either}} {
        error "measure: crossing direction '$direction' is not rise, fall or either"
    }
    set previous_t {}
    foreach t $times value $values {
        if {$t < $t_from} {
            set previous_t $t
            set previous $value
            continue
        }
        if {$t > $t_to} break
        if {$previous_t ne {}} {
            set rising [expr {$previous < $level && $value >= $level}]
            set falling [expr {$previous > $level && $value <= $level}]
            if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
                return [expr {$previous_t + ($level - $previous) * ($t - $previous_t) / ($value - $previous)}]
            }
        }
        set previous_t $t
        set previous $value
    }
    return {}
}

# Delays from each rising clock edge to the dout change that it causes, for the
# cycles first .. first+count-1 whose decision differs from the one before. A cycle
# whose clock edge is missing is an error; at least one change must be found.
proc ::measure::clock_to_output {columns vdd tclk first count} {
    lmap change [output_changes $columns $vdd $tclk $first $count] {lindex $change 1}
}

# The same changes as cycle and delay pairs
proc ::measure::output_changes {columns vdd tclk first count} {
    foreach name {time v(clk) v(dout)} {
        if {![dict exists $columns $name]} {
            error "measure: the record has no $name column"
        }
    }
    set times [dict get $columns time]
    set clock [dict get $columns v(clk)]
    set levels [dict get $columns v(dout)]
    set changes {}
    for {set n $first} {$n < $first + $count} {incr n} {
        set nominal [expr {($n + 0.5) * $tclk}]
        set edge [crossing $times $clock [expr {$vdd / 2.0}] \
            [expr {$nominal - $tclk / 4.0}] [expr {$nominal + $tclk / 4.0}] rise]
        if {$edge eq {}} {
            error "measure: no rising clock edge near [format %.4g $nominal] s"
        }
        set change [crossing $times $levels [expr {$vdd / 2.0}] $edge [expr {$edge + $tclk / 2.0}] either]
        if {$change ne {}} {
            lappend changes [list $n [expr {$change - $edge}]]
        }
    }
    if {[llength $changes] == 0} {
        error "measure: dout did not change in cycles $first to [expr {$first + $count - 1}]"
    }
    return $changes
}

# Index of the first time at or after t
proc ::measure::first_index {times t} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Lowest and highest sample from t0 to t1
proc ::measure::extremes {times values t0 t1} {
    set first [first_index $times $t0]
    set last [expr {[first_index $times $t1] - 1}]
    if {$last < $first || $first >= [llength $values]} {
        error "measure: no sample from $t0 to $t1"
    }
    set window [lrange $values $first $last]
    return [list [tcl::mathfunc::min {*}$window] [tcl::mathfunc::max {*}$window]]
}

# Largest fall below the level read lead seconds before each edge, within span after it
proc ::measure::largest_dip {times values edges lead span} {
    set largest 0.0
    foreach edge $edges {
        set before [sample $times $values [expr {$edge - $lead}]]
        lassign [extremes $times $values $edge [expr {$edge + $span}]] low
        set largest [expr {max($largest, $before - $low)}]
    }
    return $largest
}

# Level at which the gain first falls below limit, walking out from the first point
# and interpolating linearly between the last point above and the first below
proc ::measure::range_limit {levels gains limit} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $gains]} {
        error "measure: range_limit needs two or more equal-length points"
    }
    if {[lindex $gains 0] < $limit} {
        error "measure: the gain at the first point, [lindex $gains 0], is already below $limit"
    }
    set previous_level [lindex $levels 0]
    set previous_gain [lindex $gains 0]
    foreach level [lrange $levels 1 end] gain [lrange $gains 1 end] {
        if {$gain < $limit} {
            set fraction [expr {($previous_gain - $limit) / ($previous_gain - $gain)}]
            return [expr {$previous_level + $fraction * ($level - $previous_level)}]
        }
        set previous_level $level
        set previous_gain $gain
    }
    error "measure: the gain stays above $limit over the whole sweep"
}

# Comparator regeneration law t = t0 + tau ln(1 V / |x2|) fitted to delay and |x2|
# pairs. Returns t0, tau and their standard errors (s).
proc ::measure::delay_law {pairs} {
    if {[llength $pairs] < 4} {
        error "measure: a delay law needs four or more delays, got [llength $pairs]"
    }
    set rows {}
    set targets {}
    foreach pair $pairs {
        lassign $pair delay level
        if {![string is double -strict $delay] || ![string is double -strict $level] || $level <= 0.0} {
            error "measure: '$pair' is not a delay and a positive |x2|"
        }
        lappend rows [list 1.0 [expr {-log($level)}]]
        lappend targets $delay
    }
    lassign [curve::least_squares $rows $targets] values errors
    return [list {*}$values {*}$errors]
}

# One-sided output ranges at limit dB of incremental gain from the swing deck's
# "swing_point OTA PSIDE LEVEL GAIN" lines, for the sides given (p, n or both). Returns
# a dict from "ota side direction" to the range (V from vcm).
proc ::measure::swing_limits {text sides limit} {
    set points {}
    foreach {line ota side level gain} [regexp -all -inline -line \
            {^swing_point (ota[12]) ([01]) (\S+) (\S+)$} $text] {
        if {![string is double -strict $level] || ![string is double -strict $gain]
                || $level != $level || $gain != $gain} {
            error "measure: the swing point '$line' is not two numbers"
        }
        set side [expr {$side ? "p" : "n"}]
        if {abs($level) < 1e-3} {
            # the first point of each sweep sits at vcm and starts both directions
            foreach direction {above below} {
                dict lappend points "$ota $side $direction" [list 0.0 $gain]
            }
            continue
        }
        set direction [expr {$level >= 0 ? "above" : "below"}]
        dict lappend points "$ota $side $direction" [list [expr {abs($level)}] $gain]
    }
    set expected [expr {4 * [llength $sides]}]
    if {[dict size $points] != $expected} {
        error "measure: the swing record holds [dict size $points] of the $expected sweeps"
    }
    set limits {}
    foreach ota {ota1 ota2} {
        foreach direction {below above} {
            foreach side $sides {
                if {![dict exists $points "$ota $side $direction"]} {
                    error "measure: the swing record has no sweep of $ota $side $direction"
                }
                # a sweep's point at vcm appears twice (from the up and down runs); keep one
                set sweep [lsort -real -index 0 -unique [dict get $points "$ota $side $direction"]]
                dict set limits "$ota $side $direction" [range_limit [lmap point $sweep {lindex $point 0}] \
                    [lmap point $sweep {lindex $point 1}] $limit]
            }
        }
    }
    return $limits
}
