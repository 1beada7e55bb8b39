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

## Layout

The first integrator is drawn by `layout/integrator1.tcl`, a Magic script that places
the kit's own device generators and wires them itself (`make layout` writes
`build/layout/integrator1.gds`). It reads the devices and the unit counts from the
schematics, so a change of Ci1's count in `cells/integrator1.spice` moves the array with it.

![integrator1](doc/integrator1_layout.png)

The capacitors sit on the left. Cs1, Ci1 and the trim units form one array with a ring
of dummy units around it: Ci1 as a checkerboard of the two sides, Cs1 in the two rows
nearest the centre, and the trim bank in two rows of small units across the middle.
Each unit has its partner turned by 180 degrees about the centre, so every capacitor
has its centroid there. The transistors sit on the right in rows. The OTA1 input pair
is a cross-coupled quad (P N over N P), and the folding sinks and the PMOS loads
alternate P N N P along their rows. A device written with m = N is drawn as N fingers of
its own width, so the tail (128 fingers) spans two rows and the sinks four. Each terminal
drops onto a track in the channel next to its row, and every net that leaves its channel
climbs onto a metal2 spine in the corridor between the two halves. The ports, sump, sumn, cmc and cmref are labelled
on their spines.

`signoff/integrator1.toml` (kind analog) judges the drawing alone: DRC in Magic and
KLayout, LVS, the capacitance-only extraction and the settling row at the four
corners. `signoff/jarrah_loop.toml` gives integrator1 its layout, so every bench that
holds it simulates the extraction. In the extraction the nets inside a subcell are flat
(`xint1.xinp_top`, `xint1.xota_tail`), and the benches probe them in that form.

## Results

The table below is the first cut's, kept for reference: every figure comes from one run of
`signoff run signoff/jarrah_loop.toml` on 2026-12-23 (verdict SIGNOFF OPEN) before the
third review's repairs, and every figure is on the schematic, with estimated
wire loads and no layout yet. Rows marked X are to be judged on the extracted first
integrator once it is drawn. The noise figure is an estimate from kT/C and a held-phase
`.noise` run, because ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| function_tt (T), the same figure at tt alone | at most 1 %FS | 0.128 | | | | met |
| mean_error (T), weighted mean error at 0.3 V, code 16 | at most 1 %FS | 0.128 | 0.128 | 0.080 | 0.080 | met |
| power (T) | at most 1.9 mW | 0.796 | | | | met |
| startup (T), ramp to output common modes within 20 mV | at most 5 us | 2.73 | 3.12 | 2.83 | 2.44 | met |
| ota1_gain (X) | at least 60 dB | 66.9 | 66.0 | 66.3 | 67.0 | met on the schematic |
| ota1_phase_margin (X), lower of the two phases | at least 60 deg | 73.5 | 78.1 | 72.6 | 66.7 | met on the schematic |
| ota2_phase_margin (T), lower of the two phases | at least 60 deg | 72.0 | 75.0 | 72.0 | 66.2 | met |
| ota1_cm_phase_margin (T) | at least 45 deg | 94.5 | 96.9 | 106.5 | 93.4 | met |
| ota2_cm_phase_margin (T) | at least 45 deg | 85.0 | 86.3 | 88.5 | 83.5 | met |
| settling (X), 0.05 % after a full-scale step | at most 80 ns | 38.8 | 61.3 | 53.9 | 36.4 | met on the schematic |
| noise (X), in-band input noise estimate | at most 25 uV | 111.3 | 121.3 | 98.2 | 100.0 | missed |
| trim_path_code0 (T), cal = 1, code 0 | -2.6 to -0.8 %FS | -1.68 | | | | met |
| trim_path_code31 (T), cal = 1, code 31 | 0.8 to 2.6 %FS | 1.68 | | | | met |

### Extracted first integrator

Since integrator1 was drawn, every bench that holds it simulates its capacitance-only
extraction (7.18 pF of wiring in all, `integrator1.wiring_fF`). The schematics have lost
their wire-load estimates. The cm_loop bench holds ota1 and cmfb on their own, so it
still runs on schematics. `signoff run signoff/integrator1.toml` ends in SIGNOFF PASS:
DRC is clean in Magic and KLayout, LVS matches (Magic extracts 1040 devices, 433 MIM
units with the dummies and 607 transistor fingers), the cell is 488.0 by 310.3 um
(0.151 mm2), and the Cs1 plate swap in `tests/faults/` is caught by lvs.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| settling (X) | at most 80 ns | 46.1 | 64.8 | 58.3 | 43.8 |

