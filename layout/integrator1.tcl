# integrator1 from the kit's device generators, wired by rows, channels and spines

set root [file normalize [file dirname [info script]]/..]
set out $root/build/layout
file delete -force $out/gen
file mkdir $out/gen
set start_units [units]
set start_snap [snap]
units microns
snap internal

# netlist

proc read_subckts {files} {
    set subckts [dict create]
    foreach file $files {
        set handle [open $file]
        set lines {}
        foreach line [split [read $handle] \n] {
            regsub {\$.*} $line {} line
            set line [string trim [string tolower $line]]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            if {[string index $line 0] eq "+"} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    set name [lindex $words 1]
                    dict set subckts $name ports [lrange $words 2 end]
                    dict set subckts $name lines {}
                }
                .ends* { set name "" }
                x* {
                    set body [dict get $subckts $name lines]
                    lappend body $words
                    dict set subckts $name lines $body
                }
                default {
                    if {$name ne ""} { error "$file: element that cannot be drawn: $line" }
                }
            }
        }
    }
    return $subckts
}

proc flatten {subckts cell prefix netmap} {
    set devices {}
    foreach words [dict get $subckts $cell lines] {
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            if {[dict exists $netmap $node]} {
                lappend nets [dict get $netmap $node]
            } else {
                lappend nets $prefix$node
            }
        }
        set instance $prefix[lindex $words 0]
        if {[dict exists $subckts $model]} {
            set map [dict create]
            foreach port [dict get $subckts $model ports] net $nets { dict set map $port $net }
            lappend devices {*}[flatten $subckts $model $instance/ $map]
        } else {
            lappend devices [list $instance $model $nets $params]
        }
    }
    return $devices
}

set subckts [read_subckts [glob $root/cells/{integrator1,ota1,cmfb,bootsw}.spice]]
set netmap [dict create]
foreach port [dict get $subckts integrator1 ports] { dict set netmap $port $port }
foreach device [flatten $subckts integrator1 "" $netmap] {
    lassign $device instance model nets params
    dict set devices $instance [dict create model $model nets $nets params $params]
}

proc count_units {pattern} {
    return [llength [dict keys $::devices $pattern]]
}

# device generators; each cell is saved once so that its shapes can be read back

