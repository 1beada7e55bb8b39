package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl model.tcl]

set directory [file join [file dirname [file normalize [info script]]] .. build tests model]
file mkdir $directory
model::compile $directory
set coefficients [coefficients::read_coefficients [file join $model::root tcl coefficients.txt]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The ideal loop from the coefficient file's realised values, in volts, written here
# again so that neither the model nor the coefficient script checks itself
proc ideal_sqnr {amplitude} {
    global coefficients
    dict with coefficients {}
    set pi [expr {acos(-1.0)}]
    set x1 0.0
    set x2 0.0
    set bits {}
    for {set n -512} {$n < 65536} {incr n} {
        set v [expr {$x2 > 0.0 ? 1.0 : -1.0}]
        set u [expr {$amplitude * sin(2.0 * $pi * 53 * ($n + 512) / 65536.0)}]
        set x2 [expr {$x2 + $c1_realised * $x1 - $a2_realised * $v * 0.9}]
        set x1 [expr {$x1 + $a1_realised * ($u - $v * 0.9)}]
        if {$n >= 0} {lappend bits [expr {int($v)}]}
    }
    dict get [spectrum::sndr $bits] sndr_db
}

set reference [ideal_sqnr 0.45]

test model-1 {the ideal model gives the ideal loop's SQNR at -6 dBFS within 1 dB} -body {
    set measured [model::sndr $directory {amplitude 0.45} ideal.txt]
    list [near $measured $reference 1.0] [near $reference 85.0 1.0]
} -result {1 1}

test model-2 {the ideal model is stable to 0.97 of the reference on the slow ramp} -body {
    set msa [model::msa $directory {} ramp.txt]
    expr {$msa > 0.95 && $msa < 1.0}
} -result 1

test model-3 {a positive input gives more ones, in proportion to the reference} -body {
    set settings {amplitude 0 dc 0.3 v16 0 samples 8192}
    set positive [model::mean $directory $settings dc.txt]
    set negative [model::mean $directory [dict replace $settings dc -0.3] dc.txt]
    list [near $positive [expr {1.0 / 3.0}] 0.002] [near $negative [expr {-1.0 / 3.0}] 0.002]
} -result {1 1}

# Design review T8: v16 already holds code 16's half step. With v16 = +0.67 mV and
# 1.14 mV steps, code 15 sits at -0.47 mV, not at +0.10 mV.
test model-4 {the trim is taken relative to code 16} -body {
    set settings {amplitude 0 cal 1 v16 0.67e-3 step0 1.14e-3 step1 2.28e-3 step2 4.56e-3
        step3 9.12e-3 step4 18.24e-3 samples 65536}
    set at16 [expr {0.9 * [model::mean $directory [dict merge $settings {code 16}] trim.txt]}]
    set at15 [expr {0.9 * [model::mean $directory [dict merge $settings {code 15}] trim.txt]}]
    list [near $at16 0.67e-3 0.05e-3] [near $at15 -0.47e-3 0.05e-3]
} -result {1 1}

test model-5 {cal holds the input off} -body {
    set settings {amplitude 0 dc 0.3 cal 1 v16 0 samples 8192}
    near [model::mean $directory $settings cal.txt] 0.0 0.002
} -result 1

test model-6 {noise lowers the SNDR as its in-band share says} -body {
    # 180 uV a cycle is 15.9 uV in band at OSR 128, 86 dB under the -6 dBFS tone
    set noisy [model::sndr $directory {amplitude 0.45 noise_rms 180e-6 seed 7} noisy.txt]
    set expected [expr {-10.0 * log10(pow(10.0, -$reference / 10.0) + pow(15.9e-6 / 0.318, 2))}]
    near $noisy $expected 1.5
} -result 1

test model-7 {the same seed repeats the record, another seed does not} -body {
    set settings {amplitude 0.45 noise_rms 1e-3 samples 4096}
    set first [spectrum::read_record [model::run $directory [dict merge $settings {seed 3}] seed.txt]]
    set again [spectrum::read_record [model::run $directory [dict merge $settings {seed 3}] seed.txt]]
    set other [spectrum::read_record [model::run $directory [dict merge $settings {seed 4}] seed.txt]]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

test model-8 {a wrong parameter name fails} -body {
    model::run $directory {Vin 0.3} bad.txt
} -returnCodes error -match glob -result {*not a parameter name*}

test model-9 {a parameter that the model does not have fails} -body {
    model::run $directory {vinn 0.3 samples 16} bad.txt
} -returnCodes error -match glob -result {*has no parameter vinn}

test model-10 {a garbled value fails} -body {
    model::run $directory {vin 0.3x samples 16} bad.txt
} -returnCodes error -match glob -result {*Extra character*}

test model-12 {the curve terms come back through the parameter check} -body {
    model::run $directory {curve_x2 1e-4 curve_x3 -2e-3 curve_u2 -3e-5 curve_u3 6e-4 curve_ux 5e-5
        curve_vx 2e-5 clk_to_dout_tau_ns 0.58 samples 16 settle 0} curve.txt
    expr 1
} -result 1

test model-13 {a gain that falls at large x1 costs SNDR, and its mirror costs about as much} -body {
    # x1 loses 2 % of itself a cycle at 0.5 V
    set falling [model::sndr $directory {amplitude 0.45 curve_x3 -0.08} falling.txt]
    set rising [model::sndr $directory {amplitude 0.45 curve_x3 0.08} rising.txt]
    list [expr {$falling < $reference - 3.0}] [expr {abs($falling - $rising) < 3.0}]
} -result {1 1}

# The comparator's regeneration: t0 + tau ln(1 V / |x2|) from the rising edge to dout
set delay_tb [file join $directory dout_delay.vvp]
exec iverilog -g2012 -o $delay_tb [file join $model::root rtl jarrah_loop_model.sv] \
    [file join [file dirname [info script]] cases dout_delay_tb.sv]
proc dout_delay {args} {
    global delay_tb
    set output [exec vvp -n $delay_tb {*}[lmap {name value} $args {string cat + $name = $value}]]
    if {![regexp -line {^delay_ns = (\S+)$} $output -> delay]} {
        error "no delay in '$output'"
    }
    return $delay
}

test model-11 {dout follows the decision by t0 plus tau per e-fold of |x2| under 1 V} -body {
    list [dout_delay x2 0.1 clk_to_dout_ns 5 clk_to_dout_tau_ns 0.5] \
        [dout_delay x2 0.001 clk_to_dout_ns 5 clk_to_dout_tau_ns 0.5] \
        [dout_delay x2 0.001 clk_to_dout_ns 5]
} -result {6.1510 8.4540 5.0000}

cleanupTests
