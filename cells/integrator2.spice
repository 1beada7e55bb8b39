* second integrator: c1 branch Cs2 samples x1, a2 branch Cd2 is the DAC
.subckt integrator2 x1p x1n refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb ib x2p x2n vdd vss

* amplifier and common-mode loop
Xota sumn sump x2p x2n cmc cmref ib vdd vss ota2
Xcmfb x2p x2n cmc cmref vcm p1 p1b p2 p2b vdd vss cmfb

* integrating capacitors, 24 units of 50 fF; with Cs2 = 9 and Cd2 = 4 units this gives
* c1 = 0.375 and a2 = 0.1667 (tcl/coefficients.txt asks for 0.3721 and 0.1671)
XCi2p sump x2p sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
XCi2n sumn x2n sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34

* c1 branch, 9 units
XCs2p tsp bsp sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
XCs2n tsn bsn sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85

* a2 branch, 4 units
XCd2p tdp bdp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCd2n tdn bdn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* x1 sampling and return to vcm, bootstrapped because x1 and vcm sit near mid-rail
Xsxp x1p bsp p1d p1db vdd vss bootsw
Xsxn x1n bsn p1d p1db vdd vss bootsw
Xrxp vcm bsp p2d p2db vdd vss bootsw
Xrxn vcm bsn p2d p2db vdd vss bootsw

* DAC branch, vcm in phase 1, refp or refn by the decision in phase 2
* PMOS at 4.5 times the NMOS width, matched in on-resistance as in the first integrator
Xrdp vcm bdp p1d p1db vdd vss bootsw
Xrdn vcm bdn p1d p1db vdd vss bootsw
XMdpp bdp dpb refp vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMdnp bdp dn refn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdpn bdn dp refn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnn bdn dnb refp vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* top plates, vcmi in phase 1, summing node in phase 2
XMtsp1 tsp p1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtsn1 tsn p1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtsp2 tsp p2 sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtsn2 tsn p2 sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtdp1 tdp p1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtdn1 tdn p1 vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtdp2 tdp p2 sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtdn2 tdn p2 sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
Cw_sump sump vss 15f
Cw_sumn sumn vss 15f
Cw_x2p x2p vss 30f
Cw_x2n x2n vss 30f
.ends integrator2
