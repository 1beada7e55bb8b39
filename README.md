# jarrah-loop

jarrah-loop is a second-order, 1-bit, fully differential switched-capacitor delta-sigma
modulator for the measurement ADC of a sensor-interface chip, on SKY130 1.8 V devices.
It samples at 5.12 MHz and keeps a 20 kHz band at an oversampling ratio of 128, with a
target of 78 dB SNDR at -6 dBFS over 1.71 to 1.89 V and -40 to 85 C. The input offset is
nulled at power-up by a 5-bit trim on the first integrator.

The noise transfer function has its poles from a second-order Butterworth high-pass
prototype, scaled so that NTF(infinity) = 1 and the out-of-band gain is 2. This trades
about 5 dB of in-band quantization noise for a larger stable input range.
`tcl/coefficients.tcl` derives the poles, the CIFB coefficients and the capacitor ratios
and writes `tcl/coefficients.txt`, which the cells quote.

## Block diagram

```
              +----------------------------+     +----------------------------+
 vinp, vinn ->| integrator1                |-x1->| integrator2                |-x2-+
 (cal: vcm)   |  Cs1 1 pF, Ci1 4.8 pF,     |     |  Cs2 0.3 pF, Cd2 0.15 pF,  |    |
              |  5-bit trim bank, ota1,    |     |  Ci2 0.8 pF, ota2, cmfb    |    |
              |  cmfb, bootstrapped inputs |     |                            |    |
              +----------------------------+     +----------------------------+    |
                   ^ dp, dn, trim controls              ^ dp, dn                   v
                   |                                    |                  +------------+
                   +------------------------------------+------------------| swdrive    |<- trim4..0, cal
                                                                           |            |-> dout
  clk -> clockgen -> p1, p1d, p2, p2d, ck      ck ---> comparator -q, qb-->+------------+
  ibias -> bias -> ib_ota1, ib_ota2            refp, refn -> ladder -> vcm, vcmi, vtrp, vtrn
```

| Cell | Contents |
|---|---|
| `bias` | NMOS self-cascode mirrors, 10 uA into `ibias`, one 10 uA sink per OTA |
| `ladder` | res_high_po string from refp to refn, taps vcm (0.9 V), vcmi (0.54 V), vtrn (0.63 V), vtrp (0.72 V), MIM decoupling |
| `clockgen` | non-overlapping phases p1, p2, delayed phases p1d, p2d, complements, comparator clock |
| `bootsw` | bootstrapped NMOS switch for mid-rail signals |
| `ota1`, `ota2` | folded cascode with a pfet_01v8_lvt pair in a well tied to the tail, and a replica that gives cmref |
| `cmfb` | switched-capacitor common-mode feedback, Cr charged between vcm and cmref |
| `integrator1` | ota1, cmfb, Cs1, Ci1, trim bank, input, cal, DAC and top-plate switches |
| `integrator2` | ota2, cmfb, Cs2, Cd2, Ci2 and their switches |
| `comparator` | StrongARM latch and NAND SR latch |
| `swdrive` | DAC selects (dp = p2d and q and not qb), trim and cal controls, dout buffer |

The top level `cells/jarrah_loop.spice` wires the cells, and the benches include it.

## Results

RESULTS_TABLE

## Tools

The project needs ngspice, the sky130A kit under `$PDK_ROOT`, Tcl 8.6 with tcltest, GNU
make, patch and rsync, and the sign-off command `signoff`, which comes installed on the
project's machines. `signoff` runs every bench at the corners of the locked limits file
and judges each figure against its row. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| Command | What it runs |
|---|---|
| `make` | the modulator bench at tt, with its figures |
| `make test` | the Tcl tests, the DC-path stop test, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make switches` | the switch on-resistance bench at every corner |
| `make coefficients` | regenerates `tcl/coefficients.txt` |

`.ci/run` installs what the tests use and calls `make test`.
