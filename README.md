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
 (cal: vcm)   |  Cs1 1 pF, Ci1 5.3 pF,     |     |  Cs2 0.45 pF, Cd2 0.2 pF,  |    |
              |  5-bit trim bank, ota1,    |     |  Ci2 1.2 pF, ota2, cmfb    |    |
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
climbs onto a metal2 spine in the corridor between the two halves. The ports, sump, sumn,
cmc and cmref are labelled on their spines.

The P and N halves are wired as mirrors, so that each net that floats between its switches
(the Cs1 top plates tsp and tsn and the trim inner plates) sees the same strays as its
partner. In the channel below the Cs1 and DAC switches the tracks run sump, tsp, vcmi,
tsn, sumn between two vss shields. In each trim channel the inner-plate tracks lie between
two vss tracks, from bank a's bit 4 down to bit 0 and back out through bank b (Design
failures, Bit 0 step on the extraction). A track and its mirror in one channel span the
same length, and so do their spines, which sit in mirrored groups with quiet spines around
them (vtrn, vcm and vtrp around the inner plates, refn, vcmi and refp around the top
plates). Every trim select has a vss shield on each side, so that the select that pulses
does not kick the idle one beside it (Design failures, Uneven strays around the floating
plates). p1 runs behind refp, which covers its whole length, so p1 faces no floating plate
(Design failures, Clock coupling to the Cs1 top plates). Each bootstrapped switch has a
row of its own at the bottom, with its boost capacitor at the row's end. The switch's own
nets climb on short spines between the row and the capacitor rather than in the corridor,
and the devices on the boosted nets sit nearest the capacitor (Design failures, Boost
capacitors away from their switches). The cell is 475.2 by 312.7 um.

`signoff/integrator1.toml` (kind analog) judges the drawing alone: DRC in Magic and
KLayout, LVS, the capacitance-only extraction and the settling row at the four
corners. `signoff/jarrah_loop.toml` gives integrator1 its layout, so every bench that
holds it simulates the extraction. Magic writes each finger and each MIM unit as its own
device (607 transistors and 433 MIM units), which doubled the run time of the whole
circuit, so `make extracted` merges the parallel fingers and units of Magic's netlist
into 130 transistor and 25 MIM lines with m and mult set to their counts
(`layout/merge_fingers.tcl`, with tests in `tests/merge.test`), and
`signoff/jarrah_loop.toml` signs off on that netlist by its `extracted` key; signoff
checks that it matches the schematic. In the extraction the nets inside a subcell are
flat (`xint1.xinp_top`, `xint1.xota_tail`), and the benches probe them in that form.

## Results

The datasheet, with the ports, the start-up sequence, the electrical table and the main
curves, is [doc/datasheet.rst](doc/datasheet.rst).

