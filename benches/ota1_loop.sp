jarrah-loop ota1_loop: first integrator loop gain, held in each phase

* ph2 = 1 holds phase 2 (Cs1 and the trim bank on the summing nodes, decision +1, code 16);
* ph2 = 0 holds phase 1 (Ci1 alone on the summing nodes, x1 sampled onto Cs2).
* ka excites the summing nodes, kb the outputs. From the two runs we take the OTA gain
* -x1/sum, the divider sum/x1 and both driving-point impedances, which fix the
* four admittances of the loop (OTA transconductance and output, summing node, Ci).
* The loop gain is the return ratio of the OTA's output current. Breaking at the gate
* instead would count the Ci feedforward zero near gm/Ci, which moves no closed-loop pole.
* The Ci found this way must match the cell's, which checks the method on every run.
.param ph2 = 1
.param ka = 1
.param kb = 0
.param kref = 0

.include benches/held_phase.inc

* excitation
Iap 0 xint1.sump DC 0 AC {ka}
Ian xint1.sumn 0 DC 0 AC {ka}
Ibp 0 x1p DC 0 AC {kb}
Ibn x1n 0 DC 0 AC {kb}

* one 50 fF unit at this corner's MIM parameters, so that the Ci check follows the cap corner
Vunit unit 0 DC 0 AC 1
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.control
let worst_pm = 1000
let worst_gain = 1000
foreach phase 2 1
  if $phase = 1
    alterparam ph2 = 0
  end
  alterparam ka = 1
  alterparam kb = 0
  reset
  op
  let outcm = (v(x1p) + v(x1n)) / 2 - v(vcm)
  let outdiff = v(x1p) - v(x1n)
  echo "phase $phase: x1 common mode off vcm by $&outcm V, differential $&outdiff V"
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
  * the extraction of integrator1 is flat, so the OTA tail is xota_tail
  let tail = v(vdd) - v(xint1.xota_tail)
  echo "phase $phase: tail vds = $&tail V"
  ac dec 20 100 2G
  let gain = -(v(x1p) - v(x1n)) / (v(xint1.sump) - v(xint1.sumn))
  let za = (v(xint1.sump) - v(xint1.sumn)) / 2
  set gainplot = $curplot
  alterparam ka = 0
  alterparam kb = 1
  reset
  ac dec 20 100 2G
  let ratio = (v(xint1.sump) - v(xint1.sumn)) / (v(x1p) - v(x1n))
  let zb = (v(x1p) - v(x1n)) / 2
  let ga = {$gainplot}.gain
  let yci = 1 / ({$gainplot}.za * (1 / ratio + ga))
  let q = 1 / (zb * (1 + ga * ratio))
  let loop = (ga * q + yci) / (q / ratio - yci)
  let ci = imag(yci) / (2 * pi * frequency)
  meas ac ci_found find ci at=1e6
  echo "phase $phase: Ci found $&ci_found F"
  let cunit = abs(i(Vunit)) / (2 * pi * frequency)
  meas ac cunit_found find cunit at=1e6
  * Ci1 is 106 units; the extraction adds its wiring on top
  if abs(ci_found / (106 * cunit_found) - 1) > 0.2
    echo "error: the loop admittances do not give Ci, so the loop gain is not trusted"
    quit 1
  end
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let gain_db = db({$gainplot}.gain)
  meas ac dcgain find gain_db at=100
  meas ac fu when loop_db = 0
  meas ac phase_at_fu find loop_deg at=fu
  let pm = 180 + phase_at_fu
  echo "phase $phase: dc gain $&dcgain dB, unity gain $&fu Hz, margin $&pm deg"
  if pm < worst_pm
    let worst_pm = pm
  end
  if dcgain < worst_gain
    let worst_gain = dcgain
  end
end
echo "dc_gain_db = $&worst_gain"
echo "phase_margin_deg = $&worst_pm"
.endc
.end
