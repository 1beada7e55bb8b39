# Parallel fingers and MIM units of Magic's extraction of integrator1, one line each
#
#   tclsh layout/merge_fingers.tcl IN.spice OUT.spice
#
# Fingers merge when their gate, bulk, model, w and l agree and their drain and
# source are the same pair of nets in either order. The junction areas and
# perimeters are summed and shared out evenly, so the total diode area is kept.
# MIM units merge when both plates, w and l agree. Wiring capacitors and every other
# line pass unchanged.

namespace eval merge {}

# Drain and source in a fixed order, so that a finger drawn the other way round
# joins its twin; its drain and source junctions change places with them.
proc merge::key {drain gate source bulk model values} {
    set key [list $drain $gate $source $bulk $model [dict get $values w] [dict get $values l]]
    if {[string compare $drain $source] <= 0} {
        return [list $key $values]
    }
    set key [lreplace $key 0 2 $source $gate $drain]
    set swapped $values
    foreach {name twin} {ad as pd ps} {
        dict set swapped $name [dict get $values $twin]
        dict set swapped $twin [dict get $values $name]
    }
    list $key $swapped
}

proc merge::parameters {params line} {
    set values [dict create]
    foreach pair $params {
        if {![regexp {^([a-z]+)=(\S+)$} $pair -> name value]} {
            error "unparsed parameter '$pair' in: $line"
        }
        dict set values $name $value
    }
    return $values
}

proc merge::netlist {lines} {
    set out {}
    set order {}
    array set fingers {}
    foreach line $lines {
        if {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap_mim\S*)\s+(.*)$} \
                $line -> top bottom model params]} {
            set values [parameters $params $line]
            if {[dict keys $values] ne {l w} && [dict keys $values] ne {w l}} {
                error "unexpected MIM parameters in: $line"
            }
            set key [list $top $bottom $model [dict get $values w] [dict get $values l]]
            if {![info exists fingers($key)]} {
                set fingers($key) {}
                lappend out [list mim $key]
            }
            lappend fingers($key) $values
            continue
        }
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} \
                $line -> drain gate source bulk model params]} {
            lappend out [list line $line]
            continue
        }
        set values [parameters $params $line]
        foreach name {w l ad as pd ps} {
            if {![dict exists $values $name]} { error "no $name in: $line" }
        }
        if {[dict exists $values m] || [dict exists $values mult]} {
            error "a multiplier is already set in: $line"
        }
        lassign [key $drain $gate $source $bulk $model $values] key values
        if {![info exists fingers($key)]} {
            set fingers($key) {}
            lappend out [list device $key]
        }
        lappend fingers($key) $values
    }
    # Every merged line gets mult = N beside m = N. m multiplies the device, and the kit
    # divides its mismatch by sqrt(l w mult), so the line draws the mismatch of the
    # whole area once. The kit's cap_mim_m3_1 reads only w, l and mult and drops mf or
    # any other parameter without a warning, so a MIM line with m alone would carry
    # one unit's mismatch (Ci1's 106 units at ten times their sigma).
    set result {}
    set count 0
    foreach entry $out {
        lassign $entry kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        if {$kind eq "mim"} {
            lassign $value top bottom model w l
            set n [llength $fingers($value)]
            lappend result [format "XC%d %s %s %s w=%s l=%s m=%d mult=%d" \
                $count $top $bottom $model $w $l $n $n]
            incr count
            continue
        }
        lassign $value drain gate source bulk model w l
        set n [llength $fingers($value)]
        set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
        foreach values $fingers($value) {
            foreach name {ad as pd ps} {
                dict set sums $name [expr {[dict get $sums $name] + [dict get $values $name]}]
            }
        }
        set shared {}
        foreach name {ad as pd ps} {
            lappend shared [format "%s=%.6g" $name [expr {[dict get $sums $name] / $n}]]
        }
        lappend result [format "XM%d %s %s %s %s %s %s w=%s l=%s m=%d mult=%d" \
            $count $drain $gate $source $bulk $model [join $shared] $w $l $n $n]
        incr count
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv in out
    set handle [open $in]
    set text [read $handle]
    close $handle
    # join SPICE continuation lines before parsing
    set lines [split [regsub -all {\n\+} $text { }] \n]
    set merged [merge::netlist $lines]
    set handle [open $out w]
    puts $handle "* generated by layout/merge_fingers.tcl from $in: parallel fingers merged"
    puts $handle [join $merged \n]
    close $handle
}
