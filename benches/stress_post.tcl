# Worst terminal voltages of every MOSFET kind in the stress bench's record
source [file join [file dirname [info script]] .. tcl stress.tcl]

set folder $env(SIGNOFF_DIR)

# the time at which cal falls, from the deck as it ran
set channel [open [file join $folder run.sp] r]
set deck [read $channel]
close $channel
if {![regexp -line {^\.param cal_end = ([0-9.eE+-]+)(u|n)?\s*$} $deck -> value suffix]
        || ![string is double -strict $value]} {
    error "stress: the run's deck gives no '.param cal_end = TIME'"
}
set cal_end [expr {$value * [dict get {u 1e-6 n 1e-9 {} 1.0} $suffix]}]

proc time_text {t} {
    format "%.3f ns" [expr {1e9 * $t}]
}

# netlist as ngspice ran it, the kit's model files left out
set lines [stress::read_lines [file join $folder run.sp] [list $folder [pwd]] [list $env(PDK_ROOT)]]
set devices [stress::devices $lines]
set nodes {}
foreach device $devices {
    foreach node [lrange $device 3 6] {
        if {$node ne "0"} {
            dict set nodes $node 1
        }
    }
}
set states {xdut.x1p xdut.x1n xdut.x2p xdut.x2n}
set record [stress::read_raw [file join $folder stress.raw] [lsort -unique [list {*}[dict keys $nodes] {*}$states]]]
set unlisted [stress::unlisted [dict get $record names] $devices]
if {[llength $unlisted]} {
    error "stress: ngspice ran [llength $unlisted] MOSFETs that the netlist reading missed:\
        [lrange $unlisted 0 9]"
}
set times [dict get $record times]
set vectors [dict get $record vectors]
set result [stress::worst $devices $times $vectors]

# per kind
set labels {vds |Vds| vgs |Vgs| vgd |Vgd| vbs_max {highest Vbs} vbs_min {lowest Vbs}}
foreach kind [lsort [dict keys $result]] {
    set count [llength [lsearch -all -index 1 -exact $devices $kind]]
    puts "note: $kind, $count devices"
    foreach quantity $stress::quantities {
        lassign [dict get $result $kind $quantity] value name t
        puts [format "note: %s %s %.4f V, %s at %s" $kind [dict get $labels $quantity] $value $name [time_text $t]]
        puts [format "%s_%s_v = %.4f" $kind $quantity $value]
    }
}

# the figures of the rows
foreach polarity {n p} {
    set worst [stress::polarity_worst $result $devices $polarity]
    foreach group {terminal vbs_max vbs_min} {
        lassign [dict get $worst $group] value quantity kind name t
        puts [format "note: %smos %s from %s %s of %s at %s" $polarity $group $kind \
            [dict get $labels $quantity] $name [time_text $t]]
        puts [format "%smos_%s_v = %.4f" $polarity $group $value]
    }
}

# integrator states in the overload
foreach stage {1 2} {
    set after {}
    foreach t $times p [dict get $vectors xdut.x${stage}p] n [dict get $vectors xdut.x${stage}n] {
        if {$t >= $cal_end} {
            lappend after [expr {$p - $n}]
        }
    }
    puts [format "note: x%d from %.3f to %.3f V differential after cal is released" $stage \
        [tcl::mathfunc::min {*}$after] [tcl::mathfunc::max {*}$after]]
}
puts [format "note: %d MOSFETs, %d time points from %s to %s, cal released at %s" \
    [llength $devices] [llength $times] [time_text [lindex $times 0]] [time_text [lindex $times end]] \
    [time_text $cal_end]]
