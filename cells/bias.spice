* bias
.subckt bias ibias ib_ota1 ib_ota2 vdd vss

* input diode
XMintop ibias ibias xin vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMinbot xin ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
* self-cascode: the weak bottom device runs in triode at 0.2 to 0.3 V, so the
* outputs stay saturated down to about 0.45 V with no cascode bias branch

* ota1 sink
XMo1top ib_ota1 ibias xo1 vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMo1bot xo1 ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ota2 sink
XMo2top ib_ota2 ibias xo2 vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMo2bot xo2 ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
