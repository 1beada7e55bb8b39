package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl spectrum.tcl]
set cases [file join [file dirname [info script]] cases]

set pi [expr {acos(-1.0)}]
set count 65536

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Seeded uniform numbers in 0 .. 1
proc uniform {} {
    global lcg
    set lcg [expr {(1103515245 * $lcg + 12345) % 2147483648}]
    expr {$lcg / 2147483648.0}
}

# In-band white noise made of equal tones at random phases, on every seventh bin from
# 8 to 250 clear of the sine and its harmonics, so that the noise power in the band is
# known exactly: each tone carries noise_v^2 / 2. Tones closer than 7 bins would share
# window lobes, and their cross terms would move the figure by a few tenths of a dB.
# The tones are summed by an inverse transform.
proc noise_record {noise_v} {
    global pi count lcg
    set lcg 12345
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    set tones 0
    for {set k 8} {$k <= 250} {incr k 7} {
        if {abs($k - 53) <= 6 || abs($k - 106) <= 6 || abs($k - 159) <= 6} continue
        set phase [expr {2.0 * $pi * [uniform]}]
        lset real $k [expr {0.5 * $noise_v * cos($phase)}]
        lset imaginary $k [expr {0.5 * $noise_v * sin($phase)}]
        lset real [expr {$count - $k}] [expr {0.5 * $noise_v * cos($phase)}]
        lset imaginary [expr {$count - $k}] [expr {-0.5 * $noise_v * sin($phase)}]
        incr tones
    }
    lassign [spectrum::fft $real $imaginary] record
    list $record $tones
}

# A sine at bin 53 with harmonics given as {order relative_amplitude}, and the noise
proc test_record {amplitude noise {harmonics {}}} {
    global pi count
    set record {}
    foreach extra $noise {
        set n [llength $record]
        set angle [expr {2.0 * $pi * $n / $count}]
        set value [expr {$amplitude * sin(53 * $angle) + $extra}]
        foreach {order relative} $harmonics {
            set value [expr {$value + $amplitude * $relative * sin($order * 53 * $angle)}]
        }
        lappend record $value
    }
    return $record
}

lassign [noise_record 1e-5] noise tones
set silence [lrepeat $count 0.0]
set noisy [test_record 0.5 $noise]
set expected [expr {10.0 * log10(0.5 * 0.5 / ($tones * 1e-5 * 1e-5))}]

test sndr-1 {a sine with known in-band white noise gives its SNDR within 0.2 dB} -body {
    set measured [dict get [spectrum::sndr $noisy 0] sndr_db]
    list [near $measured $expected 0.2] [dict get [spectrum::sndr $noisy 0] tone_bin]
} -result {1 53}

test sndr-2 {twice the amplitude shows as 6 dB more} -body {
    set doubled [test_record 1.0 $noise]
    set difference [expr {[dict get [spectrum::sndr $doubled 0] sndr_db] - [dict get [spectrum::sndr $noisy 0] sndr_db]}]
    near $difference [expr {20.0 * log10(2.0)}] 0.05
} -result 1

test sndr-3 {a third harmonic 70 dB down counts as distortion} -body {
    set distorted [test_record 0.5 $silence {3 3.1623e-4}]
    near [dict get [spectrum::sndr $distorted 0] sndr_db] 70.0 0.2
} -result 1

test sndr-4 {a second harmonic counts as well as the noise} -body {
    set distorted [test_record 0.5 $noise [list 2 [expr {sqrt($tones) * 1e-5 / 0.5}]]]
    near [dict get [spectrum::sndr $distorted 0] sndr_db] [expr {$expected - 10.0 * log10(2.0)}] 0.2
} -result 1

test sndr-5 {the noise outside 20 kHz is left out} -body {
    set record $noisy
    for {set n 0} {$n < $count} {incr n} {
        lset record $n [expr {[lindex $record $n] + 0.01 * sin(2.0 * $pi * 1000 * $n / $count)}]
    }
    near [dict get [spectrum::sndr $record 0] sndr_db] $expected 0.2
} -result 1

