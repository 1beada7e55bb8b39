jarrah-loop swing: output range of each OTA with its load at 60 dB of incremental gain

* Both integrators held in phase 2. One output of each pair stays at vcm while the
* other is moved by the level shift of its bench DC path, and the servos follow with the
* common mode, so the summing nodes stay at vcmi. At every step an AC current into the
* summing nodes gives the differential gain at 100 Hz. benches/swing_post.tcl finds
* where it falls to 60 dB, above and below vcm, for either output moving.
.param ph2 = 1
.param kref = 0

.include benches/held_phase.inc

* excitation
Iap 0 xint1.sump DC 0 AC 1
Ian xint1.sumn 0 DC 0 AC 1
Ibp 0 xint2.sump DC 0 AC 1
Ibn xint2.sumn 0 DC 0 AC 1

.control
let shift = 0.36
* pside = 1 moves x1p and x2p, pside = 0 moves x1n and x2n
foreach pside 1 0
  foreach sign 1 -1
    foreach size 0 0.3 0.32 0.34 0.36 0.38 0.4 0.42 0.44 0.46 0.48 0.5 0.52 0.54 0.56 0.58 0.6 0.62 0.64
      let move = $sign * $size
      let offset = move / 2
      alterparam cmoffset = $&offset
      reset
      let shiftp = shift + $pside * move
      let shiftn = shift + (1 - $pside) * move
      alter V1p dc = shiftp
      alter V2p dc = shiftp
      alter V1n dc = shiftn
      alter V2n dc = shiftn
      op
      let level = $pside * v(x1p) + (1 - $pside) * v(x1n) - v(vcm)
      set level1 = "$&level"
      let level = $pside * v(x2p) + (1 - $pside) * v(x2n) - v(vcm)
      set level2 = "$&level"
      ac lin 1 100 100
      let gain1 = db((v(x1p) - v(x1n)) / (v(xint1.sump) - v(xint1.sumn)))
      let gain2 = db((v(x2p) - v(x2n)) / (v(xint2.sump) - v(xint2.sumn)))
      echo "swing_point ota1 $pside $level1 $&gain1"
      echo "swing_point ota2 $pside $level2 $&gain2"
      destroy all
    end
  end
end
echo "swing_points = 152"
.endc
.end
