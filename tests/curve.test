package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl curve.tcl]

set codes [curve::codes 26 2]
set kept {a1 b1 drift leak1 trim0 trim1 trim2 trim3 trim4}

# Gaussian samples from a fixed seed
proc gaussian {} {
    expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1.0) * rand())}
}

# x1's steps over the plan from known coefficients, with noise of rms sigma on each
# step. Returns the fit rows and targets.
proc synthetic {truth sigma seed} {
    global codes
    expr {srand($seed)}
    set plan [curve::plan 0.19 0.9 $codes 0.6]
    set rows {}
    set targets {}
    set x1 0.0
    foreach u [dict get $plan inputs] v [dict get $plan decisions] code [dict get $plan codes] {
        set row [curve::row $u $v 0.8997 $x1 $code]
        set step [expr {$sigma * [gaussian]}]
        foreach name [curve::terms] value $row {
            set step [expr {$step + [dict get $truth $name] * $value}]
        }
        lappend rows $row
        lappend targets $step
        set x1 [expr {$x1 + $step}]
    }
    list $rows $targets
}

set truth {a1 0.1883 b1 0.1884 drift 2.7e-4 leak1 9e-5 curve_x2 0.0 curve_x3 -2e-3
    curve_u2 0.0 curve_u3 6e-4 curve_ux 0.0 curve_vx 0.0
    trim0 1.9e-4 trim1 3.8e-4 trim2 7.5e-4 trim3 1.5e-3 trim4 3.0e-3}

test curve-1 {a noiseless fit gives every coefficient back} -body {
    lassign [synthetic $truth 0.0 1] rows targets
    lassign [curve::least_squares $rows $targets] values
    set worst 0.0
    foreach name [curve::terms] value $values {
        set worst [expr {max($worst, abs($value - [dict get $truth $name]))}]
    }
    expr {$worst < 1e-10}
} -result 1

test curve-2 {with 10 uV of noise the terms come back within their errors} -body {
    # over ten seeds, each term's distance from the truth in its own standard errors:
    # their rms is near 1 (1.07 for 15 spare cycles) and none is far out, so an error
    # off by a factor of 2 either way fails
    set squares 0.0
    set count 0
    set worst 0.0
    foreach seed {11 12 13 14 15 16 17 18 19 20} {
        lassign [synthetic $truth 10e-6 $seed] rows targets
        set fit [curve::fit [curve::terms] $rows $targets $kept]
        foreach name [curve::terms] {
            dict with fit $name {}
            set z [expr {($fitted - [dict get $truth $name]) / $error}]
            set squares [expr {$squares + $z * $z}]
            set worst [expr {max($worst, abs($z))}]
            incr count
        }
    }
    set rms [expr {sqrt($squares / $count)}]
    list [expr {$rms > 0.75 && $rms < 1.4}] [expr {$worst < 5.0}]
} -result {1 1}

test curve-3 {resolved terms enter, and terms that are zero enter as exactly zero} -body {
    lassign [synthetic $truth 10e-6 3] rows targets
    set fit [curve::fit [curve::terms] $rows $targets $kept]
    set result {}
    foreach name {leak1 curve_x3 curve_u3 curve_x2 curve_u2 curve_ux curve_vx} {
        lappend result $name [dict get $fit $name entered] [dict get $fit $name value]
    }
    list [lrange $result 0 8] [lrange $result 9 end]
} -match glob -result {{leak1 1 * curve_x3 1 -0.00* curve_u3 1 0.000*} {curve_x2 0 0.0 curve_u2 0 0.0 curve_ux 0 0.0 curve_vx 0 0.0}}

test curve-4 {a term under three errors enters as zero, and its fitted value is still given} -body {
    # 3e-5 of x1^3 moves x1 by 4 uV at most, under the 10 uV noise
    lassign [synthetic [dict replace $truth curve_x3 3e-5] 10e-6 4] rows targets
    set fit [curve::fit [curve::terms] $rows $targets $kept]
    dict with fit curve_x3 {}
    list $entered $value [expr {$fitted != 0.0 && abs($fitted) < 3.0 * $error}]
} -result {0 0.0 1}

test curve-5 {kept terms stay whatever their error} -body {
    lassign [synthetic [dict replace $truth trim0 0.0] 10e-6 5] rows targets
    dict get [curve::fit [curve::terms] $rows $targets $kept] trim0 entered
} -result 1

