# In-band noise estimate from the noise bench's log and device shares
source [file join [file dirname [info script]] .. tcl noise.tcl]

set osr 128
set cs1 1e-12
set trim_cap [expr {31 * 2.78e-15}]
set temp $env(SIGNOFF_TEMP)
set directory $env(SIGNOFF_DIR)

set log [noise::read_log [file join $directory run.log] \
    {noise_sum_band_v2 noise_sum_wide_v2 noise_sum_floor_v2hz}]
set referral [noise::referral $cs1 $trim_cap]
lassign [noise::summing_terms [dict get $log noise_sum_band_v2] [dict get $log noise_sum_wide_v2] \
    [dict get $log noise_sum_floor_v2hz] [expr {20e3 - 20}] $referral $osr] white flicker

set terms [dict create \
    ktc_cs1_uv [noise::ktc_v2 $temp $cs1 $osr] \
    ktc_trim_uv [noise::trim_v2 $temp $trim_cap $cs1 $osr] \
    summing_white_uv $white \
    summing_flicker_uv $flicker]
puts [format "referral = %.4f" $referral]
set total 0.0
dict for {name v2} $terms {
    puts [format "%s = %.3f" $name [expr {1e6 * sqrt($v2)}]]
    set total [expr {$total + $v2}]
}

# largest devices at the summing nodes, and the phase-2 switches that 4kT/Cs1 also holds
foreach run {band wide} {
    lassign [noise::read_contributions [file join $directory noise_$run.txt]] run_total shares
    set rank 0
    foreach pair [noise::largest $shares 5] {
        lassign $pair name v2
        puts [format "largest_%s_%d: %s %.1f %%" $run [incr rank] $name [expr {100.0 * $v2 / $run_total}]]
    }
    if {$run eq "wide"} {
        set switches 0.0
        dict for {name v2} $shares {
            if {[regexp {^xint1\.xm[^.]*$} $name]} {
                set switches [expr {$switches + $v2}]
            }
        }
        puts [format "switch_share_pct = %.1f" [expr {100.0 * $switches / $run_total}]]
    }
}

puts "note: every noise figure is an estimate from kT/C and a held-phase .noise run;\
the phase-2 switch noise is in both ktc_cs1_uv and summing_white_uv"
puts [format "inband_uv = %.3f" [expr {1e6 * sqrt($total)}]]
