jarrah-loop trim_path: cal short at codes 0 and 31 through swdrive

* With cal = 1 the input is shorted to vcm, so the bitstream mean is the trim alone:
* code 0 adds -15.5 mV (-1.72 % of full scale) and code 31 adds +15.5 mV.
.param vdiff = 0.3
.param cal = 1
.param bit4 = 0
.param bit3 = 0
.param bit2 = 0
.param bit1 = 0
.param bit0 = 0

.include benches/whole_circuit.inc

.options klu

.save v(dout)

.control
set wr_singlescale
set wr_vecnames
* ngspice caps the step at the print step unless told otherwise, so 1 ns steps
* filled the quiet part of every phase; the error control is left at its default
tran 1n 31.3u 0 4n uic
linearize v(dout)
wrdata code0.dat v(dout)
alterparam bit4 = 1
alterparam bit3 = 1
alterparam bit2 = 1
alterparam bit1 = 1
alterparam bit0 = 1
reset
tran 1n 31.3u 0 4n uic
linearize v(dout)
wrdata code31.dat v(dout)
.endc
.end