These come from the last `signoff run signoff/integrator1.toml` of 2026-12-23. The
figures below come from single `signoff sim signoff/jarrah_loop.toml BENCH --corner C`
runs on the extraction, some of them on the drawing before the last trim-bank change
(marked earlier drawing). No whole `signoff run signoff/jarrah_loop.toml` was made on the
final drawing in this session, so the CI log holds the figures of record.

| Bench | Figures |
|---|---|
| ota1_loop, tt, earlier drawing | gain 68.3 dB, phase margin 75.6 deg, Ci found 5.67 pF |
| noise, tt, earlier drawing | 15.8 uV in band (summing-node white 9.3 uV, flicker 4.8 uV, kT/C of Cs1 11.4 uV, trim 3.3 uV), an estimate |
| modulator, tt | mean error 0.016 %FS, power 0.805 mW, start-up 2.73 us, 375 s of CPU |
| modulator, ss_hot | mean error 0.0321 %FS, power 0.761 mW, start-up 3.12 us |
| modulator, ff_cold | mean error 0.016 %FS, power 0.848 mW, start-up 2.44 us |
| modulator, ss_cold, earlier drawing | mean error 0.609 %FS, start-up 2.83 us |
| trim_path, tt, earlier drawing | -1.683 %FS at code 0, 1.635 %FS at code 31 |
| trim_steps, tt | steps 1.160, 2.629, 3.992, 7.862, 15.796 mV, weight error 15.3 %, missed (5 %) |

The trim bank's inner plates carry 35 to 43 fF of wiring to fixed nets against a 2.8 fF
unit, which moves the small bits, and `trim_weights` is open in `signoff/pending` with its
attempts. The whole-circuit run takes more than 5 CPU minutes on the extraction, likely
because Magic extracts every finger as its own device, and it is listed under runtime.
The noise row, on the schematic, was 16.4 to 20.3 uV over the four corners after the
noise referral was mended and OTA1 resized (`doc/failures.rst`, Noise referral).

### Trim bench

