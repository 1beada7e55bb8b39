* held-phase sources shared by the AC and noise benches
* ph2 = 1 holds phase 2 with decision +1 and code 16, ph2 = 0 holds phase 1
* cmoffset moves the output common mode that the servos hold, from vcm
.param cmoffset = 0
.param hi2 = {vdd*ph2}
.param hi1 = {vdd*(1-ph2)}

* supply, reference, bias
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.2
Vrefp refp_src 0 DC 1.35 AC {kref}
Rrefp refp_src refp 10
Vrefn refn_src 0 0.45
Rrefn refn_src refn 10
Ibias 0 ibias 10u
Rbias ibias 0 10Meg
Vin vin_src 0 0.9
Rinp vin_src vinp 1k
Rinn vin_src vinn 1k

* held phases, through 100 Ohm
Vp1 np1 0 {hi1}
Rp1 np1 p1 100
Vp1b np1b 0 {hi2}
Rp1b np1b p1b 100
Vp1d np1d 0 {hi1}
Rp1d np1d p1d 100
Vp1db np1db 0 {hi2}
Rp1db np1db p1db 100
Vp2 np2 0 {hi2}
Rp2 np2 p2 100
Vp2b np2b 0 {hi1}
Rp2b np2b p2b 100
Vp2d np2d 0 {hi2}
Rp2d np2d p2d 100
Vp2db np2db 0 {hi1}
Rp2db np2db p2db 100

* decision +1 in phase 2, neither in phase 1
Vdp ndp 0 {hi2}
Rdp ndp dp 100
Vdpb ndpb 0 {hi1}
Rdpb ndpb dpb 100
Rdn dn 0 100
Vdnb ndnb 0 {vdd}
Rdnb ndnb dnb 100

* input sampled in phase 1, cal off
Vsi nsi 0 {hi1}
Rsi nsi smpin 100
Vsib nsib 0 {hi2}
Rsib nsib smpinb 100
Rsc smpcm 0 100
Vscb nscb 0 {vdd}
Rscb nscb smpcmb 100

* code 16 in phase 2
Vtrp4 ntrp4 0 {hi2}
Rtrp4 ntrp4 trp4 100
Rtrp3 trp3 0 100
Rtrp2 trp2 0 100
Rtrp1 trp1 0 100
Rtrp0 trp0 0 100
Rtrn4 trn4 0 100
Vtrn nntr 0 {hi2}
Rtrn3 nntr trn3 100
Rtrn2 nntr trn2 100
Rtrn1 nntr trn1 100
Rtrn0 nntr trn0 100

Xbias ibias ib1 ib2 vdd 0 bias
Xladder refp refn vcm vcmi vtrp vtrn 0 ladder
Xint1 vinp vinn refp refn vcm vcmi vtrp vtrn p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb smpin smpinb smpcm smpcmb trp4 trp3 trp2 trp1 trp0 trn4 trn3 trn2 trn1 trn0
+ ib1 x1p x1n vdd 0 integrator1

* next stage as the load
Xint2 x1p x1n refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb ib2 x2p x2n vdd 0 integrator2
Xcmp x2p x2n p1 q qb vdd 0 comparator

* bench DC paths: 1 GH across each Ci with a 0.36 V shift puts the summing nodes at vcmi,
* and a servo through 1 GH holds each cmc where the output common mode equals vcm
L1p x1p l1p 1G
V1p l1p xint1.sump 0.36
L1n x1n l1n 1G
V1n l1n xint1.sumn 0.36
B1cm s1cm 0 V = v(xint1.cmref) + 30 * ((v(x1p) + v(x1n)) / 2 - v(vcm) - cmoffset)
L1cm s1cm xint1.cmc 1G
L2p x2p l2p 1G
V2p l2p xint2.sump 0.36
L2n x2n l2n 1G
V2n l2n xint2.sumn 0.36
B2cm s2cm 0 V = v(xint2.cmref) + 30 * ((v(x2p) + v(x2n)) / 2 - v(vcm) - cmoffset)
L2cm s2cm xint2.cmc 1G

* Each boost capacitor floats at DC, so a vdd source through 1 GH holds it at the
* charge that its recharge switches leave; at AC it is open. integrator1 runs as its
* flat extraction, where a net of a subcell is named xinp_top, not xinp.top.
Lb1inp xint1.xinp_top lb1inp 1G
Vb1inp lb1inp xint1.xinp_bot {vdd}
Lb1inn xint1.xinn_top lb1inn 1G
Vb1inn lb1inn xint1.xinn_bot {vdd}
Lb1calp xint1.xcalp_top lb1calp 1G
Vb1calp lb1calp xint1.xcalp_bot {vdd}
Lb1caln xint1.xcaln_top lb1caln 1G
Vb1caln lb1caln xint1.xcaln_bot {vdd}
Lb2sxp xint2.xsxp.top lb2sxp 1G
Vb2sxp lb2sxp xint2.xsxp.bot {vdd}
Lb2sxn xint2.xsxn.top lb2sxn 1G
Vb2sxn lb2sxn xint2.xsxn.bot {vdd}
Lb2rxp xint2.xrxp.top lb2rxp 1G
Vb2rxp lb2rxp xint2.xrxp.bot {vdd}
Lb2rxn xint2.xrxn.top lb2rxn 1G
Vb2rxn lb2rxn xint2.xrxn.bot {vdd}
Lb2rdp xint2.xrdp.top lb2rdp 1G
Vb2rdp lb2rdp xint2.xrdp.bot {vdd}
Lb2rdn xint2.xrdn.top lb2rdn 1G
Vb2rdn lb2rdn xint2.xrdn.bot {vdd}
