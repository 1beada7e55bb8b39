# kT/C check of the .noise integration; a figure off by more than 2 % fails the bench
source [file join [file dirname [info script]] .. tcl noise.tcl]

set log [noise::read_log [file join $env(SIGNOFF_DIR) run.log] {ktc_cap_f ktc_total_v2}]
set cap [dict get $log ktc_cap_f]
set expected [expr {$noise::boltzmann * ($env(SIGNOFF_TEMP) + 273.15) / $cap}]
set error [expr {100.0 * ([dict get $log ktc_total_v2] / $expected - 1.0)}]
puts [format "ktc_expected_v2 = %.5g" $expected]
puts [format "ktc_error_pct = %.3f" $error]
if {abs($error) > 2.0} {
    puts stderr "ktc: the .noise total is $error % off kT/C, more than 2 %"
    exit 1
}
