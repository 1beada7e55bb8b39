# In-band input noise estimate of the first integrator

namespace eval ::noise {
    variable boltzmann 1.380649e-23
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

# OTA terms from the held-phase .noise run, output-referred in V^2 and V^2/Hz.
# The excess over the white floor in band is flicker; the white noise up to the
# closed-loop bandwidth aliases into fs/2, of which 1/osr lands in band.
proc ::noise::ota_terms {band_v2 wide_v2 floor_v2hz bandwidth gain osr} {
    foreach value [list $band_v2 $wide_v2 $floor_v2hz $bandwidth $gain $osr] {
        if {![string is double -strict $value] || $value < 0} {
            error "noise: '$value' is not a non-negative number"
        }
    }
    if {$wide_v2 < $band_v2} {
        error "noise: the wideband total $wide_v2 is below the in-band total $band_v2"
    }
    set flicker [expr {max($band_v2 - $floor_v2hz * $bandwidth, 0.0)}]
    set white [expr {($wide_v2 - $flicker) / $osr}]
    return [list [expr {$white / $gain / $gain}] [expr {$flicker / $gain / $gain}]]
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
