package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl stress.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc figures {found} {
    dict map {quantity pair} $found {
        lassign $pair value t
        list [format %.4f $value] [format %.1f [expr {1e9 * $t}]]
    }
}

proc case_devices {} {
    stress::devices [stress::read_lines [file join $::cases stress_circuit.sp] {} \
        [list [file join $::cases stress_kit]]]
}

# terminal arithmetic

# At 1 ns the channel terminals swap, so a source taken from the netlist's order
# would give |Vgs| 0.1 and |Vgd| 2.1 there.
set times {0 1e-9 2e-9}
set first {1.0 0.2 1.5}
set second {0.0 2.2 1.5}
set gate {1.0 2.3 0.0}
set ground {0.0 0.0 0.0}

test nmos-overstress {an NMOS source is its lower channel terminal} {
    figures [stress::extremes n $times $first $gate $second $ground]
} {vds {2.0000 1.0} vgs {2.1000 1.0} vgd {1.5000 2.0} vbs_max {0.0000 0.0} vbs_min {-1.5000 2.0}}

test nmos-overstress-swapped {drain and source written the other way round} {
    figures [stress::extremes n $times $second $gate $first $ground]
} {vds {2.0000 1.0} vgs {2.1000 1.0} vgd {1.5000 2.0} vbs_max {0.0000 0.0} vbs_min {-1.5000 2.0}}

test nmos-body {a channel terminal below the grounded body gives a positive Vbs} {
    # the netlist's source sits at 0.5 and 2.2 V, which would give -0.5 and -2.2 V
    set result {}
    foreach order {0 1} {
        set low {-0.4 1.0}
        set high {0.5 2.2}
        if {$order} {
            lassign [list $high $low] low high
        }
        set found [stress::extremes n {0 1e-9} $high {0.0 0.0} $low {0.0 0.0}]
        lappend result [figures [dict filter $found key vbs_*]]
    }
    set result
} {{vbs_max {0.4000 0.0} vbs_min {-1.0000 1.0}} {vbs_max {0.4000 0.0} vbs_min {-1.0000 1.0}}}

test pmos-body {a PMOS source is its higher channel terminal} {
    # with the lower terminal as source, Vbs would be +0.0 and +0.8 V and |Vgd| 1.3 V
    set result {}
    foreach {drain source} {{1.8 1.0} {1.9 2.3} {1.9 2.3} {1.8 1.0}} {
        set found [stress::extremes p {0 1e-9} $drain {1.0 1.0} $source {1.8 1.8}]
        lappend result [figures $found]
    }
    set result
} {{vds {1.3000 1.0} vgs {1.3000 1.0} vgd {0.8000 0.0} vbs_max {-0.1000 0.0} vbs_min {-0.5000 1.0}} {vds {1.3000 1.0} vgs {1.3000 1.0} vgd {0.8000 0.0} vbs_max {-0.1000 0.0} vbs_min {-0.5000 1.0}}}

test extremes-short-vector {a vector shorter than the record fails} -body {
    stress::extremes n {0 1e-9} {1.0} {0.0 0.0} {0.0 0.0} {0.0 0.0}
} -returnCodes error -match glob -result {*hold 1 values for 2 times*}

# worst of a kind

proc two_devices {order} {
    # a drives 2.1 V across the channel, b 1.2 V; b's body is reversed further
    set devices {{xa nfet_01v8 n d1 g 0 0} {xb nfet_01v8 n d2 g 0 b2}}
    if {$order} {
        set devices [lreverse $devices]
    }
    set vectors [dict create d1 {0.0 2.1} d2 {1.2 0.0} g {0.0 0.0} b2 {0.0 -1.7}]
    stress::worst $devices {0 1e-9} $vectors
}

test worst-both-orders {the larger stress wins in either order of the devices} {
    lmap order {0 1} {
        set kind [dict get [two_devices $order] nfet_01v8]
        list [lrange [dict get $kind vds] 0 1] [lrange [dict get $kind vbs_min] 0 1]
    }
} {{{2.1 xa} {-1.7 xb}} {{2.1 xa} {-1.7 xb}}}

test worst-missing-vector {a device node with no vector fails} -body {
    stress::worst {{xa nfet_01v8 n d1 g nowhere 0}} {0 1e-9} [dict create d1 {0 1} g {0 1}]
} -returnCodes error -match glob -result {*no vector for node nowhere of xa*}

test polarity-worst {the worst over kinds names its kind and quantity} {
    set result [dict create \
        nfet_01v8 {vds {1.2 xa 1e-9} vgs {1.9 xa 2e-9} vgd {0.5 xa 0} vbs_max {0.1 xa 0} vbs_min {-1.0 xa 0}} \
        nfet_01v8_lvt {vds {2.0 xc 3e-9} vgs {0.4 xc 0} vgd {0.2 xc 0} vbs_max {0.3 xc 0} vbs_min {-0.2 xc 0}}]
    set devices {{xa nfet_01v8 n 1 2 3 0} {xc nfet_01v8_lvt n 4 5 6 0}}
    set worst [stress::polarity_worst $result $devices n]
    list [dict get $worst terminal] [dict get $worst vbs_max] [dict get $worst vbs_min]
} {{2.0 vds nfet_01v8_lvt xc 3e-9} {0.3 vbs_max nfet_01v8_lvt xc 0} {-1.0 vbs_min nfet_01v8 xa 0}}

