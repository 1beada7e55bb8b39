# One-sided output ranges at 60 dB of incremental gain from the swing bench's points
source [file join [file dirname [info script]] .. tcl measure.tcl]

set path [file join $env(SIGNOFF_DIR) run.log]
set channel [open $path r]
set text [read $channel]
close $channel

set points {}
foreach {line ota side level gain} [regexp -all -inline -line \
        {^swing_point (ota[12]) ([01]) (\S+) (\S+)$} $text] {
    set side [expr {$side ? "p" : "n"}]
    set direction [expr {$level >= 0 ? "above" : "below"}]
    if {abs($level) < 1e-3} {
        # the first point of each sweep sits at vcm and starts both directions
        foreach direction {above below} {
            dict lappend points "$ota $side $direction" [list 0.0 $gain]
        }
        continue
    }
    dict lappend points "$ota $side $direction" [list [expr {abs($level)}] $gain]
}
if {[dict size $points] != 8} {
    error "swing: $path holds [dict size $points] of the 8 sweeps"
}

foreach ota {ota1 ota2} {
    foreach direction {below above} {
        set ranges {}
        foreach side {p n} {
            set sweep [dict get $points "$ota $side $direction"]
            # each sweep appears twice at vcm (from the up and down runs); keep one
            set sweep [lsort -real -index 0 -unique $sweep]
            lappend ranges [measure::range_limit [lmap point $sweep {lindex $point 0}] \
                [lmap point $sweep {lindex $point 1}] 60.0]
        }
        puts [format "%s_%s_p_v = %.4f" $ota $direction [lindex $ranges 0]]
        puts [format "%s_%s_n_v = %.4f" $ota $direction [lindex $ranges 1]]
        puts [format "%s_%s_v = %.4f" $ota $direction [tcl::mathfunc::min {*}$ranges]]
    }
}
