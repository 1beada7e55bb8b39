Design failures
===============

Each failure met while building the modulator, with its cause and the fix. The figures
come from ``signoff sim`` runs on the schematic: of the project's bench where a note names
one, and otherwise of a short block bench that was not kept.

OTA loads on standard PMOS
--------------------------

The first OTA cut used pfet_01v8 for the PMOS loads and cascodes. Its threshold near
1.06 V at long channel put the cascode gate close to 0 V at ss_cold, with no room for
the load. All PMOS in the OTAs are now pfet_01v8_lvt.

OTA bias diodes
---------------

The vbnc diode (w = 1, l = 5) put the folding nodes at 0.46 V and cost low-side swing,
and the vbpc diode (w = 1, l = 3) drove the PMOS cascode into triode, with the loads at
a drain-source voltage of 0.71 V. The vbpc diode is now w = 4.5, l = 3, which leaves
0.26 to 0.35 V across the loads. The vbnc diode was set to w = 2, l = 5 and moved
again later (see the folding pole below).

OTA1 gain at ss_hot
-------------------

With the PMOS cascodes at l = 0.5 (intrinsic gain about 21), OTA1 gave 62.5 dB at
ss_hot, too close to the 60 dB row. The cascodes are now l = 1 and wider, and the gain
was at least 67 dB at every corner (``ota1_loop``). After the folding-pole fix below it
is 66.0 to 67.0 dB.

CMFB convergence
----------------

With Cr = 0.1 pF, OTA1's common mode took 22.8 cycles to settle at tt, because cmc
carries 3.6 pF of sink gate against Cc = 0.3 pF. Cr went to 0.15 pF, and later to
0.3 pF (see Start-up).

Comparator decision after a large input
---------------------------------------

A +1 mV input straight after a -1 V decision gave q = 0 at tt. The NAND latch loaded the
two StrongARM outputs differently, depending on the state that it held, which acted as
an offset larger than 1 mV. Two-inverter buffers now sit between the StrongARM and the
latch.

Comparator too fast
-------------------

Clock to q was 1.3 ns at tt with a tail of l = 2, under the 3 ns that dout must hold
after the rising clock edge. The clocked tail is now starved (w = 0.42, l = 12), which
gives 3.78 ns at ff_cold.

Bootstrapped switch stress
--------------------------

With a single discharge cascode whose gate sat at vdd, that cascode saw 2.13 V from
drain to source at tt (vdd + vin - (vdd - Vt)). A first cascode whose gate follows the
boost capacitor's top plate now shares the voltage, and no device sees more than 1.44 V.

Clock generator delays
----------------------

The first clock generator gave a 0.43 ns delay for p1d and 1.30 ns of non-overlap at tt,
under the 1 to 2 ns and 2 ns that the timing needs. Four l = 0.5 front inverters and four
l = 0.76 delay inverters now give 1.05 to 1.89 ns and 2.40 to 4.03 ns over the corners.

Loop gain broken at the gate
----------------------------

The first ``ota1_loop`` took the loop gain as the OTA gain times the return ratio at
its input, which gave 40 degrees in phase 2 and 22 degrees in phase 1 at tt. That loop
gain counts the feedforward through Ci1 as a right-half-plane zero near gm/Ci1 (about
20 MHz), which moves no closed-loop pole of a single-stage amplifier. The bench now takes
the return ratio of the OTA's output current from four measured admittances, and checks
every run by recovering Ci1 from them (4.80 pF at tt). The margin is then 86 degrees in
phase 2 and 63 degrees in phase 1 at tt.

DC path stop on a symmetric circuit
-----------------------------------

The noise bench with its DC path across Ci1 removed still printed a figure. With no DC
path the summing nodes sat at 8 mV, but the schematic is symmetric, so the differential
output stayed at zero and the output common mode was held by the cmc servo. The AC and
noise benches now also stop when the summing nodes are more than 20 mV from vcmi, and
``make dcpath`` shows that stop.

Slow settling tail
------------------

The ``settle`` bench showed a 0.2 mV tail on x1 from 40 to 90 ns after the step, so the
0.05 % band was reached only at 47.5 ns at tt (with the final value read before p2
falls). The summing-node common mode was still drifting in phase 2 and drew about 1 uA
through each Cs1, and the DAC switches at refp (PMOS, w = 4, 1.48 kOhm) and refn (NMOS,
w = 2, 0.63 kOhm) turned that into a differential bottom-plate error of 1.2 mV. The PMOS
switches are now w = 9 (0.64 kOhm), and the bench gives 39.3 ns at tt and 42.5 ns at
ss_hot. The second integrator's PMOS DAC switches were widened to match in the same way.

Whole-circuit run time
----------------------

The first modulator run took 8.0 CPU minutes at tt, over the 5 minutes that the
sign-off budget allows. With the KLU solver, trtol = 20 and chgtol = 1e-13 it takes
4.7 CPU minutes, and the mean error moved from 0.080 % to 0.032 % of full scale, well
inside the 1 % row. After the start-up fix it takes 4.8 CPU minutes at tt, but about
22 at ff_cold, where Newton needs about 9 iterations a time point against 4 at tt. That
corner is still over the budget and is listed in ``signoff/pending``.

