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

# The swing deck alone takes longer than this whole bench may at ff_cold, so the clip
# levels stay at the design range, twice the smaller one-sided swing at ss_cold.
parameter clip1_v $range_v "design value from the ss_cold swing in tcl/coefficients.txt, not measured at this corner"
parameter clip2_v $range_v "design value from the ss_cold swing in tcl/coefficients.txt, not measured at this corner"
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
puts "note: msa runs without clipping; the SNDR runs clip at the design swing"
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