Every figure in this table comes from one CI run of `.ci/run` on a clean clone of commit
795ac5e on 2026-12-24 (`signoff run signoff/jarrah_loop.toml`, verdict SIGNOFF OPEN: the
six device-limit rows of the stress bench are missed and listed in `signoff/pending`,
and every other row is met).
Rows marked X are judged on the extracted first integrator, and the benches that hold
integrator1 (every row but cm_loop's) simulate its extraction; signoff's own table labels
every row of this configuration "on the schematic", and the netlist of each run
(`cells.spice`) shows "integrator1, extracted by the project". The noise figure is an
estimate from kT/C and a held-phase `.noise` run, because ngspice has no periodic noise
analysis.

<!-- begin results table (datasheet/tables.py) -->

Generated by `datasheet/tables.py` from the CI run of 795ac5e, 2026-12-24, verdict SIGNOFF OPEN.
The letters after each row give its source: M for the model, T for transistors, X for the
extracted first integrator, RTL for the start-up logic in Icarus and flow for the stock
OpenROAD flow. A blank cell is a corner at which the row is not run, and the logic and flow
rows, which no transistor corner bears on, stand under tt. Sampled rows give the worst
sample at each corner, and rows without a limit give the range. The checks of
`signoff/integrator1.toml` (DRC, LVS and the settling of the drawn integrator alone) come
from their own run and are not in this table.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| function_tt (T) | at most 1 %FS | 0.0321 |  |  |  | met |
| mean_error (T) | at most 1 %FS | 0.0321 | 0.0801 | 0.1282 | 0.0321 | met |
| power (T) | at most 1.9 mW | 0.8046 |  |  |  | met |
| startup (T) | at most 5 us | 2.731 | 3.122 | 2.829 | 2.341 | met |
| ota1_gain (X) | at least 60 dB | 68.26 | 67.53 | 68.01 | 68.47 | met |
| ota1_phase_margin (X) | at least 60 deg | 75.5 | 77.92 | 74.99 | 71.84 | met |
| ota2_phase_margin (T) | at least 60 deg | 71.57 | 74.7 | 71.67 | 65.58 | met |
| ota1_cm_phase_margin (T) | at least 45 deg | 92.68 | 92.83 | 95.07 | 92.33 | met |
| ota2_cm_phase_margin (T) | at least 45 deg | 86.06 | 87.3 | 89.53 | 84.65 | met |
| settling (X) | at most 80 ns | 46.23 | 65.06 | 56.13 | 44.73 | met |
| noise (X) | at most 25 uV | 15.79 | 17.3 | 14.08 | 13.94 | met |
| offset_after_trim (M), 40 samples a corner | at most 1.5 mV | 1.273 | 1.254 | 1.248 | 1.109 | met |
| offset_before_trim (T, stretch), 40 samples a corner | no limit | -2.872 to 2.597 | -2.701 to 2.611 | -2.737 to 2.668 | -3.089 to 2.611 | measured |
| sndr (M) | at least 78 dB | 82.8 | 82.58 | 83.13 | 82.52 | met |
| msa (M) | at least 0.7 of reference | 0.9804 | 0.9785 | 0.981 | 0.9773 | met |
| agreement (M, T) | at most 0.5 %FS | 0.0481 | 0 | 0 | 0 | met |
| sndr_m4 (M, stretch) | at least 81 dB | 83.52 | 82.99 | 84.08 | 84.03 | met |
| ntf_peak (X, stretch) | at most 2.2 | 1.994 | 2.017 | 2.019 | 1.971 | met |
| logic_bench (RTL) | at most 0 | 0 |  |  |  | met |
| logic_reset (RTL) | at most 0 | 0 |  |  |  | met |
| flow_route (flow) | at most 0 | 0 |  |  |  | met |
| flow_setup_slow (flow) | at least 0 ns | 20.69 |  |  |  | met |
| flow_hold_slow (flow) | at least 0 ns | 0.3776 |  |  |  | met |
| flow_setup_fast (flow) | at least 0 ns | 20.24 |  |  |  | met |
| flow_hold_fast (flow) | at least 0 ns | 0.1746 |  |  |  | met |
| trim_path_code0 (T) | -2.6 to -0.8 %FS | -1.704 |  |  |  | met |
| trim_path_code31 (T) | 0.8 to 2.6 %FS | 1.704 |  |  |  | met |
| trim_weights (T) | at most 5 % | 1.918 |  |  |  | met |
| cal_short (T) | at most 0.1 mV |  |  | 0.0159 |  | met |
| drawn_input_switch_ron (X) | at most 1 kOhm |  |  | 0.5797 |  | met |
| nmos_terminal_stress (T) | at most 1.95 V |  |  |  | 2.408 | not met |
| pmos_terminal_stress (T) | at most 1.95 V |  |  |  | 3.306 | not met |
| nmos_body_forward (T) | at most 0.3 V |  |  |  | 0.8988 | not met |
| nmos_body_reverse (T) | at least -1.95 V |  |  |  | -2.376 | not met |
| pmos_body_forward (T) | at least -0.1 V |  |  |  | -0.9577 | not met |
| pmos_body_reverse (T) | at most 1.95 V |  |  |  | 2.046 | not met |

<!-- end results table -->

The same run caught all four planted faults of `signoff/jarrah_loop.toml`: a count window
one cycle short in startup_cal (62 logic bench failures), the bank b select of bit 3
taken from trim2 (trim_weights 147 %), the trim bank drawn with seven bit 3 units a bank
(13.2 %) and Cd2 drawn with two units (sndr 41.48 to 63.25 dB over the four corners).
`signoff run signoff/integrator1.toml` in that run ended in SIGNOFF PASS: DRC clean in
Magic and KLayout, LVS matched (481 devices), settling 44.7 to 65.1 ns, and the Cs1 plate
swap caught by lvs. The project's tests passed (243: 241 Tcl tests, the DC-path stop test
and the kT/C test). The whole CI took 1035 s of wall time and 6414 CPU s (user and system,
`/usr/bin/time`) on 8 cores, against 25 minutes, with two short jobs of about a minute
each beside it (a layout drawing and a reading of the stress record). The
tt whole-circuit transient of that run took 255.4 CPU s, as the modulator bench times it
on its own, so the CI took 25.1 times its CPU, against 30. The CI run of d8022b8 on the
same day, before the stress and switches benches, took 1020 s and 5648 CPU s with that
transient at 213.1 s (26.5 times).