OTA1 folding pole at ff_cold
----------------------------

``ota1_loop`` gave 55.6 degrees at ff_cold, in phase 1, where Ci1 alone closes the loop
and the unity-gain frequency is 94 MHz. With the vbnc diode at w = 2 the folding nodes
sat at 0.24 V at ff_cold, the 2.5/8 sinks were barely saturated, and their drain
capacitance of 0.70 pF a side set the folding pole. The vbnc diode is now w = 1.75,
l = 5 (folding nodes at 0.27 to 0.39 V) and the NMOS cascodes are l = 0.5, which halves
their gate load. The margin is now at least 66.7 degrees at every corner. Phase 2 is
more damped as a result, and the ``settle`` figure at ss_hot went from 42.5 to 50.7 ns.

Start-up
--------

The whole circuit took 4.69 us at tt and 6.15 us at ss_cold to bring both output common
modes within 20 mV of vcm, against the 5 us row. OTA1's vbn node carried about 230
sink-gate units on 10 uA and reached 0.6 V only 1.6 us into the supply ramp. When the
OTA woke, cmc sat at 0.23 V and had to reach about 0.7 V through Cr, 0.15 pF against
3.6 pF of gate, at about 35 mV a cycle. The vbn branch now runs 40 uA in OTA1 and 10 uA
in OTA2 at the same current density, a MIM capacitor from vdd to cmc (1.5 pF in OTA1,
0.6 pF in OTA2) lifts cmc near its working level with the supply ramp, and Cr equals
Cc at 0.3 pF. The cost is 8 ns more of settling at ss_hot (61.3 ns) and 0.07 mW.

In-band noise
-------------

The first cut misses the 25 uV noise row by a factor of four to five (101 to 125 uV over
the corners). The sampling and transfer kT/C of Cs1 is 11.4 uV at 27 C and the trim bank
adds 3.3 uV, as budgeted, but the OTA1 terms are 90 to 114 uV of folded white noise and
44 to 49 uV of flicker. The white term is what a single-stage OTA gives at this
coefficient: the summing-node noise sampled at the end of phase 2 has a variance near
kT gamma nf beta / CLeff, and it reaches the input multiplied by Ctot/Cs1, which is 6
because a1 = 0.21 puts 4.8 pF of Ci1 against 1 pF of Cs1. With CLeff near 1.5 pF and the
folding sinks roughly doubling the pair's noise, that is 50 to 100 uV. An allocation
of 11 uV for this term would need a referral near 1. This first cut is the first recorded
attempt on the row. Lowering the term needs a larger load against a proportionally
larger gm (power rises with it), weaker folding sinks and a larger input pair for the
flicker, and the row is listed in ``signoff/pending`` with its figure.


Trim steps under mismatch
-------------------------

The first trim bench run over 40 mismatch samples at tt (``signoff sim
signoff/jarrah_loop.toml trim --corner tt``) gave bit 0 steps from 0.77 to 1.28 mV, with
a spread near 0.1 mV (one sigma) on every bit whatever its weight, against 0.99 mV at
nominal. The bank's units are MIM squares whose mismatch is about 0.4 %, so the spread
comes from the switches. Sample 12 (bit 0 step 0.80 mV) was run again with ideal switches
in place of bit 0's six inner-plate switches, the transistors kept on dummy nodes so that
every other device keeps its draw. The step went to 1.02 mV, and to 0.97 mV with only the
two phase-1 reset switches (w = 0.5, l = 0.15 to vcmi) made ideal. Their charge lands on
the small inner node and goes to sump or sumn by the bit, so its mismatch between the two
banks moves the step and not only the offset.

Over 40 samples at every corner (``signoff sim signoff/jarrah_loop.toml trim --corner
tt,ss_hot,ss_cold,ff_cold -j 2``) the bit 0 step spans 0.77 to 1.28 mV at tt, 0.96 to
1.23 mV at ss_hot, 1.00 to 1.25 mV at ss_cold and 0.56 to 1.23 mV at ff_cold, and the
worst departure of a bit from its binary weight reaches 34 % at tt and 68 % at ff_cold.
This is not fixed. It does not touch offset_before_trim, but a step that departs from its
binary weight can leave a residual of more than one step after the search, so the search
bench must use each sample's measured steps, and larger reset switches are the first
candidate if offset_after_trim misses.

Output common mode at ff_cold
-----------------------------

The clean spec run inside ``signoff run signoff/jarrah_loop.toml --only faults`` on
2026-12-23 gave startup_us = 30.17 us at ff_cold against the 5 us row (2.83 to 3.12 us at
the other corners). OTA2's output common mode settles by about 3 us but then sits 17 to
20 mV under vcm for the rest of the run, so the 20 mV criterion is crossed again near its
end. The cause is not found yet, and no cell was changed in that run.
