package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl coefficients.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set pi [expr {acos(-1.0)}]
set cutoff [::coefficients::solve_cutoff 2 2.0]
lassign [::coefficients::highpass_ntf 2 [expr {tan($cutoff / 2.0)}]] numerator denominator

# Known answers
test ntf-1 {denominator is 1 - 0.7321 z^-1 + 0.2679 z^-2} -body {
    lassign $denominator d0 d1 d2
    list [near $d0 1.0 1e-12] [near $d1 -0.7321 1e-4] [near $d2 0.2679 1e-4]
} -result {1 1 1}

test ntf-2 {numerator is (1-z^-1)^2} -body {
    lmap coefficient $numerator {format %.12f $coefficient}
} -result {1.000000000000 -2.000000000000 1.000000000000}

test ntf-3 {|NTF(-1)| is 2} -body {
    near [::coefficients::gain_at $numerator $denominator $pi] 2.0 1e-6
} -result 1

test ntf-4 {NTF(infinity) is 1} -body {
    set far {1e9 0.0}
    set ratio [expr {[::coefficients::magnitude [::coefficients::polynomial_value $numerator $far]]
                     / [::coefficients::magnitude [::coefficients::polynomial_value $denominator $far]]}]
    list [lindex $numerator 0] [lindex $denominator 0] [near $ratio 1.0 1e-6]
} -result {1.0 1.0 1}

test ntf-5 {poles at 0.366 +/- j0.366} -body {
    lmap pole [::coefficients::quadratic_roots $denominator] {
        lassign $pole re im
        list [near $re 0.366 1e-3] [near [expr {abs($im)}] 0.366 1e-3]
    }
} -result {{1 1} {1 1}}

test ntf-6 {a higher out-of-band gain needs a higher cutoff} -body {
    expr {[::coefficients::solve_cutoff 2 3.0] > $cutoff}
} -result 1

# Bode sensitivity integral
test bode-1 {ln|NTF| integrates to zero over 0..pi} -body {
    near [::coefficients::log_magnitude_integral $numerator $denominator] 0.0 1e-6
} -result 1

test bode-2 {a gain of 2 in front integrates to pi ln 2} -body {
    set doubled [::coefficients::polynomial_scale $numerator 2.0]
    near [::coefficients::log_magnitude_integral $doubled $denominator] [expr {$pi * log(2.0)}] 1e-6
} -result 1

test bode-3 {a monic numerator with a zero at z = 2 integrates to pi ln 2} -body {
    set outside [::coefficients::polynomial_multiply $numerator {1.0 -2.0}]
    near [::coefficients::log_magnitude_integral $outside $denominator] [expr {$pi * log(2.0)}] 1e-6
} -result 1

test bode-4 {(1-z^-1)^3 alone integrates to zero} -body {
    set cube [::coefficients::polynomial_power {1.0 -1.0} 3]
    near [::coefficients::log_magnitude_integral $cube {1.0}] 0.0 1e-9
} -result 1

# CIFB mapping
test cifb-1 {a2 = d1 + 2 and a1 c1 = 1 + d1 + d2} -body {
    set loop [::coefficients::cifb_from_ntf $denominator]
    list [near [dict get $loop a2] 1.2679 1e-4] [near [dict get $loop a1c1] 0.5359 1e-4]
} -result {1 1}

test cifb-2 {the loop equations give back the denominator} -body {
    set loop [::coefficients::cifb_from_ntf $denominator]
    set back [::coefficients::ntf_from_cifb 1.0 [dict get $loop a1c1] [dict get $loop a2]]
    lmap value $back expected $denominator {near $value $expected 1e-12}
} -result {1 1 1}

test cifb-3 {a third-order denominator is refused} -body {
    ::coefficients::cifb_from_ntf {1.0 -1.0 0.5 -0.1}
} -returnCodes error -match glob -result {CIFB mapping needs a monic second-order*}

cleanupTests