Run time of the CI run of 795ac5e by bench, from the time between the first and last file
written in each run folder, summed over the bench's runs. Both configurations run side by
side, so up to 16 single-thread runs shared the 8 cores and these sums exceed the CPU time:

| Bench | Runs | Seconds | Longest run (s) |
|---|---|---|---|
| trim | 160 samples and the nominal run at ss_cold for cal_short | 2812 | 27 |
| settle (both configurations) | 8 | 1760 | 274 |
| modulator (whole circuit, block runs, model) | 4 | 1667 | 533 |
| model | 4 | 334 | 112 |
| trim_path | 1 | 153 | 153 |
| cd2_two_units fault | 1 | 149 | 149 |
| flow | 1 | 127 | 127 |
| stress | 1 | 72 | 72 |
| switches | 1 | 35 | 35 |
| ota1_loop, ota2_loop, noise, cm_loop, trim_steps, logic | 18 | 126 | 14 |
| the other three faults and the Cs1 plate swap | 4 | 44 | 15 |

A trim sample took 16.3 CPU s on average at tt (at most 20.4) and 21.3 s at ff_cold (at
most 26.8), as the bench prints it. The whole-circuit transient took 255.4, 223.0, 239.2 and
358.1 CPU s at tt, ss_hot, ss_cold and ff_cold, and the model bench's ngspice and model
runs 69.6, 58.8, 90.5 and 111.6 CPU s, as the benches print them.

The mean error rose from 0.016 %FS to 0.176 %FS at tt when the trim inner plates were
shielded: the nominal offset at code 16 moved from 0.22 mV to 1.43 mV (trim_steps). About
0.7 mV of the rise came from p1's coupling to one Cs1 top plate. With the P and N halves of
the wiring drawn as mirrors, trim_steps gives 0.502 mV at tt and the mean error is 0.0321
%FS at tt in the CI run of 795ac5e (Design failures, Clock coupling to the Cs1 top plates,
and Uneven strays around the floating plates). The weighted mean holds that offset, and
the search removes it. In the same run the worst offset after trim rose to 1.27 mV, from
0.96 mV in the CI run of d8022b8, against 1.5 mV; the cause is not traced.

The sampled common mode of x1 dips 37 to 57 mV for about 15 ns after phase 2 begins on the
extraction (71 to 115 mV on the schematic with its wire estimates); its cause is not
found. The swing bench (`signoff sim signoff/jarrah_loop.toml swing --corner ss_cold`,
2026-12-23, on the extraction at commit 9c06305) gives the range over which each OTA with
its load keeps 60 dB of incremental gain: OTA1 0.517 V below and 0.407 V above vcm, OTA2
0.499 V below and 0.398 V above. `tcl/coefficients.txt` was generated on the schematic's
figures (0.407 V below, after 0.116 V of dip, and 0.423 V above), so the realised peaks,
0.572 V at x1 and 0.577 V at x2, are 71 % and 73 % of the extracted ranges rather than the
70 % aimed at (Design failures, Swing on the extraction).

