* reference ladder and tap decoupling
.subckt ladder refp refn vcm vcmi vtrp vtrn vss

* string of ten 5.6 kOhm segments, 90 mV each, 16 uA from the reference at tt
* (w = 1 um keeps the head resistance small and the segments matched; res high gives 15 uA)
XR1 refn vcmi vss sky130_fd_pr__res_high_po w=1 l=16
XR2 vcmi vtrn vss sky130_fd_pr__res_high_po w=1 l=16
XR3 vtrn vtrp vss sky130_fd_pr__res_high_po w=1 l=16
XR4 vtrp t4 vss sky130_fd_pr__res_high_po w=1 l=16
XR5 t4 vcm vss sky130_fd_pr__res_high_po w=1 l=16
XR6 vcm t6 vss sky130_fd_pr__res_high_po w=1 l=16
XR7 t6 t7 vss sky130_fd_pr__res_high_po w=1 l=16
XR8 t7 t8 vss sky130_fd_pr__res_high_po w=1 l=16
XR9 t8 t9 vss sky130_fd_pr__res_high_po w=1 l=16
XR10 t9 refp vss sky130_fd_pr__res_high_po w=1 l=16

* tap decoupling
* vcm and vcmi take the common-mode kicks of Cs1, Cs2, Cd2 and both CMFBs every cycle, so
* they get 20 pF (tau about 100 ns against the 5 kOhm tap); the trim taps see at most 86 fF
XCvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCvcmi1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCvcmi2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCvtrp vtrp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCvtrn vtrn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimate, taps run across the whole modulator
Cw_vcm vcm vss 100f
Cw_vcmi vcmi vss 100f
Cw_vtrp vtrp vss 30f
Cw_vtrn vtrn vss 30f
.ends ladder
