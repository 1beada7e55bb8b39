package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl coefficients.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set design [::coefficients::design 0.55 0.45]
dict with design {}

# Usable range
test range-1 {twice the smaller one-sided swing, in both orders} -body {
    list [::coefficients::swing_range 0.55 0.45] [::coefficients::swing_range 0.45 0.55] \
         [::coefficients::swing_range 0.5 0.7]
} -result {0.9 0.9 1.0}

test range-2 {a negative swing is refused} -body {
    ::coefficients::swing_range -0.55 0.45
} -returnCodes error -match glob -result {one-sided swing below must be a positive number*}

test range-3 {a swing that is not a number is refused} -body {
    ::coefficients::swing_range 0.55 nan
} -returnCodes error -match glob -result {one-sided swing above must be a positive number*}

test range-4 {unequal swings give the same coefficients in both orders} -body {
    set reversed [::coefficients::design 0.45 0.55]
    set differences {}
    dict for {key value} $design {
        if {$key in {below_v above_v}} continue
        if {$value != [dict get $reversed $key]} {lappend differences $key}
    }
    list $differences [dict get $reversed below_v] [dict get $reversed above_v]
} -result {{} 0.45 0.55}

# Scaled loop
test scaling-1 {target is 70% of 0.9 V} -body {
    list $range_v [near $target_v 0.63 1e-12]
} -result {0.9 1}

test scaling-2 {a2 / g and a1 c1 / g follow the NTF} -body {
    list [near [expr {$a2 / $x2_scale}] [expr {$d1 + 2.0}] 1e-9] \
         [near [expr {$a1 * $c1 / $x2_scale}] [expr {1.0 + $d1 + $d2}] 1e-9] \
         [near [expr {$a2 / $x2_scale}] 1.2679 1e-4] \
         [near [expr {$a1 * $c1 / $x2_scale}] 0.5359 1e-4] \
         [near $a1 $x1_scale 1e-12]
} -result {1 1 1 1 1}

test scaling-3 {re-simulated peaks of x1 and x2 sit at 0.63 V} -body {
    lassign [::coefficients::simulate $a1 $c1 $a2 $input_amplitude $tone_bin $samples] x1 x2
    list [near [expr {$x1 * 0.9}] 0.63 1e-6] [near [expr {$x2 * 0.9}] 0.63 1e-6]
} -result {1 1}

test scaling-4 {a1 scales with the usable range} -body {
    set wide [::coefficients::design 0.5 0.5]
    near [expr {[dict get $wide a1] / $a1}] [expr {1.0 / 0.9}] 1e-9
} -result 1

test scaling-5 {a1 lies between 0.2 and 0.23} -body {
    expr {$a1 > 0.2 && $a1 < 0.23}
} -result 1

test scaling-6 {|NTF(-1)| of the design is 2} -body {
    near $ntf_pi_gain 2.0 1e-6
} -result 1

# Capacitors
test capacitor-1 {Cs1 is 20 units of 50 fF and Ci1 is rounded up} -body {
    list $cs1_units $unit_fF [expr {$ci1_units == int(ceil(20.0 / $a1))}] \
         [near $a1_realised [expr {20.0 / $ci1_units}] 1e-12] [expr {$a1_realised <= $a1}]
} -result {20 50.0 1 1 1}

test capacitor-2 {integrator 2 ratios are whole units within the search} -body {
    list [expr {$ci2_units >= 8 && $ci2_units <= 24}] [expr {$cd2_units >= 2}] \
         [near $c1_realised [expr {double($cs2_units) / $ci2_units}] 1e-12] \
         [near $a2_realised [expr {double($cd2_units) / $ci2_units}] 1e-12] \
         [expr {abs($a2_realised / $a2 - 1.0) < 0.05}] \
         [expr {abs($c1_realised * $a1_realised / ($c1 * $a1) - 1.0) < 0.05}]
} -result {1 1 1 1 1 1}

test capacitor-3 {trim unit gives 1 mV a code from 4 x 90 mV x Cu} -body {
    near [expr {4.0 * 0.090 * $cu_fF / 1000.0}] 0.001 1e-12
} -result 1

test capacitor-4 {realised NTF stays near the design} -body {
    list [expr {abs($ntf_pi_gain_realised - 2.0) < 0.1}] \
         [expr {abs($pole_radius_realised - $pole_radius) < 0.05}] \
         [expr {abs($x1_peak_realised_v / 0.63 - 1.0) < 0.05}]
} -result {1 1 1}

test capacitor-5 {the realised NTF follows from the rounded ratios} -body {
    set realised [::coefficients::ntf_from_cifb $a1_realised $c1_realised $a2_realised [expr {1.0 / $x2_scale}]]
    near [::coefficients::gain_at {1.0 -2.0 1.0} $realised [expr {acos(-1.0)}]] $ntf_pi_gain_realised 1e-12
} -result 1

cleanupTests