Earlier figures (the first cut on the schematic, the first drawings) are in
`doc/failures.rst` with the runs that made them; the crossing runs are in
`doc/crossings.rst` (`make crossings`, every row met at the four crossings on the
extraction).

### Trim bench

The trim bench (`benches/trim.tcl`) holds integrator1 with bias, ladder, clockgen and
swdrive at cal = 1, with a bench decision of alternating +1 and -1 fed to swdrive's q and
qb, so the DAC charge cancels over each pair of cycles and x1 drifts by the offset alone.
It starts from an operating point in phase 2 and runs codes 16, 17, 18, 20, 24 and 0 as
segments of one 14-cycle transient. The offset of a code is the mean drift of x1 a cycle
divided by a1, and a1 is measured on the same path from the DAC step (0.1884 against
20/106 = 0.1887 from `tcl/coefficients.txt`). offset_before_mv is the offset at code 16,
so it holds that code's +0.5 step. The figures below come from the 160 trim runs of the
CI run above (40 samples a corner, on the extraction):

| Corner | offset_before_mv mean | sigma | least | greatest | bit 0 step over the samples | CPU s a sample, mean (greatest) |
|---|---|---|---|---|---|---|
| tt | 1.35 | 1.42 | -1.16 | 5.43 | 0.84 to 1.21 | 16.1 (24.4) |
| ss_hot | 1.24 | 1.39 | -1.21 | 5.29 | 0.98 to 1.25 | 15.6 (19.7) |
| ss_cold | 1.25 | 1.41 | -1.26 | 5.32 | 0.98 to 1.29 | 15.5 (22.5) |
| ff_cold | 1.50 | 1.46 | -1.05 | 5.73 | 0.66 to 1.07 | 24.3 (29.6) |

Every sample lies well inside the +/-15.5 mV trim range. The mean holds code 16's half
step and the nominal 1.43 mV. The input pair alone gives 10.9 mV um / sqrt(192 um2) =
0.79 mV by Pelgrom's rule; the sinks, loads, switches and the charge injection on the
summing nodes add the rest, and the spread fell from 1.63 to 1.72 mV with the 48 um2 pair
to 1.39 to 1.46 mV with the 192 um2 one. The CPU times were taken with eight runs at a
time; the bench takes 12.7 s at least at tt.

The search half runs in the same ngspice run. The transient stops 40 ns into cycle 15, a
Tcl step started by ngspice's `shell` (`benches/trim_search.tcl`) measures V16 and the
steps from the record so far and runs `rtl/startup_cal.sv` around the model in Icarus with
them (r(k) = V16 + sum over b of (bit_b(k) - bit_b(16)) s_b, design review T8). The chosen
code goes back to ngspice through five 0 V sources in series with the trim pins, changed
with `alter`, and the transient resumes; cycles 15 and 16 give the offset at that code.
The bench prints `offset_after_mv` (its magnitude, so the worst sample is the largest,
design review S3), its signed value, `code_after` and the model's own residual. The search
uses the model without noise or leakage and with the design a1 and clip levels; only V16
and the steps come from the sample. A first run of 4 samples at tt and 2 at ff_cold
(`signoff sim signoff/jarrah_loop.toml trim --corner C --samples N -j 2`) gave 0.13 to
0.92 mV, with the model and the transistors up to 0.5 mV apart at the same code (Design
failures, Offset after trim measured from a fresh start); a sample took 18 to 23 CPU s at
tt and 31 to 37 s at ff_cold with other runs on the machine.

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
185 CPU s (user and system) and the logic bench 9 to 17 CPU s. The CI runs of 4ff030e on
2026-12-23 and d8022b8 and 795ac5e on 2026-12-24 gave the same figures.
`tests/faults/logic_window_one_short.patch` shortens the count window to 1023 cycles,
and the logic bench then reports 62 failures. In the CI run of 795ac5e all four planted
faults of `signoff/jarrah_loop.toml` were caught: the logic window (62 failures), the two
trim faults (147 % and 13.2 %) and Cd2 drawn with two units in place of four
(`tests/faults/cd2_two_units.patch`, sndr 41.48 to 63.25 dB).

