# Trim bench, transistor half: offset at code 16 and each bit's step, one corner and sample
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]
source [file join $root tcl coefficients.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq {}} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set tclk 195.3125e-9

# code and cycles; the first two cycles of code 16 settle the start
set schedule {16 4 17 2 18 2 20 2 24 2 0 2}
set settle 2
set cycles [llength [trim::codes $schedule]]

# deck
set deck [open [file join $dir trim.sp] w]
puts $deck "jarrah-loop trim: integrator1 through swdrive, cal = 1, alternating decisions"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $env(SIGNOFF_NETLIST)"
puts $deck ".include [file join $root benches trim_circuit.inc]"
puts $deck [trim::pin_sources $schedule $tclk $vdd]
puts $deck ".options klu noinit"
set saved [lrange $trim::columns_needed 1 end]
puts $deck ".save [join $saved]"
puts $deck ".control"
puts $deck "set wr_singlescale"
puts $deck "set wr_vecnames"
# 2 ns steps at most: the x1 drift agrees with 0.5 ns steps within 5 uV a cycle
puts $deck "tran 2n [format %.6e [expr {($cycles + 1) * $tclk}]]"
puts $deck "wrdata trim.dat [join $saved]"
puts $deck ".endc"
puts $deck ".end"
close $deck

set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $init

# children's CPU time, in clock ticks, from /proc
proc child_ticks {} {
    set channel [open /proc/self/stat r]
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    expr {[lindex $fields 14] + [lindex $fields 15]}
}

cd $dir
file delete -force trim.dat trim.log
set before [child_ticks]
set failed [catch {exec ngspice -b trim.sp >& trim.log} message]
set cpu [expr {([child_ticks] - $before) / 100.0}]
set channel [open trim.log r]
set log [read $channel]
close $channel
if {$failed || [regexp -nocase -line {^\s*error|source stepping failed|op failed|timestep too small|singular matrix|aborted} $log line]} {
    puts stderr "trim: ngspice failed at $env(SIGNOFF_CORNER): [expr {$failed ? $message : $line}]"
    puts stderr [string range $log end-2000 end]
    exit 1
}

if {[catch {
    set figures [trim::analyse [measure::read_columns trim.dat] $vdd $tclk $settle]
} message]} {
    puts stderr $message
    exit 1
}

set offsets [dict get $figures offsets]
puts [format "offset_before_mv = %.4f" [expr {1e3 * [dict get $offsets 16]}]]
foreach bit {0 1 2 3 4} step [dict get $figures steps] {
    puts [format "step_b%d_mv = %.4f" $bit [expr {1e3 * $step}]]
}
puts [format "weight_error_pct = %.3f" [trim::weight_error [dict get $figures steps]]]
puts [format "a1 = %.5f" [dict get $figures a1]]
puts [format "x1_peak_v = %.4f" [dict get $figures x1_peak]]
puts [format "cal_deviation_mv = %.4f" [expr {1e3 * [dict get $figures cal_deviation]}]]

if {[catch {
    set designed [dict get [coefficients::read_coefficients [file join $root tcl coefficients.txt]] a1_realised]
} message]} {
    puts stderr "trim: $message"
    exit 1
}
set a1 [dict get $figures a1]
if {abs($a1 / $designed - 1) > 0.05} {
    puts stderr [format "trim: measured a1 %.5f is more than 5 %% from Cs1/Ci1 = %.5f" $a1 $designed]
    exit 1
}
puts [format "note: offset_before_mv is the offset at code 16 and holds that code's +0.5 step;\
a1 is measured on the DAC step (%.5f against %.5f from the unit counts); the steps are the\
full steps of each bit; ngspice took %.1f CPU s" $a1 $designed $cpu]
