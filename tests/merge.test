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
} -result {{XC2 top bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=2 m=2} {XC3 bot top sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mf=1 m=1}}

test merge-4 {wiring capacitors pass unchanged} -body {
    lindex [merge::netlist $fingers] end
} -result {C0 a top 1e-15}

test merge-5 {a garbled parameter fails} -body {
    merge::netlist {{X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.58 w=1 l}}
} -returnCodes error -match glob -result {unparsed parameter*}

test merge-6 {a finger with a multiplier already set fails} -body {
    merge::netlist {{X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.29 ps=2.58 w=1 l=1 m=2}}
} -returnCodes error -match glob -result {a multiplier*}

cleanupTests
