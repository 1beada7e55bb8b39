* first-integrator curve: integrator1 with bias, ladder, clockgen and swdrive, cal = 0
* expects the pins q, qb, trim4 .. trim0 and the sources vinp_src, vinn_src from the deck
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
Vcal cal 0 0

* clock, rising edges at tclk/2 + n tclk
Vclk clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 50

* blocks, wired as in jarrah_loop
Xbias ibias ib1 ib2 vdd 0 bias
Vib2 ib2 0 1
Xladder refp refn vcm vcmi vtrp vtrn 0 ladder
Xclk clk p1 p1b p1d p1db p2 p2b p2d p2db ck vdd 0 clockgen
Xint1 vinp vinn refp refn vcm vcmi vtrp vtrn p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb smpin smpinb smpcm smpcmb trp4 trp3 trp2 trp1 trp0 trn4 trn3 trn2 trn1 trn0
+ ib1 x1p x1n vdd 0 integrator1
Xdrv q qb trim4 trim3 trim2 trim1 trim0 cal p1d p2 p2d dp dpb dn dnb
+ trp4 trp3 trp2 trp1 trp0 trn4 trn3 trn2 trn1 trn0 smpin smpinb smpcm smpcmb dout vdd 0 swdrive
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
Lop_p x1p op_p 1G
Bop_p op_p xint1.sump V = v(vcm) - v(vcmi)
Lop_n x1n op_n 1G
Bop_n op_n xint1.sumn V = v(vcm) - v(vcmi)
Bop_cm op_cm 0 V = v(xint1.cmref) + 30 * ((v(x1p) + v(x1n)) / 2 - v(vcm))
Lop_cm op_cm xint1.cmc 1G
