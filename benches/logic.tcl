# Logic bench: startup_cal around the loop model in Icarus, with its reset test
set root [file normalize [file join [file dirname [info script]] ..]]

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq {}} {
    puts stderr "logic: SIGNOFF_DIR is not set"
    exit 1
}
set sources [lmap name {rtl/startup_cal.sv rtl/jarrah_loop_model.sv benches/logic_tb.sv} {
    file join $root $name
}]
foreach source $sources {
    if {![file readable $source]} {
        puts stderr "logic: $source is missing"
        exit 1
    }
}

# children's CPU time, in clock ticks, from /proc
proc child_ticks {} {
    set channel [open /proc/self/stat r]
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    expr {[lindex $fields 14] + [lindex $fields 15]}
}

cd $env(SIGNOFF_DIR)
file delete -force logic.vvp logic.log
set before [child_ticks]
if {[catch {exec iverilog -g2012 -o logic.vvp -s logic_tb {*}$sources 2>@1} message]} {
    puts stderr "logic: iverilog failed\n$message"
    exit 1
}
set failed [catch {exec vvp -n logic.vvp +seed=1 > logic.log 2>@1} message]
set cpu [expr {([child_ticks] - $before) / 100.0}]
set channel [open logic.log r]
set log [read $channel]
close $channel

# a run that stopped early, or that printed an error, gives no figures
set reason {}
if {$failed} {
    set reason $message
} elseif {[regexp -nocase -line {^.*(error|fatal).*$} $log reason]} {
} elseif {![regexp -line {^logic bench complete$} $log]} {
    set reason "no completion line"
}
if {$reason ne {}} {
    puts stderr "logic: vvp failed: $reason"
    puts stderr [string range $log end-2000 end]
    exit 1
}

foreach line [split $log \n] {
    if {[string match "case *" $line] || [string match "  *" $line]} {
        puts $line
    }
}
foreach name {failures unknown_outputs} {
    if {![regexp -line "^$name = (\\d+)\$" $log -> value]} {
        puts stderr "logic: $name is missing from the run's output"
        exit 1
    }
    puts "$name = $value"
}
puts [format "note: %s; Icarus took %.1f CPU s" [lindex [regexp -inline -line {^cases = \d+$} $log] 0] $cpu]
