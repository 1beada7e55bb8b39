jarrah-loop noise: first integrator held in phase 2, .noise at the summing nodes

* benches/noise_post.tcl refers the summing-node noise to the input and adds the kT/C
* terms. Every figure is an estimate, because ngspice has no periodic noise analysis.
*
* Referral. At the end of phase 2 Cs1 leaves the summing node carrying Cs1 times the
* summing-node voltage, exactly as it carries Cs1 times the input in phase 1, so a
* summing-node noise voltage v reaches the input as v. The trim bank leaves the node
* in the same way, so the factor is (Cs1 + Ctrim)/Cs1. Ci1 and the feedback factor
* do not enter. Dividing the noise at x1 by a1 = Cs1/Ci1 instead overstates it by
* Ctot/Cs1, about 6.
*
* The phase-2 switch noise is counted twice: 4kT/Cs1 holds it, and so does the
* summing-node total, as far as it reaches the summing node. It is kept twice because
* the summing-node voltage misses the part across Cs1's bottom plate (with an ideal
* OTA it would show none of it). The post script prints the switches' share.
* Noise at x1 in phase 1 reaches the second integrator, is shaped by the first, and
* is left out.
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

* in band, 20 Hz to 20 kHz, with each device's share
noise v(xint1.sump, xint1.sumn) Vrefp dec 20 20 20k 1
let band = onoise_total^2
echo "noise_sum_band_v2 = $&band"
print all > noise_band.txt

* total up to 5 GHz, with each device's share
noise v(xint1.sump, xint1.sumn) Vrefp dec 20 20 5G 1
let wide = onoise_total^2
echo "noise_sum_wide_v2 = $&wide"
print all > noise_wide.txt

* white floor at 1 MHz, above the flicker corner and well inside the loop bandwidth
noise v(xint1.sump, xint1.sumn) Vrefp lin 21 0.9e6 1.1e6
let floor = onoise_total^2 / 0.2e6
echo "noise_sum_floor_v2hz = $&floor"
.endc
.end
