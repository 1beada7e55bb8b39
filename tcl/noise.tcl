# In-band input noise estimate of the first integrator

namespace eval ::noise {
    variable boltzmann 1.380649e-23
}

proc ::noise::check_numbers {values} {
    foreach value $values {
        if {![string is double -strict $value] || $value < 0} {
            error "noise: '$value' is not a non-negative number"
        }
    }
}

# Sampling plus transfer kT/C on both sides of a capacitor pair, in band
proc ::noise::ktc_v2 {temp_c cap osr} {
    variable boltzmann
    return [expr {4.0 * $boltzmann * ($temp_c + 273.15) / ($cap * $osr)}]
}

# The trim bank's own kT/C, referred to the input through Cs1
proc ::noise::trim_v2 {temp_c trim_cap cs1 osr} {
    variable boltzmann
    return [expr {4.0 * $boltzmann * ($temp_c + 273.15) * $trim_cap / ($cs1 * $cs1 * $osr)}]
}

# Summing-node voltage to input. Cs1 and the trim bank leave the summing node at the
# end of phase 2 carrying their capacitance times its voltage, and Cs1 carries the
# input the same way, so Ci1 does not enter.
proc ::noise::referral {cs1 trim_cap} {
    check_numbers [list $cs1 $trim_cap]
    if {$cs1 <= 0} {
        error "noise: Cs1 must be positive, got $cs1"
    }
    return [expr {($cs1 + $trim_cap) / $cs1}]
}

# Input-referred white and flicker terms from the held-phase summing-node run, in V^2.
# The excess over the white floor in band is flicker. The rest of the wideband total
# is sampled at the end of phase 2 and folds into fs/2, of which 1/osr lands in band.
proc ::noise::summing_terms {band_v2 wide_v2 floor_v2hz bandwidth referral osr} {
    check_numbers [list $band_v2 $wide_v2 $floor_v2hz $bandwidth $referral $osr]
    if {$wide_v2 < $band_v2} {
        error "noise: the wideband total $wide_v2 is below the in-band total $band_v2"
    }
    set flicker [expr {max($band_v2 - $floor_v2hz * $bandwidth, 0.0)}]
    set white [expr {($wide_v2 - $flicker) / $osr}]
    set squared [expr {$referral * $referral}]
    return [list [expr {$white * $squared}] [expr {$flicker * $squared}]]
}

# Figures of the noise bench from its log lines "name = value"
proc ::noise::read_log {path names} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $found] != 2} {
            error "noise: $path has [expr {[llength $found] / 2}] lines for $name, expected one"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "noise: $name in $path is '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# Integrated output noise of each device from ngspice's "print all" of a noise2 plot,
# in V^2. Repeated instances (XMsinkp_1 .. XMsinkp_8) are summed under one name, and
# the per-source lines of each device are skipped, because the device line holds them.
proc ::noise::read_contributions {path} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set total ""
    set contributions {}
    foreach line $lines {
        if {![regexp {^onoise_total(\S*) = (\S+)$} [string trim $line] -> name value]} continue
        if {![string is double -strict $value]} {
            error "noise: $path holds '$value' for onoise_total$name, not a number"
        }
        if {$name eq ""} {
            set total [expr {$value * $value}]
            continue
        }
        # MOSFET .m.PATH.MODEL and resistor _r.PATH; their per-source lines are skipped
        if {![regexp {^\.m\.(.+)\.msky130_\w+$} $name -> device]
            && !([regexp {^_r\.(.+)$} $name -> device]
                 && ![regexp {_(thermal|1overf)$} $device])} {
            continue
        }
        regsub {_[0-9]+$} $device {} device
        set sum [expr {$value * $value}]
        if {[dict exists $contributions $device]} {
            set sum [expr {$sum + [dict get $contributions $device]}]
        }
        dict set contributions $device $sum
    }
    if {$total eq ""} {
        error "noise: $path holds no onoise_total"
    }
    if {[dict size $contributions] == 0} {
        error "noise: $path holds no device contributions"
    }
    return [list $total $contributions]
}

# The largest contributions, as a list of name and V^2
proc ::noise::largest {contributions count} {
    set pairs {}
    dict for {name v2} $contributions {
        lappend pairs [list $name $v2]
    }
    return [lrange [lsort -real -decreasing -index 1 $pairs] 0 [expr {$count - 1}]]
}
