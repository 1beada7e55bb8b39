package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl measure.tcl]
source [file join [file dirname [info script]] .. tcl coefficients.tcl]

set coefficients [coefficients::read_coefficients \
    [file join [file dirname [info script]] .. tcl coefficients.txt]]
dict with coefficients {}
set vref 0.9
set u 0.3

# The ideal loop in the model's form, from the states x1 and x2, for count decisions.
# Returns the decisions and the states before each of them and after the last.
proc ideal_loop {x1 x2 count} {
    global a1_realised c1_realised a2_realised vref u
    set bits {}
    set states1 [list $x1]
    set states2 [list $x2]
    for {set n 0} {$n < $count} {incr n} {
        set v [expr {$x2 > 0.0 ? 1 : -1}]
        lappend bits $v
        set x2 [expr {$x2 + $c1_realised * $x1 - $a2_realised * $v * $vref}]
        set x1 [expr {$x1 + $a1_realised * ($u - $v * $vref)}]
        lappend states1 $x1
        lappend states2 $x2
    }
    list $bits $states1 $states2
}

# With equal input and DAC charge, the triangular-weighted mean of 2M decisions is
#   u / vref - (D2 - (a2 / a1) D1) / (a1 c1 vref M (M + 1)),
# where Ds = s(2M + 1) - s(M + 1) - s(M) + s(0) of each state. The states count from
# the start of the window, and s(2M + 1) follows the decision after it.
proc state_term {states1 states2 half} {
    global a1_realised c1_realised a2_realised vref
    foreach name {states1 states2} {
        set s [set $name]
        set d($name) [expr {[lindex $s [expr {2 * $half + 1}]] - [lindex $s [expr {$half + 1}]]
            - [lindex $s $half] + [lindex $s 0]}]
    }
    expr {($d(states2) - $a2_realised / $a1_realised * $d(states1))
        / ($a1_realised * $c1_realised * $vref * $half * ($half + 1))}
}

# Reference run from reset: 32 cycles, then the 128-cycle window and one decision more
lassign [ideal_loop 0.0 0.0 161] bits states1 states2
set start1 [lindex $states1 32]
set start2 [lindex $states2 32]
set reference_bits [lrange $bits 32 159]
set reference_mean [measure::weighted_mean $reference_bits]
set reference_term [state_term [lrange $states1 32 end] [lrange $states2 32 end] 64]

test agreement-identity {the weighted mean is the input less the state term} -body {
    expr {abs($reference_mean - ($u / $vref - $reference_term)) < 1e-12}
} -result 1

test agreement-reset {a model started from reset moves the mean by the change of the state term} -body {
    lassign [ideal_loop 0.0 0.0 129] bits states1 states2
    set mean [measure::weighted_mean [lrange $bits 0 127]]
    set term [state_term $states1 $states2 64]
    list [expr {abs(($mean - $reference_mean) - ($reference_term - $term)) < 1e-12}] \
        [expr {100.0 * abs($mean - $reference_mean) > 0.02}]
} -result {1 1}

test agreement-window-ends {windows of one stream move with the states at their ends} -body {
    # every window of the reference stream from cycle 24 to 40, against the one at 32
    lassign [ideal_loop 0.0 0.0 170] bits states1 states2
    set largest 0.0
    set mismatch 0.0
    for {set first 24} {$first <= 40} {incr first} {
        set mean [measure::weighted_mean [lrange $bits $first [expr {$first + 127}]]]
        set term [state_term [lrange $states1 $first end] [lrange $states2 $first end] 64]
        set largest [expr {max($largest, abs($mean - $reference_mean))}]
        set mismatch [expr {max($mismatch, abs(($mean - $reference_mean) - ($reference_term - $term)))}]
    }
    list [expr {100.0 * $largest > 0.02}] [expr {$mismatch < 1e-12}]
} -result {1 1}

test agreement-started {a model started from the reference states at cycle 32 agrees exactly} -body {
    lassign [ideal_loop $start1 $start2 128] bits
    list [expr {$bits eq $reference_bits}] [expr {abs([measure::weighted_mean $bits] - $reference_mean)}]
} -result {1 0.0}

cleanupTests
