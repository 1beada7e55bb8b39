# Trim bench: offset at code 16, each bit's step, and the offset at the searched code, one
# corner and sample
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]
source [file join $root tcl coefficients.tcl]
source [file join $root benches trim_settings.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq {}} {
        puts stderr "trim: $name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# Deck. The transient stops while the search runs, and the sources Vset4 .. Vset0
# then move the trim pins to the chosen code; alter and resume keep the sample's mismatch
# and state, so the chosen code needs no operating point of its own.
set deck [open [file join $dir trim.sp] w]
puts $deck "jarrah-loop trim: integrator1 through swdrive, cal = 1, alternating decisions"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $env(SIGNOFF_NETLIST)"
puts $deck ".include [file join $root benches trim_circuit.inc]"
puts $deck [trim::pin_sources [list {*}$schedule $last_code [expr {$after_cycles + 2}]] $tclk $vdd 1]
puts $deck ".options klu noinit"
set saved [lrange $trim::columns_needed 1 end]
puts $deck ".save [join $saved]"
puts $deck ".control"
puts $deck "set wr_singlescale"
puts $deck "set wr_vecnames"
puts $deck [format "stop when time > %.6e" $stop_time]
# 2 ns steps at most: the x1 drift agrees with 0.5 ns steps within 5 uV a cycle
puts $deck "tran 2n [format %.6e $run_end]"
puts $deck "wrdata first.dat [join $saved]"
puts $deck "shell tclsh [file join $root benches trim_search.tcl]"
puts $deck "load search.raw"
foreach bit {0 1 2 3 4} {
    puts $deck "let level$bit = set$bit"
    puts $deck "alter vset$bit dc = \$&level$bit"
}
puts $deck "setplot tran1"
puts $deck "delete all"
puts $deck "resume"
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
file delete -force trim.dat trim.log first.dat search.raw search.log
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
    set figures [trim::analyse [trim::truncate [measure::read_columns first.dat] $first_end] \
        $vdd $tclk $settle]
    set search [trim::read_search_file search.log]
    set channel [open search.log r]
    if {![regexp -line {^search_cpu_s = ([0-9.]+)$} [read $channel] -> search_cpu]} {
        error "trim: the search log has no CPU time"
    }
    close $channel
    set code [dict get $search code]
    set residual [trim::held_offset [measure::read_columns trim.dat] $vdd $tclk $search_cycle \
        $after_cycles [dict get $figures a1] $code]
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
puts [format "offset_after_mv = %.4f" [trim::offset_after_mv $residual]]
puts [format "offset_after_signed_mv = %.4f" [expr {1e3 * $residual}]]
puts "code_after = $code"
puts [format "model_residual_mv = %.4f" [expr {1e3 * [dict get $search model_residual]}]]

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
full steps of each bit; offset_after_mv is the magnitude of the offset on transistors at\
code_after, the code that startup_cal chose on the model, and model_residual_mv is the\
model's own residual there; ngspice and the search took %.1f CPU s, %.1f of them in Icarus"\
    $a1 $designed $cpu $search_cpu]