proc geometry {cell} {
    set handle [open $::out/gen/$cell.mag]
    set layer ""
    set shapes [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            dict lappend shapes $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                                            [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $handle
    set bbox {1e9 1e9 -1e9 -1e9}
    dict for {layer rects} $shapes {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lassign $bbox bx1 by1 bx2 by2
            set bbox [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                          [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        }
    }
    dict set shapes bbox $bbox
    return $shapes
}

proc generate {device args} {
    # the generators draw in the units that magic starts with
    units {*}$::start_units
    snap {*}$::start_snap
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    units microns
    snap internal
    if {![file exists $::out/gen/$cell.mag]} {
        load $cell
        save $::out/gen/$cell
    }
    if {![dict exists $::cells $cell]} { dict set ::cells $cell [geometry $cell] }
    return $cell
}
set cells [dict create]

proc transistor {model w l nf} {
    set finger [expr {round($w / $nf * 200.0) / 200.0}]
    return [generate $model w $finger l $l nf $nf topc 1 botc 0 viagb 100 \
                guard 1 full_metal 1]
}

proc capacitor {w l} {
    return [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l wmin 1.0 lmin 1.0]
}

# drawing primitives, in um

proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
               [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc union {rects} {
    lassign [lindex $rects 0] ux1 uy1 ux2 uy2
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set ux1 [expr {min($ux1, $x1)}]
        set uy1 [expr {min($uy1, $y1)}]
        set ux2 [expr {max($ux2, $x2)}]
        set uy2 [expr {max($uy2, $y2)}]
    }
    return [list $ux1 $uy1 $ux2 $uy2]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
}

# stubs and tracks are collected first, because the corridor's width depends on them

set stubs {}
proc stub {region channel side net x y width} {
    lappend ::stubs [list $region $channel $side $net $x $y $width]
}

# ---------------------------------------------------------------- capacitor array

set unit_w 4.85
set trim_w 1.03
set ci_units [count_units xci1p_*]
set cs_units [count_units xcs1p_*]
if {$ci_units != [count_units xci1n_*] || $cs_units != [count_units xcs1n_*]} {
    error "Ci1 or Cs1 differs between the two sides"
}
if {$ci_units % 2 || $cs_units % 2} { error "Ci1 and Cs1 need even unit counts" }

set columns 20
set half_sites [expr {$ci_units + $cs_units}]
set half_rows [expr {($half_sites + $columns - 1) / $columns}]

# upper half from the centre outwards, Cs1 nearest the centre, then Ci1 as a
# checkerboard; the lower half is the upper half turned by 180 degrees
set quota [dict create csp [expr {$cs_units / 2}] csn [expr {$cs_units / 2}] \
               cip [expr {$ci_units / 2}] cin [expr {$ci_units / 2}]]
array set site {}
for {set row [expr {$half_rows - 1}]} {$row >= 0} {incr row -1} {
    for {set column 0} {$column < $columns} {incr column} {
        set parity [expr {($row + $column) % 2}]
        set choice dummy
        foreach group {cs ci} {
            set first [expr {$parity ? "${group}n" : "${group}p"}]
            set second [expr {$parity ? "${group}p" : "${group}n"}]
            foreach kind [list $first $second] {
                if {[dict get $quota $kind] > 0} {
                    set choice $kind
                    dict incr quota $kind -1
                    break
                }
            }
            if {$choice ne "dummy"} break
        }
        set site($row,$column) $choice
    }
}
set all_rows [expr {2 * $half_rows}]
for {set row 0} {$row < $half_rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set site([expr {$all_rows - 1 - $row}],[expr {$columns - 1 - $column}]) $site($row,$column)
    }
}

# plate nets of each kind, top plate first
set plates [dict create cip {sump x1p} cin {sumn x1n} csp {tsp bsp} csn {tsn bsn} dummy {vss vss}]

# trim bank: two rows between the halves, bank a and bank b turned by 180 degrees
set trim_bits {}
for {set bit 0} {[count_units xcta${bit}_*] > 0} {incr bit} {
    lappend trim_bits [count_units xcta${bit}_*]
}
set top_bit [expr {[llength $trim_bits] - 1}]
set pairs {}
for {set index 1} {$index < [lindex $trim_bits end]} {incr index} {
    set zeros 0
    while {($index >> $zeros) % 2 == 0} { incr zeros }
    lappend pairs [expr {$top_bit - $zeros}]
}
set sequence {}
foreach bit $pairs { lappend sequence a$bit b$bit }
set trim_sites [expr {[llength $sequence] + 2}]
set centre [expr {$trim_sites / 2 - 1}]
set upper [list dummy {*}[lrange $sequence 0 [expr {$centre - 2}]] a0 \
               {*}[lrange $sequence [expr {$centre - 1}] end]]
set lower {}
foreach kind [lreverse $upper] { lappend lower $kind }
lset lower [expr {[llength $upper] - 1 - ($centre)}] b0
foreach bank {a b} {
    for {set bit 0} {$bit <= $top_bit} {incr bit} {
        set needed [count_units xct$bank${bit}_*]
        set found [llength [lsearch -all [concat $upper $lower] $bank$bit]]
        if {$needed != $found} { error "trim bank $bank$bit: $found units drawn, $needed in the schematic" }
    }
}
set trim_rows [list [list dummy {*}$upper dummy] [list dummy {*}$lower dummy]]
foreach bank {a b} {
    for {set bit 0} {$bit <= $top_bit} {incr bit} {
        dict set plates $bank$bit [list ti$bank$bit to$bank]
    }
}

# ---------------------------------------------------------------- rows of capacitors

set big [capacitor $unit_w $unit_w]
set small [capacitor $trim_w $trim_w]
set unit_pitch 8.0
set trim_pitch 4.2

# each row: list of {cell x top-plate bottom-plate}
set cap_rows {}
proc unit_row {kinds pitch cell} {
    set row {}
    set x 0
    foreach kind $kinds {
        lappend row [list $cell $x {*}[dict get $::plates $kind]]
        set x [expr {$x + $pitch}]
    }
    return $row
}
set ring [lrepeat [expr {$columns + 2}] dummy]
lappend cap_rows [unit_row $ring $unit_pitch $big]
for {set row 0} {$row < $all_rows} {incr row} {
    if {$row == $half_rows} {
        foreach kinds $trim_rows {
            set trim_row [unit_row $kinds $trim_pitch $small]
            set offset [expr {(($columns + 1) * $unit_pitch - ([llength $kinds] - 1) * $trim_pitch) / 2}]
            set shifted {}
            foreach item $trim_row { lset item 1 [expr {[lindex $item 1] + $offset}]; lappend shifted $item }
            set edge [list [list $big 0 vss vss]]
            lappend cap_rows [concat $edge $shifted [list [list $big [expr {($columns + 1) * $unit_pitch}] vss vss]]]
        }
    }
    set kinds dummy
    for {set column 0} {$column < $columns} {incr column} { lappend kinds $site($row,$column) }
    lappend kinds dummy
    lappend cap_rows [unit_row $kinds $unit_pitch $big]
}
lappend cap_rows [unit_row $ring $unit_pitch $big]

# the other capacitors of the cell, in rows below the array
proc single_row {names} {
    set row {}
    set x 0
    foreach name $names {
        set device [dict get $::devices $name]
        set params [dict get $device params]
        set cell [capacitor [dict get $params w] [dict get $params l]]
        lassign [dict get $::cells $cell bbox] x1 y1 x2 y2
        set x [expr {$x - $x1}]
        lappend row [list $cell $x {*}[dict get $device nets]]
        set x [expr {$x + $x2 + 2.0}]
    }
    return $row
}
lappend cap_rows [single_row {xota/xccmcup xcmfb/xccp xcmfb/xccn xcmfb/xcrp xcmfb/xcrn}]

# ---------------------------------------------------------------- rows of transistors

# each entry: instances drawn as one generator cell, and its fingers; an instance with
# m = N is drawn as N fingers of its own width, in one cell or split over several
set transistor_rows [list \
    [list {xota/xmtail 32} {xota/xmvbnsrc 32} {xota/xmtail 32}] \
    [list {xota/xmtail 32} {xota/xmbias 8} {xota/xmvbncsrc 8} {xota/xmrtail 8} {xota/xmtail 32}] \
    [list {{xota/xminp_1 xota/xminp_2} 16} {{xota/xminn_1 xota/xminn_2} 16} \
          {xota/xmrinp 2} {xota/xmrinn 2}] \
    [list {{xota/xminn_3 xota/xminn_4} 16} {{xota/xminp_3 xota/xminp_4} 16}] \
    [list {xota/xmloadp_1 10} {xota/xmloadn_1 10} {xota/xmloadn_2 10} {xota/xmloadp_2 10} \
          {xota/xmloadp_3 10} {xota/xmloadn_3 10} {xota/xmloadn_4 10} {xota/xmloadp_4 10} \
          {xota/xmrload 5} {xota/xmvbpc 1}] \
    [list {xota/xmpcp 8} {xota/xmpcn 8} {xota/xmrpc 2} {xota/xmncp 4} {xota/xmncn 4} \
          {xota/xmrnc 1}] \
    [list {xota/xmsinkp_1 5} {xota/xmsinkn_1 5} {xota/xmsinkn_2 5} {xota/xmsinkp_2 5}] \
    [list {xota/xmsinkp_3 5} {xota/xmsinkn_3 5} {xota/xmsinkn_4 5} {xota/xmsinkp_4 5}] \
    [list {xota/xmsinkp_5 5} {xota/xmsinkn_5 5} {xota/xmsinkn_6 5} {xota/xmsinkp_6 5}] \
    [list {xota/xmsinkp_7 5} {xota/xmsinkn_7 5} {xota/xmsinkn_8 5} {xota/xmsinkp_8 5}] \
    [list {xota/xmcmcp_1 8} {xota/xmcmcn_1 8} {xota/xmrsink 5}] \
    [list {xota/xmcmcn_2 8} {xota/xmcmcp_2 8} {xota/xmrcmc 2}] \
    [list {xota/xmvbn 16} {xota/xmvbnc 1} {xota/xmvbpcsnk 4}] \
    ]

set cmfb_row {}
foreach name [lsort [dict keys $devices xcmfb/xm*]] { lappend cmfb_row [list $name 1] }
lappend transistor_rows $cmfb_row
set switch_row {}
foreach name {xmdpp xmdnp xmdpn xmdnn xmtp1 xmtn1 xmtp2 xmtn2 xmtoa1 xmtoa2 xmtob1 xmtob2} {
    lappend switch_row [list $name 1]
}
lappend transistor_rows $switch_row
set trim_switches {}
foreach name [lsort [dict keys $devices xmi*]] { lappend trim_switches [list $name 1] }
# the trim switches sit level with the trim units, to keep the inner-plate spines short
set transistor_rows [linsert $transistor_rows 7 $trim_switches]

# Bootstrapped switches, one row each, with the boost capacitor at the row's end. The
# top plate and the switch gate carry the boost, and every fF on them takes a share
# of it, so the devices on the capacitor's plates and on the switch gate go nearest
# the capacitor, and the switch's own nets get short spines of their own there.
set boost_rows [dict create]
set local_owner [dict create]
foreach words [dict get $subckts integrator1 lines] {
    set switch [lindex $words 0]
    if {[lindex $words end] ne "bootsw"} continue
    set capacitors {}
    set transistors {}
    foreach name [lsort [dict keys $devices $switch/*]] {
        set device [dict get $devices $name]
        foreach net [dict get $device nets] {
            if {[string match $switch/* $net]} { dict set local_owner $net $switch }
        }
        if {[string match *cap_mim* [dict get $device model]]} {
            lappend capacitors $name
        } else {
            lappend transistors $name
        }
    }
    if {![llength $capacitors]} { error "$switch has no boost capacitor" }

    # the boosted nets: the capacitor's plates and the gate of the device that
    # passes the signal, whose drain and source both leave the switch
    set boosted {}
    foreach name $capacitors { lappend boosted {*}[dict get $devices $name nets] }
    foreach name $transistors {
        lassign [dict get $devices $name nets] drain gate source
        if {![string match $switch/* $drain] && ![string match $switch/* $source]
                && [string match $switch/* $gate]} {
            lappend boosted $gate
        }
    }
    set ranked {}
    foreach name $transistors {
        set weight 0
        foreach net [lrange [dict get $devices $name nets] 0 2] {
            if {$net in $boosted} {
                incr weight 2
            } elseif {[string match $switch/* $net]} {
                incr weight
            }
        }
        lappend ranked [list $name $weight]
    }
    set row {}
    foreach entry [lsort -integer -index 1 $ranked] { lappend row [list [lindex $entry 0] 1] }

    # the capacitors side by side under their plate tracks, top plates on the lower ones
    set height 0
    set bottoms {}
    set tops {}
    foreach name $capacitors {
        set params [dict get $devices $name params]
        set cell [capacitor [dict get $params w] [dict get $params l]]
        lassign [dict get $cells $cell bbox] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
        lassign [dict get $devices $name nets] top_net bottom_net
        lappend tops $top_net
        lappend bottoms $bottom_net
    }
    set plate_tracks {}
    foreach net [concat $bottoms $tops] {
        if {$net ni $plate_tracks} { lappend plate_tracks $net }
    }
    set plate_tracks [concat [lsearch -all -inline -not -exact $plate_tracks [lindex $tops 0]] \
                          [lindex $tops 0]]
    dict set boost_rows [llength $transistor_rows] [dict create switch $switch \
        capacitors $capacitors boosted [lsort -unique $boosted] tracks $plate_tracks \
        height $height]
    lappend transistor_rows $row
}

# every drawn device, to check against the netlist at the end
set drawn [dict create]

# ---------------------------------------------------------------- vertical placement

set track_pitch 0.7
set cap_track_pitch 1.2
set margin 0.6
# metal3 keeps 1.2 um from a bottom plate
set plate_margin 1.4

# capacitor region: channel above each row
# The first track lies farthest from the row. Each output sits outside its own summing
# node, with a quiet track between the two sides. The trim outer plates sit nearest the
# row, apart from the inner-plate tracks, so that every inner-plate stub crosses both of
# them alike: a trim unit is only 2.8 fF, and stray coupling from toa or tob to an inner
# plate acts as trim. In a trim channel the inner-plate tracks lie between two vss
# tracks, the first shielding them from the bottom plates of the row above (Cs1 or the
# other trim row) and the second from toa and tob. They run from bank a's bit 4 to bit 0
# and back out through bank b, so that each track has its mirror's neighbours.
proc cap_channel_nets {row} {
    set nets {}
    foreach item $row {
        foreach net [lrange $item 2 3] { if {$net ni $nets} { lappend nets $net } }
    }
    set inner [concat [lsort -decreasing [lsearch -all -inline $nets tia*]] \
                   [lsort [lsearch -all -inline $nets tib*]]]
    if {[llength $inner]} {
        if {[lsort $nets] ne [lsort [concat $inner vss toa tob]]} { error "trim row with nets $nets" }
        return [concat vss $inner shield toa tob]
    }
    set ordered {}
    foreach net {x1p sump bsp tsp} {
        if {$net in $nets} { lappend ordered $net }
    }
    foreach net [lsort $nets] {
        if {[string match ti* $net]} { lappend ordered $net }
    }
    foreach net {vss tsn bsn sumn x1n} {
        if {$net in $nets} { lappend ordered $net }
    }
    foreach net $nets {
        if {$net ni $ordered} { lappend ordered $net }
    }
    return $ordered
}

# The upper trim row's channel lies level with the gate channel of the trim switches,
# whose p1 track runs into the corridor just above it, so its inner-plate tracks start
# lower, out of that track's reach.
set y 0
set cap_layout {}
set upper_trim 1
foreach row $cap_rows {
    set nets [cap_channel_nets $row]
    set tracks [dict create]
    set ty [expr {$y - $plate_margin - 0.2}]
    foreach net $nets {
        if {$net eq "toa"} { set ty [expr {$ty - 0.8}] }
        if {[string match ti* $net] && $upper_trim} {
            set ty [expr {$ty - 2.4}]
            set upper_trim 0
        }
        dict set tracks $net $ty
        set ty [expr {$ty - $cap_track_pitch}]
    }
    set top [expr {$ty + $cap_track_pitch - 0.2 - $plate_margin}]
    set bottom 1e9
    foreach item $row {
        lassign [dict get $cells [lindex $item 0] bbox] x1 y1 x2 y2
        set bottom [expr {min($bottom, $top - $y2 + $y1)}]
    }
    lappend cap_layout [list $row $top $tracks]
    set y $bottom
}

# transistor region: gates up into the channel above, drains, sources and bodies down
proc terminals {cell} {
    set shapes [dict get $::cells $cell]
    set gates {}
    foreach layer {nmos pmos nmoslvt pmoslvt} {
        if {[dict exists $shapes $layer]} { lappend gates {*}[dict get $shapes $layer] }
    }
    set gy1 1e9
    set gy2 -1e9
    foreach gate $gates {
        set gy1 [expr {min($gy1, [lindex $gate 1])}]
        set gy2 [expr {max($gy2, [lindex $gate 3])}]
    }
    set strips {}
    set pads {}
    set guard {}
    foreach rect [dict get $shapes viali] {
        lassign $rect x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2}]
        if {$yc > $gy1 && $yc < $gy2} {
            lappend strips $rect
        } elseif {$yc >= $gy2} {
            lappend pads $rect
        } else {
            lappend guard $rect
        }
    }
    set bottom [union $guard]
    set strips [lsort -real -index 0 $strips]
    set pads [lsort -real -index 0 $pads]
    return [dict create strips $strips pads $pads bottom $bottom]
}

set transistor_layout {}
set drawn_width [dict create]
foreach row $transistor_rows {
    set placed {}
    set x 0
    foreach entry $row {
        lassign $entry names nf
        set first [dict get $devices [lindex $names 0]]
        set params [dict get $first params]
        set copies 0
        foreach name $names {
            set device [dict get $devices $name]
            if {[dict get $device nets] ne [dict get $first nets]} { error "$names: unlike nets" }
            if {[dict get $device params w] != [dict get $params w]} { error "$names: unlike widths" }
            set copies [expr {$copies + ([dict exists $device params m] ? [dict get $device params m] : 1)}]
            dict set drawn $name 1
        }
        set width [dict get $params w]
        if {$copies > 1} {
            set finger $width
        } else {
            set finger [expr {$width / $nf}]
        }
        set key [lsort $names]
        if {![dict exists $drawn_width $key]} {
            dict set drawn_width $key [list [expr {$copies * $width}] 0]
        }
        lassign [dict get $drawn_width $key] needed have
        dict set drawn_width $key [list $needed [expr {$have + $nf * $finger}]]
        set cell [transistor [dict get $first model] [expr {$nf * $finger}] [dict get $params l] $nf]
        lassign [dict get $cells $cell bbox] x1 y1 x2 y2
        set x [expr {$x - $x1}]
        lappend placed [list $cell $x [dict get $first nets] $y2]
        set x [expr {$x + $x2 + 1.6}]
    }
    lappend transistor_layout $placed
}
dict for {key widths} $drawn_width {
    lassign $widths needed have
    if {abs($needed - $have) > 0.001} { error "$key: $have um drawn, $needed um in the schematic" }
}

# ---------------------------------------------------------------- stubs

# metal on both sides of a via1 reaches 0.03 past it, for the 0.085 enclosure
proc via1 {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc m1_via {x y} {
    # the metal1 landing goes upwards, clear of the strips below a gate pad
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.45}]
    via1 $x [expr {$y + 0.03}] [expr {$y + 0.29}]
}

# channels of the transistor region: 0 above the first row, i below row i-1
set channel_tracks [dict create]
proc add_track {region channel side net} {
    set key [list $region $channel $side]
    if {![dict exists $::channel_tracks $key]} { dict set ::channel_tracks $key {} }
    if {$net ni [dict get $::channel_tracks $key]} { dict lappend ::channel_tracks $key $net }
}

set row_index 0
set device_pins {}
foreach placed $transistor_layout {
    foreach item $placed {
        lassign $item cell x nets
        lassign $nets drain gate source body
        set pins [terminals $cell]
        set strip_nets {}
        set count [llength [dict get $pins strips]]
        for {set index 0} {$index < $count} {incr index} {
            lappend strip_nets [expr {$index % 2 ? $drain : $source}]
        }
        foreach net $strip_nets { add_track t [expr {$row_index + 1}] down $net }
        add_track t [expr {$row_index + 1}] down $body
        add_track t $row_index up $gate
        lappend device_pins [list $row_index $cell $x $pins $strip_nets $gate $body]
    }
    incr row_index
}
set transistor_channels [expr {$row_index + 1}]

# quiet tracks around the trim nets
# The inner-plate tracks sit together between two vss tracks, bit 0 in the middle, so that
# neither summing node, an outer plate nor a control line runs beside them. Below the
# outer-plate switches vss goes last, between toa, tob and the trim controls.
proc trim_order {nets} {
    set inner {}
    foreach bank {a b} {
        set bits [lsort [lsearch -all -inline $nets ti$bank*]]
        if {$bank eq "a"} { set bits [lreverse $bits] }
        lappend inner {*}$bits
    }
    if {[llength $inner]} {
        set ordered {}
        foreach net $nets {
            if {$net ni $inner && $net ni {vss vcmi}} { lappend ordered $net }
        }
        if {[lsort [lrange $ordered 0 1]] eq {sumn sump}} {
            set ordered [concat sump shield1 sumn [lrange $ordered 2 end]]
        }
        return [concat $ordered vss $inner shield2 vcmi]
    }
    if {"toa" in $nets && "vss" in $nets} {
        set index [lsearch -exact $nets vss]
        set nets [concat [lreplace $nets $index $index] vss]
    }

    # Cs1 top plates mirrored about vcmi, each beside its own summing node, with a
    # shield outside each summing node
    set plates {shield1 sump tsp vcmi tsn sumn shield2}
    if {[llength [lsearch -all -inline -regexp $nets {^(sump|tsp|vcmi|tsn|sumn)$}]] == 5} {
        set first [lsearch -regexp $nets {^(sump|tsp|vcmi|tsn|sumn)$}]
        set rest {}
        foreach net $nets {
            if {$net ni $plates} { lappend rest $net }
        }
        set nets [linsert $rest $first {*}$plates]
    }
    return $nets
}

# mirror of a net on the other side of the differential circuit
proc mirror {net} {
    foreach {p n} {sump sumn tsp tsn x1p x1n bsp bsn toa tob vtrp vtrn refp refn} {
        if {$net eq $p} { return $n }
        if {$net eq $n} { return $p }
    }
    if {[regexp {^ti([ab])(\d)$} $net -> bank bit]} {
        return ti[expr {$bank eq "a" ? "b" : "a"}]$bit
    }
    if {[regexp {^tr([pn])(\d)$} $net -> side bit]} {
        return tr[expr {$side eq "p" ? "n" : "p"}]$bit
    }
    return $net
}
# p1 goes first above the trim switches, clear of the inner-plate spines, whose tops
# reach down from the trim rows: p1 swings 1.8 V, so 0.06 fF more from p1 to one bank's
# inner plate than to the other's moves that bit's step by a fifth of a unit.
# Every trim select has a shield on each side. One select of a bit pulses while the
# other idles, held only by a small inverter, and side by side they shared 6 to 9 fF.
dict for {key nets} $channel_tracks {
    if {[lindex $key 2] eq "down"} { dict set channel_tracks $key [trim_order $nets] }
    if {[lindex $key 2] eq "up" && [lsearch $nets trp*] >= 0 && "p1" in $nets} {
        set index [lsearch -exact $nets p1]
        set shielded {}
        set count 0
        foreach net [linsert [lreplace $nets $index $index] 0 p1] {
            if {[llength $shielded]} { lappend shielded shield[incr count] }
            lappend shielded $net
        }
        dict set channel_tracks $key $shielded
    }
}

# row positions from the channel heights
set y 0
set row_tops {}
set channel_y [dict create]
set boost_floor ""
for {set channel 0} {$channel < $transistor_channels} {incr channel} {
    set ty [expr {$y - $margin - 0.15}]
    foreach side {down up} {
        set key [list t $channel $side]

        # A boost capacitor's plate tracks start level with its row's first gate track,
        # and the row moves down until they clear the capacitor of the row above.
        if {$side eq "up" && [dict exists $boost_rows $channel]} {
            if {$boost_floor ne ""} {
                set ty [expr {min($ty, $boost_floor - $plate_margin - 0.2)}]
            }
            set boost [dict get $boost_rows $channel]
            set count [llength [dict get $boost tracks]]
            set plates_top [expr {$ty - ($count - 1) * $cap_track_pitch - 0.2 - $plate_margin}]
            dict set boost_rows $channel first_track $ty
            dict set boost_rows $channel plates_top $plates_top
            set boost_floor [expr {$plates_top - [dict get $boost height]}]
        }
        if {[dict exists $channel_tracks $key]} {
            foreach net [dict get $channel_tracks $key] {
                dict set channel_y [list t $channel $side $net] $ty
                set ty [expr {$ty - $track_pitch}]
            }
        }
        set ty [expr {$ty - $margin}]
    }
    set y [expr {$ty + 0.15 - $margin}]
    if {$channel < $transistor_channels - 1} {
        set placed [lindex $transistor_layout $channel]
        set depth 0
        foreach item $placed {
            lassign [dict get $cells [lindex $item 0] bbox] x1 y1 x2 y2
            set depth [expr {max($depth, $y2 - $y1)}]
        }
        lappend row_tops $y
        set y [expr {$y - $depth}]
    }
}
set transistor_bottom $y

# ---------------------------------------------------------------- corridor

# nets seen in more than one channel, or ports, get a spine
set seen [dict create]
dict for {key nets} $channel_tracks {
    foreach net $nets {
        if {![string match shield* $net]} { dict lappend seen $net $key }
    }
}
foreach entry $cap_layout {
    lassign $entry row top tracks
    foreach net [dict keys $tracks] {
        if {$net ne "shield"} { dict lappend seen $net [list c $top] }
    }
}
dict for {row boost} $boost_rows {
    foreach name [dict get $boost capacitors] {
        foreach net [dict get $devices $name nets] { dict lappend seen $net [list b $row] }
    }
}
set labelled [concat [dict get $subckts integrator1 ports] {sump sumn xota/cmc xota/cmref}]
set spines {x1p vdd sump vss sumn ib x1n toa tob}
foreach net [lsort [dict keys $seen]] {
    if {$net in $spines || [dict exists $local_owner $net]} continue
    if {[llength [dict get $seen $net]] > 1 || $net in $labelled} { lappend spines $net }
}
foreach net $labelled {
    if {$net ni $spines} { lappend spines $net }
}

# The plates that float between their switches get spines in mirrored groups, each P
# spine the mirror of its N spine about a quiet middle spine, with quiet spines outside.
# The inner plates go left of the trim controls, so that their metal3 tracks end before
# the select tracks begin. The Cs1 top plates and then p1 go right of the trim controls,
# so that p1's spine crosses every inner-plate track below the trim switches once, alike
# for both banks. p1 stays off the corridor's right edge, because there it ran beside
# the first trim switch and gave tia0 0.034 fF more than tib0, which moved the bit 0
# step by 16 %.
set guarded {
    {vtrn {tia4 tia3 tia2 tia1 tia0} vcm {tib0 tib1 tib2 tib3 tib4} vtrp}
    {refn {tsp} vcmi {tsn} refp}
}
set inner [lindex $guarded 0]
set plates [concat {*}[lindex $guarded 1] p1]
foreach net [concat {*}$inner $plates] {
    if {$net ni $spines} { error "no spine for $net" }
    set index [lsearch -exact $spines $net]
    set spines [lreplace $spines $index $index]
}
set first [lsearch -regexp $spines {^tr[pn]\d}]
set spines [linsert $spines $first {*}[concat {*}$inner]]
set last [lindex [lsearch -all -regexp $spines {^tr[pn]\d}] end]
set spines [linsert $spines [expr {$last + 1}] {*}$plates]
set spine_pitch 0.8
set cap_width [expr {($columns + 2) * $unit_pitch}]
set corridor_left [expr {$cap_width + 3.0}]
set spine_x [dict create]
set index 0
foreach net $spines {
    dict set spine_x $net [expr {$corridor_left + $index * $spine_pitch}]
    incr index
}
set transistor_left [expr {$corridor_left + [llength $spines] * $spine_pitch + 3.0}]

# Each switch's own spines lie right of its row and both neighbours, boosted nets last.
# Every switch starts them at the same x, so that the four are drawn alike.
set edge 0
dict for {row boost} $boost_rows {
    foreach index [list [expr {$row - 1}] $row [expr {$row + 1}]] {
        foreach item [lindex $transistor_layout $index] {
            lassign $item cell x
            lassign [dict get $cells $cell bbox] x1 y1 x2 y2
            set edge [expr {max($edge, $transistor_left + $x + $x2)}]
        }
    }
}
dict for {row boost} $boost_rows {
    set switch [dict get $boost switch]
    set x [expr {$edge + 1.5}]
    set others {}
    set boosted {}
    foreach net [lsort [dict keys $seen $switch/*]] {
        if {[llength [dict get $seen $net]] < 2} continue
        if {$net in [dict get $boost boosted]} { lappend boosted $net } else { lappend others $net }
    }
    foreach net [concat $others $boosted] {
        dict set spine_x $net $x
        set x [expr {$x + $spine_pitch}]
    }
    dict set boost_rows $row left [expr {$x + 1.0}]
}

# ---------------------------------------------------------------- drawing

load integrator1
box values 0 0 0 0

set spans [dict create]
proc reach {net x y} {
    if {[dict exists $::spans $net]} {
        lassign [dict get $::spans $net] y1 y2
        dict set ::spans $net [list [expr {min($y1, $y)}] [expr {max($y2, $y)}]]
    } else {
        dict set ::spans $net [list $y $y]
    }
}

# capacitors
foreach entry $cap_layout {
    lassign $entry row top tracks
    set extent [dict create]
    foreach item $row {
        lassign $item cell x top_net bottom_net
        lassign [dict get $cells $cell bbox] x1 y1 x2 y2
        set cy [expr {$top - $y2}]
        place $cell $x $cy
        set shapes [dict get $cells $cell]
        lassign [union [dict get $shapes mimcapcontact]] tx1 ty1 tx2 ty2
        lassign [union [dict get $shapes via3]] bx1 by1 bx2 by2
        foreach {sx sy width net} [list [expr {$x + ($tx1 + $tx2) / 2}] [expr {$cy + $ty2 - 0.2}] 0.5 $top_net \
                                       [expr {$x + ($bx1 + $bx2) / 2}] [expr {$cy + $by2 - 0.2}] 0.4 $bottom_net] {
            set ty [dict get $tracks $net]
            rect metal4 [expr {$sx - $width / 2}] $sy [expr {$sx + $width / 2}] [expr {$ty + 0.2}]
            rect via3 [expr {$sx - 0.2}] [expr {$ty - 0.2}] [expr {$sx + 0.2}] [expr {$ty + 0.2}]
            if {[dict exists $extent $net]} {
                lassign [dict get $extent $net] ex1 ex2
                dict set extent $net [list [expr {min($ex1, $sx)}] [expr {max($ex2, $sx)}]]
            } else {
                dict set extent $net [list $sx $sx]
            }
        }
    }
    # mirrored tracks start alike
    dict for {net span} $extent {
        set other [mirror $net]
        if {$other ne $net && [dict exists $extent $other]} {
            set left [expr {min([lindex $span 0], [lindex [dict get $extent $other] 0])}]
            dict set extent $net [lreplace $span 0 0 $left]
        }
    }

    # the shield spans the row and joins the vss spine
    if {[dict exists $tracks shield]} {
        set left 1e9
        dict for {net span} $extent { set left [expr {min($left, [lindex $span 0])}] }
        dict set extent shield [list $left $left]
        dict set tracks shield [list vss [dict get $tracks shield]]
    }
    dict for {net ty} $tracks {
        lassign [dict get $extent $net] ex1 ex2
        if {$net eq "shield"} { lassign $ty net ty }
        if {[dict exists $spine_x $net]} {
            set ex2 [dict get $spine_x $net]
            rect via2 [expr {$ex2 - 0.2}] [expr {$ty - 0.2}] [expr {$ex2 + 0.2}] [expr {$ty + 0.2}]
            reach $net $ex2 $ty
        }
        rect metal3 [expr {$ex1 - 0.4}] [expr {$ty - 0.2}] [expr {$ex2 + 0.4}] [expr {$ty + 0.2}]
    }
}

# transistors
set track_extent [dict create]
proc track_use {key x} {
    if {[dict exists $::track_extent $key]} {
        lassign [dict get $::track_extent $key] x1 x2
        dict set ::track_extent $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set ::track_extent $key [list $x $x]
    }
}

proc down_stub {channel net x ytop} {
    set key [list t $channel down $net]
    set ty [dict get $::channel_y $key]
    rect metal2 [expr {$x - 0.13}] $ytop [expr {$x + 0.13}] [expr {$ty - 0.13}]
    via1 $x [expr {$ty - 0.13}] [expr {$ty + 0.13}]
    track_use $key $x
}

proc up_stub {channel net x ybottom} {
    set key [list t $channel up $net]
    set ty [dict get $::channel_y $key]
    rect metal2 [expr {$x - 0.13}] $ybottom [expr {$x + 0.13}] [expr {$ty + 0.13}]
    via1 $x [expr {$ty - 0.13}] [expr {$ty + 0.13}]
    track_use $key $x
}

foreach pin $device_pins {
    lassign $pin row cell x pins strip_nets gate body
    lassign [dict get $cells $cell bbox] x1 y1 x2 y2
    set x [expr {$x + $transistor_left}]
    set dy [expr {[lindex $row_tops $row] - $y2}]
    place $cell $x $dy

    # sources and drains: via at the foot of each strip
    foreach strip [dict get $pins strips] net $strip_nets {
        lassign $strip sx1 sy1 sx2 sy2
        set sx [expr {$x + ($sx1 + $sx2) / 2}]
        set foot [expr {$dy + $sy1 - 0.03}]
        via1 $sx $foot [expr {$foot + 0.26}]
        down_stub [expr {$row + 1}] $net $sx [expr {$foot + 0.26}]
    }

    # body: via at the left end of the bottom guard
    lassign [dict get $pins bottom] gx1 gy1 gx2 gy2
    set gx [expr {$x + $gx1 + 0.07}]
    set foot [expr {$dy + ($gy1 + $gy2) / 2 - 0.13}]
    via1 $gx $foot [expr {$foot + 0.26}]
    down_stub [expr {$row + 1}] $body $gx [expr {$foot + 0.26}]

    # gate: metal1 bar across the pads, one via up
    set pads [dict get $pins pads]
    lassign [lindex $pads 0] px1 py1 px2 py2
    lassign [lindex $pads end] qx1 qy1 qx2 qy2
    rect metal1 [expr {$x + $px1 - 0.06}] [expr {$dy + $py1 - 0.03}] \
                [expr {$x + $qx2 + 0.06}] [expr {$dy + $py2 + 0.03}]
    set gx [expr {$x + ($px1 + $px2) / 2}]
    set pad_foot [expr {$dy + $py1 - 0.03}]
    m1_via $gx $pad_foot
    up_stub $row $gate $gx $pad_foot
}

# each track runs from its spine to its last stub
set track_span [dict create]
dict for {key ty} $channel_y {
    lassign $key region channel side net
    if {![dict exists $track_extent $key]} continue
    lassign [dict get $track_extent $key] ex1 ex2
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        via1 $sx [expr {$ty - 0.13}] [expr {$ty + 0.13}]
        reach $net $sx $ty
        set ex1 [expr {min($ex1, $sx)}]
        set ex2 [expr {max($ex2, $sx)}]
    }
    dict set track_span $key [list $ex1 $ex2]
}

# A track and its mirror in one channel span alike, so that their neighbours
# couple to both sides over the same length.
dict for {key span} $track_span {
    set other [lreplace $key 3 3 [mirror [lindex $key 3]]]
    if {$other eq $key || ![dict exists $track_span $other]} continue
    lassign $span x1 x2
    lassign [dict get $track_span $other] y1 y2
    dict set track_span $key [list [expr {min($x1, $y1)}] [expr {max($x2, $y2)}]]
}

# shields span every track of their channel and join the vss spine
dict for {key ty} $channel_y {
    lassign $key region channel side net
    if {![string match shield* $net]} continue
    set sx [dict get $spine_x vss]
    set ex1 $sx
    set ex2 $sx
    dict for {other span} $track_span {
        if {[lrange $other 0 2] ne [lrange $key 0 2]} continue
        set ex1 [expr {min($ex1, [lindex $span 0])}]
        set ex2 [expr {max($ex2, [lindex $span 1])}]
    }
    via1 $sx [expr {$ty - 0.13}] [expr {$ty + 0.13}]
    reach vss $sx $ty
    dict set track_span $key [list $ex1 $ex2]
}

dict for {key span} $track_span {
    lassign $span ex1 ex2
    set ty [dict get $channel_y $key]
    rect metal1 [expr {$ex1 - 0.3}] [expr {$ty - 0.15}] [expr {$ex2 + 0.3}] [expr {$ty + 0.15}]
}

# boost capacitors, with metal4 stubs up to their plate tracks as in the array
dict for {row boost} $boost_rows {
    set x [dict get $boost left]
    set ty [dict get $boost first_track]
    set tracks [dict create]
    foreach net [dict get $boost tracks] {
        dict set tracks $net $ty
        set ty [expr {$ty - $cap_track_pitch}]
    }
    set extent [dict create]
    foreach name [dict get $boost capacitors] {
        set device [dict get $devices $name]
        set cell [capacitor [dict get $device params w] [dict get $device params l]]
        lassign [dict get $cells $cell bbox] x1 y1 x2 y2
        set cx [expr {$x - $x1}]
        set cy [expr {[dict get $boost plates_top] - $y2}]
        place $cell $cx $cy
        dict set drawn $name 1
        set shapes [dict get $cells $cell]
        lassign [union [dict get $shapes mimcapcontact]] tx1 ty1 tx2 ty2
        lassign [union [dict get $shapes via3]] bx1 by1 bx2 by2
        lassign [dict get $device nets] top_net bottom_net
        foreach {sx sy width net} [list [expr {$cx + ($tx1 + $tx2) / 2}] [expr {$cy + $ty2 - 0.2}] 0.5 $top_net \
                                       [expr {$cx + ($bx1 + $bx2) / 2}] [expr {$cy + $by2 - 0.2}] 0.4 $bottom_net] {
            set track_y [dict get $tracks $net]
            rect metal4 [expr {$sx - $width / 2}] $sy [expr {$sx + $width / 2}] [expr {$track_y + 0.2}]
            rect via3 [expr {$sx - 0.2}] [expr {$track_y - 0.2}] [expr {$sx + 0.2}] [expr {$track_y + 0.2}]
            if {[dict exists $extent $net]} {
                lassign [dict get $extent $net] ex1 ex2
                dict set extent $net [list [expr {min($ex1, $sx)}] [expr {max($ex2, $sx)}]]
            } else {
                dict set extent $net [list $sx $sx]
            }
        }
        set x [expr {$cx + $x2 + 2.0}]
    }
    dict for {net track_y} $tracks {
        if {![dict exists $spine_x $net]} { error "boost capacitor net $net has no spine" }
        set sx [dict get $spine_x $net]
        lassign [dict get $extent $net] ex1 ex2
        rect via2 [expr {$sx - 0.2}] [expr {$track_y - 0.2}] [expr {$sx + 0.2}] [expr {$track_y + 0.2}]
        reach $net $sx $track_y
        rect metal3 [expr {min($ex1, $sx) - 0.4}] [expr {$track_y - 0.2}] \
                    [expr {max($ex2, $sx) + 0.4}] [expr {$track_y + 0.2}]
    }
}

# Mirrored spines span alike, and the quiet spines of their group cover them. refp
# covers p1 as well, because where a quiet spine stopped short p1 faced tsp alone
# (0.50 fF against 0.04 fF to tsn, about 0.7 mV of offset).
proc widen {net low high} {
    lassign [dict get $::spans $net] y1 y2
    dict set ::spans $net [list [expr {min($y1, $low)}] [expr {max($y2, $high)}]]
}
foreach group $guarded {
    lassign $group outer_left left middle right outer_right
    set low 1e9
    set high -1e9
    foreach p $left n $right {
        lassign [dict get $spans $p] y1 y2
        widen $n $y1 $y2
        dict set spans $p [dict get $spans $n]
        lassign [dict get $spans $n] y1 y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    foreach net [list $outer_left $middle $outer_right] { widen $net $low $high }
}
lassign [dict get $spans p1] y1 y2
widen refp $y1 $y2

# spines and labels
dict for {net x} $spine_x {
    if {![dict exists $spans $net]} { dict set spans $net {0 2} }
    lassign [dict get $spans $net] y1 y2
    rect metal2 [expr {$x - 0.2}] [expr {$y1 - 0.4}] [expr {$x + 0.2}] [expr {$y2 + 0.4}]
    if {$net in $labelled} {
        set name [lindex [split $net /] end]
        box values [grid [expr {$x - 0.2}]] [grid [expr {$y2}]] [grid [expr {$x + 0.2}]] [grid [expr {$y2 + 0.3}]]
        label $name c metal2
    }
}
set order 1
foreach port [dict get $subckts integrator1 ports] {
    set x [dict get $spine_x $port]
    lassign [dict get $spans $port] y1 y2
    box values [grid [expr {$x - 0.2}]] [grid $y2] [grid [expr {$x + 0.2}]] [grid [expr {$y2 + 0.3}]]
    port make $order
    incr order
}

# every device of the netlist must be drawn
foreach pattern {xc* */xc*} {
    foreach name [dict keys $devices $pattern] { dict set drawn $name 1 }
}
foreach name [dict keys $devices] {
    if {![dict exists $drawn $name]} { error "$name is not drawn" }
}

select top cell
set size "[box width] x [box height] um"
gds write $out/integrator1.gds
save $out/integrator1
puts "integrator1: $size, [llength $spines] spines, written to build/layout"
quit -noprompt
