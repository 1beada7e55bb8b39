#!/usr/bin/env tclsh
# jarrah-loop NTF, CIFB coefficients and capacitor ratios

namespace eval ::coefficients {
    variable reference_v 0.9
    variable order 2
    variable out_of_band_gain 2.0

    # Swing scaling
    variable swing_fraction 0.7
    variable input_amplitude 0.9
    variable samples 65536
    # Prime bin, 4.1 kHz at 5.12 MHz
    variable tone_bin 53

    # Capacitors
    variable cs1_fF 1000.0
    variable unit_fF 50.0
    # Trim step 4 x 90 mV x Cu / Cs1 is 1 mV
    variable trim_unit_fF [expr {$cs1_fF / 360.0}]
    variable ci2_search {8 24}
    variable minimum_cd2_units 2

    # Defaults are the expected ss_cold output span of the OTAs (0.35 to 1.35 V a
    # side around vcm = 0.9 V), not a measurement. Pass the one-sided swings that
    # the slow-corner OTA swing measurement gives with --below and --above.
    variable default_below_v 0.55
    variable default_above_v 0.45

    variable file_keys {
        below_v above_v range_v target_v
        input_amplitude tone_bin samples
        cutoff_rad d1 d2 pole_radius pole_angle_deg ntf_pi_gain
        a1 c1 a2 x1_scale x2_scale x1_peak_v x2_peak_v
        unit_fF cs1_units ci1_units cs2_units ci2_units cd2_units cu_fF
        a1_realised c1_realised a2_realised
        pole_radius_realised pole_angle_realised_deg ntf_pi_gain_realised
        x1_peak_realised_v x2_peak_realised_v
    }
}

# Polynomials
#
# A list holds the coefficients in ascending powers of one variable (s, or
# z^-1 for the loop filters).

proc ::coefficients::polynomial_add {first second} {
    set length [expr {max([llength $first], [llength $second])}]
    set sum {}
    for {set i 0} {$i < $length} {incr i} {
        set term 0.0
        if {$i < [llength $first]} {set term [expr {$term + [lindex $first $i]}]}
        if {$i < [llength $second]} {set term [expr {$term + [lindex $second $i]}]}
        lappend sum $term
    }
    return $sum
}

proc ::coefficients::polynomial_multiply {first second} {
    set product [lrepeat [expr {[llength $first] + [llength $second] - 1}] 0.0]
    set i 0
    foreach a $first {
        set j 0
        foreach b $second {
            lset product [expr {$i + $j}] [expr {[lindex $product [expr {$i + $j}]] + $a * $b}]
            incr j
        }
        incr i
    }
    return $product
}

proc ::coefficients::polynomial_power {base exponent} {
    set result {1.0}
    for {set i 0} {$i < $exponent} {incr i} {
        set result [polynomial_multiply $result $base]
    }
    return $result
}

proc ::coefficients::polynomial_scale {coefficients factor} {
    lmap coefficient $coefficients {expr {$coefficient * $factor}}
}

# Value of a polynomial in z^-1 at the complex z = {re im}
proc ::coefficients::polynomial_value {coefficients z} {
    lassign $z z_re z_im
    set norm [expr {$z_re * $z_re + $z_im * $z_im}]
    set x_re [expr {$z_re / $norm}]
    set x_im [expr {-$z_im / $norm}]

    set re 0.0
    set im 0.0
    foreach coefficient [lreverse $coefficients] {
        set next_re [expr {$re * $x_re - $im * $x_im + $coefficient}]
        set im [expr {$re * $x_im + $im * $x_re}]
        set re $next_re
    }
    return [list $re $im]
}

proc ::coefficients::magnitude {value} {
    lassign $value re im
    return [expr {hypot($re, $im)}]
}

proc ::coefficients::unit_circle {omega} {
    return [list [expr {cos($omega)}] [expr {sin($omega)}]]
}