### Model and agreement

`rtl/jarrah_loop_model.sv` is a timed real-number model of the loop in Icarus: both
integrators with their measured coefficients and the leakage of their OTAs' finite gain,
a first integrator whose step follows a polynomial fitted to integrator1 on transistors,
an input-referred noise sample a cycle from a seeded generator, the offset and trim steps
(r(k) = V16 + sum over b of (bit_b(k) - bit_b(16)) s_b), clipping and a clock-to-dout
delay that grows as |x2| shrinks. The `model` bench (`benches/model.tcl`, with procedures
shared with the modulator bench in `tcl/bench.tcl` and `tcl/curve.tcl`) runs its block
simulations at its own corner and prints each parameter with its source before it runs
the model:

| Run | Circuit | Gives |
|---|---|---|
| curve | integrator1 (extracted) with bias, ladder, clockgen and swdrive, 26 cycles of bench decisions that walk x1 over about +/-0.55 V while the input steps over +/-0.7 V and the code changes one bit from 16 in turn | a1, b1, V16, leak1, the curve terms and the five trim steps |
| ota2_loop | the project's deck as it stands | leak2 |
| integrators | both integrators and the comparator, 9 cycles | c1, a2, the reference, the clock-to-dout delays |
| noise | the project's deck and post script | the noise sample's rms |
| swing | the project's deck with the p outputs alone, from 0.24 V in steps of 0.04 V, each direction ended at the first level where both OTAs are below 60 dB | the clip levels of x1 and x2 |

The curve terms (x1^2, x1^3, u^2, u^3, u x1 and v x1) enter the model only when the fit
resolves them to three standard errors. None did at any corner, so the first integrator
is linear within the fit's resolution (Floor of the curve fit, in `doc/failures.rst`).
The delay follows t0 + tau ln(1 V / |x2|) where the slope is resolved (tau of 0.59 to
1.63 ns at ss_hot, ss_cold and ff_cold) and the median otherwise (tt). Each clip level
is twice the smaller one-sided range at 60 dB of incremental gain, as the design range is,
without the x1 common-mode dip, which has passed when the phase ends. In the CI run of
d8022b8 they were:

| Clip level | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| x1 (V, differential) | 0.832 | 0.585 | 0.812 | 1.041 |
| x2 (V, differential) | 0.817 | 0.568 | 0.795 | 1.055 |

