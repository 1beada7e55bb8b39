jarrah-loop trim_steps: each bit's step at nominal, two cycles a code

* codes 16 (four cycles, the first two settle), 17, 18, 20, 24 and 0, each changed in
* the middle of phase 1; the decision alternates from +1 in cycle 0
.include benches/trim_circuit.inc
.param tcode = 40n
.param t4 = {4.5 * tclk + tcode}
.param t6 = {6.5 * tclk + tcode}
.param t8 = {8.5 * tclk + tcode}
.param t10 = {10.5 * tclk + tcode}
.param t12 = {12.5 * tclk + tcode}

Vq q_src 0 PULSE(0 {vdd} {tclk/2 + 5n} 1n 1n {tclk - 1n} {2 * tclk})
Rq q_src q 1k
Vqb qb_src 0 PULSE({vdd} 0 {tclk/2 + 5n} 1n 1n {tclk - 1n} {2 * tclk})
Rqb qb_src qb 1k
Vt4 t4_src 0 PWL(0 {vdd} {t12} {vdd} {t12 + 1n} 0)
Rt4 t4_src trim4 1k
Vt3 t3_src 0 PWL(0 0 {t10} 0 {t10 + 1n} {vdd} {t12} {vdd} {t12 + 1n} 0)
Rt3 t3_src trim3 1k
Vt2 t2_src 0 PWL(0 0 {t8} 0 {t8 + 1n} {vdd} {t10} {vdd} {t10 + 1n} 0)
Rt2 t2_src trim2 1k
Vt1 t1_src 0 PWL(0 0 {t6} 0 {t6 + 1n} {vdd} {t8} {vdd} {t8 + 1n} 0)
Rt1 t1_src trim1 1k
Vt0 t0_src 0 PWL(0 0 {t4} 0 {t4 + 1n} {vdd} {t6} {vdd} {t6 + 1n} 0)
Rt0 t0_src trim0 1k

.options klu noinit
.save v(x1p) v(x1n) v(refp) v(refn) v(vcm) v(xint1.bsp) v(xint1.bsn) v(p1) v(q)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
set wr_singlescale
set wr_vecnames
* 2 ns steps at most, as in the trim bench
tran 2n 2.9296875u
wrdata trim_steps.dat v(x1p) v(x1n) v(refp) v(refn) v(vcm) v(xint1.bsp) v(xint1.bsn) v(p1) v(q)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
