# Modulator bench: the whole circuit from a supply ramp, then the block runs for the
# model's parameters and the model from the transistor states at cycle 32
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl bench.tcl]

bench::start modulator
set dir $bench::dir
set vdd $bench::vdd
set tclk $bench::tclk
set first 32
set count 128

if {[catch {coefficients::read_coefficients [file join $root tcl coefficients.txt]} design]} {
    bench::fail $design
}

# input and code as the modulator deck sets them
set deck [bench::read_text [file join $root benches modulator.sp]]
foreach name {vdiff cal bit4 bit3 bit2 bit1 bit0} {
    if {![regexp -line "^\\.param $name = (\\S+)\\s*$" $deck -> value] || ![string is double -strict $value]} {
        bench::fail "benches/modulator.sp sets no .param $name"
    }
    set deck_param($name) $value
}
if {$deck_param(cal) != 0} {
    bench::fail "benches/modulator.sp runs with cal = $deck_param(cal), and the model runs with cal = 0"
}
set code 0
foreach bit {4 3 2 1 0} {
    set code [expr {2 * $code + ($deck_param(bit$bit) != 0)}]
}

# whole circuit, timed on its own, and its figures from the deck and the post script
set log [bench::project_deck modulator benches/modulator.sp]
set transient_cpu [dict get $bench::cpu modulator]
set circuit_figures [list power_mw [bench::figure $log power_mw]]
set ref_peaks [regexp -all -inline -line {^ref_peak_cycle (\d+) (\S+)$} $log]
if {[llength $ref_peaks] != 96} {
    bench::fail "benches/modulator.sp printed [expr {[llength $ref_peaks] / 3}] of the 32 cycles' reference peaks"
}
set env(SIGNOFF_DIR) [file join $dir modulator]
if {[catch {exec tclsh [file join $root benches modulator_post.tcl]} post]} {
    bench::fail "the modulator post script failed: $post"
}
set env(SIGNOFF_DIR) $dir
foreach line [split [string trim $post] \n] {
    if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
        bench::fail "the modulator post script printed '$line'"
    }
    lappend circuit_figures $name $value
}
foreach name {mean_error_pct startup_us x1_peak_v x2_peak_v} {
    if {![dict exists $circuit_figures $name]} {
        bench::fail "the modulator post script printed no $name"
    }
}

# reference peaks: the cycles that start before the start-up time, and the rest of the 32
set startup_s [expr {1e-6 * [dict get $circuit_figures startup_us]}]
set startup_peak 0.0
set settled_peak 0.0
set settled_cycles 0
foreach {line cycle peak} $ref_peaks {
    if {![string is double -strict $peak] || $peak != $peak} {
        bench::fail "benches/modulator.sp printed '$line'"
    }
    if {$cycle * $tclk < $startup_s} {
        set startup_peak [expr {max($startup_peak, $peak)}]
    } else {
        set settled_peak [expr {max($settled_peak, $peak)}]
        incr settled_cycles
    }
}
if {$settled_cycles == 0} {
    bench::fail "start-up took all 32 cycles, so no settled reference peak was seen"
}
lappend circuit_figures startup_ref_peak_ma $startup_peak settled_ref_peak_ma $settled_peak

# Starting states, read in phase 1 of cycle 32, after the step that the decision of
# that cycle sees and before the next one
if {[catch {
    set columns [measure::read_columns [file join $dir modulator modulator.dat]]
    set times [dict get $columns time]
    set t [expr {($first + 1) * $tclk - $trim::x1_lead}]
    foreach state {x1 x2} {
        set start($state) [expr {[measure::sample $times [dict get $columns v(xdut.${state}p)] $t]
            - [measure::sample $times [dict get $columns v(xdut.${state}n)] $t]}]
    }
    set bits_transistors [measure::bitstream $columns $vdd $tclk $first $count]
    set mean_transistors [measure::weighted_mean $bits_transistors]
} message]} {
    bench::fail $message
}

# parameters of this corner
set loop [bench::loop_parameters $design]
set parameters [dict get $loop parameters]

# The model runs without noise, because the transistor transient has none, and any
# noise sample would move the model's mean and not the transistors'.
set settings [dict merge [bench::settings $parameters] [dict create \
    noise_rms 0 seed 1 \
    clip1_v [dict get $design range_v] clip2_v [dict get $design range_v] \
    x1 [format %.8g $start(x1)] x2 [format %.8g $start(x2)] \
    amplitude 0 dc $deck_param(vdiff) code $code settle 0 samples $count]]
if {[catch {
    model::compile $dir
    set bits_model [spectrum::read_record [model::run $dir $settings model.txt]]
    if {[llength $bits_model] != $count} {
        error "the model wrote [llength $bits_model] decisions, not $count"
    }
    set mean_model [measure::weighted_mean $bits_model]

    # the same model from reset, for the size of the state term alone
    set from_reset [dict merge $settings {x1 0 x2 0}]
    set mean_reset [measure::weighted_mean [spectrum::read_record [model::run $dir $from_reset reset.txt]]]
} message]} {
    bench::fail $message
}

# where the two streams part
set differing 0
set parting {}
for {set n 0} {$n < $count} {incr n} {
    if {[lindex $bits_transistors $n] != [lindex $bits_model $n]} {
        incr differing
        if {$parting eq {}} {set parting [expr {$first + $n}]}
    }
}

dict for {name entry} $parameters {
    lassign $entry value source
    puts [format "note: %-15s %-12.6g %s" $name $value $source]
}
puts [format "note: input %.4g V, code %d, cal 0; the model starts at cycle %d and runs %d cycles without noise" \
    $deck_param(vdiff) $code $first $count]
puts [format "note: %d of %d decisions differ%s" $differing $count \
    [expr {$parting eq {} ? "" : ", the first at cycle $parting"}]]
puts [format "note: the model from reset gives %.6f, %.4f %%FS from the transistors" \
    $mean_reset [expr {100.0 * abs($mean_transistors - $mean_reset)}]]
puts "note: one decision moves the weighted mean by at least 2/4160, 0.048 %FS"
puts [format "note: startup_ref_peak_ma is the largest reference current in the cycles that start before %.3f us, settled_ref_peak_ma in the rest of the first 32 (%d cycles)" \
    [dict get $circuit_figures startup_us] $settled_cycles]
puts [format "note: the model clips at the design range, %.3f V, and the transistor states peak at %.4f V (x1) and %.4f V (x2) in the window" \
    [dict get $design range_v] [dict get $circuit_figures x1_peak_v] [dict get $circuit_figures x2_peak_v]]
bench::cpu_notes
foreach {name value} $circuit_figures {
    puts "$name = $value"
}
puts [format "transient_cpu_s = %.1f" $transient_cpu]
puts [format "mean_transistors = %.6f" $mean_transistors]
puts [format "mean_model = %.6f" $mean_model]
puts [format "x1_start_v = %.5f" $start(x1)]
puts [format "x2_start_v = %.5f" $start(x2)]
puts [format "agreement_pct = %.4f" [expr {100.0 * abs($mean_transistors - $mean_model)}]]
