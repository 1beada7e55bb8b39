jarrah-loop cm_loop: ota1 and ota2 common-mode loops opened at cmc, cmfb held in phase 2

* supplies and references
Vdd vdd 0 {vdd}
Vvcm vcmsrc 0 0.9
Rvcm vcmsrc vcm 100
Vvcmi vcmisrc 0 0.54
Rvcmi vcmisrc vcmi 1k
Iibias vdd ibias 10u
Ribias vdd ibias 10meg

* phase 2 held
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0

xbias ibias ib1 ib2 vdd 0 bias

* integrator 1: Cs1 with the trim bank, Ci1, Ci1 bottom plate
xota1 s1p s1n o1p o1n cmc1g cmref1 ib1 vdd 0 ota1
xcmfb1 o1p o1n cmc1f cmref1 vcm p1 p1b p2 p2b vdd 0 cmfb
Cs1p s1p vcm 1.086p
Cs1n s1n vcm 1.086p
Ci1p o1n s1p 5.3p
Ci1n o1p s1n 5.3p
Cb1p o1p 0 0.2p
Cb1n o1n 0 0.2p

* integrator 2: Cs2 and Cd2 (0.45 and 0.2 pF), Ci2 (1.2 pF), Ci2 bottom plate
xota2 s2p s2n o2p o2n cmc2g cmref2 ib2 vdd 0 ota2
xcmfb2 o2p o2n cmc2f cmref2 vcm p1 p1b p2 p2b vdd 0 cmfb
Cs2p s2p vcm 0.65p
Cs2n s2n vcm 0.65p
Ci2p o2n s2p 1.2p
Ci2n o2p s2n 1.2p
Cb2p o2p 0 0.05p
Cb2n o2n 0 0.05p

* summing-node DC paths: input common mode at vcmi, unity differential feedback
E1p d1p 0 vol='v(vcmi) + (v(o1n) - v(o1p))/2'
E1n d1n 0 vol='v(vcmi) + (v(o1p) - v(o1n))/2'
L1p d1p s1p 1e12
L1n d1n s1n 1e12
E2p d2p 0 vol='v(vcmi) + (v(o2n) - v(o2p))/2'
E2n d2n 0 vol='v(vcmi) + (v(o2p) - v(o2n))/2'
L2p d2p s2p 1e12
L2n d2n s2n 1e12

* cmc DC path: the charge that Cr brings in phase 2, vcm - cmref across Cc
E1c d1c 0 vol='(v(o1p) + v(o1n))/2 - v(vcm) + v(cmref1)'
L1c d1c cmc1f 1e12
E2c d2c 0 vol='(v(o2p) + v(o2n))/2 - v(vcm) + v(cmref2)'
L2c d2c cmc2f 1e12

* loop breaks at cmc: series voltage and shunt current injection
Vbrk1 cmc1g cmc1f dc 0 ac 0
Iinj1 0 cmc1g dc 0 ac 0
Vbrk2 cmc2g cmc2f dc 0 ac 0
Iinj2 0 cmc2g dc 0 ac 0

.control
save v(o1p) v(o1n) v(o2p) v(o2n) v(vcm) v(cmc1f) v(cmc1g) v(cmc2f) v(cmc2g) i(vbrk1) i(vbrk2)
op
let cm1 = (v(o1p) + v(o1n))/2 - v(vcm)
let dm1 = v(o1p) - v(o1n)
let cm2 = (v(o2p) + v(o2n))/2 - v(vcm)
let dm2 = v(o2p) - v(o2n)
echo "ota1 output common mode error $&cm1 V, differential $&dm1 V"
echo "ota2 output common mode error $&cm2 V, differential $&dm2 V"
if abs(cm1) > 0.02 | abs(dm1) > 0.02 | abs(cm2) > 0.02 | abs(dm2) > 0.02
  echo "error: an OTA output is more than 20 mV off its operating point, no figure"
  quit 1
end

* voltage injection
alter @vbrk1[acmag] = 1
alter @vbrk2[acmag] = 1
ac dec 40 10 2g
let tv1 = -v(cmc1f)/v(cmc1g)
let tv2 = -v(cmc2f)/v(cmc2g)
set vplot = $curplot

* current injection
alter @vbrk1[acmag] = 0
alter @vbrk2[acmag] = 0
alter @iinj1[acmag] = 1
alter @iinj2[acmag] = 1
ac dec 40 10 2g
let ti1 = i(vbrk1)/(1 - i(vbrk1))
let ti2 = i(vbrk2)/(1 - i(vbrk2))
let tv1 = {$vplot}.tv1
let tv2 = {$vplot}.tv2

* loop gain from both injections (Middlebrook), so the cmc gate load is kept
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = cph(t1)*180/pi
let t2ph = cph(t2)*180/pi

* a failed meas leaves the old value, so start from a flag
let ota1_ugf_hz = -1
let ota2_ugf_hz = -1
let ota1_phase_deg = -1000
let ota2_phase_deg = -1000
meas ac ota1_ugf_hz when t1db=0 fall=1
meas ac ota1_phase_deg find t1ph when t1db=0 fall=1
meas ac ota2_ugf_hz when t2db=0 fall=1
meas ac ota2_phase_deg find t2ph when t2db=0 fall=1
if ota1_ugf_hz < 0 | ota2_ugf_hz < 0 | ota1_phase_deg < -999 | ota2_phase_deg < -999
  echo "error: a common-mode loop gain never crossed 0 dB, no figure"
  quit 1
end
let ugf1mhz = ota1_ugf_hz/1e6
let ugf2mhz = ota2_ugf_hz/1e6
echo "ota1 common-mode loop crosses 0 dB at $&ugf1mhz MHz"
echo "ota2 common-mode loop crosses 0 dB at $&ugf2mhz MHz"
let pm1 = 180 + ota1_phase_deg
let pm2 = 180 + ota2_phase_deg
echo "ota1_phase_margin_deg = $&pm1"
echo "ota2_phase_margin_deg = $&pm2"
quit 0
.endc
.end
