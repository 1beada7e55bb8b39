* jarrah-loop top level
.subckt jarrah_loop vinp vinn refp refn clk ibias trim4 trim3 trim2 trim1 trim0 cal dout vdd vss

* bias, reference taps and clocks
Xbias ibias ib1 ib2 vdd vss bias
Xladder refp refn vcm vcmi vtrp vtrn vss ladder
Xclk clk p1 p1b p1d p1db p2 p2b p2d p2db ck vdd vss clockgen

* loop filter
Xint1 vinp vinn refp refn vcm vcmi vtrp vtrn p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb smpin smpinb smpcm smpcmb trp4 trp3 trp2 trp1 trp0 trn4 trn3 trn2 trn1 trn0
+ ib1 x1p x1n vdd vss integrator1
Xint2 x1p x1n refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb ib2 x2p x2n vdd vss integrator2

* quantizer and switch drivers
Xcmp x2p x2n ck q qb vdd vss comparator
Xdrv q qb trim4 trim3 trim2 trim1 trim0 cal p1d p2 p2d dp dpb dn dnb
+ trp4 trp3 trp2 trp1 trp0 trn4 trn3 trn2 trn1 trn0 smpin smpinb smpcm smpcmb dout vdd vss swdrive

* wire estimate, phases and decisions run the length of both integrators
Cw_p1 p1 vss 60f
Cw_p2 p2 vss 60f
Cw_p1d p1d vss 60f
Cw_p2d p2d vss 60f
Cw_dp dp vss 40f
Cw_dn dn vss 40f
.ends jarrah_loop
