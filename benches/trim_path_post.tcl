# Bitstream means of the trim path bench, in percent of full scale
source [file join [file dirname [info script]] .. tcl measure.tcl]

set tclk 195.3125e-9
set vdd $env(SIGNOFF_VDD)
set columns [measure::read_columns [file join $env(SIGNOFF_DIR) trim_path.dat]]

# the code must change between the two windows and nowhere else
set times [dict get $columns time]
set trim4 [dict get $columns v(trim4)]
foreach cycle {95 97} level {0 1} {
    set value [measure::sample $times $trim4 [expr {$cycle * $tclk}]]
    if {abs($value - $level * $vdd) > 0.1 * $vdd} {
        error "trim_path: trim4 is at $value V at cycle $cycle, not at code [expr {$level ? 31 : 0}]"
    }
}

# 64 cycles a code: code 0 after 32 of settling, code 31 from 8 cycles after the change
foreach code {0 31} first {32 104} {
    set mean($code) [expr {100.0 * [measure::weighted_mean [measure::bitstream $columns $vdd $tclk $first 64]]}]
    puts [format "mean_code%d_pct = %.4f" $code $mean($code)]
}
puts [format "code_span_pct = %.4f" [expr {$mean(31) - $mean(0)}]]
