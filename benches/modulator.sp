jarrah-loop modulator: 0.3 V DC at code 16 from a supply ramp

.param vdiff = 0.3
.param cal = 0
.param cal_end = 1
.param bit4 = 1
.param bit3 = 0
.param bit2 = 0
.param bit1 = 0
.param bit0 = 0

.include benches/whole_circuit.inc

.options klu

.save v(vsup) v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm) i(Vsup) i(Vrefp) i(Vrefn)

.control
* ngspice caps the step at the print step unless told otherwise, so 1 ns steps
* filled the quiet part of every phase; the error control is left at its default
tran 1n 31.3u 0 4n uic

* 32 cycles of settling from the start of the ramp, then 128 cycles
let tclk = 195.3125e-9
let tstart = 32 * tclk + tclk/2
let tstop = 160 * tclk + tclk/2
let psup = -v(vsup) * i(Vsup)
meas tran pavg avg psup from=$&tstart to=$&tstop
let power = pavg * 1e3
echo "power_mw = $&power"

* peak reference current in each of the first 32 cycles
* The bench splits them at the start-up time, which the post script finds.
let irefp_abs = abs(i(Vrefp))
let irefn_abs = abs(i(Vrefn))
let cycle = 0
while cycle < 32
  let tfrom = cycle * tclk
  let tto = tfrom + tclk
  meas tran irefp_peak max irefp_abs from=$&tfrom to=$&tto
  meas tran irefn_peak max irefn_abs from=$&tfrom to=$&tto
  let refpeak = 1e3 * irefp_peak
  if irefn_peak > irefp_peak
    let refpeak = 1e3 * irefn_peak
  end
  echo "ref_peak_cycle $&cycle $&refpeak"
  let cycle = cycle + 1
end

linearize v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
set wr_singlescale
set wr_vecnames
wrdata modulator.dat v(clk) v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcm)
.endc
.end
