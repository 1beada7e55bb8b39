# Bitstream spectrum, stable amplitude and NTF peak of the model runs
source [file join [file dirname [info script]] coefficients.tcl]

namespace eval ::spectrum {
    variable sample_rate 5.12e6
    variable samples 65536
    variable band_low 20.0
    variable band_high 20e3
    # Blackman-Harris, 4 terms: the main lobe spans 4 bins each side
    variable window_terms {0.35875 0.48829 0.14128 0.01168}
    variable tone_half_width 4
    variable reference_v 0.9
}

proc ::spectrum::blackman_harris {count} {
    variable window_terms
    lassign $window_terms w0 w1 w2 w3
    set step [expr {2.0 * acos(-1.0) / $count}]
    set window {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {$step * $n}]
        lappend window [expr {$w0 - $w1 * cos($phase) + $w2 * cos(2.0 * $phase) - $w3 * cos(3.0 * $phase)}]
    }
    return $window
}

# In-place radix-2 FFT of two lists (real, imaginary) of a power-of-two length
proc ::spectrum::fft {real imaginary} {
    set count [llength $real]
    set levels 0
    while {(1 << $levels) < $count} {incr levels}
    if {(1 << $levels) != $count || [llength $imaginary] != $count} {
        error "spectrum: FFT length $count is not a power of two"
    }

    # bit reversal
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # twiddles for the full length
    set step [expr {-2.0 * acos(-1.0) / $count}]
    set cosines {}
    set sines {}
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend cosines [expr {cos($step * $k)}]
        lappend sines [expr {sin($step * $k)}]
    }

    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [lindex $cosines [expr {$k * $stride}]]
            set wi [lindex $sines [expr {$k * $stride}]]
            for {set top $k} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set br [lindex $real $bottom]
                set bi [lindex $imaginary $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $top]
                set ai [lindex $imaginary $top]
                lset real $top [expr {$ar + $tr}]
                lset imaginary $top [expr {$ai + $ti}]
                lset real $bottom [expr {$ar - $tr}]
                lset imaginary $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# Power of bins 0 .. last of a windowed record
proc ::spectrum::bin_powers {record last} {
    set count [llength $record]
    set window [blackman_harris $count]

    # The window-weighted mean is removed first, so that the DC of the bitstream
    # (the input's own offset) does not leak into the lowest bins of the band.
    set weighted 0.0
    set total 0.0
    foreach value $record weight $window {
        set weighted [expr {$weighted + $value * $weight}]
        set total [expr {$total + $weight}]
    }
    set mean [expr {$weighted / $total}]
    set real [lmap value $record weight $window {expr {($value - $mean) * $weight}}]
    set imaginary [lrepeat $count 0.0]

    lassign [fft $real $imaginary] real imaginary
    set powers {}
    for {set k 0} {$k <= $last} {incr k} {
        set re [lindex $real $k]
        set im [lindex $imaginary $k]
        lappend powers [expr {$re * $re + $im * $im}]
    }
    return $powers
}

proc ::spectrum::check_record {record} {
    variable samples
    if {[llength $record] != $samples} {
        error "spectrum: the record holds [llength $record] samples, not $samples"
    }
    set index 0
    foreach value $record {
        if {$value ne "1" && $value ne "-1"} {
            error "spectrum: sample $index is '$value', not +1 or -1"
        }
        incr index
    }
}

# SNDR in dB of a +1/-1 record. The tone is the largest bin of the band and takes
# its main lobe; every other bin of the band, harmonics included, is noise and
# distortion.
proc ::spectrum::sndr {record {checked 1}} {
    variable sample_rate
    variable band_low
    variable band_high
    variable tone_half_width
    if {$checked} {
        check_record $record
    } elseif {[llength $record] < 1024} {
        error "spectrum: a record of [llength $record] samples is too short"
    }
    set count [llength $record]
    set resolution [expr {$sample_rate / $count}]
    set first [expr {max(1, int(ceil($band_low / $resolution)))}]
    set last [expr {int(floor($band_high / $resolution))}]
    set powers [bin_powers $record $last]

    set peak $first
    for {set k $first} {$k <= $last} {incr k} {
        if {[lindex $powers $k] > [lindex $powers $peak]} {set peak $k}
    }
    if {$peak - $tone_half_width < $first || $peak + $tone_half_width > $last} {
        error "spectrum: the tone at bin $peak is too near the band edge"
    }

    set tone 0.0
    set noise 0.0
    for {set k $first} {$k <= $last} {incr k} {
        if {abs($k - $peak) <= $tone_half_width} {
            set tone [expr {$tone + [lindex $powers $k]}]
        } else {
            set noise [expr {$noise + [lindex $powers $k]}]
        }
    }
    if {$noise <= 0.0} {
        error "spectrum: no noise in the band"
    }
    return [dict create sndr_db [expr {10.0 * log10($tone / $noise)}] tone_bin $peak \
        tone_hz [expr {$peak * $resolution}]]
}

# Read a record of one number a line
proc ::spectrum::read_record {path} {
    if {![file readable $path]} {
        error "spectrum: cannot read $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    return [split $text \n]
}

# Stable amplitude from a slow ramp: the input, as a fraction of the reference, at
# which |x2| first exceeds ratio times its rms over the first tenth of the ramp
proc ::spectrum::msa {inputs states {ratio 20.0}} {
    variable reference_v
    set count [llength $inputs]
    if {$count < 1000 || [llength $states] != $count} {
        error "spectrum: the ramp needs equal input and state records of 1000 samples or more"
    }
    foreach list [list $inputs $states] {
        foreach value $list {
            if {![string is double -strict $value]} {
                error "spectrum: '$value' in the ramp record is not a number"
            }
        }
    }

    set tenth [expr {$count / 10}]
    set sum 0.0
    foreach value [lrange $states 0 [expr {$tenth - 1}]] {
        set sum [expr {$sum + $value * $value}]
    }
    set threshold [expr {$ratio * sqrt($sum / $tenth)}]
    if {$threshold <= 0.0} {
        error "spectrum: the quantizer input is zero over the first tenth of the ramp"
    }
    foreach input $inputs state $states {
        if {abs($state) > $threshold} {
            return [expr {$input / $reference_v}]
        }
    }
    error "spectrum: |x2| never exceeds [format %.4g $threshold] over the ramp"
}

# Peak |NTF| over 0 .. pi. The sign quantizer's gain is taken as 1 / x2_scale, the
# value that the design's x2 scale fixes.
proc ::spectrum::ntf_peak_gain {a1 c1 a2 x2_scale {points 4096}} {
    foreach {name value} [list a1 $a1 c1 $c1 a2 $a2 x2_scale $x2_scale] {
        if {![string is double -strict $value] || $value <= 0} {
            error "spectrum: $name must be a positive number, got '$value'"
        }
    }
    set denominator [coefficients::ntf_from_cifb $a1 $c1 $a2 [expr {1.0 / $x2_scale}]]
    foreach pole [coefficients::quadratic_roots $denominator] {
        if {hypot([lindex $pole 0], [lindex $pole 1]) >= 1.0} {
            error "spectrum: the NTF has a pole on or outside the unit circle"
        }
    }
    set numerator {1.0 -2.0 1.0}
    set pi [expr {acos(-1.0)}]
    set peak 0.0
    for {set k 1} {$k <= $points} {incr k} {
        set gain [coefficients::gain_at $numerator $denominator [expr {$pi * $k / $points}]]
        set peak [expr {max($peak, $gain)}]
    }
    return $peak
}
