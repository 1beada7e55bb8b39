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

# x1 per side and its common-mode dips after the phase edges, over the window
set from [expr {32 * $tclk}]
set to [expr {160 * $tclk}]
set x1p [dict get $columns v(xdut.x1p)]
set x1n [dict get $columns v(xdut.x1n)]
lassign [measure::extremes $times $x1p $from $to] x1p_low x1p_high
lassign [measure::extremes $times $x1n $from $to] x1n_low x1n_high
puts [format "x1p_low_v = %.4f" $x1p_low]
puts [format "x1p_high_v = %.4f" $x1p_high]
puts [format "x1n_low_v = %.4f" $x1n_low]
puts [format "x1n_high_v = %.4f" $x1n_high]
set x1cm [lmap p $x1p n $x1n {expr {($p + $n) / 2.0}}]
set phase1 {}
set phase2 {}
for {set cycle 32} {$cycle < 160} {incr cycle} {
    lappend phase2 [expr {$cycle * $tclk}]
    lappend phase1 [expr {($cycle + 0.5) * $tclk}]
}
puts [format "x1_cm_kick_phase2_mv = %.1f" [expr {1e3 * [measure::largest_dip $times $x1cm $phase2 3e-9 30e-9]}]]
puts [format "x1_cm_kick_phase1_mv = %.1f" [expr {1e3 * [measure::largest_dip $times $x1cm $phase1 3e-9 30e-9]}]]

# vcm over the window, and its largest swing within one cycle
set vcm [dict get $columns v(xdut.vcm)]
set first [measure::first_index $times $from]
set last [expr {[measure::first_index $times $to] - 1}]
set window [lrange $vcm $first $last]
puts [format "vcm_mean_v = %.4f" [expr {[tcl::mathop::+ {*}$window] / [llength $window]}]]
set ripple 0.0
foreach edge $phase2 {
    lassign [measure::extremes $times $vcm $edge [expr {$edge + $tclk}]] low high
    set ripple [expr {max($ripple, $high - $low)}]
}
puts [format "vcm_ripple_mv = %.2f" [expr {1e3 * $ripple}]]
