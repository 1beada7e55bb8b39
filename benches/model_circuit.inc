* model bench: both integrators with the comparator, decisions and input from the deck
* expects the pins q, qb and the sources vinp_src, vinn_src from the deck
.param tclk = 195.3125n

* supplies steady from the start; the operating point sets every node
Vsup vdd 0 {vdd}
Vrefp refp_src 0 1.35
Rrefp refp_src refp 10
Vrefn refn_src 0 0.45
Rrefn refn_src refn 10
Ibias 0 ibias 10u
Rbias ibias 0 10Meg
Rinp vinp_src vinp 1k
Rinn vinn_src vinn 1k

* code 16, cal off
Vt4 trim4 0 {vdd}
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0
Vcal cal 0 0

* clock, rising edges at tclk/2 + n tclk
Vclk clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 50

* blocks, wired as in jarrah_loop; the DACs follow the bench decision
Xbias ibias ib1 ib2 vdd 0 bias
Xladder refp refn vcm vcmi vtrp vtrn 0 ladder
Xclk clk p1 p1b p1d p1db p2 p2b p2d p2db ck vdd 0 clockgen
Xint1 vinp vinn refp refn vcm vcmi vtrp vtrn p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb smpin smpinb smpcm smpcmb trp4 trp3 trp2 trp1 trp0 trn4 trn3 trn2 trn1 trn0
+ ib1 x1p x1n vdd 0 integrator1
Xint2 x1p x1n refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb ib2 x2p x2n vdd 0 integrator2
Xdrv q qb trim4 trim3 trim2 trim1 trim0 cal p1d p2 p2d dp dpb dn dnb
+ trp4 trp3 trp2 trp1 trp0 trn4 trn3 trn2 trn1 trn0 smpin smpinb smpcm smpcmb dout_bench vdd 0 swdrive
Cdout_bench dout_bench 0 100f

* The comparator decides on the real x2 and drives a second swdrive of its own, whose
* dout gives the clock-to-output delay; its DAC and trim outputs go nowhere.
Xcmp x2p x2n ck qc qbc vdd 0 comparator
Xdrv2 qc qbc trim4 trim3 trim2 trim1 trim0 cal p1d p2 p2d udp udpb udn udnb
+ utrp4 utrp3 utrp2 utrp1 utrp0 utrn4 utrn3 utrn2 utrn1 utrn0 usmpin usmpinb usmpcm usmpcmb dout vdd 0 swdrive
Cdout dout 0 100f

* wire estimate, as in jarrah_loop
Cw_p1 p1 0 60f
Cw_p2 p2 0 60f
Cw_p1d p1d 0 60f
Cw_p2d p2d 0 60f
Cw_dp dp 0 40f
Cw_dn dn 0 40f

* DC paths for the operating point only, as in the trim bench: 1 GH paths that carry
* no current at DC and are open for the transient, which starts in phase 2
Lop1p x1p op1p 1G
Bop1p op1p xint1.sump V = v(vcm) - v(vcmi)
Lop1n x1n op1n 1G
Bop1n op1n xint1.sumn V = v(vcm) - v(vcmi)
Bop1cm op1cm 0 V = v(xint1.cmref) + 30 * ((v(x1p) + v(x1n)) / 2 - v(vcm))
Lop1cm op1cm xint1.cmc 1G
Lop2p x2p op2p 1G
Bop2p op2p xint2.sump V = v(vcm) - v(vcmi)
Lop2n x2n op2n 1G
Bop2n op2n xint2.sumn V = v(vcm) - v(vcmi)
Bop2cm op2cm 0 V = v(xint2.cmref) + 30 * ((v(x2p) + v(x2n)) / 2 - v(vcm))
Lop2cm op2cm xint2.cmc 1G

* integrator2's boost capacitors float at DC, and without these paths the operating
* point failed at ss_cold and fell back to a transient one; 1 GH is open in the run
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