The trim bench (`benches/trim.tcl`) holds integrator1 with bias, ladder, clockgen and
swdrive at cal = 1, with a bench decision of alternating +1 and -1 fed to swdrive's q and
qb, so the DAC charge cancels over each pair of cycles and x1 drifts by the offset alone.
It starts from an operating point in phase 2 and runs codes 16, 17, 18, 20, 24 and 0 as
segments of one 14-cycle transient. The offset of a code is the mean drift of x1 a cycle
divided by a1, and a1 is measured on the same path from the DAC step (0.2082 against
20/96 = 0.2083 from `tcl/coefficients.txt`). offset_before_mv is the offset at code 16,
so it holds that code's +0.5 step. The figures below come from `signoff sim
signoff/jarrah_loop.toml trim --corner tt,ss_hot,ss_cold,ff_cold -j 2` (40 samples a corner)
and the nominal rows from the clean spec run of `signoff run signoff/jarrah_loop.toml
--only faults`, both on 2026-12-23.

| Corner | offset_before_mv mean | sigma | worst magnitude | bit 0 step, nominal (40 samples) | bit 4 step, nominal |
|---|---|---|---|---|---|
| tt | 0.88 | 1.67 | 4.93 | 0.990 (0.77 to 1.28) | 15.89 |
| ss_hot | 0.98 | 1.71 | 5.08 | 1.093 (0.96 to 1.23) | 17.83 |
| ss_cold | 0.97 | 1.72 | 5.12 | 1.141 (1.00 to 1.25) | 17.89 |
| ff_cold | 0.82 | 1.63 | 4.89 | 0.893 (0.56 to 1.23) | 14.00 |

Every sample lies well inside the +/-15.5 mV trim range. The input pair alone gives
10.9 mV um / sqrt(48 um2) = 1.57 mV by Pelgrom's rule, and the loads and switches add the
rest. The bit steps spread by about 0.1 mV a bit under mismatch (Design failures, Trim
steps under mismatch). The project rows trim_weights (0.288 % at tt against 5 %, from the
nominal `trim_steps` bench) and cal_short (0.0092 mV at ss_cold against 0.1 mV) are met.
One trim sample takes 12.8 CPU s at tt (11.3 to 15.2) and 18.6 at ff_cold (15.8 to 22.4),
two runs at a time.

The offset after trim, SNDR, stable amplitude and agreement rows have no bench yet.
`signoff/pending` lists them and every part still to build.

### Start-up logic

`rtl/startup_cal.sv` sets the trim at power-up. After reset it asserts cal at code 16 and
waits 64 cycles for the loop to settle. It then sets each bit from 4 down to 0, waits 32
cycles, and sums 1024 cycles of dout with triangular weights (1, 2 .. 512, 512 .. 1,
+w for a one and -w for a zero) in a 20-bit signed accumulator. A positive sum means the
trimmed offset is above zero, so the bit is cleared. The search therefore ends at the
highest code whose offset is not positive, and leaves a residual of up to one step below
zero. Reset is asserted asynchronously and released through two flops, and every flop
runs on the falling clk edge, where dout has been still for at least 75 ns. done rises
5,346 falling edges after rst_n is released (2 for the synchroniser, then 64 + 5 x 1056).

| Port | Dir | Function |
|---|---|---|
| clk | in | 5.12 MHz sample clock |
| rst_n | in | active-low reset, asynchronous assertion |
| dout | in | the modulator's bitstream |
| trim[4:0] | out | trim code, 16 during reset and settling |
| cal | out | 1 from reset until the search ends |
| done | out | 1 once the code is final |

The logic bench (`benches/logic_tb.sv`, run by `benches/logic.tcl`) runs startup_cal
around `rtl/jarrah_loop_model.sv` in Icarus with vin = 0.3 V, so the search only works
while cal holds the input at vcm. It takes 62 cases: v16 from -20.15 to +20.15 mV every
1.3 mV with 1 mV trim steps (beyond the trim range at both ends), offsets 0.02 to 0.3 mV from a decision
threshold, three sets of unequal steps (the measured ones, cap low and a short bit 4), the
design review's T8 case (v16 = +0.67 mV, 1.14 mV steps, code 15) with its mirrors
(-0.47 mV, code 16, and -1.61 mV, code 17), a dout 20 ns after the edge, and a reset
during the bit 2 count. The best code is the one that exact sign decisions give. A case
fails when its code is more than one code from the best, when a T8 case misses it, or when
the sequence breaks (cal, done or trim out of step on any cycle, including the 256 cycles
after done). The reset test counts every output bit that is x or z from the moment reset is
asserted, mid-cycle, until the end of each case.

`flow/flow.sh` takes startup_cal through the stock OpenROAD flow for sky130hd in the
bench's own folder, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners, a 5 % derate on cells and nets, and the 195.3 ns clock
(`flow/startup_cal.sdc`). It reads the routing violations from detailed routing and the
worst slack at each corner from the routed design with its extracted parasitics.

| Bench | Figure | Value |
|---|---|---|
| logic | failures | 0 |
| logic | unknown_outputs | 0 |
| flow | route_violations | 0 |
| flow | setup_slack_slow_ns | 20.69 |
| flow | hold_slack_slow_ns | 0.378 |
| flow | setup_slack_fast_ns | 20.24 |
| flow | hold_slack_fast_ns | 0.175 |

The setup slack is set by the 20 ns bound on rst_n into the synchroniser. The flow takes
185 CPU s (user and system) and the logic bench 9 to 17 CPU s. `rtl/jarrah_loop_model.sv`
is not in this tree yet, so the logic bench fails here until it lands. Its figures above
were taken with two versions of the model kept outside the tree, a small stand-in and the
model under development, and both gave the same figures.
`tests/faults/logic_window_one_short.patch` shortens the count window to 1023 cycles,
and the logic bench then reports 62 failures.
The ideal loop gives an NTF with poles at 0.366 +/- j0.366 and a gain of 2 at half the
sample rate; the rounded capacitor ratios give 2.04 (`tcl/coefficients.txt`).

## Tools

The project needs ngspice, Magic, the sky130A kit under `$PDK_ROOT`, Tcl 8.6 with tcltest, GNU
make, patch and rsync, Icarus Verilog for `rtl/`, the OpenROAD flow scripts under `$FLOW_HOME`
with Yosys and OpenROAD, and the sign-off command `signoff`, which comes installed on the
project's machines. `signoff` runs every bench at the corners of the locked limits file
and judges each figure against its row. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| Command | What it runs |
|---|---|
| `make` | the modulator bench at tt, with its figures |
| `make test` | the Tcl tests, the DC-path stop test, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws integrator1 into `build/layout/` |
| `make png` | redraws `doc/integrator1_layout.png` from the layout |
| `make switches` | the switch on-resistance bench at every corner |
| `make logic` | the start-up logic bench and reset test in Icarus |
| `make flow` | startup_cal through the stock OpenROAD flow, with its slack |
| `make coefficients` | regenerates `tcl/coefficients.txt` |

`.ci/run` installs what the tests use and calls `make test`.