proc ::coefficients::gain_at {numerator denominator omega} {
    set z [unit_circle $omega]
    return [expr {[magnitude [polynomial_value $numerator $z]]
                  / [magnitude [polynomial_value $denominator $z]]}]
}

# Roots of z^2 + d1 z + d2
proc ::coefficients::quadratic_roots {denominator} {
    if {[llength $denominator] != 3} {
        error "quadratic_roots needs three coefficients, got {$denominator}"
    }
    lassign $denominator d0 d1 d2
    set b [expr {$d1 / $d0}]
    set c [expr {$d2 / $d0}]
    set discriminant [expr {$b * $b - 4.0 * $c}]
    if {$discriminant >= 0} {
        set root [expr {sqrt($discriminant)}]
        return [list [list [expr {(-$b + $root) / 2.0}] 0.0] \
                     [list [expr {(-$b - $root) / 2.0}] 0.0]]
    }
    set root [expr {sqrt(-$discriminant)}]
    return [list [list [expr {-$b / 2.0}] [expr {$root / 2.0}]] \
                 [list [expr {-$b / 2.0}] [expr {-$root / 2.0}]]]
}

# Butterworth high-pass NTF
#
# Pole placement as in Pavan, VLSI Data Conversion Circuits, Lecture 23
# (High Order DSMs).

# Normalised low-pass Butterworth denominator, ascending powers of s
proc ::coefficients::butterworth_prototype {order} {
    set pi [expr {acos(-1.0)}]
    set real_part {1.0}
    set k 0
    while {2 * $k + 1 < $order} {
        set angle [expr {$pi * (2 * $k + $order + 1) / (2.0 * $order)}]
        set real_part [polynomial_multiply $real_part \
            [list 1.0 [expr {-2.0 * cos($angle)}] 1.0]]
        incr k
    }
    if {$order % 2} {
        set real_part [polynomial_multiply $real_part {1.0 1.0}]
    }
    return $real_part
}

# High-pass cutoff alpha = tan(omega_c / 2) maps s -> alpha / s, and the
# bilinear transform s = (1 - z^-1) / (1 + z^-1). Both polynomials are divided
# by the denominator's constant term, so NTF(infinity) = 1.
proc ::coefficients::highpass_ntf {order alpha} {
    set prototype [butterworth_prototype $order]
    set difference {1.0 -1.0}
    set sum {1.0 1.0}

    set denominator {0.0}
    for {set k 0} {$k <= $order} {incr k} {
        set coefficient [expr {[lindex $prototype $k] * pow($alpha, $k)}]
        set term [polynomial_multiply [polynomial_power $sum $k] \
                      [polynomial_power $difference [expr {$order - $k}]]]
        set denominator [polynomial_add $denominator [polynomial_scale $term $coefficient]]
    }
    set numerator [polynomial_power $difference $order]

    set leading [lindex $denominator 0]
    return [list [polynomial_scale $numerator [expr {1.0 / [lindex $numerator 0]}]] \
                 [polynomial_scale $denominator [expr {1.0 / $leading}]]]
}

