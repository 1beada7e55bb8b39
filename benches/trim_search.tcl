# Trim bench, search step: run by ngspice while the transient is stopped. It measures the
# schedule's offset and steps, runs startup_cal around the model in Icarus with them, and
# writes the chosen code as search.raw for ngspice to load.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]
source [file join $root benches trim_settings.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq {}} {
        puts stderr "trim search: $name is not set"
        exit 1
    }
}
set vdd $env(SIGNOFF_VDD)
cd $env(SIGNOFF_DIR)
file delete -force search.raw search.log search.vvp

# children's CPU time, in clock ticks, from /proc
proc child_ticks {} {
    set channel [open /proc/self/stat r]
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    expr {[lindex $fields 14] + [lindex $fields 15]}
}

if {[catch {
    set columns [trim::truncate [measure::read_columns first.dat] $first_end]
    set figures [trim::analyse $columns $vdd $tclk $settle]
    set v16 [dict get $figures offsets 16]
    set steps [dict get $figures steps]

    set sources [lmap name {rtl/startup_cal.sv rtl/jarrah_loop_model.sv benches/trim_search_tb.sv} {
        file join $root $name
    }]
    set plusargs [list [format +v16=%.6e $v16]]
    foreach bit {0 1 2 3 4} step $steps {
        lappend plusargs [format +step$bit=%.6e $step]
    }
    set before [child_ticks]
    if {[catch {exec iverilog -g2012 -o search.vvp -s trim_search_tb {*}$sources 2>@1} message]} {
        error "trim search: iverilog failed: $message"
    }
    if {[catch {exec vvp -n search.vvp {*}$plusargs > search.log 2>@1} message]} {
        error "trim search: vvp failed: $message"
    }
    set cpu [expr {([child_ticks] - $before) / 100.0}]
    set search [trim::read_search_file search.log]

    # the model must have taken the sample's own figures
    foreach got [list [dict get $search v16] {*}[dict get $search steps]] sent [list $v16 {*}$steps] {
        if {abs($got - $sent) > 1e-8} {
            error "trim search: the model took [format %.6e $got] V in place of [format %.6e $sent] V"
        }
    }

    set channel [open search.raw.part w]
    puts $channel [trim::search_raw [dict get $search code] $last_code $vdd]
    close $channel
    set channel [open search.log a]
    puts $channel [format "search_cpu_s = %.2f" $cpu]
    close $channel
    file rename -force search.raw.part search.raw
} message]} {
    puts stderr "trim search: $message"
    exit 1
}
