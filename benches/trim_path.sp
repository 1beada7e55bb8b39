jarrah-loop trim_path: cal short at codes 0 and 31 through swdrive

* With cal = 1 the input is shorted to vcm, so the bitstream mean is the trim alone:
* code 0 adds -15.5 mV (-1.72 % of full scale) and code 31 adds +15.5 mV.
* Code 0 runs from the supply ramp, and every trim pin steps to vdd on the falling clk
* edge after cycle 95, as startup_cal would change it.
.param vdiff = 0.3
.param cal = 1
.param cal_end = 1
.param bit4 = 0
.param bit3 = 0
.param bit2 = 0
.param bit1 = 0
.param bit0 = 0
.csparam supply = {vdd}

.include benches/whole_circuit.inc

.options klu

.save v(dout) v(trim4)

.control
set wr_singlescale
set wr_vecnames
let tclk = 195.3125e-9
let tswitch = 96 * tclk
let tup = tswitch + 1e-9
alter @vt4[pwl] = [ 0 0 $&tswitch 0 $&tup $&supply ]
alter @vt3[pwl] = [ 0 0 $&tswitch 0 $&tup $&supply ]
alter @vt2[pwl] = [ 0 0 $&tswitch 0 $&tup $&supply ]
alter @vt1[pwl] = [ 0 0 $&tswitch 0 $&tup $&supply ]
alter @vt0[pwl] = [ 0 0 $&tswitch 0 $&tup $&supply ]

* ngspice caps the step at the print step unless told otherwise, so 1 ns steps
* filled the quiet part of every phase; the error control is left at its default
tran 1n 32.9u 0 4n uic
linearize v(dout) v(trim4)
wrdata trim_path.dat v(dout) v(trim4)
.endc
.end
