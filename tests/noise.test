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

test ota-white-only {a flat floor folds as wide over OSR} {
    # 1e-16 V^2/Hz to 50 MHz, band 20 kHz, gain 0.5
    lassign [noise::ota_terms 2e-12 5e-9 1e-16 2e4 0.5 128] white flicker
    list [format %.4e $white] [format %.1f $flicker]
} {1.5625e-10 0.0}

test ota-flicker {the in-band excess over the floor is flicker} {
    lassign [noise::ota_terms 6e-12 5e-9 1e-16 2e4 0.5 128] white flicker
    list [format %.4e $white] [format %.4e $flicker]
} {1.5612e-10 1.6000e-11}

test ota-swapped {a wide total below the band total fails} -body {
    noise::ota_terms 5e-9 2e-12 1e-16 2e4 0.5 128
} -returnCodes error -match glob -result {*below the in-band*}

test ota-garbled {a value that is no number fails} -body {
    noise::ota_terms 2e-12 abc 1e-16 2e4 0.5 128
} -returnCodes error -match glob -result {*not a non-negative number*}

test log-read {figures from a log} {
    dict get [noise::read_log [file join $cases noise_good.log] {noise_out_band_v2 noise_out_wide_v2}] noise_out_wide_v2
} 3.5e-09

test log-missing-name {a log without a figure fails} -body {
    noise::read_log [file join $cases noise_good.log] {noise_out_floor_v2hz}
} -returnCodes error -match glob -result {*0 lines for noise_out_floor_v2hz*}

test log-garbled {a garbled figure fails} -body {
    noise::read_log [file join $cases noise_garbled.log] {noise_out_band_v2}
} -returnCodes error -match glob -result {*not a number*}

test log-missing-file {a missing log fails} -body {
    noise::read_log [file join $cases no_such.log] {noise_out_band_v2}
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
