# Figures of the modulator bench from its wrdata record
source [file join [file dirname [info script]] .. tcl measure.tcl]

set tclk 195.3125e-9
set vdd $env(SIGNOFF_VDD)
set columns [measure::read_columns [file join $env(SIGNOFF_DIR) modulator.dat]]
set times [dict get $columns time]

# 128 cycles after 32 of settling
set mean [measure::weighted_mean [measure::bitstream $columns $vdd $tclk 32 128]]
puts [format "mean = %.6f" $mean]
puts [format "mean_error_pct = %.4f" [expr {100.0 * abs($mean - 0.3 / 0.9)}]]

# output common modes, read 3 ns before every clock edge
set edges {}
set first {}
set second {}
set references {}
for {set edge 1} {$edge <= 320} {incr edge} {
    set t [expr {$edge * $tclk / 2.0 - 3e-9}]
    lappend edges $t
    foreach name {x1p x1n x2p x2n vcm} {
        set value($name) [measure::sample $times [dict get $columns v(xdut.$name)] $t]
    }
    lappend first [expr {($value(x1p) + $value(x1n)) / 2.0}]
    lappend second [expr {($value(x2p) + $value(x2n)) / 2.0}]
    lappend references $value(vcm)
}
set settled1 [measure::settle_time $edges $first $references 0.02]
set settled2 [measure::settle_time $edges $second $references 0.02]
puts [format "startup_us = %.3f" [expr {1e6 * max($settled1, $settled2)}]]

# differential swings over the window
set peak1 0.0
set peak2 0.0
foreach t $edges {
    if {$t < 32 * $tclk} continue
    set d1 [expr {[measure::sample $times [dict get $columns v(xdut.x1p)] $t] - [measure::sample $times [dict get $columns v(xdut.x1n)] $t]}]
    set d2 [expr {[measure::sample $times [dict get $columns v(xdut.x2p)] $t] - [measure::sample $times [dict get $columns v(xdut.x2n)] $t]}]
    set peak1 [expr {max($peak1, abs($d1))}]
    set peak2 [expr {max($peak2, abs($d2))}]
}
puts [format "x1_peak_v = %.4f" $peak1]
puts [format "x2_peak_v = %.4f" $peak2]

# clock to dout, for the model
set delays [measure::clock_to_output $columns $vdd $tclk 32 128]
puts [format "clk_to_dout_min_ns = %.3f" [expr {1e9 * [tcl::mathfunc::min {*}$delays]}]]
puts [format "clk_to_dout_max_ns = %.3f" [expr {1e9 * [tcl::mathfunc::max {*}$delays]}]]