# |NTF(-1)| rises monotonically with the cutoff, from 1 towards infinity
proc ::coefficients::solve_cutoff {order gain} {
    set pi [expr {acos(-1.0)}]
    set low 1e-9
    set high [expr {$pi - 1e-9}]
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        lassign [highpass_ntf $order [expr {tan($middle / 2.0)}]] numerator denominator
        if {[gain_at $numerator $denominator $pi] < $gain} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc ::coefficients::pole_polar {denominator} {
    set pole [lindex [quadratic_roots $denominator] 0]
    lassign $pole re im
    set pi [expr {acos(-1.0)}]
    return [list [expr {hypot($re, $im)}] [expr {abs(atan2($im, $re)) * 180.0 / $pi}]]
}

# Bode sensitivity integral
#
# Pavan, VLSI Data Conversion Circuits, Lecture 23, the Bode sensitivity
# integral.
# Integral of ln|N/D| over 0..pi. Every factor (1 - z^-1) is divided out of the
# numerator first, because its ln|.| is singular at omega = 0 and a plain rule
# misses the singular part. Its own integral over 0..pi is exactly zero
# (the integral of ln(2 sin(w/2))). What is left is smooth and periodic, so the
# trapezoid rule over the whole period converges geometrically.
proc ::coefficients::log_magnitude_integral {numerator denominator {points 512}} {
    set remaining $numerator
    while {[llength $remaining] > 1} {
        set scale 0.0
        foreach coefficient $remaining {set scale [expr {$scale + abs($coefficient)}]}
        set value_at_one [::tcl::mathop::+ {*}$remaining]
        if {abs($value_at_one) > 1e-12 * $scale} break

        set quotient {}
        set carry 0.0
        foreach coefficient [lrange $remaining 0 end-1] {
            set carry [expr {$carry + $coefficient}]
            lappend quotient $carry
        }
        set remaining $quotient
    }

    set pi [expr {acos(-1.0)}]
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set omega [expr {2.0 * $pi * $k / $points}]
        set sum [expr {$sum + log([gain_at $remaining $denominator $omega])}]
    }
    return [expr {$sum * $pi / $points}]
}

# CIFB loop
#
# x1[n+1] = x1[n] + a1 (u[n] - v[n])
# x2[n+1] = x2[n] + c1 x1[n] - a2 v[n]
# With v = k x2 + e the NTF denominator is
# 1 + (k a2 - 2) z^-1 + (1 - k a2 + k a1 c1) z^-2.

proc ::coefficients::cifb_from_ntf {denominator} {
    if {[llength $denominator] != 3 || [lindex $denominator 0] != 1.0} {
        error "CIFB mapping needs a monic second-order denominator, got {$denominator}"
    }
    lassign $denominator d0 d1 d2
    return [dict create a2 [expr {$d1 + 2.0}] a1c1 [expr {1.0 + $d1 + $d2}]]
}

proc ::coefficients::ntf_from_cifb {a1 c1 a2 {quantizer_gain 1.0}} {
    set a2_loop [expr {$quantizer_gain * $a2}]
    set product_loop [expr {$quantizer_gain * $a1 * $c1}]
    return [list 1.0 [expr {$a2_loop - 2.0}] [expr {1.0 - $a2_loop + $product_loop}]]
}

# Peak |x1| and |x2| in units of the reference for a sine input
proc ::coefficients::simulate {a1 c1 a2 amplitude bin samples} {
    set pi [expr {acos(-1.0)}]
    set step [expr {2.0 * $pi * $bin / $samples}]
    set x1 0.0
    set x2 0.0
    set x1_peak 0.0
    set x2_peak 0.0
    for {set n 0} {$n < $samples} {incr n} {
        set v [expr {$x2 > 0.0 ? 1.0 : -1.0}]
        set u [expr {$amplitude * sin($step * $n)}]
        set x2 [expr {$x2 + $c1 * $x1 - $a2 * $v}]
        set x1 [expr {$x1 + $a1 * ($u - $v)}]
        if {abs($x1) > $x1_peak} {set x1_peak [expr {abs($x1)}]}
        if {abs($x2) > $x2_peak} {set x2_peak [expr {abs($x2)}]}
    }
    return [list $x1_peak $x2_peak]
}

# Plain decimal only, because string is double also takes nan, inf and hex
proc ::coefficients::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# The CMFB holds the outputs at vcm, so the smaller side limits both
proc ::coefficients::swing_range {below above} {
    foreach {name value} [list below $below above $above] {
        if {![is_number $value] || $value <= 0} {
            error "one-sided swing $name must be a positive number of volts, got \"$value\""
        }
    }
    return [expr {2.0 * min($below, $above)}]
}

# Design

