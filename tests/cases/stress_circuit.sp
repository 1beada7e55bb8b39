stress reading test: a pair of NMOS in a subcircuit and a PMOS at the top
.include stress_cells.spice
.include stress_kit/models.spice

Xa in out vdd 0 pair
XMp top g2 mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR1 in 0 sky130_fd_pr__res_high_po_0p35 l=10
Vdd vdd 0 1.8

.control
tran 1n 2n
.endc
.end
XMlate a b c d sky130_fd_pr__nfet_01v8