# Bitstreams
test record-1 {a +1/-1 record of 2^16 samples is read} -body {
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        lappend bits [expr {sin(2.0 * $pi * 53 * $n / $count) + 0.3 * sin(0.7 * $n) > 0 ? 1 : -1}]
    }
    dict get [spectrum::sndr $bits] tone_bin
} -result 53

test record-2 {a short record fails} -body {
    spectrum::sndr [lrepeat 1000 1 -1]
} -returnCodes error -match glob -result {*holds 2000 samples, not 65536}

test record-3 {a garbled sample fails} -body {
    set bits [lrepeat 32768 1 -1]
    lset bits 4000 0.5
    spectrum::sndr $bits
} -returnCodes error -match glob -result {*sample 4000 is '0.5'*}

test record-4 {a missing file fails} -body {
    spectrum::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*cannot read*}

# Stable amplitude
proc ramp {limit} {
    set inputs {}
    set states {}
    for {set n 0} {$n < 10000} {incr n} {
        set input [expr {0.9 * $n / 10000.0}]
        lappend inputs $input
        lappend states [expr {$input < $limit ? (($n % 2) ? 0.01 : -0.01) : 1.0}]
    }
    list $inputs $states
}

test msa-1 {the first state past 20 times the early rms gives the input as a fraction of 0.9 V} -body {
    lassign [ramp 0.81] inputs states
    near [spectrum::msa $inputs $states] 0.9 1e-3
} -result 1

test msa-2 {an earlier blow-up gives a lower figure} -body {
    lassign [ramp 0.45] inputs states
    near [spectrum::msa $inputs $states] 0.5 1e-3
} -result 1

test msa-3 {a state that grows but stays under 20 times the rms does not count} -body {
    lassign [ramp 0.45] inputs states
    set states [lmap state $states {expr {$state == 1.0 ? 0.19 : $state}}]
    spectrum::msa $inputs $states
} -returnCodes error -match glob -result {*never exceeds*}

test msa-4 {a garbled ramp fails} -body {
    lassign [ramp 0.45] inputs states
    lset states 10 x
    spectrum::msa $inputs $states
} -returnCodes error -match glob -result {*'x'*}

# NTF peak with the quantizer gain 1 / x2_scale
proc file_peak {path {a2_factor 1.0}} {
    set values [coefficients::read_coefficients $path]
    spectrum::ntf_peak_gain [dict get $values a1_realised] [dict get $values c1_realised] \
        [expr {$a2_factor * [dict get $values a2_realised]}] [dict get $values x2_scale]
}

test ntf-peak-1 {the first-cut capacitor counts give 2.04} -body {
    near [file_peak [file join $cases coefficients_first_cut.txt]] 2.04 0.01
} -result 1

test ntf-peak-2 {the present capacitor counts give 1.99, as the coefficient file says} -body {
    set path [file join [file dirname [info script]] .. tcl coefficients.txt]
    list [near [file_peak $path] 1.99 0.01] \
        [near [file_peak $path] [dict get [coefficients::read_coefficients $path] ntf_pi_gain_realised] 0.01]
} -result {1 1}

test ntf-peak-3 {a2 5 % high moves the peak up, 5 % low moves it down} -body {
    set path [file join $cases coefficients_first_cut.txt]
    set nominal [file_peak $path]
    list [expr {[file_peak $path 1.05] - $nominal > 0.05}] [expr {$nominal - [file_peak $path 0.95] > 0.05}]
} -result {1 1}

test ntf-peak-4 {the ideal loop gives 2} -body {
    near [spectrum::ntf_peak_gain 1.0 0.5359 1.2679 1.0] 2.0 0.005
} -result 1

test ntf-peak-5 {an unstable loop fails} -body {
    spectrum::ntf_peak_gain 1.0 0.5359 0.1 1.0
} -returnCodes error -match glob -result {*outside the unit circle*}

test ntf-peak-6 {a garbled coefficient fails} -body {
    spectrum::ntf_peak_gain 1.0 abc 1.2679 1.0
} -returnCodes error -match glob -result {*c1 must be a positive number*}

cleanupTests