proc ::coefficients::design {below above} {
    variable reference_v
    variable order
    variable out_of_band_gain
    variable swing_fraction
    variable input_amplitude
    variable samples
    variable tone_bin
    variable cs1_fF
    variable unit_fF
    variable trim_unit_fF
    variable ci2_search
    variable minimum_cd2_units

    set range [swing_range $below $above]
    set target [expr {$swing_fraction * $range}]
    set result [dict create below_v $below above_v $above range_v $range target_v $target \
        input_amplitude $input_amplitude tone_bin $tone_bin samples $samples]

    # NTF
    set cutoff [solve_cutoff $order $out_of_band_gain]
    lassign [highpass_ntf $order [expr {tan($cutoff / 2.0)}]] numerator denominator
    lassign $denominator d0 d1 d2
    lassign [pole_polar $denominator] radius angle
    set pi [expr {acos(-1.0)}]
    dict set result cutoff_rad $cutoff
    dict set result d1 $d1
    dict set result d2 $d2
    dict set result pole_radius $radius
    dict set result pole_angle_deg $angle
    dict set result ntf_pi_gain [gain_at $numerator $denominator $pi]

    # Unscaled loop, a1 = 1 and unit quantizer gain
    set loop [cifb_from_ntf $denominator]
    set product [dict get $loop a1c1]
    set a2_unscaled [dict get $loop a2]
    lassign [simulate 1.0 $product $a2_unscaled $input_amplitude $tone_bin $samples] x1_peak x2_peak

    # State scaling
    set x1_scale [expr {$target / ($x1_peak * $reference_v)}]
    set x2_scale [expr {$target / ($x2_peak * $reference_v)}]
    set a1 $x1_scale
    set c1 [expr {$x2_scale * $product / $x1_scale}]
    set a2 [expr {$x2_scale * $a2_unscaled}]
    lassign [simulate $a1 $c1 $a2 $input_amplitude $tone_bin $samples] x1_check x2_check
    dict set result a1 $a1
    dict set result c1 $c1
    dict set result a2 $a2
    dict set result x1_scale $x1_scale
    dict set result x2_scale $x2_scale
    dict set result x1_peak_v [expr {$x1_check * $reference_v}]
    dict set result x2_peak_v [expr {$x2_check * $reference_v}]

    # Integrator 1
    # Every ratio is built from one 50 fF unit so that the MIM edge term cancels.
    # Cs1 is then exactly 20 units and Ci1 (near 100 units) lands within 1%.
    # Ci1 is rounded up so that its own rounding never adds to the x1 swing.
    set cs1_units [expr {round($cs1_fF / $unit_fF)}]
    set ci1_units [expr {int(ceil($cs1_units / $a1 - 1e-9))}]
    set a1_realised [expr {double($cs1_units) / $ci1_units}]

    # Integrator 2
    # c1 is aimed at the realised a1, so the a1 c1 product that sets the poles
    # does not carry the rounding of Ci1.
    set c1_target [expr {$x2_scale * $product / $a1_realised}]
    lassign $ci2_search first last
    set best {}
    for {set ci2 $first} {$ci2 <= $last} {incr ci2} {
        set cs2 [expr {round($c1_target * $ci2)}]
        set cd2 [expr {round($a2 * $ci2)}]
        if {$cd2 < $minimum_cd2_units || $cs2 < 1} continue
        set mismatch [expr {max(abs(double($cs2) / $ci2 / $c1_target - 1.0),
                             abs(double($cd2) / $ci2 / $a2 - 1.0))}]
        if {$best eq "" || $mismatch < [lindex $best 0]} {
            set best [list $mismatch $ci2 $cs2 $cd2]
        }
    }
    if {$best eq ""} {
        error "no Ci2 from $first to $last units keeps Cd2 at $minimum_cd2_units units or more (a2 = $a2)"
    }
    lassign $best mismatch ci2_units cs2_units cd2_units
    set c1_realised [expr {double($cs2_units) / $ci2_units}]
    set a2_realised [expr {double($cd2_units) / $ci2_units}]

    dict set result unit_fF $unit_fF
    dict set result cs1_units $cs1_units
    dict set result ci1_units $ci1_units
    dict set result cs2_units $cs2_units
    dict set result ci2_units $ci2_units
    dict set result cd2_units $cd2_units
    dict set result cu_fF $trim_unit_fF
    dict set result a1_realised $a1_realised
    dict set result c1_realised $c1_realised
    dict set result a2_realised $a2_realised

    # Realised NTF
    # The quantizer gain is taken as 1 / x2_scale, the value the loop was designed
    # with. A common error in c1 and a2 therefore shows here, although the sign
    # quantizer alone would never see it.
    set realised [ntf_from_cifb $a1_realised $c1_realised $a2_realised [expr {1.0 / $x2_scale}]]
    lassign [pole_polar $realised] radius angle
    dict set result pole_radius_realised $radius
    dict set result pole_angle_realised_deg $angle
    dict set result ntf_pi_gain_realised [gain_at $numerator $realised $pi]
    lassign [simulate $a1_realised $c1_realised $a2_realised $input_amplitude $tone_bin $samples] \
        x1_realised x2_realised
    dict set result x1_peak_realised_v [expr {$x1_realised * $reference_v}]
    dict set result x2_peak_realised_v [expr {$x2_realised * $reference_v}]

    return $result
}

