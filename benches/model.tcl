# Model bench: block runs for the model's parameters at this corner, then the model
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]

bench::start model
set dir $bench::dir
set osr 128

if {[catch {coefficients::read_coefficients [file join $root tcl coefficients.txt]} design]} {
    bench::fail $design
}
dict with design {}

# First-integrator curve, OTA2 gain, second integrator and comparator
set loop [bench::loop_parameters $design]
set parameters [dict get $loop parameters]
foreach name {a1 b1 c1 a2} {
    set $name [lindex [dict get $parameters $name] 0]
}
set delays [dict get $loop delays]

# Noise, from the noise bench's deck and its own post script
set log [bench::project_deck noise benches/noise.sp]
set env(SIGNOFF_DIR) [file join $dir noise]
if {[catch {exec tclsh [file join $root benches noise_post.tcl]} post]} {
    bench::fail "the noise post script failed: $post"
}
set env(SIGNOFF_DIR) $dir
set inband_uv [bench::figure $post inband_uv]

proc parameter {name value source} {
    global parameters
    if {![string is double -strict $value]} {
        bench::fail "parameter $name is not a number: '$value'"
    }
    dict set parameters $name [list $value $source]
}

parameter noise_rms [expr {$inband_uv * 1e-6 * sqrt($osr)}] \
    "noise bench estimate [format %.2f $inband_uv] uV in band, times sqrt(OSR)"

# Clip levels: the swing deck with the p outputs moving alone on a grid of 0.04 V from
# 0.24 V, because at ss_hot both OTAs fall below 60 dB near 0.29 V, and each direction
# stopped once both OTAs are below 60 dB, as only the first crossing counts. Each is twice the smaller one-sided
# range, as the design range is, without the x1 common-mode dip that the coefficients
# subtract, because the dip has passed when the phase ends.
set sizes {0 0.24 0.28 0.32 0.36 0.4 0.44 0.48 0.52 0.56 0.6 0.64}
set log [bench::project_deck swing benches/swing.sp [list \
    "foreach pside 1 0" "foreach pside 1" \
    "    foreach size 0 0.3 0.32 0.34 0.36 0.38 0.4 0.42 0.44 0.46 0.48 0.5 0.52 0.54 0.56 0.58 0.6 0.62 0.64" \
    "    foreach size $sizes" \
    "      destroy all" \
    "      if gain1 < 60 and gain2 < 60\n        destroy all\n        break\n      end\n      destroy all" \
    {echo "swing_points = 152"} {echo "swing: each direction ends at the first level where both OTAs are below 60 dB"}]]
if {[catch {measure::swing_limits $log p 60.0} limits]} {
    bench::fail "swing: $limits"
}
set levels [expr {[regexp -all -line {^swing_point ota1 } $log] - 1}]
foreach ota {ota1 ota2} stage {1 2} {
    set below [dict get $limits "$ota p below"]
    set above [dict get $limits "$ota p above"]
    parameter clip${stage}_v [expr {2.0 * min($below, $above)}] [format \
        "swing deck at this corner, x%dp moving over %d levels from vcm, 60 dB of gain at %.4f V below and %.4f V above, twice the smaller" \
        $stage $levels $below $above]
}
parameter seed 1 "fixed"

# parameter file
set channel [open [file join $dir model_parameters.txt] w]
dict for {name entry} $parameters {
    lassign $entry value source
    puts $channel [format "%s = %.6g" $name $value]
}
close $channel

# model runs
set settings [bench::settings $parameters]
set before [clock milliseconds]
if {[catch {
    model::compile $dir
    set sndr [model::sndr $dir [dict merge $settings {amplitude 0.45}] sndr.txt]
    set sndr_m4 [model::sndr $dir [dict merge $settings [list amplitude [format %.6f [expr {0.9 * pow(10.0, -4.0 / 20.0)}]]]] sndr_m4.txt]
    set msa [model::msa $dir $settings ramp.txt]
    set peak [spectrum::ntf_peak_gain $b1 $c1 $a2 $x2_scale]
} message]} {
    bench::fail $message
}
set model_seconds [expr {([clock milliseconds] - $before) / 1000.0}]

dict for {name entry} $parameters {
    lassign $entry value source
    puts [format "note: %-15s %-12.6g %s" $name $value $source]
}
puts [format "note: fit residual %.2f uV a cycle on x1, %.2f uV on x2" \
    [expr {1e6 * [dict get $loop residual1]}] [expr {1e6 * [dict get $loop residual2]}]]
puts [format "note: clock to dout %.2f, %.2f and %.2f ns (min, median, max of %d changes in the integrators transient)" \
    [expr {1e9 * [lindex $delays 0 0]}] [expr {1e9 * [lindex $delays [expr {[llength $delays] / 2}] 0]}] \
    [expr {1e9 * [lindex $delays end 0]}] [llength $delays]]
puts "note: clock to dout against |x2| as decided: [join [lmap pair [lsort -real -index 1 $delays] {
    format {%.2f ns at %.3f V} [expr {1e9 * [lindex $pair 0]}] [lindex $pair 1]}] {, }]"
puts "note: the model's DAC follows the decision at once and dout only carries it out, so the delay law moves dout alone"
puts "note: the noise is an estimate from kT/C and a held-phase .noise run, as the noise bench says"
puts "note: msa runs without clipping; the SNDR runs clip at the measured swing"
bench::cpu_notes
puts [format "note: the model runs and spectra took %.1f s" $model_seconds]
puts [format "a1 = %.6f" $a1]
puts [format "b1 = %.6f" $b1]
puts [format "c1 = %.6f" $c1]
puts [format "a2 = %.6f" $a2]
puts [format "sndr_db = %.2f" $sndr]
puts [format "sndr_m4_db = %.2f" $sndr_m4]
puts [format "msa = %.4f" $msa]
puts [format "ntf_peak_gain = %.4f" $peak]
