# In-band noise estimate from the noise bench's log
source [file join [file dirname [info script]] .. tcl noise.tcl]

set osr 128
set cs1 1e-12
set trim_cap [expr {31 * 2.78e-15}]
set a1 [expr {20.0 / 96.0}]
set temp $env(SIGNOFF_TEMP)

set log [noise::read_log [file join $env(SIGNOFF_DIR) run.log] \
    {noise_out_band_v2 noise_out_wide_v2 noise_out_floor_v2hz}]
lassign [noise::ota_terms [dict get $log noise_out_band_v2] [dict get $log noise_out_wide_v2] \
    [dict get $log noise_out_floor_v2hz] [expr {20e3 - 20}] $a1 $osr] white flicker

set terms [dict create \
    ktc_cs1_uv [noise::ktc_v2 $temp $cs1 $osr] \
    ktc_trim_uv [noise::trim_v2 $temp $trim_cap $cs1 $osr] \
    ota_white_uv $white \
    ota_flicker_uv $flicker]
set total 0.0
dict for {name v2} $terms {
    puts [format "%s = %.3f" $name [expr {1e6 * sqrt($v2)}]]
    set total [expr {$total + $v2}]
}
puts "note: every noise figure is an estimate from kT/C and a held-phase .noise run"
puts [format "inband_uv = %.3f" [expr {1e6 * sqrt($total)}]]
