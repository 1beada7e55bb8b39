package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl noise.tcl]
set cases [file join [file dirname [info script]] cases]

test ktc-cs1 {4kT/(C OSR) of 1 pF at 27 C is 11.38 uV} {
    format %.2f [expr {1e6 * sqrt([noise::ktc_v2 27 1e-12 128])}]
} 11.38

test ktc-hot {the same at 85 C} {
    format %.2f [expr {1e6 * sqrt([noise::ktc_v2 85 1e-12 128])}]
} 12.43

test trim-bank {86 fF of trim against 1 pF at 85 C} {
    format %.2f [expr {1e6 * sqrt([noise::trim_v2 85 86e-15 1e-12 128])}]
} 3.65

test referral-cs1 {the summing node refers to the input 1:1 without trim} {
    noise::referral 1e-12 0.0
} 1.0

test referral-trim {the trim bank adds its share, and Ci1 does not enter} {
    format %.4f [noise::referral 1e-12 86e-15]
} 1.0860

test referral-white {1.28e-8 V^2 at the summing nodes is 10 uV at the input} {
    # Ctot/Cs1 = 5.886 in place of 1 would give 58.9 uV, a factor of 2 in V^2 14.1 uV
    lassign [noise::summing_terms 0.0 1.28e-8 0.0 2e4 [noise::referral 1e-12 0.0] 128] white flicker
    list [format %.3f [expr {1e6 * sqrt($white)}]] [format %.1f $flicker]
} {10.000 0.0}

test referral-trim-white {the same with 86 fF of trim is 10.86 uV} {
    lassign [noise::summing_terms 0.0 1.28e-8 0.0 2e4 [noise::referral 1e-12 86e-15] 128] white
    format %.3f [expr {1e6 * sqrt($white)}]
} 10.860

test referral-flicker {in-band excess over the floor refers 1:1} {
    # 1e-10 V^2 in band over a floor of 1e-16 V^2/Hz in 2e4 Hz leaves 9.8e-11 V^2
    lassign [noise::summing_terms 1e-10 1.28e-8 1e-16 2e4 1.0 128] white flicker
    list [format %.4e $white] [format %.4e $flicker]
} {9.9234e-11 9.8000e-11}

test referral-refused {a Cs1 of zero fails} -body {
    noise::referral 0 86e-15
} -returnCodes error -match glob -result {*Cs1 must be positive*}

test summing-swapped {a wide total below the band total fails} -body {
    noise::summing_terms 5e-9 2e-12 1e-16 2e4 1.0 128
} -returnCodes error -match glob -result {*below the in-band*}

test summing-garbled {a value that is no number fails} -body {
    noise::summing_terms 2e-12 abc 1e-16 2e4 1.0 128
} -returnCodes error -match glob -result {*not a non-negative number*}

test contributions-read {device shares add up, repeated instances under one name} {
    lassign [noise::read_contributions [file join $cases noise_contributions.txt]] total shares
    list [format %.3e $total] [format %.3e [dict get $shares xint1.xota.xmsinkp]] \
        [format %.3e [dict get $shares xladder.xr1.rbody]] [dict size $shares] \
        [lindex [noise::largest $shares 1] 0 0]
} {2.500e-09 2.000e-09 1.000e-10 3 xint1.xota.xmsinkp}

test contributions-garbled {a garbled share fails} -body {
    noise::read_contributions [file join $cases noise_contributions_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test contributions-empty {a file without shares fails} -body {
    noise::read_contributions [file join $cases noise_good.log]
} -returnCodes error -match glob -result {*no onoise_total*}

test log-read {figures from a log} {
    dict get [noise::read_log [file join $cases noise_good.log] {noise_sum_band_v2 noise_sum_wide_v2}] noise_sum_wide_v2
} 3.5e-09

test log-missing-name {a log without a figure fails} -body {
    noise::read_log [file join $cases noise_good.log] {noise_sum_floor_v2hz}
} -returnCodes error -match glob -result {*0 lines for noise_sum_floor_v2hz*}

test log-garbled {a garbled figure fails} -body {
    noise::read_log [file join $cases noise_garbled.log] {noise_sum_band_v2}
} -returnCodes error -match glob -result {*not a number*}

test log-missing-file {a missing log fails} -body {
    noise::read_log [file join $cases no_such.log] {noise_sum_band_v2}
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