At ss_cold the swing bench's full deck (`signoff sim signoff/jarrah_loop.toml swing --corner
ss_cold`, 2026-12-24, 180 CPU s) gives 0.813 V and 0.795 V. At ss_hot the OTAs keep only
67.5 and 69.0 dB at vcm and fall below 60 dB about 0.29 V above it, so the model clips
there at 0.585 and 0.568 V. The sndr rows at ss_hot are those that the design range gave, so
the model does not reach that clip at -6 or -4 dBFS.
`tcl/spectrum.tcl` measures SNDR, the stable amplitude and the NTF peak, with tests in
`tests/spectrum.test`, `tests/model.test` and `tests/curve.test`. `signoff sim
signoff/jarrah_loop.toml model --corner C` on commit 52a5601 (2026-12-23) gave:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| sndr (M), -6 dBFS | at least 78 dB | 82.81 | 81.10 | 82.28 | 83.50 |
| msa (M) | at least 0.7 | 0.977 | 0.979 | 0.979 | 0.978 |
| sndr_m4 (M, stretch), -4 dBFS | at least 81 dB | 83.88 | 83.18 | 84.48 | 84.06 |
| ntf_peak (X, stretch) | at most 2.2 | 1.994 | 2.017 | 2.019 | 1.971 |

The CI runs of 4ff030e (clip levels at the design range) and d8022b8 (clip levels measured
at each corner) gave the same four rows. In the CI run of d8022b8 the bench's runs took 61.7
to 91.2 CPU s a corner. The CI run of 795ac5e, on the segmented comparator tail and the
redrawn integrator1, gave the rows of the results table above. The CI run of b36516f on 2026-12-23, before the curve, gave:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| sndr (M), -6 dBFS | at least 78 dB | 82.71 | 82.57 | 82.93 | 84.19 |
| msa (M) | at least 0.7 | 0.978 | 0.978 | 0.979 | 0.979 |
| sndr_m4 (M, stretch), -4 dBFS | at least 81 dB | 83.57 | 83.01 | 83.96 | 83.45 |
| ntf_peak (X, stretch) | at most 2.2 | 1.994 | 2.017 | 2.019 | 1.971 |

The `modulator` bench (`benches/modulator.tcl`) runs the whole-circuit deck
(`benches/modulator.sp`) once and prints mean_error_pct, power_mw and startup_us from it,
with the CPU time of that transient alone (`transient_cpu_s`). It then runs its own block
simulations for the model's parameters, as the model bench does, and the model from the
transistor run's x1 and x2 at cycle 32 with the same input and code, the model's noise
off because the transistor run has none, and prints both weighted means, the starting
states and agreement_pct. At tt (`signoff sim signoff/jarrah_loop.toml modulator
--corner tt`, the bench of 815c99e, 2026-12-24, with other runs on the machine) it gave
a mean error of 0.1763 %FS and an agreement of 0.0481 %FS (the weight of one decision),
as the modulator and agreement benches gave separately in the CI run of 4ff030e. The
transient took 269 CPU s and the whole bench 358 s, where the two benches had run the
same deck twice. The CI run of d8022b8 gave the same figures at tt, an agreement of at
most 0.0481 %FS over the four corners, and transients of 212.5 to 275.3 CPU s.
`tests/agreement.test` holds design review R7's case.

The bench also prints the peak reference current in the cycles that start before the
start-up time (`startup_ref_peak_ma`) and in the rest of the first 32 cycles
(`settled_ref_peak_ma`), and x1's common-mode kick after each phase edge. In the CI run
of 795ac5e the start-up peak was 0.392 to 0.653 mA and the settled peak 0.433 to 0.635 mA
over the four corners. The start-up peak is at most 6 % above the settled one, so start-up
shows no DAC short. The kick
after the start of phase 2 (`x1_cm_kick_phase2_mv`) was 48.8 to 66.0 mV, from the
bootstrapped switches' turn-off, which is not yet in order (`signoff/pending`).

The ideal loop gives an NTF with poles at 0.366 +/- j0.366 and a gain of 2 at half the
sample rate.

### Stress bench

The stress bench (`benches/stress.sp`) holds every device of the whole circuit to the
kit's operating limits for 1.8 V devices (SkyWater SKY130 PDK documentation, Device
Details, 1.8 V NMOS and PMOS FETs) at ff_cold, where the supply is 1.89 V. It starts from
the supply ramp with cal = 1 at code 16, as the start-up logic does, releases cal at the
falling clock edge that ends cycle 10, and then holds the input at full scale (vinp
1.35 V, vinn 0.45 V) for 30 more cycles, by which x2 reaches its rail. ngspice writes
every node at its own time points to an ascii rawfile, with no linearization, because
the peaks on the boosted nodes last about 0.3 ns.

The post script (`benches/stress_post.tcl`, with its procedures in `tcl/stress.tcl` and
tests in `tests/stress.test`) flattens the netlist of the run (the deck, its includes and
`cells.spice` with the extracted integrator1) into its MOSFETs and reads each device's
four terminals from the record. The source is the lower channel terminal of an NMOS and
the higher of a PMOS at each instant, and the body is the fourth terminal. A node with no
vector, a value that is not a number or a record shorter than its header stops the
bench, and so does a MOSFET whose body nodes ngspice wrote but which the netlist reading
missed. The bench prints each kind's worst |Vds|, |Vgs|, |Vgd| and Vbs of each sign, with
the device and the time in a note, and the worst over each polarity for the rows. In the
CI run of 795ac5e every row missed:

| Row | Limit | Figure | Where |
|---|---|---|---|
| nmos_terminal_stress | at most 1.95 V | 2.408 | swdrive DAC select (Vds) |
| pmos_terminal_stress | at most 1.95 V | 3.306 | clockgen NOR series device (Vgd) |
| nmos_body_forward | at most 0.3 V | 0.899 | comparator tail segment, its node below ground |
| nmos_body_reverse | at least -1.95 V | -2.376 | integrator2's bootsw, Mcas1 over its grounded p-well |
| pmos_body_forward | at least -0.1 V | -0.958 | integrator2's bootsw, Mtop in the supply ramp |
| pmos_body_reverse | at most 1.95 V | 2.046 | clockgen transmission gate |

| Kind | Devices | \|Vds\| (V) | \|Vgs\| (V) | \|Vgd\| (V) | Highest Vbs (V) | Lowest Vbs (V) |
|---|---|---|---|---|---|---|
| nfet_01v8 | 282 | 2.408 | 2.090 | 2.127 | 0.899 | -2.376 |
| nfet_01v8_lvt | 22 | 1.986 | 1.779 | 1.841 | 0.205 | -1.734 |
| pfet_01v8 | 144 | 3.248 | 2.132 | 3.306 | 2.046 | -0.958 |
| pfet_01v8_lvt | 52 | 1.488 | 1.776 | 1.935 | 1.777 | -0.031 |

Counted by block from the same record with the bench's procedures, the devices over a
limit are 74 of clockgen's 78, 36 of the comparator's 38, 52 of swdrive's 114, 54 of the
66 in integrator2's bootstrapped switches and 10 of integrator1's 130. bias and the rest of integrator2 stay within every limit. Stacked
gates in clockgen and swdrive leave series nodes floating, which the clock edges push
0.2 to 1.4 V past a rail, and the delay chains' long devices push their held nodes 0.1
to 0.2 V past it (Design failures, Clock generator and switch drivers past the rails).
The comparator's tail, now twelve segments, no longer puts 6 to 7 V on its node, but its
segment nodes fall below ground at the clock edges (Design failures, Comparator tail
node). The bootstrapped switch's turn-off is not yet in order (Design failures,
Bootstrapped switch turn-off order). A run by hand of the deck of 0cf306b with
`method=gear` gave row figures within 0.13 V of the trapezoidal ones with every verdict
the same, so the misses are not an artifact of the integration rule. The bench took
72 s from its first to its last file in that run, and its record is 271 MB.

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
| `make test` | the Tcl tests, the DC-path stop test, `signoff run` on every configuration in `signoff/` side by side (logs in `build/`, printed in turn), and prints `signoff/pending` |
| `make layout` | draws integrator1 into `build/layout/` |
| `make extracted` | extracts integrator1 (`signoff extract`) and merges its parallel fingers into `build/merged/` |
| `make crossings` | each block's shortest bench at the four crossing corners, outside CI (`doc/crossings.rst`) |
| `make ktc` | the noise integration's known answer, kT/C of an RC |
| `make png` | redraws `doc/integrator1_layout.png` from the layout |
| `make switches` | the switch on-resistance bench at every corner |
| `make logic` | the start-up logic bench and reset test in Icarus |
| `make flow` | startup_cal through the stock OpenROAD flow, with its slack |
| `make coefficients` | regenerates `tcl/coefficients.txt` |
| `make tables` | rewrites the results tables of this file and `doc/datasheet.rst` from a recorded run (`RUN`, `RUN_LABEL`), as `make datasheet` also does |

`.ci/run` installs what the tests use and calls `make test`.