# netlist

test netlist-devices {subcircuits are flattened as ngspice names their nodes} {
    case_devices
} {{xa.xmn1 nfet_01v8 n in xa.g out 0} {xa.xmn2 nfet_01v8_lvt n out xa.g in 0} {xmp pfet_01v8 p top g2 mid vdd}}

test netlist-kit-read {an include outside the skipped folders is read} -body {
    stress::devices [stress::read_lines [file join $cases stress_circuit.sp] {} {}]
} -returnCodes error -match glob -result {*models.spice line 2: the MOSFET m1 is not an instance*}

test netlist-unknown-subcircuit {a call to an undefined subcircuit fails} -body {
    stress::devices {{deck 2 {xa 1 2 missing_cell}}}
} -returnCodes error -match glob -result {*calls missing_cell, which the netlist does not define*}

test netlist-three-nodes {a MOSFET with three nodes fails} -body {
    stress::devices {{deck 2 {xm1 d g s sky130_fd_pr__nfet_01v8 w=1}}}
} -returnCodes error -match glob -result {*has 3 nodes, not 4*}

test netlist-port-count {a subcircuit called with the wrong node count fails} -body {
    stress::devices {{deck 2 {.subckt cell a b}} {deck 3 {xm1 a b a 0 sky130_fd_pr__nfet_01v8}}
        {deck 4 .ends} {deck 5 {x1 n1 cell}}}
} -returnCodes error -match glob -result {*gives 1 nodes to cell, which has 2*}

test netlist-no-mosfet {a netlist with no MOSFET fails} -body {
    stress::devices {{deck 2 {r1 a 0 1k}}}
} -returnCodes error -match glob -result {*holds no MOSFET*}

test netlist-missing-include {an include that cannot be found fails} -setup {
    set path [makeFile "title\n.include no_such_file.spice\n" stress_deck.sp]
} -body {
    stress::read_lines $path {} {}
} -cleanup {
    removeFile stress_deck.sp
} -returnCodes error -match glob -result {*cannot find the include no_such_file.spice*}

# record

proc case_record {name} {
    stress::read_raw [file join $::cases $name] {in out vdd xa.g top g2 mid}
}

test record-read {times and vectors by node} {
    set record [case_record stress_record.txt]
    list [dict get $record times] [dict get $record vectors xa.g]
} {{0.000000000000000e+00 1.000000000000000e-09 2.000000000000000e-09} {1.000000000000000e+00 2.300000000000000e+00 0.000000000000000e+00}}

test record-case {the worst of each kind in the test circuit} {
    set record [case_record stress_record.txt]
    set result [stress::worst [case_devices] [dict get $record times] [dict get $record vectors]]
    lmap kind {nfet_01v8 nfet_01v8_lvt pfet_01v8} {
        dict map {quantity found} [dict get $result $kind] {
            lassign $found value name t
            list [format %.4f $value] $name [format %.1f [expr {1e9 * $t}]]
        }
    }
} {{vds {2.0000 xa.xmn1 1.0} vgs {2.1000 xa.xmn1 1.0} vgd {1.5000 xa.xmn1 2.0} vbs_max {0.0000 xa.xmn1 0.0} vbs_min {-1.5000 xa.xmn1 2.0}} {vds {2.0000 xa.xmn2 1.0} vgs {2.1000 xa.xmn2 1.0} vgd {1.5000 xa.xmn2 2.0} vbs_max {0.0000 xa.xmn2 0.0} vbs_min {-1.5000 xa.xmn2 2.0}} {vds {1.3000 xmp 2.0} vgs {1.8000 xmp 0.0} vgd {1.0000 xmp 0.0} vbs_max {0.0000 xmp 0.0} vbs_min {-0.5000 xmp 2.0}}}

test record-garbled {a garbled value fails} -body {
    case_record stress_garbled.txt
} -returnCodes error -match glob -result {*line 28 is not a number*}

test record-short {a record cut short fails} -body {
    case_record stress_short.txt
} -returnCodes error -match glob -result {*holds 18 values where 3 points of 8 variables need 27*}

test record-empty {a record with no points fails} -body {
    case_record stress_empty.txt
} -returnCodes error -match glob -result {*gives 8 variables and 0 points*}

test record-missing-node {a node with no vector fails} -body {
    stress::read_raw [file join $cases stress_record.txt] {in xa.nowhere}
} -returnCodes error -match glob -result {*has no voltage of node xa.nowhere*}

test record-unlisted {a MOSFET that ngspice ran but the netlist reading missed is found} {
    stress::unlisted {time v(in) v(m.xa.xmn1.msky130_fd_pr__nfet_01v8#body)
        v(m.xa.xmn3.msky130_fd_pr__nfet_01v8#dbody) v(m.xa.xmn3.msky130_fd_pr__nfet_01v8#body)} [case_devices]
} {xa.xmn3}

cleanupTests
