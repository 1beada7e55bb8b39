# One-sided output ranges at 60 dB of incremental gain from the swing bench's points
source [file join [file dirname [info script]] .. tcl measure.tcl]

set path [file join $env(SIGNOFF_DIR) run.log]
set channel [open $path r]
set text [read $channel]
close $channel

if {[catch {measure::swing_limits $text {p n} 60.0} limits]} {
    error "swing: $path: $limits"
}
foreach ota {ota1 ota2} {
    foreach direction {below above} {
        set ranges [lmap side {p n} {dict get $limits "$ota $side $direction"}]
        puts [format "%s_%s_p_v = %.4f" $ota $direction [lindex $ranges 0]]
        puts [format "%s_%s_n_v = %.4f" $ota $direction [lindex $ranges 1]]
        puts [format "%s_%s_v = %.4f" $ota $direction [tcl::mathfunc::min {*}$ranges]]
    }
}
