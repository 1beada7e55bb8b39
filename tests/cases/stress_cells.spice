* cells of the stress reading test
.subckt pair a b vdd vss
XMn1 a g b vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
XMn2 b g a vss sky130_fd_pr__nfet_01v8_lvt w = 1 l = {2 * 0.15} $ spaced parameters
Cg g vss 1f
.ends pair
