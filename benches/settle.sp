jarrah-loop settle: first integrator after a full-scale feedback step

* Input at -0.9 V differential. Decisions of -1 leave x1 still for 24 cycles while the
* common-mode loops settle, then one decision of +1 steps x1 by 2 a1 x 0.9 V in the
* phase 2 that starts at tstep. The final value is read 90 ns later, before p2 falls.
.param tclk = 195.3125n
.param ncycles = 24
.param tstep = {ncycles * tclk + tclk/2 + 2n}
.param tedge = 0.5n

* supply, reference, bias, input
Vdd vdd_src 0 PWL(0 0 1u {vdd})
Rdd vdd_src vdd 0.2
Vrefp refp_src 0 PWL(0 0 1u 1.35)
Rrefp refp_src refp 10
Vrefn refn_src 0 PWL(0 0 1u 0.45)
Rrefn refn_src refn 10
Ibias 0 ibias PWL(0 0 1u 10u)
Rbias ibias 0 10Meg
Vinp vinp_src 0 PWL(0 0 1u 0.45)
Rinp vinp_src vinp 1k
Vinn vinn_src 0 PWL(0 0 1u 1.35)
Rinn vinn_src vinn 1k

* bench phases: 2.5 ns of non-overlap, delayed phases open 1 ns after the others
Vp1 np1 0 PULSE(0 {vdd} 3n {tedge} {tedge} {tclk/2-5.5n} {tclk})
Vp1b np1b 0 PULSE({vdd} 0 3n {tedge} {tedge} {tclk/2-5.5n} {tclk})
Vp1d np1d 0 PULSE(0 {vdd} 3.5n {tedge} {tedge} {tclk/2-5n} {tclk})
Vp1db np1db 0 PULSE({vdd} 0 3.5n {tedge} {tedge} {tclk/2-5n} {tclk})
Vp2 np2 0 PULSE(0 {vdd} {tclk/2+2n} {tedge} {tedge} {tclk/2-5.5n} {tclk})
Vp2b np2b 0 PULSE({vdd} 0 {tclk/2+2n} {tedge} {tedge} {tclk/2-5.5n} {tclk})
Vp2d np2d 0 PULSE(0 {vdd} {tclk/2+2.5n} {tedge} {tedge} {tclk/2-5n} {tclk})
Vp2db np2db 0 PULSE({vdd} 0 {tclk/2+2.5n} {tedge} {tedge} {tclk/2-5n} {tclk})
Rp1 np1 p1 100
Rp1b np1b p1b 100
Rp1d np1d p1d 100
Rp1db np1db p1db 100
Rp2 np2 p2 100
Rp2b np2b p2b 100
Rp2d np2d p2d 100
Rp2db np2db p2db 100

* decisions: -1 until the step cycle, +1 from it on
Bdp ndp 0 V = time > {tstep - 10n} ? v(np2d) : 0
Bdpb ndpb 0 V = time > {tstep - 10n} ? v(np2db) : {vdd}
Bdn ndn 0 V = time > {tstep - 10n} ? 0 : v(np2d)
Bdnb ndnb 0 V = time > {tstep - 10n} ? {vdd} : v(np2db)
Rdp ndp dp 100
Rdpb ndpb dpb 100
Rdn ndn dn 100
Rdnb ndnb dnb 100

* input sampled in phase 1, cal off, code 16
Rsmp np1d smpin 100
Rsmpb np1db smpinb 100
Rsc smpcm 0 100
Vscb nscb 0 {vdd}
Rscb nscb smpcmb 100
Rtrp4 np2 trp4 100
Rtrp3 trp3 0 100
Rtrp2 trp2 0 100
Rtrp1 trp1 0 100
Rtrp0 trp0 0 100
Rtrn4 trn4 0 100
Rtrn3 np2 trn3 100
Rtrn2 np2 trn2 100
Rtrn1 np2 trn1 100
Rtrn0 np2 trn0 100

Xbias ibias ib1 ib2 vdd 0 bias
Xladder refp refn vcm vcmi vtrp vtrn 0 ladder
Xint1 vinp vinn refp refn vcm vcmi vtrp vtrn p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb smpin smpinb smpcm smpcmb trp4 trp3 trp2 trp1 trp0 trn4 trn3 trn2 trn1 trn0
+ ib1 x1p x1n vdd 0 integrator1

* next stage as the load
Xint2 x1p x1n refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb ib2 x2p x2n vdd 0 integrator2
Xcmp x2p x2n p1 q qb vdd 0 comparator

.options reltol=1e-5 vntol=1e-7
.save v(x1p) v(x1n)

.control
let tclk = 195.3125e-9
let tstep = 24 * tclk + tclk/2 + 2e-9
let tend = tstep + 90e-9
let tstop = tstep + 100e-9
tran 0.1n $&tstop 0 0.2n uic
let x1d = v(x1p) - v(x1n)
meas tran before find x1d at=$&tstep
meas tran final find x1d at=$&tend
let step = final - before
echo "x1 before $&before V, after $&final V, step $&step V"
if abs(step) < 0.2
  echo "error: the feedback step moved x1 by only $&step V"
  quit 1
end
let error = abs(x1d - final) / abs(step)
meas tran tlast when error = 5e-4 cross=last from=$&tstep to=$&tend
let settle = (tlast - tstep) * 1e9
echo "settle_ns = $&settle"
.endc
.end
