# Step of each bit and the worst departure from binary weights, from the trim_steps record
source [file join [file dirname [info script]] .. tcl trim.tcl]

set figures [trim::analyse [measure::read_columns [file join $env(SIGNOFF_DIR) trim_steps.dat]] \
    $env(SIGNOFF_VDD) 195.3125e-9 2]
foreach bit {0 1 2 3 4} step [dict get $figures steps] {
    puts [format "step_b%d_mv = %.4f" $bit [expr {1e3 * $step}]]
}
puts [format "weight_error_pct = %.3f" [trim::weight_error [dict get $figures steps]]]
puts [format "offset_code16_mv = %.4f" [expr {1e3 * [dict get $figures offsets 16]}]]
