# Model runs for the datasheet curves, with the tt parameters of a recorded sign-off run
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl model.tcl]

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

if {$argc != 2} {
    fail "usage: tclsh datasheet/model_runs.tcl RUN_FOLDER OUTPUT_FOLDER"
}
lassign $argv run output
set parameter_file [file join $run spec model tt model_parameters.txt]
if {![file readable $parameter_file]} {
    fail "no model parameters at $parameter_file"
}

# parameters, one "name = value" a line
set channel [open $parameter_file r]
set lines [split [string trim [read $channel]] \n]
close $channel
set settings [dict create]
foreach line $lines {
    if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} [string trim $line] -> name value]
            || ![string is double -strict $value]} {
        fail "garbled line in $parameter_file: '$line'"
    }
    dict set settings $name $value
}
foreach name {a1 b1 c1 a2 v16 vref leak1 leak2 noise_rms clip1_v clip2_v} {
    if {![dict exists $settings $name]} {
        fail "$parameter_file has no $name"
    }
}

file mkdir $output
set before [clock milliseconds]
if {[catch {
    model::compile $output

    # spectrum at -6 dBFS, the amplitude of the sndr row
    set record [spectrum::read_record [model::run $output [dict merge $settings {amplitude 0.45}] spectrum.txt]]
    set sndr_6 [dict get [spectrum::sndr $record] sndr_db]

    # SNDR against level, clipped at the run's clip levels as in the sndr rows
    set levels {-80 -70 -60 -50 -40 -30 -20 -15 -10 -8 -6 -5 -4 -3 -2 -1 -0.5}
    set sweep [open [file join $output sndr_levels.csv] w]
    puts $sweep "level_dbfs,amplitude_v,sndr_db"
    foreach level $levels {
        set amplitude [format %.6f [expr {$spectrum::reference_v * pow(10.0, $level / 20.0)}]]
        set sndr [model::sndr $output [dict merge $settings [list amplitude $amplitude]] level.txt]
        puts $sweep [format "%s,%s,%.2f" $level $amplitude $sndr]
    }
    close $sweep
    file delete [file join $output level.txt]

    # slow ramp without clipping, as in the msa row
    set path [model::run $output [dict merge $settings {ramp 1 samples 100000 clip 0}] ramp.txt]
    set inputs {}
    set states {}
    foreach line [spectrum::read_record $path] {
        lassign $line input state
        lappend inputs $input
        lappend states $state
    }
    set msa [spectrum::msa $inputs $states]
    set tenth [expr {[llength $states] / 10}]
    set sum 0.0
    foreach state [lrange $states 0 [expr {$tenth - 1}]] {
        set sum [expr {$sum + $state * $state}]
    }
    set threshold [expr {20.0 * sqrt($sum / $tenth)}]
} message]} {
    fail $message
}

set figures [open [file join $output figures.txt] w]
puts $figures [format "sndr_db = %.2f" $sndr_6]
puts $figures [format "msa = %.4f" $msa]
puts $figures [format "msa_threshold_v = %.6f" $threshold]
puts $figures "parameters = $parameter_file"
close $figures
puts [format "datasheet: sndr %.2f dB at -6 dBFS, msa %.4f, model runs took %.1f s" \
    $sndr_6 $msa [expr {([clock milliseconds] - $before) / 1000.0}]]
