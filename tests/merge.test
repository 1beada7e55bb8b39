package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. layout merge_fingers.tcl]

set fingers {
    {X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.58 w=1 l=0.5}
    {X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.87 ps=6.29 w=1 l=0.5}
    {X2 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5}
    {X3 top bot sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85}
    {X4 top bot sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85}
    {X5 bot top sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85}
    {C0 a top 1e-15}
}

test merge-1 {fingers drawn either way round merge, and the junction areas are kept} -body {
    lindex [merge::netlist $fingers] 0
} -result {XM0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.725 as=0.29 pd=5.29 ps=2.58 w=1 l=0.5 m=2 mult=2}

test merge-2 {a finger of another width stays apart, its drain and source in the fixed order} -body {
    lindex [merge::netlist $fingers] 1
} -result {XM1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=2 l=0.5 m=1 mult=1}

test merge-3 {MIM units merge only with the same plates in the same order} -body {
    lrange [merge::netlist $fingers] 2 3
} -result {{XC2 top bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2 mult=2} {XC3 bot top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1 mult=1}}

test merge-4 {wiring capacitors pass unchanged} -body {
    lindex [merge::netlist $fingers] end
} -result {C0 a top 1e-15}

test merge-5 {a garbled parameter fails} -body {
    merge::netlist {{X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.58 w=1 l}}
} -returnCodes error -match glob -result {unparsed parameter*}

test merge-6 {a finger with a multiplier already set fails} -body {
    merge::netlist {{X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.58 w=1 l=1 m=2}}
} -returnCodes error -match glob -result {a multiplier*}

# Spread of a merged MIM array against the same array as separate units, from the
# kit's own mismatch model: MC_MM_SWITCH on and a fixed seed a run, as in the trim
# bench. Each run holds many copies of both arrays, and each copy gets its own draw.
set spread_dir [file join [file dirname [file normalize [info script]]] .. build tests merge]
file mkdir $spread_dir

proc mim_units {count} {
    set lines {}
    for {set unit 0} {$unit < $count} {incr unit} {
        lappend lines "X$unit top bot sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85"
    }
    return $lines
}

# The capacitance of every copy of each array over the seeds, in F
proc mim_spread {arrays seeds copies} {
    global env spread_dir
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
    set values [dict create]
    foreach seed $seeds {
        set deck [list "jarrah-loop merge test: MIM spread, seed $seed"]
        foreach name {MC_MM_SWITCH mismatch_factor corner_factor process_mc_factor MC_PR_SWITCH} \
                value {1 1 1 1 0} {
            lappend deck ".param $name=$value"
        }
        foreach file {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global
                      models_capacitors} {
            lappend deck ".include [file join $kit $file.spice]"
        }
        lappend deck ".option seed=$seed" "Vin in 0 dc 0 ac 1"
        set probes {}
        dict for {name lines} $arrays {
            for {set copy 0} {$copy < $copies} {incr copy} {
                lappend deck "V${name}_$copy in ${name}_$copy 0"
                foreach line $lines {
                    set words [split $line]
                    lappend deck [join [list [lindex $words 0]_${name}_$copy ${name}_$copy 0 \
                        {*}[lrange $words 3 end]]]
                }
                lappend probes "mag(v${name}_$copy#branch)"
            }
        }
        lappend deck ".control" "ac lin 1 1meg 1meg" "print [join $probes]" ".endc" ".end"
        set path [file join $spread_dir seed$seed.sp]
        set handle [open $path w]
        puts $handle [join $deck \n]
        close $handle
        set log [exec ngspice -b $path 2>@1]
        foreach probe $probes {
            if {![regexp -line "^[regsub -all {[()#]} $probe {\\\0}] = (\\S+)$" $log -> current]} {
                error "no $probe in the log of seed $seed"
            }
            regexp {v(.*)_\d+#} $probe -> name
            dict lappend values $name [expr {$current / (2 * acos(-1) * 1e6)}]
        }
    }
    return $values
}

proc relative_sigma {samples} {
    set mean [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
    set sum 0.0
    foreach sample $samples { set sum [expr {$sum + ($sample - $mean) ** 2}] }
    list $mean [expr {sqrt($sum / ([llength $samples] - 1)) / $mean}]
}

# relative sigma of each form of a 16-unit array, computed once for the tests below
proc spread {form} {
    global spread_figures
    if {![info exists spread_figures]} {
        set units [mim_units 16]
        set merged [merge::netlist $units]
        if {[llength $merged] != 1} { error "16 units merged into [llength $merged] lines" }
        set old [list [regsub {m=(\d+) mult=\d+} [lindex $merged 0] {mf=\1 m=\1}]]
        set values [mim_spread [dict create units $units merged $merged old $old] {1 2 3 4} 25]
        dict for {name samples} $values {
            dict set spread_figures $name [relative_sigma $samples]
        }
    }
    dict get $spread_figures $form
}

test merge-7 {a merged MIM line holds the capacitance of its units} -body {
    expr {abs([lindex [spread merged] 0] / [lindex [spread units] 0] - 1) < 2e-4}
} -result 1

test merge-8 {a merged MIM line spreads as its units do over 100 fixed-seed draws} -body {
    # each 4.85 um unit has about 0.094 % sigma, and the sum of 16 a quarter of that
    set units [lindex [spread units] 1]
    set ratio [expr {[lindex [spread merged] 1] / $units}]
    list [expr {$units > 1e-4 && $units < 4e-4}] [expr {$ratio > 0.7 && $ratio < 1.4}]
} -result {1 1}

test merge-9 {the same line with m alone spreads as one unit, which the comparison catches} -body {
    set ratio [expr {[lindex [spread old] 1] / [lindex [spread units] 1]}]
    expr {$ratio > 2.8 && $ratio < 5.6}
} -result 1

cleanupTests
