* whole-circuit stimulus shared by the modulator, trim path and stress benches
* expects .param vdiff (input, V differential), cal (0 or 1), cal_end (time at which
* cal falls to 0) and bit4 .. bit0
.param tclk = 195.3125n
.param tramp = 1u

* supply, reference and bias ramp together; no operating point is solved
Vsup vsup 0 PWL(0 0 {tramp} {vdd})
Rsup vsup vdd 0.2
Vrefp refp_src 0 PWL(0 0 {tramp} 1.35)
Rrefp refp_src refp 10
Vrefn refn_src 0 PWL(0 0 {tramp} 0.45)
Rrefn refn_src refn 10
Ibias 0 ibias PWL(0 0 {tramp} 10u)
Rbias ibias 0 10Meg

* input around 0.9 V, 1 kOhm a side
Vinp vinp_src 0 PWL(0 0 {tramp} {0.9 + vdiff/2})
Rinp vinp_src vinp 1k
Vinn vinn_src 0 PWL(0 0 {tramp} {0.9 - vdiff/2})
Rinn vinn_src vinn 1k

* clock, rising edges at tclk/2 + n tclk
Vclk clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_src clk 50

* trim code and cal as logic pins through 1 kOhm
Vt4 t4_src 0 PWL(0 0 {tramp} {vdd*bit4})
Rt4 t4_src trim4 1k
Vt3 t3_src 0 PWL(0 0 {tramp} {vdd*bit3})
Rt3 t3_src trim3 1k
Vt2 t2_src 0 PWL(0 0 {tramp} {vdd*bit2})
Rt2 t2_src trim2 1k
Vt1 t1_src 0 PWL(0 0 {tramp} {vdd*bit1})
Rt1 t1_src trim1 1k
Vt0 t0_src 0 PWL(0 0 {tramp} {vdd*bit0})
Rt0 t0_src trim0 1k
Vcal cal_src 0 PWL(0 0 {tramp} {vdd*cal} {cal_end} {vdd*cal} {cal_end + 1n} 0)
Rcal cal_src cal 1k

Xdut vinp vinn refp refn clk ibias trim4 trim3 trim2 trim1 trim0 cal dout vdd 0 jarrah_loop
Cdout dout 0 100f

.include cells/jarrah_loop.spice
