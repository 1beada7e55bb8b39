package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl coefficients.tcl]

proc gain {coefficients omega} {
    ::coefficients::magnitude [::coefficients::polynomial_value $coefficients \
        [::coefficients::unit_circle $omega]]
}

test polynomial-1 {(1-z^-1)^3 has gain 8 at omega = pi} -body {
    set cube [::coefficients::polynomial_power {1.0 -1.0} 3]
    expr {abs([gain $cube [expr {acos(-1.0)}]] - 8.0) < 1e-12}
} -result 1

test polynomial-2 {(1-z^-1)^3 expands to 1 -3 3 -1} -body {
    ::coefficients::polynomial_power {1 -1} 3
} -result {1.0 -3.0 3.0 -1.0}

test polynomial-3 {(1-z^-1)^2 is 0 at DC and 4 at omega = pi} -body {
    set square [::coefficients::polynomial_power {1.0 -1.0} 2]
    list [expr {[gain $square 0.0] < 1e-12}] \
         [expr {abs([gain $square [expr {acos(-1.0)}]] - 4.0) < 1e-12}]
} -result {1 1}

test polynomial-4 {1 + 2 z^-1 at z = j is 1 - 2j} -body {
    lmap part [::coefficients::polynomial_value {1.0 2.0} {0.0 1.0}] {
        format %.12f $part
    }
} -result {1.000000000000 -2.000000000000}

test polynomial-5 {second-order Butterworth prototype is 1 + sqrt(2) s + s^2} -body {
    lassign [::coefficients::butterworth_prototype 2] s0 s1 s2
    list [expr {abs($s0 - 1.0) < 1e-12}] [expr {abs($s1 - sqrt(2.0)) < 1e-12}] \
         [expr {abs($s2 - 1.0) < 1e-12}]
} -result {1 1 1}

cleanupTests
