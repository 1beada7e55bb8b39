# Bitstream means of the trim path bench, in percent of full scale
source [file join [file dirname [info script]] .. tcl measure.tcl]

set tclk 195.3125e-9
set vdd $env(SIGNOFF_VDD)
foreach code {0 31} {
    set columns [measure::read_columns [file join $env(SIGNOFF_DIR) code$code.dat]]
    set mean($code) [expr {100.0 * [measure::weighted_mean [measure::bitstream $columns $vdd $tclk 32 128]]}]
    puts [format "mean_code%d_pct = %.4f" $code $mean($code)]
}
puts [format "code_span_pct = %.4f" [expr {$mean(31) - $mean(0)}]]
