jarrah-loop noise: first integrator held in phase 2, .noise for the OTA terms

* The output noise at x1 is referred to the input through a1 = Cs1/Ci1 = 20/96, the signal
* gain of the held integrator. benches/noise_post.tcl adds the kT/C terms and folds the
* white floor; every figure is an estimate, because ngspice has no periodic noise analysis.
.param ph2 = 1
.param kref = 1

.include benches/held_phase.inc

.control
op
let outcm = (v(x1p) + v(x1n)) / 2 - v(vcm)
let outdiff = v(x1p) - v(x1n)
echo "x1 common mode off vcm by $&outcm V, differential $&outdiff V"
if abs(outcm) > 0.02
  echo "error: x1 common mode is more than 20 mV from vcm, the bench has lost its DC path"
  quit 1
end
if abs(outdiff) > 0.02
  echo "error: x1 differential is more than 20 mV from zero, the bench has lost its DC path"
  quit 1
end
let sumcm = (v(xint1.sump) + v(xint1.sumn)) / 2 - v(vcmi)
if abs(sumcm) > 0.02
  echo "error: the summing nodes sit more than 20 mV from vcmi, the bench has lost its DC path"
  quit 1
end

* in band, 20 Hz to 20 kHz
noise v(x1p, x1n) Vrefp dec 20 20 20k
let band = onoise_total^2
echo "noise_out_band_v2 = $&band"

* total up to 5 GHz
noise v(x1p, x1n) Vrefp dec 20 20 5G
let wide = onoise_total^2
echo "noise_out_wide_v2 = $&wide"

* white floor at 1 MHz, above the flicker corner and below the loop bandwidth
noise v(x1p, x1n) Vrefp lin 21 0.9e6 1.1e6
let floor = onoise_total^2 / 0.2e6
echo "noise_out_floor_v2hz = $&floor"
.endc
.end