# Coefficient file

proc ::coefficients::write_coefficients {design path {swing_note ""}} {
    variable file_keys
    set lines [list [format "# Generated by tcl/coefficients.tcl, do not edit. One-sided OTA swings %s V below and %s V above vcm%s." \
        [dict get $design below_v] [dict get $design above_v] $swing_note]]
    foreach key $file_keys {
        set value [dict get $design $key]
        if {[string is entier -strict $value]} {
            lappend lines "$key = $value"
        } else {
            lappend lines [format "%s = %.8g" $key $value]
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::coefficients::read_coefficients {path} {
    variable file_keys
    if {![file isfile $path]} {
        error "coefficient file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> key value]} {
            error "coefficient file $path line $number is not \"name = value\": $line"
        }
        if {![is_number $value]} {
            error "coefficient file $path line $number: $key is not a number: $value"
        }
        if {[dict exists $values $key]} {
            error "coefficient file $path line $number: $key is given twice"
        }
        dict set values $key $value
    }

    set missing [lmap key $file_keys {
        if {[dict exists $values $key]} continue
        set key
    }]
    if {[llength $missing]} {
        error "coefficient file $path is missing [join $missing {, }]"
    }
    return $values
}

# Command line

proc ::coefficients::usage {} {
    return "usage: tclsh tcl/coefficients.tcl \[--below VOLTS\] \[--above VOLTS\] \[--out FILE\]"
}

proc ::coefficients::main {arguments} {
    variable default_below_v
    variable default_above_v

    set below $default_below_v
    set above $default_above_v
    set path [file join [file dirname [info script]] coefficients.txt]
    set given {}
    if {[llength $arguments] % 2} {
        error "missing value after [lindex $arguments end]\n[usage]"
    }
    foreach {option value} $arguments {
        switch -- $option {
            --below {set below $value; lappend given below}
            --above {set above $value; lappend given above}
            --out {set path $value}
            default {error "unknown option \"$option\"\n[usage]"}
        }
    }
    swing_range $below $above

    set note ""
    if {"below" ni $given && "above" ni $given} {
        set note " (defaults, the expected ss_cold span, not measured)"
    } elseif {"below" ni $given || "above" ni $given} {
        set note " (one of them the default)"
    }
    set result [design $below $above]
    write_coefficients $result $path $note
    puts "wrote $path"
    foreach key {range_v a1 c1 a2 ci1_units cs2_units ci2_units cd2_units ntf_pi_gain_realised} {
        puts [format "  %-22s %.6g" $key [dict get $result $key]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::coefficients::main $::argv} message]} {
        puts stderr "coefficients.tcl: $message"
        exit 1
    }
}