test curve-16 {two terms that only stand together by cancelling do not enter} -body {
    # x and x^3 with opposite signs: each fit alone is under three errors, together
    # each is over
    set rows {}
    set targets {}
    expr {srand(21)}
    for {set i 0} {$i < 24} {incr i} {
        set x [expr {-0.6 + 1.2 * $i / 23.0}]
        lappend rows [list 1.0 $x [expr {$x * $x * $x}]]
        lappend targets [expr {-1.3e-4 * $x + 4.7e-4 * $x * $x * $x + 20e-6 * [gaussian]}]
    }
    set fit [curve::fit {offset linear cubic} $rows $targets {offset}]
    list [dict get $fit linear entered] [dict get $fit cubic entered] \
        [expr {abs([dict get $fit linear fitted]) > 3.0 * [dict get $fit linear error]}]
} -result {0 0 1}

test curve-6 {the resolved limit is three errors, not two} -body {
    # one regressor, noise known exactly: the slope is 2.5 errors from zero
    set rows {}
    set targets {}
    foreach x {-1 1 -1 1 -1 1 -1 1} e {1 1 -1 -1 1 1 -1 -1} {
        lappend rows [list 1.0 $x]
        lappend targets [expr {5.0 + 0.25 * $x + 0.25 * $e}]
    }
    set fit [curve::fit {offset slope} $rows $targets {offset}]
    list [format %.3f [dict get $fit slope fitted]] [dict get $fit slope entered]
} -result {0.250 0}

test curve-7 {the plan walks x1 over about +/-0.55 V with both decisions on each side} -body {
    set plan [curve::plan 0.1887 0.9 $codes 0.6]
    set states [dict get $plan states]
    set lowest [tcl::mathfunc::min {*}$states]
    set highest [tcl::mathfunc::max {*}$states]
    set seen {}
    foreach x1 [lrange $states 0 end-1] v [dict get $plan decisions] {
        dict set seen "[expr {$x1 > 0 ? {above} : {below}}] $v" 1
    }
    list [expr {$lowest < -0.5 && $highest > 0.5}] \
        [expr {max(-$lowest, $highest) <= 0.6}] [lsort [dict keys $seen]] \
        [lsort -unique -real [dict get $plan inputs]] [llength [dict get $plan codes]]
} -result {1 1 {{above -1} {above 1} {below -1} {below 1}} {-0.7 -0.56 -0.42 -0.28 -0.14 0.0 0.14 0.28 0.42 0.56 0.7} 26}

test curve-8 {each trim term is the bit's change from code 16} -body {
    list [lrange [curve::row 0.1 1 0.9 0.2 17] 10 end] [lrange [curve::row 0.1 1 0.9 0.2 0] 10 end] \
        [lrange [curve::row 0.1 1 0.9 0.2 24] 10 end]
} -result {{1 0 0 0 0} {0 0 0 0 -1} {0 0 0 1 0}}

test curve-9 {the DAC and leakage terms carry the model's signs} -body {
    lrange [curve::row 0.5 1 0.9 0.2 16] 0 3
} -result {0.5 -0.9 1.0 -0.2}

test curve-10 {a fit with more terms than cycles allow fails} -body {
    curve::least_squares {{1 2} {1 3} {1 4}} {1 2 3}
} -returnCodes error -match glob -result {*needs more than 3 cycles}

test curve-11 {a term that is zero in every cycle fails} -body {
    curve::least_squares {{1 0} {1 0} {1 0} {1 0} {1 0}} {1 2 3 4 5}
} -returnCodes error -match glob -result {*zero in every cycle}

test curve-12 {two terms that move together fail} -body {
    curve::least_squares {{1 2} {2 4} {3 6} {4 8} {5 10}} {1 2 3 4 5}
} -returnCodes error -match glob -result {*do not separate its terms}

test curve-13 {a garbled code fails} -body {
    curve::plan 0.19 0.9 {16 16 32 17} 0.6
} -returnCodes error -match glob -result {*'32' is not a code of 0 .. 31}

test curve-15 {the codes hold 16 while settling, then 16 and each bit changed from it in turn} -body {
    curve::codes 10 2
} -result {16 16 16 17 18 20 24 0 16 17}

test curve-14 {rows and targets of unequal length fail} -body {
    curve::least_squares {{1 0} {1 1} {1 2} {1 3}} {1 2 3}
} -returnCodes error -match glob -result {*4 rows against 3 targets}

cleanupTests
