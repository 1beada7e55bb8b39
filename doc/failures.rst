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

The first modulator run took 8.0 CPU minutes at tt. The first cut then used the KLU
solver with trtol = 20 and chgtol = 1e-13, which was a mistake. In the third review's side-by-side
runs on one machine at ff_cold, the bench took 422 s with those options and 280 s with
``.options klu`` alone, and at tt they moved the weighted mean from 0.0801 % to 0.1282 % of full scale,
a tenth of the agreement row. The whole-circuit benches now keep ngspice's default error
control.

With the default control the modulator bench took 192 s at tt and 267 s at ff_cold
(``signoff sim``, user time), and 313 s at ff_cold once the OTA devices were written as
repeated instances. ngspice caps the time step at the print step when no maximum is
given, so ``tran 1n`` held every step to 1 ns through the quiet part of each phase
(12,140 accepted points in the first 8 us at ff_cold). With a 1 ns print step and a
4 ns cap the same 8 us took 6,811 points and 22 % less time. Side by side on the full
run at tt, the 1 ns and 4 ns runs gave the same weighted mean (0.0321 %), power
(0.794 mW) and start-up time (2.731 us), in 206 s and 149 s. The bitstreams differ
after start-up, because a second-order loop with a DC input falls into one of several
limit-cycle phases, so x1's peak over the window moved from 0.368 to 0.413 V. The
4 ns run at ff_cold took 259 s with the same mean as before (0.0801 %).

Matched devices as wide instances
---------------------------------

The first rewrite of the OTA's matched devices replaced each m = N finger group by a
few wide single-finger instances (for example the sinks as 8 instances of w = 27.5
instead of 88 fingers of 2.5). At ff_cold the modulator's output common modes never
came within 20 mV of vcm (``startup_us`` 30.2) and ``ota1_loop`` stopped with x1's
common mode 0.74 V under vcm. A wide single finger does not carry the current of the
same width in 2.5 um fingers (11 % more for the l = 8 sink at ff in a one-device
check), so the sinks no longer matched their vbn diode or the cmref replica, and cmc
ran out of range. The matched devices are now repeated instances of the original
fingers (the sinks as 8 instances of 11 fingers a side), and every m = N instance
passes mult = N so that the kit sizes its mismatch draw by its whole area. The OTA
figures are then the same as before to the last digit at tt and ff_cold.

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


Noise referral
--------------

The noise bench divided x1's held-phase noise by a1 = Cs1/Ci1, which refers the
summing-node noise to the input by Ctot/Cs1, about 6. At the end of phase 2 Cs1 leaves
the summing node carrying Cs1 times the summing-node voltage, exactly as it carries Cs1
times the input, so the referral is 1:1, times (Cs1 + Ctrim)/Cs1 = 1.086 for the trim
bank. The bench now runs .noise at v(xint1.sump, xint1.sumn) and refers it so, and
``benches/ktc.sp`` checks the bench's integration on an RC (0.3 % under kT/C at tt).
With the first cut's OTA1 this gave 24.7 uV at tt, 27.4 at ss_hot, 22.1 at ss_cold and
21.8 at ff_cold (``signoff sim signoff/jarrah_loop.toml noise``), against the 22 uV
that the extracted layout needs. The sinks (40 % of the wideband total), the NMOS
cascodes (15 %) and the pair's flicker (half of the in-band part) lead.

OTA1 noise after the referral
-----------------------------

With the referral mended, the summing-node total at ss_hot was led by the folding sinks
(41 %), the NMOS cascodes (15 %) and the pair's flicker, because the pair (48/1 a side,
0.63 mS at tt) had less gm than the sinks (1.37 mS with the cmc sinks). The pair is now
four 48/1 devices a side, near weak inversion, and the sinks run at twice the current
density (13.75/8, with the vbn diode, the replica sink and the vbpc sink halved to
match), which gives 18.8 uV at tt, 20.6 at ss_hot, 16.9 at ss_cold and 16.5 at ff_cold.
Longer sinks (27.5/16) cut their flicker but added their channel charge to the folding
nodes and took the phase-1 margin at ff_cold to 46 degrees, so they were not kept. The
gain is 68.9 to 69.6 dB, the phase margin at least 64.6 degrees (ff_cold, phase 1) and
the settling 31.4 to 53.9 ns.


x1 common-mode dip at the phase edges
-------------------------------------

In the modulator bench x1's common mode falls 80 mV at tt and 116 mV at ss_cold within
30 ns after phase 2 begins, and 35 and 30 mV after phase 1 begins
(``x1_cm_kick_phase2_mv`` and ``x1_cm_kick_phase1_mv``). The cause is not found yet. The
settle bench, which holds integrator1 and integrator2 with ideal bench phases and a
constant decision, shows no such dip (0.5 mV at tt), so it comes from a part that only
the whole circuit has (clockgen edges, the swdrive DAC selects or the comparator). The
dip is therefore subtracted from the measured swing below vcm before the coefficients
are derived: OTA1 keeps 60 dB from 0.523 V below to 0.429 V above vcm at ss_cold and
OTA2 from 0.505 V below to 0.423 V above (``swing`` bench), so the script gets
0.523 - 0.116 = 0.407 V below and 0.423 V above, and Ci1 grows to 106 units.

Slow comparator decisions near zero
-----------------------------------

The modulator bench prints the delay from the rising clock edge to dout's change over
the 128 cycles of its window. Most decisions come 5 to 13 ns after the edge, but a
decision on a near-zero x2 is slow: in the tt run with the 4 ns step cap, x2 was
0.7 mV at the edge of cycle 85 and dout changed 39.8 ns later, and the ff_cold run of
the merged OTA1 gave 56.7 ns at most. The clocked tail of the StrongARM is starved
(w = 0.42, l = 12) to keep the clock-to-q delay above 3 ns, and that also slows the
regeneration. The loop needs q only when p2d rises, about 98 ns after the rising edge,
and the start-up logic samples dout on the falling edge, so both still see a settled
decision. The port table's 3 to 20 ns holds only for decisions on more than a few
millivolts, and the model must take the measured spread, not one delay.

MIM bottom-plate spacing
------------------------

The first drawing of integrator1 put the MIM units at a pitch of 7.2 um, with 0.49 um
between bottom plates and the metal3 tracks 0.6 um from the plates. Both DRC decks
refused it (``signoff run signoff/integrator1.toml --only drc``): KLayout's capm.2b_a
wants 1.2 um from a bottom plate to other metal3, and Magic's capm.11 wants 1.34 um from
the MIM top plate. The units are now at a pitch of 8.0 um (4.2 um for the trim units),
and every metal3 track keeps 1.4 um from the plates.

Gate bar next to the strips
---------------------------

The metal1 bar that joins the gate pads of a device was drawn 0.06 um past the pads in
both directions. The generator's pads reach only 0.03 um past their contacts
vertically, so the bar came within 0.139 um of the source and drain strips, diagonally,
on the long devices (Magic met1.2 and KLayout m1.2). The bar now follows the pads'
own outline vertically.

Settling on the first extraction
--------------------------------

The first extraction of integrator1 settled in 83.5 ns at ss_hot (50.7 to 83.5 ns over
the corners, ``signoff run signoff/integrator1.toml``), against the 80 ns row and 61.3 ns
on the schematic. The extraction held 427 fF between sump and x1p, of which about
240 fF is the MIM units' own fringe (2.5 fF a unit, seen on one unit extracted alone),
124 fF between x1p and x1n and 115 fF from each summing node to the opposite output,
mostly between neighbouring metal3 tracks of the array's channels. The tracks in each
channel are now ordered output, summing node, vss, summing node, output, at a pitch of
1.2 um, and vdd, vss and ib lie between the two sides' spines in the corridor. That
brought the crossed terms to 33 fF and the figure to 79.7 ns at ss_hot (44.4 to
79.7 ns), and the trim fix below to 78.3 ns. That meets the row with little margin. A
run with the wiring of x1p and x1n taken out of the extracted netlist settled in
73.0 ns at ss_hot, so the output wiring of the array is the main loss; one without the
folding-node wiring did not settle faster (81.4 ns). A floor plan with shorter output
tracks is the next step if more margin is needed. With OTA1 redrawn as fingers of its
m = N instances (below), the figure is 65.2 ns at ss_hot.

Trim coupling on the first extraction
-------------------------------------

With integrator1 extracted, the modulator bench gave a mean error of 1.09 %FS at tt
(``signoff sim signoff/jarrah_loop.toml modulator --corner tt``), against 0.128 %FS on the
schematic and the 1 %FS row. The trim outer-plate tracks (toa, tob) ran beside the
inner-plate tracks in the trim channels, and their spines lay next to the inner plates'
spines in the corridor. That gave 3 to 36 fF from each outer plate to the inner plates of
both banks, against trim units of 2.8 fF. At code 16 the crossed terms acted as about
37 fF of extra trim, near 7 codes. The outer-plate tracks now lie nearest the row, 2 um
from the inner-plate tracks, so that every inner-plate stub crosses both of them alike,
and their spines are kept away from the inner plates. The stray trim at code 16 is now
0.4 fF and the mean error 0.657 %FS at tt. The rest of the gap to the schematic figure
is not traced yet.

OTA1 drawn from m = N instances
-------------------------------

Once ``cells/ota1.spice`` wrote the matched devices as repeated instances with m = N (the
tail as one instance of m = 128, the pair as four instances of 6/1 with m = 8 a side),
``make layout`` stopped with ``key "xota/xmtail_1" not known in dictionary``. The script
named the instances of the earlier schematic and took each one's width from w alone. Each
row entry now gives its fingers, a device with m = N is drawn as N fingers of its own w
(the tail as four cells of 32 fingers), and the script stops when the drawn width of any
instance differs from w times m. The sinks take four rows and the cmc sinks two, to keep
the transistor rows near 230 um.

``signoff run signoff/integrator1.toml`` then ended in SIGNOFF PASS. The cell is 488.0 by
310.3 um (0.151 mm2), Magic extracts 1040 devices (433 MIM units with the dummies and 607
transistor fingers), which netgen merges to 192 on each side, and the extraction holds
7.24 pF of wiring. Settling is 45.2 ns at tt, 65.2 at ss_hot, 59.4 at ss_cold and 43.6 at
ff_cold, against the 80 ns row.

The extraction holds 123 fF between x1p and x1n, which counts twice in the differential
load, besides 208 fF from x1p to vss. The output tracks lie at the edges of each array
channel, beside checkerboard rows that hold plates of both sides. Grounded shield tracks
at both edges of every channel that holds an output cut the coupling to 73 fF, but raised x1p to vss to 361 fF, so the load on each side grew from about 454
to 507 fF (``signoff extract signoff/integrator1.toml integrator1`` and the sum of the
extracted capacitors; no settle run). The shields were not kept.

Modulator run time on the redrawn extraction
--------------------------------------------

On the extraction of the redrawn integrator1 the modulator bench took 409 s of CPU at tt
and 641 s at ff_cold (``signoff sim signoff/jarrah_loop.toml modulator --corner tt``,
then ``--corner ff_cold``, with other runs on the machine), against the 5-minute budget.
Magic extracts each finger as its own device, so integrator1 holds 607 transistors
against 158 instances in its schematics. That is the likely cost, but it is not
confirmed, and the overrun is not fixed yet.

Bit 0 step on the extraction
----------------------------

On the extraction of integrator1 the nominal trim bench (``signoff sim
signoff/jarrah_loop.toml trim_steps --corner tt``) gave steps of 0.59, 1.945, 3.79, 7.69
and 16.29 mV, so trim_weights was 72.5 % against 5 % (0.29 % on the schematic), and the
modulator bench gave a mean error of 0.705 %FS at tt. ``signoff extract
signoff/integrator1.toml integrator1`` showed 4.9 fF from tia0 to sumn and 3.1 fF from
tob to trn0, both between neighbouring metal1 tracks of the channels around the trim
switches, and 48 to 60 fF on each of tia0 and tib0, most of it on their spines, which ran
120 um from the trim units down to the trim switches near the bottom of the cell.

Runs of the bench's own deck with chosen capacitors taken out of the extracted netlist
(diagnostic only) showed that capacitance from bit 0's and bit 1's inner plates to other
inner plates does not move the steps, while their capacitance to fixed nets (vss, vcmi,
bsp and bsn) does: taking those out alone brought the weight error from 24 % to 3.7 %.
The control lines' capacitance to the OTA and the outer plates did not move the steps.

The trim switches are now the eighth transistor row, level with the trim units, which
cuts the inner-plate spines to about 40 um. In the channel below them the inner-plate
tracks lie together between vss and vcmi with bit 0 in the middle, and below the
outer-plate switches vss lies between toa, tob and the trim controls. The cell keeps its
488 by 310.3 um. The steps are now 1.160, 2.629, 3.992, 7.862 and 15.796 mV, a weight
error of 15.3 %, so trim_weights is still missed. The mean error of the modulator bench
fell to 0.016 %FS at tt (``signoff sim signoff/jarrah_loop.toml modulator --corner tt``),
so the code-independent part of the earlier gap came from the trim wiring. ``signoff run
signoff/integrator1.toml`` ends in SIGNOFF PASS, with settling of 46.1 ns at tt, 64.8 at
ss_hot, 58.3 at ss_cold and 43.8 at ff_cold.

An extra 1.2 um after each inner-plate track lowered bit 0's plates to 31 and 35 fF but
took the weight error to 24.2 % (bit 0 step 1.30 mV) and the cell to 331.9 um, so it was
not kept. Bit 0 has one unit of 2.8 fF against 35 to 43 fF of wiring, and the steps follow
the wiring's capacitance to fixed nets rather than its total. The next step is to give
each inner plate wiring to fixed nets in proportion to its units, or to shield the bit 0
and bit 1 tracks with their own bank's outer plate.

Before the next redraw every capacitor on the inner plates of the extraction was listed
and the bench's own deck run with chosen capacitors changed (diagnostic only). The
summing nodes' common mode sits within 5 mV of vcmi at the end of phase 2 in this bench,
so strays to vss and vcmi have little to act on: taking every inner-plate capacitor to
vss and vcmi out left the error at 15.6 %. The lever is p1. An inner plate floats from
the end of its reset until phase 2, so a capacitance from p1 hands the summing node its
value times the full 1.8 V swing, and toggling a bit moves 3.6 V times the difference
between the two banks' capacitance to p1. tia0 had 0.168 fF to p1 and tib0 0.103 fF,
about a fifth of a step. Taking the inner plates' capacitance to p1 out alone gave 4.7 %,
and with that to bsp and bsn as well 1.1 %. Setting every bank a capacitance and its
bank b mirror to their mean gave 2.7 %.

The p1 track above the trim switches ran 10 um beside the end of tia0's array track and
crossed the spines of tia0 and tia1. tia0 was the first track under the Cs1 row (1.5 fF
to each of bsp and bsn), and tia1 the first under the upper trim row, whose toa plates
added 1.5 fF of trim to it. Each attempt below was run with ``make layout``, ``signoff
extract signoff/integrator1.toml integrator1`` and ``signoff sim signoff/jarrah_loop.toml
trim_steps --corner tt``.

=========================================  ====================================  ============  ===========
Change                                     Steps of bits 0 to 4 (mV)             Weight error  Offset (mV)
=========================================  ====================================  ============  ===========
vss first, p1 first above the switches     1.201, 2.074, 3.933, 7.837, 14.646    23.8 %        -0.08
inner plates between two vss tracks        1.049, 2.044, 3.904, 7.810, 15.760    6.96 %        0.57
p1 spine beside tsn                        0.985, 1.995, 3.920, 7.833, 15.828    1.23 %        -11.49
p1 spine beside vcmi                       0.994, 2.022, 3.895, 7.830, 15.785    2.03 %        1.43
=========================================  ====================================  ============  ===========

The first put vss first in each trim channel and p1 first in the channel above the trim
switches. The second held the inner-plate tracks of each trim channel between two vss
tracks and started the upper trim row's inner plates 2.4 um lower. The last two moved
the p1 spine right of the trim controls, so that its track above the trim switches
starts past the inner-plate spines and its spine crosses every inner-plate track below
the switches once.

In the first, the inner-plate tracks lay 3.2 um from toa with no track between them
(11.2 fF from tib4 to toa). In the third the p1 spine ran about 100 um beside the tsn
spine and had no such neighbour on the P side, which gave the offset of -11.5 mV. The
last is kept, and trim_weights is met. p1 now has 0.096 fF
to every inner plate, and the cell is 488.0 by 312.7 um. What is left does not come from
the inner plates' wiring: with all their capacitance to other nets taken out of the
extraction the steps are 0.945, 1.882, 3.749, 7.438 and 14.770 mV (2.3 %), about
0.92 mV a unit plus 0.03 mV a bit, and that constant is not traced yet.

On this drawing ``signoff run signoff/integrator1.toml`` ends in SIGNOFF PASS, with
settling of 46.2 ns at tt, 64.8 at ss_hot, 58.3 at ss_cold and 43.9 at ff_cold. The
modulator bench (``signoff sim signoff/jarrah_loop.toml modulator --corner tt``, 539 s
of CPU) gives a mean error of 0.176 %FS, against 0.016 %FS before the redraw. The
offset at code 16 grew from 0.22 to 1.43 mV over the same change, which accounts for
about 0.13 %FS of that, and its cause is not traced yet.

The bit 3 fault (``tests/faults/trim_bit3_seven_units.patch``) changed only the
schematic, so the extraction kept eight units a bank and trim_steps gave the clean
figures (2.03 %) in a patched copy. The patch now also draws a dummy in one bit 3 site
a bank, and the fault draws and extracts the copy again (``make extracted``). In a patched copy (``make layout``, then
``signoff sim signoff/jarrah_loop.toml trim_steps --corner tt``) LVS matches and the
bench gives 13.3 % (bit 3 step 6.889 mV).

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

A clean spec run of the trim branch (``signoff run signoff/jarrah_loop.toml --only
faults``, 2026-12-23) gave startup_us = 30.17 us at ff_cold against the 5 us row (2.83 to
3.12 us at the other corners): OTA2's output common mode settled by about 3 us and then
sat 17 to 20 mV under vcm. That branch still held the wide-instance OTAs of "Matched
devices as wide instances" above, which is the cause. With the matched devices in their
original fingers the modulator bench gives 2.54 us at ff_cold on the schematic
(``signoff sim signoff/jarrah_loop.toml modulator --corner ff_cold``).

Ci check of ota1_loop at the cap-high corners
---------------------------------------------

``ota1_loop`` checks its admittance method on every run by recovering Ci1, and it held
the found value within 20 % of a fixed 5.3 pF. On the extraction at ss_hot it found
6.51 pF, because a cap-high unit is 57.9 fF rather than 50 fF and the drawing adds about
0.37 pF of wiring, so the bench stopped. It now measures one 50 fF unit at the run's
own corner and compares the found Ci1 with 106 such units. ``signoff sim
signoff/jarrah_loop.toml ota1_loop --corner ss_hot,ss_cold,tt,ff_cold`` then gave 67.5 to
68.5 dB and at least 71.9 degrees on the extraction.

Run time on the extraction
--------------------------

On Magic's extraction of integrator1 the modulator bench took 375 to 409 CPU s at tt and
641 s at ff_cold, against 5 CPU minutes a corner, and one trim sample about 59 s at tt,
against 25 s. Magic writes every finger as its own device: 607 transistor lines and 433
MIM units, against 158 transistor instances in the schematic, each finger with its own
model evaluation and each MIM unit with its two series resistors and their nodes.
``layout/merge_fingers.tcl`` now merges the parallel fingers of Magic's netlist into one
line with m and mult set to the finger count, as the schematic writes its matched devices,
and the parallel MIM units into one line with m and mf set to the unit count (130
transistor and 25 MIM lines). ``make extracted`` writes it, and ``signoff/jarrah_loop.toml``
signs off on it by its ``extracted`` key (``signoff/integrator1.toml`` too, since the
settle timing below). On the same drawing, ``signoff sim signoff/jarrah_loop.toml
trim_steps --corner tt`` gave a weight error of 15.31 % on Magic's netlist and 15.37 % on
the merged one (the same steps within 0.01 mV), and the modulator bench at tt gave the
same mean error, 0.016 %FS, and power, 0.805 mW, in 186 CPU s; at ff_cold it took 232 s.
A trim sample took about 14 CPU s at tt (``signoff sim ... trim --corner tt --samples 2``,
42 s for the nominal run and two samples). On the final drawing the settle bench at
ss_hot took 405 CPU s on Magic's netlist (``signoff sim signoff/integrator1.toml settle``)
and 126 s on the merged one (``signoff sim signoff/jarrah_loop.toml settle``), with the
same 64.76 ns, so ``signoff/integrator1.toml`` now signs off on the merged netlist too.

Swing on the extraction
-----------------------

``tcl/coefficients.txt`` takes the OTA swing that the swing bench gave at ss_cold on the
schematic: OTA1 0.523 V below vcm less 0.116 V of x1 common-mode dip, and 0.423 V above.
On the extraction (``signoff sim signoff/jarrah_loop.toml swing --corner ss_cold``,
2026-12-23, commit 9c06305) OTA1 keeps 60 dB from 0.517 V below to 0.407 V above vcm and
OTA2 from 0.499 V below to 0.398 V above. With the dip of the extraction (57 mV at most
over the corners and crossings) the smaller side is now the upper one, so the realised
peaks, 0.572 V at x1 and 0.577 V at x2, are 71 % and 73 % of the extracted ranges, against
the 70 % that the script aims at. Run on the extracted figures (``tclsh
tcl/coefficients.tcl --below 0.4005 --above 0.3975 --out FILE``, the dip of the schematic
still subtracted) the script gives Ci1 = 108 units in place of 106 and keeps Cs2, Ci2 and
Cd2. This is not applied: it redraws the capacitor array and moves every figure, for about
1 % of range. The model clips at the measured swing, so the SNDR and stable-amplitude rows
will judge it.

Model bench operating point at ss_cold
--------------------------------------

The first model bench held both integrators from an operating point with the 1 GH paths
of the trim bench on the summing nodes and cmc alone. At ss_cold (``signoff sim
signoff/jarrah_loop.toml model --corner ss_cold``) gmin and source stepping both failed
and ngspice fell back to a transient operating point, which the bench rejects. Leaving
out the comparator and the second swdrive did not help. The boost capacitors of
integrator2's six bootstrapped switches float at DC. With a vdd source through 1 GH
across each of them, as in the held-phase benches, true gmin stepping completes at
ss_cold, so ``benches/model_circuit.inc`` now carries those paths.

Unresolved cubic term in the first integrator
---------------------------------------------

The first cut of the model bench fitted a cubic term of the input charge over 23 cycles
and applied it as fitted. At tt it came out as 1.1e-4 with a standard error of 0.6e-4,
under two standard errors, and the model then gave 80.8 dB at -6 dBFS and 80.0 dB at
-4 dBFS, against 82.0 and 83.6 dB without it. The term was the fit's own noise turned
into distortion. The bench now applies the term only when it is at least three standard
errors from zero and prints the fitted value either way. The curve run (First-integrator
curve run time, below) has since replaced that sweep.

Agreement bench run time at ff_cold
-----------------------------------

The agreement bench runs the modulator deck as it stands, both OTA loop benches and the
integrators transient of the model bench, then the model. At tt (``signoff sim
signoff/jarrah_loop.toml agreement --corner tt``) it took 276 CPU s, of which the whole
circuit took 198 s and the integrators 60 s. At ff_cold the same command took 441 CPU s
(whole circuit 317 s, integrators 105 s, the OTA loops 11 s), with the machine loaded to
about 8 to 10 runs on 8 cores. That is over the 5 CPU minutes a corner that the bench
must keep. The whole circuit alone was 267 s at ff_cold on a quieter machine.

A 4 ns step limit was tried on the integrators transient, as the modulator deck has
(``tran 2n ... 0 4n``, run by hand on copies of the bench's decks). It took 52 s in place
of 60 s at tt and 85 s in place of 105 s at ff_cold, and moved the tt fit by at most
5 uV in v16 and 2e-5 in c1. The bench would still need about 410 s at ff_cold, so the
step limit is not applied, because it also changes the model bench, which shares the
transient. The run time at ff_cold is open.

Where the whole-circuit transient spends its time
-------------------------------------------------

The modulator deck was run by hand from the copies that ``signoff sim
signoff/jarrah_loop.toml modulator --corner tt`` and ``--corner ff_cold`` leave (commit
35a652b), with ``rusage all`` after the transient. The circuit holds 489 BSIM4 instances,
219 of them in clockgen, swdrive and the comparator, with 1,468 capacitors and 2,744
equations, and the deck saves eleven vectors. Device evaluation takes most of the time.

===============================  ===========  ===========
Count                            tt           ff_cold
===============================  ===========  ===========
Newton iterations                148,867      227,105
Accepted time points             25,371       27,689
Rejected time points             6,278        7,389
Device load, share of the run    76 %         78 %
LU factor, share of the run      12 %         12 %
===============================  ===========  ===========

About 110 of the 160 time points a cycle fall within 10 ns after the two clock edges,
and most of the rest sit at the 4 ns step cap. Raising itl4 from 10 to 30 left every
count unchanged, so the steps are not cut by Newton failures.

The options below were tried on the first 12 us at tt. The run time is given as Newton
iterations, because the CPU time of one deck moved by nearly half with the load on the
machine.

====================================  ==================  ==========================================
Change to the deck                    Newton iterations   Note
====================================  ==================  ==========================================
none                                  57,065              9,610 accepted and 2,389 rejected points
step cap 2 ns                         62,915
step cap 8 ns                         53,311
step cap 16 ns                        52,192
step cap 40 ns                        51,883
``.options bypass=1``                 56,242              20 to 30 % less load time an iteration
sparse solver in place of KLU         56,395              LU factor time 2.4 times KLU's
``method=gear``                       86,795              4,962 rejected points
``itl4=30``                           57,065
====================================  ==================  ==========================================

The step cap and device bypass were then run on the whole deck at both corners. Power
moved by at most 0.06 %, startup_us stayed at tt and moved by one half cycle (2.536 to
2.438 us) at ff_cold with both changes, and every figure that follows the bitstream
moved. The columns give the deck as it stands and then each change, at tt and then at
ff_cold.

=====================  =========  =========  =========  =========  =========  =========  =========  =========
Figure                 tt         16 ns      bypass     both       ff_cold    16 ns      bypass     both
=====================  =========  =========  =========  =========  =========  =========  =========  =========
mean_error_pct         0.1763     0.0801     0.1282     0.2244     0.1282     2.5801     0.2244     0.2244
power_mw               0.80507    0.80508    0.80553    0.80547    0.84806    0.84808    0.84842    0.84846
startup_ref_peak_ma    0.647      0.675      0.669      0.635      0.650      0.654      0.658      0.654
clk_to_dout_max_ns     11.77      22.33      11.67      15.15      7.79       7.61       7.93       7.84
x1_peak_v              0.355      0.384      0.375      0.384      0.372      0.374      0.376      0.371
Newton iterations      148,867    138,896    147,902    137,209    227,105    213,153    224,015    219,444
=====================  =========  =========  =========  =========  =========  =========  =========  =========

None of them is applied. With a DC input of a third of full scale the loop settles into
one of several limit cycles (011 repeated, or 111001), and any change to the step
sequence can move it from one to another. The streams parted from the bench's own at
cycle 11 at tt and between cycles 32 and 57 at ff_cold. With the 16 ns cap at ff_cold
the loop ran 0111111 and then 111001 through the middle of the window, where the
triangular weights are largest, and the mean error came to 2.58 %FS, over the 1 %FS of
the mean_error row. The row therefore depends on the step sequence as well as on the
circuit, by far more than the 0.8 %FS that design review R7 allowed for the window ends.
This is not resolved. The saving on offer was small in any case: the 16 ns cap saves 6
to 7 % of the iterations and bypass about a quarter of the load time, so the two
together would not bring ff_cold within 5 CPU minutes on this machine (523 s).

The same deck on the same circuit (mean errors of 0.176 and 0.128 %FS, as in the CI run
of b36516f) took 198 CPU s at tt in the agreement runs recorded above. On 2026-12-23 it
took 391 s at tt inside the agreement bench with a load average near 2, 444 s for the
whole ``signoff sim`` command near 3, and 555 s by hand near 7 (user and system time).
At ff_cold it took 516, 654 and 832 s in the same three ways. The first 12 us at tt took
151 s on an idle machine and 221 s near a load of 7, for exactly the same 57,065
iterations. CPU time on these shared machines follows the machine as much as the deck,
so the iteration counts above are the figures to compare.

At commit 1f7b074, ``signoff sim signoff/jarrah_loop.toml agreement --corner tt --out
build/signoff/agree_tt -j 1`` took 526 CPU s and ``--corner ff_cold`` 705 CPU s, with
load averages between 1.0 and 2.3 (the tt run beside a hand run and then beside the
ff_cold run).

==============================  ========  ========
Part of the agreement bench     tt (s)    ff_cold (s)
==============================  ========  ========
whole circuit                   391       516
integrators transient           100       159
ota1_loop and ota2_loop         17        16
signoff, Tcl and the model      18        14
total                           526       705
==============================  ========  ========

The agreement figures were 0.0000 %FS at tt and 0.0481 %FS at ff_cold, as before. The
bench now takes the transistor mean from the bitstream it reads for the parting note,
and no longer runs the modulator post script beside it.

Offset after trim measured from a fresh start
---------------------------------------------

The first cut of the search half ran ngspice a second time from the same deck and seed,
holding the chosen code from a new operating point for two settling and two measured
cycles. It added 6.5 to 7.4 CPU s a sample at tt (about 3.3 s of it loading and the
operating point), so a sample took 26.4 and 27.2 s, over the 25 s budget. Sample 1 at tt
also read -0.918 mV at code 13 that way, against -0.712 mV when the same code follows the
schedule in one transient, and three further pairs of cycles there stayed within 0.03 mV
of -0.71 mV. The transient now stops after the schedule, the search runs, and series
sources on the trim pins are altered before the transient resumes, so the chosen code
needs neither a new operating point nor a new draw. An alterparam from a file sourced by
the control section did not take effect, so ngspice loads the code as a one-point raw
file instead.

The model's residual and the transistors' differ by up to 0.5 mV over the first six
samples (tt sample 4: -0.369 mV on the model, +0.132 mV on transistors at code 15). The
fresh-start result above suggests that offset_before_mv, taken two cycles after the
operating point, still holds part of a start-up drift. This is not resolved yet.

Trim sample with no operating point
-----------------------------------

With the search half in the trim bench, ``signoff sim signoff/jarrah_loop.toml trim
--corner tt,ss_hot,ss_cold,ff_cold -j 8`` (2026-12-23, commit a1941c9) measured 159 of the
160 samples, with offset_after_mv at most 0.964 mV. At ss_cold sample 32 the operating
point failed ("source stepping failed", then "Transient op failed, timestep too small"),
and the search and the resumed transient had no record to work from, so the bench exited
with an error and the row is not measured whole. The same sample ran in the CI run of
b36516f, before the search was added.

The search had added a 0 V source Vset4 .. Vset0 in series between each trim pin's PWL
source and its 1 kOhm resistor, for ``alter``. ``signoff sim ... trim --corner ss_cold
--samples 32 -j 2`` (commit e2a1cf8) gave the same failure at sample 32. On copies of
that sample's deck, cut to a 20 ns transient, the deck as it was failed its operating
point, the same deck without the Vset sources passed through dynamic gmin stepping, and
raising itl1 to 500 did not help. The pin voltages are the same in every variant, so the
difference is in the path of the Newton iterations, which the extra branch rows changed.
Each Vset source now stands between its PWL source and ground, so that the PWL source
rides on it. That deck passed at once and gave the same operating point as the deck
without the sources (x1p and x1n equal to ten digits).

First-integrator curve run time
-------------------------------

The model bench fits the first integrator's step per cycle on a transient of integrator1
alone (``benches/curve_circuit.inc``, 26 cycles) and keeps the integrators transient for
c1, a2 and the clock-to-dout delays only. Before the change, ``signoff sim
signoff/jarrah_loop.toml model`` took 158 CPU s at tt and 252 s at ff_cold (commit
35a652b, the integrators transient alone 112 and 190 s), already over the 3 minutes
that the bench may take. The same command on commit 52a5601 took 172, 176, 176 and
231 CPU s at tt, ss_hot, ss_cold and ff_cold, with the load average between 2.6 and 7
on the 8 cores. At ff_cold the curve took 95 s, the nine-cycle integrators transient
84 s (about 13 s of it the operating point), the noise deck 14 s, ota2_loop 10 s and
the model runs 16 s. These figures move with the load: one six-cycle deck took 15 and
28 CPU s in two runs at tt.

Three ways to cut the time were tried by hand on copies of the bench's decks. A 4 ns
step limit gave 19 % fewer time points but saved only 4 to 8 % of the CPU time, and it
moved the x1^3 term of the tt fit across the three-error limit, so it is not used. The
second integrator alone with x1 from a bench source cost about as much a cycle as both
integrators, because the comparator and its swdrive carry over a third of the cost
(six cycles took 44 CPU s with them and 28 s without, side by side at tt), and it left
59 uV a cycle of residual on x2, against 7 to 22 uV with integrator1 driving x1 in the
nine-cycle run, so it was dropped. ota1_loop is no longer run,
because the curve fits the leakage. The model bench stays over its budget at ff_cold,
and ``signoff/pending`` lists it.

Swing and trim-step decks in the model bench
--------------------------------------------

The model was meant to take its clip levels and trim steps at the bench's corner from
the project's own decks. Run by hand with the model bench's ff_cold netlist, the swing
deck took 308 CPU s (152 operating points with an AC point each) and the trim_steps deck
51 s. The swing deck alone is longer than the whole model bench may take, so the clip
levels stay at the design range (twice the smaller one-sided ss_cold swing of the
coefficient file, 0.814 V). At ff_cold that deck gives 0.521 V below and 0.552 V above
vcm for OTA1 and 0.529 and 0.544 V for OTA2, so the measured clip would be 1.04 V and
1.06 V. The trim steps are fitted in the curve run instead, from cycles whose code
differs from 16 in one bit (four cycles a bit).

The curve run's steps come out 1 to 6 % larger than the trim_steps deck's at the same
corner: bit 0 to 4 give 1.030, 2.049, 4.058, 8.142 and 16.15 mV at tt against 0.994,
2.022, 3.895, 7.830 and 15.79 mV, and 0.887 to 14.42 mV at ff_cold against 0.840 to
14.16 mV. For bits 3 and 4 that is 3.5 to 5.3 standard errors. Terms for the code
change from the previous cycle and for each bit against x1, the input and the decision
were fitted in turn and none was resolved. The cause is not traced. No model bench row
depends on it, because the bench runs at code 16.

Floor of the curve fit
----------------------

With every term the fit leaves about 10 uV a cycle on x1 (26 cycles, 15 terms), and
with the terms that entered 17 to 24 uV. The curve deck of an earlier plan, run with a
0.5 ns step limit or with reltol = 1e-4 at tt, moved each cycle's step by about 4.5 uV,
almost all of it common to every cycle, and left the full fit's residual at 10.5 uV
against 9.9 uV. Terms in the previous cycle's input, decision, x1 or step, and in the
size of the step, were tried and none took more than 1 uV off. x1 still moves by up to
25 uV in phase 1, but it is within 2 uV of its end value 10 ns before phase 2, where it
is read. The floor sets the resolution of the curve to about 1.5e-4 V^-2 on x1^3. At
every corner the x1^3 term came out between 4.0e-4 and 6.3e-4, positive, at 2.5 to 3.1
standard errors, so it did not enter. Run by hand with the bench's procedures, the
noiseless model at -6 dBFS gave 84.6 dB without the term, 87.1 and 84.6 dB with -5e-4
and +5e-4, and 55.3 dB with -0.08.


CI over 30 minutes on this machine
----------------------------------

The CI run of 4ff030e (``.ci/run`` on a clean clone, empty HOME, 8 cores, no other jobs)
passed, with both configurations at SIGNOFF PASS, in 3638 s. The CI run of 612046f had
taken 1492 s on another machine. Here the same decks run about 2.5 times slower: the
modulator bench at tt took 476 CPU s against 186 s, and a trim sample at tt 55.5 CPU s on
average in the CI run against 16.1 s. The specification phase of ``signoff run
signoff/jarrah_loop.toml`` alone took 2881 s, and its longest single runs were the
whole-circuit transients (the agreement bench at ff_cold 758 CPU s, trim_path at tt
14.9 minutes from start to end, for its two runs). No change that keeps the numerics was found to cut the whole-circuit
run (Where the whole-circuit transient spends its time), so the run time stays open in
``signoff/pending``.

The CI run of d8022b8 on 2026-12-24, on the same kind of machine with no other jobs, took
1020 s of wall time and 5648 CPU s. There the tt whole-circuit transient took 213.1 CPU s
against 476 s in the run of 4ff030e, so the same decks ran about 2.2 times faster, and
the CI took 26.5 times that transient's CPU. Merging the agreement bench into the
modulator bench removed one whole-circuit transient a corner, and the two configurations
now run side by side. The run time is no longer open, but it depends on the machine by
that factor, so the ratio to the tt transient is given beside the wall time.


Clip levels on a coarse swing grid
----------------------------------

The model bench measures its clip levels with the swing deck at its own corner, with the
p outputs alone and a coarser grid than the swing bench's, so that the deck fits the
bench's time. The first grid started 0, 0.4, 0.44 V. At ss_cold OTA2 falls below 60 dB
between 0.36 and 0.40 V above vcm, so the crossing was interpolated over the whole step
from vcm and read 0.3901 V against 0.3975 V from the full deck (clip2_v 0.780 V in place
of 0.795 V). A point at 0.36 V was added, and on commit 44cf14f (``signoff sim
signoff/jarrah_loop.toml model --corner ss_cold`` and ``--corner ff_cold``, 2026-12-24)
the clip levels were 0.812 and 0.795 V at ss_cold and 1.041 and 1.055 V at ff_cold,
within 3 mV of twice the full deck's smaller one-sided ranges. Each direction now stops
at the first level where both OTAs are below 60 dB, which cut the deck from 52.5 to 33.7
CPU s at ss_cold. The p and n sides agree within 1 mV at nominal, so one side serves.

That grid still started at 0.36 V, and in the CI run of 9ae3a32 the sndr row failed at
ss_hot with 52.08 dB, which also left the Cd2 fault with nothing to catch. At ss_hot the
OTAs have only 67.5 and 69.0 dB of gain at vcm, and both were already below 60 dB at
0.36 V above it, so each crossing was interpolated from vcm and read 0.19 V, and the
model clipped at 0.387 and 0.378 V. The full swing deck at ss_hot puts the crossings
above vcm at 0.279 and 0.256 V, itself interpolated from vcm to its first point at 0.3 V.
The grid now steps by 0.04 V from 0.24 V. ``signoff sim signoff/jarrah_loop.toml model``
on the change (2026-12-24) gave clip levels of 0.585 and 0.568 V at ss_hot, sndr_db 81.10
and sndr_m4_db 83.18 there, and the same clip levels and rows as before at tt, ss_cold
and ff_cold, with the swing deck at 7.9 to 27.4 CPU s.


Settle bench from an operating point
------------------------------------

The settle bench lets 24 cycles of -1 decisions pass before its step, which took 86 CPU s
at tt. A version started from an operating point, with the 1 GH paths of the trim
bench's circuit holding the summing nodes, each cmc and integrator2's boost capacitors,
and the step after two cycles, took 19 CPU s at tt (``signoff sim
signoff/jarrah_loop.toml settle --corner tt`` on ce70074 with the edit, 2026-12-24) and
gave 43.9 ns against 46.2 ns. It was not kept. At ff_cold x1's common mode was still
21 mV from vcm at the step, where the deck's own guard allows 20 mV, and at ss_cold and
ff_cold with the default solver the transient did not start (time step too small at the
first point). The operating point puts each output common mode at vcm, but the
switched-capacitor common-mode loop settles elsewhere in a few cycles, so the start is
not the steady state, and the 2.3 ns shorter settling at tt and ss_cold comes from
that start. A single trim_path transient with the code switched at cycle 160 was also
drafted; it simulates the same 320 cycles as the two runs and was not finished or run.

MIM mismatch on the merged netlist
----------------------------------

``layout/merge_fingers.tcl`` wrote each merged MIM line with m and mf set to the unit
count. The kit's cap_mim_m3_1 takes only w, l and mult, divides its mismatch by
sqrt(w l mult) and drops mf without a warning, so every merged array drew the mismatch of
a single unit (Ci1's 106 units at ten times their sigma, Cs1 at 4.5 times). Every merged
line now carries mult beside m, as the MOSFET lines already did. ``tests/merge.test``
checks it in four short ngspice runs with the kit's mismatch switch on and seeds 1 to 4,
each holding 25 copies of a 16-unit array of 4.85 um units written three ways. Over the
100 draws the separate units spread by 0.026 % of their value and the merged line by
0.022 %, while the same line with m and mf spreads by 0.092 %, the sigma of one unit.

The trim bench was rerun at tt over its 40 samples on commit 6f97b3d, which also holds the
two layout changes below (``signoff sim signoff/jarrah_loop.toml trim --corner tt``,
2026-12-24), against the CI run of d8022b8:

=============================================  ===================  ===================
Over the 40 samples at tt                      d8022b8              6f97b3d
=============================================  ===================  ===================
offset_before_mv, mean and sigma               1.350, 1.417         0.451, 1.415
offset_before_mv, least and greatest           -1.158, 5.426        -1.926, 3.862
bit 0 step, mean and sigma                     0.975 mV, 8.1 %      0.970 mV, 6.6 %
bit 1 step sigma                               8.0 %                7.2 %
bit 2 step sigma                               5.2 %                4.6 %
bit 3 step sigma                               0.9 %                0.8 %
bit 4 step sigma                               1.1 %                0.8 %
bit 3 against 8 times bit 0                    -19.1 to +17.0 %     -11.1 to +15.6 %
bit 4 against 16 times bit 0                   -18.2 to +15.8 %     -9.3 to +16.4 %
offset_after_mv, greatest                      0.923                0.974
=============================================  ===================  ===================

In the CI run of 795ac5e, with the halves of the wiring drawn as mirrors and every trim
select between shields (Uneven strays around the floating plates), Cb at 206 fF and the
segmented comparator tail, the same figures at tt were: offset_before_mv mean 0.270 and
sigma 1.261 mV (-2.872 to 2.597), the bit 0 step 1.007 mV with 3.1 % of sigma, bits 1 to
4 at 5.3, 4.2, 0.7 and 0.8 %, bit 3 against 8 times bit 0 -6.9 to +6.2 % and bit 4
against 16 times bit 0 -6.5 to +4.5 %, and offset_after_mv 1.273 mV at most. The step
errors fell to about a third with these changes. The likely reason is that an idle trim
select is no longer kicked by its switching neighbour, but the changes were not run one
at a time over the samples, so that is not shown. The worst offset after trim rose, and
that is not traced.

The offset spread is set by the OTA1 input pair, and the mean moved with the clock
coupling below. The spread of the small bits fell by about a tenth, but a trim unit of
about 1.03 um has about 0.4 % of sigma in the kit's model (0.092 % for the 4.85 um unit of
the merge test, scaled by the side), so the 6.6 % of bit 0 and the errors of bits 3 and 4
against it still come from elsewhere, which is not traced.

Clock coupling to the Cs1 top plates
------------------------------------

On the drawing of 0cf306b the nominal offset at code 16 was 1.43 mV at tt, of which
0.5 mV is the code's own half step. The extraction put 0.497 fF between p1 and tsp but
0.042 fF between p1 and tsn. Cs1's top plate floats from the fall of p1 to the rise of
p2, so the falling edge of p1 leaves a charge on the P side alone. The p1 spine lies one
pitch from the vcmi spine and three from tsp, but the vcmi spine stopped 21 um below the
top of the p1 spine, and there p1 faced tsp with nothing between them. The vcmi spine now
runs the whole length of the p1 spine. The extraction then gives 0.043 fF from p1 to tsp
and 0.042 fF to tsn, and ``signoff sim signoff/jarrah_loop.toml trim_steps --corner tt``
(on the change, 2026-12-24) gives an offset at code 16 of 0.714 mV against 1.426 mV. The
bit 0 step fell from 0.994 to 0.967 mV over the same change, which took the weight error
from 2.03 to 3.72 %, and that is not traced. With the boost capacitors below as well, the
bench gives 0.725 mV and 3.93 %.

Boost capacitors away from their switches
-----------------------------------------

The boost capacitors of integrator1's four bootstrapped switches sat in a row under the
capacitor array, more than 200 um from their switches at the bottom of the transistor rows,
and each switch's top plate, gate and bottom plate reached them through the corridor and
the array's channels. The extraction put 61 to 82 fF on the top plates (xinp_top to
xcaln_top) and 22 to 38 fF on the switch gates, against a boost capacitor of 102 fF, so
the gate lost about a third of its boost. With the capacitor at w = l = 10 um and the
same placement, it gave 66 to 87 fF and 22 to 38 fF.

Each bootstrapped switch now has a row of its own, with its boost capacitor at the row's
end. The switch's own nets (top, gate, bot and pg) climb on short spines between the row
and the capacitor, and the devices on the capacitor's plates and on the switch gate sit
nearest it. The script still takes the devices and the capacitor from ``cells/bootsw.spice``
and sizes the block from them. With the capacitor at w = l = 10 um the extraction
(``make extracted`` on the change, 2026-12-24) holds 26.0 fF on each top plate, 11.1 fF of
it the capacitor's own fringe to its bottom plate, and 13.8 fF on each gate, alike on all
four switches. The switches' nets left the corridor, so the cell went from 488.0 by
312.7 um to 475.2 by 302.9 um. On this drawing ``signoff run signoff/integrator1.toml``
(on the change, 2026-12-24) ends in SIGNOFF PASS, DRC clean in Magic and KLayout, LVS
matched, with settling of 46.0 ns at tt, 64.7 at ss_hot, 56.6 at ss_cold and 44.0 at
ff_cold, and the Cs1 plate swap caught by lvs.


Clock generator and switch drivers past the rails
-------------------------------------------------

The stress bench at ff_cold (``signoff sim signoff/jarrah_loop.toml stress --corner
ff_cold`` on 7ee7378, 2026-12-24) found 121 of the 192 MOSFETs of clockgen and swdrive
over a device limit, counted from its record with the bench's own procedures. We found
three causes in the record.

Stacked gates left a series node floating, and the edges around it moved it well past a
rail. In the phase 2 NOR the series node sat between the clock device at vdd and the p1d
device at the output. When the clock rose that node was cut off from vdd while the
output fell, and it ended at -0.49 V and held there through phase 1 (2.47 V of Vgd on
XMPnor2a). In swdrive the comparator's latch flips q and qb within one time step, and the
two series nodes of the dn NAND3 fell to -0.54 V (NMOS Vbs +0.54 V).

The delay chains used l = 0.5 and l = 0.76 inverters with edges of about 0.2 ns. A long
device in triode couples half its channel to the node it holds, so every fast input edge
pushed the held node 0.1 to 0.2 V past its rail before the device could pull it back.
The transmission gates after the chains passed those dips on (p2's gate node at -0.15 V
under its vdd well).

Finally the drawn first integrator runs some of these nets side by side. trp2 and trn2
share 8.4 fF of their 22.5 fF, and p1d and p2d share 7 fF, so the line that switches
kicks its idle neighbour, which the small output inverters held only weakly (trp2 at
-0.25 V when trn2 fell).

A redesign of both cells was tried and not kept. clockgen built each phase request
without a stack, the request device passing the clock itself and a PMOS gated by the
clock ending the phase on the delay node, and took the non-overlap and the p1d and p2d
delays from res_high_po and MIM RC sections in place of the long-channel chains, with a
w = 2/1 driver on every phase output (84 to 50 MOSFETs). swdrive's two DAC selects became
muxes that drive every node in every state. Phase order and non-overlap held at every
corner in a timing deck of the two cells with their loads (at least 2 ns at ff_cold). On
the change (2026-12-24) the stress bench still found 18 of clockgen's 50 MOSFETs over a
limit (at worst 1.99 V, the p1db driver, not traced) and 53 of swdrive's 116 (the trim
selects, whose idle line is still kicked by its neighbour, and the cal and input selects,
which keep their stacked gates). Integrator2's bootstrapped switches reached a lowest
NMOS Vbs of -3.22 V against -2.22 V, the modulator bench at tt gave a clock-to-dout
delay of up to 28.5 ns against 11.8 ns, and trim_steps at tt a weight error of 3.30 %
against 2.03 %. None of the three is traced, so the two cells stay as they were and the
stress rows that they break stay in ``signoff/pending``.

Uneven strays around the floating plates
----------------------------------------

Once p1 faced tsp and tsn alike, the channel under the Cs1 and DAC switches still ran
vcmi, tsp, tsn, sump and sumn side by side, and the spines of the trim inner plates sat in
name order. The extraction (``make extracted`` on a86c0c3) gave these strays between the
two sides of the circuit:

==============================  ===========  ===========
Coupling                        P side (fF)  N side (fF)
==============================  ===========  ===========
tsp or tsn to vcmi              7.96         1.66
tsp or tsn to the other sum     0.52         3.88
tsp or tsn to vcm               1.83         0.10
tia4 or tib4 to vcmi            0.85         10.92
tia0 or tib0 to tib4 or tia4    0.34         9.06
bsp or bsn to cmc               7.69         0.16
==============================  ===========  ===========

The trim selects of one bit ran beside each other over the trim switches (trp_k and trn_k
sharing 6.3 to 8.9 fF), and p1 ran beside trn0 (5.9 fF). Each bit closes one select while
the other idles, held only by a small inverter.

The trim_steps bench at tt put bit 0 at 0.964 mV and the weight error at 3.39 % on that
drawing. We then extracted the drawing of 7ee7378, before the last layout change (with
today's cells), and ran the bench on it twice: as drawn it gave bit 0 at 0.994 mV and
2.03 %, and with its 0.50 fF from p1 to tsp set to the 0.04 fF of tsn it gave 0.983 mV and
1.75 %. Between that drawing and a86c0c3 the couplings of every trim inner plate to toa, tob,
p1 and the selects stayed within 0.01 fF, so the fall of bit 0 did not come from the trim
bank. It came with the other changes of the drawing, of which the top plates' strays above
are the ones that reach the summing nodes. The step is very sensitive to the inner plates,
though. A first cut of this repair put p1's spine at the corridor's right edge, beside the
first trim switch, where tia0 took 0.123 fF from p1 and tib0 0.089 fF, and bit 0 rose to
1.123 mV, with a weight error of 12.2 %.

The halves are now drawn as mirrors. The switch channel runs sump, tsp, vcmi, tsn and sumn
between two vss shields, and a track and its mirror in one channel span the same length.
The inner-plate tracks run from bank a's bit 4 to bit 0 and back out through bank b, in
the array and under the trim switches. The spines sit in mirrored groups with quiet spines
around them (vtrn, tia4 to tia0, vcm, tib0 to tib4, vtrp, left of the trim selects, and
refn, tsp, vcmi, tsn, refp, p1 right of them), each pair spanning alike and the quiet
spines covering the group. Every trim select has a vss shield on each side. On the change
(``make extracted``, 2026-12-24) tsp and tsn see vcmi at 15.29 and 15.51 fF, the summing
nodes no longer face the other side's top plate, every inner plate sees p1 at 0.0885 to
0.0893 fF, trp_k and trn_k share 0.37 to 0.52 fF, and the cell grew from 475.2 by 302.9 um
to 475.2 by 312.7 um.

======================  =================  =========
trim_steps at tt        a86c0c3            change
======================  =================  =========
offset_code16_mv        0.731              0.503
bit 0 step (mV)         0.964              1.009
bit 1 step (mV)         1.993              2.049
bit 2 step (mV)         3.888              3.981
bit 3 step (mV)         7.807              7.925
bit 4 step (mV)         15.835             15.787
weight_error_pct        3.39               2.17
======================  =================  =========

Both columns come from ``signoff sim signoff/jarrah_loop.toml trim_steps --corner tt``
(2026-12-24). Which of the top plates' strays moved bit 0 was not split out.


Bootstrapped switch turn-off order
----------------------------------

bootsw grounds bot through Mbot on the undelayed onb while its gate is still draining
through three devices in series, so Min ties the switch input to ground for a fraction of
a nanosecond at every turn-off. The switches bench now has a turn-off case, a switch
sampling onto 1 pF through a 1 kOhm source. On the cell as it stands, with Cb at 206 fF
(``signoff sim signoff/jarrah_loop.toml switches --corner ss_cold`` on the change after
ef27b06, 2026-12-24), it draws 7.1, 9.2 and 11.5 fC from the source at 0.45, 0.9 and
1.35 V, and top falls 277 to 299 mV below vdd.

A cell that turns off in order was drawn up and not kept. A local inverter chain raised an
off node once on had fallen, and a 3 by 3 um MIM kicked pg up to about top, which turned
Mgt off and a new Mgb on. Mgb took the gate down to bot, so Min and Msw opened while top
minus gate stayed near the boost voltage. Mtop then pulled top to vdd, and bot was
grounded last through a weak device on onb delayed in starved stages (2.95 ns at tt,
1.92 ns at ff_cold and 3.44 ns at ss_cold in a deck of the cell alone). The old cascode
discharge chain stayed as a reset on the delayed onb, because a cal switch that is never
turned on gets no kick to clear a power-up with its gate high, and its top cascode was
written with its body on its source, for an isolated p-well. With integrator1 on the
schematic the switches bench gave -1.48, -0.82 and -0.23 fC at ss_cold and -1.19 to
+0.29 fC at ff_cold, and Ron 0.43 to 0.52 kOhm. It was not kept for four reasons:

- Top still dipped 138 to 155 mV below vdd at the first turn-on, while the gate charged
  from top before bot rose, which forward-biases Mtop's source by more than 0.1 V.
- Decks of the cell alone at ss_cold and ff_cold over 0.3 to 1.35 V still found pg 0.2
  to 0.5 V above its well while top falls, and |Vgs| or |Vds| up to 1.98 V on three
  devices at ff_cold.
- The modulator bench with integrator1 on the schematic gave an x1 common-mode kick in
  phase 2 of 65.8 mV at tt and 67.0 mV at ff_cold, against 93.6 and 79.8 mV with the old
  cell in the same configuration. The input grounding is not the main part of that kick,
  whose source is not traced.
- The isolated p-well is not drawn, and the drawing must carry the cell's twelve new
  devices before any bench that holds the extracted integrator1 can run.

The turn-off order, the kick and the planted case that restores the old turn-off stay
in ``signoff/pending``.

Drawn input switch on-resistance
--------------------------------

The fourth round of the design review found that the drawing loads each input switch of
integrator1 with 61 to 82 fF on top and 22 to 35 fF on the gate, against a Cb of 102 fF,
so the switch keeps only part of its boost. The switches bench now measures the drawn P
input switch in phase 1 at 1.35 V, by Ohm's law across it while a 20 mV step charges
Cs1, and the drawn_input_switch_ron row holds it at 1 kOhm at ss_cold. On the drawing and
cell of 0cf306b it gave 4.15 kOhm (``signoff sim signoff/jarrah_loop.toml switches
--corner ss_cold``, 2026-12-24), which fails the row. With each Cb beside its switch (top
plate 26 fF, gate 14 fF) and Cb at 206 fF (10 by 10 um) it gives 0.580 kOhm on the change
after ef27b06.

Comparator tail node
--------------------

The starved 0.42/12 clocked tail was one device. The kit's models are quasi-static in
transient, so its few-fF tail node took a large share of the channel charge at each
clock edge, and a deck of the comparator alone (buffered clock, 10 fF on q and qb, not
kept, 2026-12-24) showed it at 6.57 V at tt and 7.04 V at ff_cold. The tail is now twelve
series 0.42/1 segments, whose nodes peak at 1.01 to 1.08 V at tt and 1.03 to 1.18 V at
ff_cold. Clock to q for a -5 mV decision after +20 mV went from 10.68 to 11.01 ns at tt
and from 6.86 to 7.34 ns at ff_cold in the same deck.

Settle bench from an operating point, second attempt
----------------------------------------------------

The settle bench was again started from an operating point, with the 1 GH paths, KLU
and the step after three cycles (``signoff sim signoff/jarrah_loop.toml settle``,
2026-12-24). On 0cf306b, with the common modes checked at the step, it gave 43.97, 65.06
and 55.94 ns at tt, ss_hot and ss_cold in about 27 CPU s a corner against 86 s, and
stopped at ff_cold, where x1's common mode was 22 mV from vcm at the step. Read each
cycle just before p1 falls, the common modes stayed within 5 mV of vcm from the first
cycle, so the 22 mV is the input switches' turn-off kick of the bootstrapped switch
above, not the common-mode loop. Checked 3 ns before p1 falls in the step's cycle, with
Cb at 206 fF and the segmented comparator tail, it ran at ss_hot (65.28 ns) and stopped
with a time step too small at tt, ss_cold and ff_cold, though each of the two changes
alone ran at tt (44.23 and 44.12 ns). The default solver stopped at ss_cold at the first
time point, and Gear with KLU at all three corners tried. The start is too fragile to
sign off on, so the bench keeps its 24 ramp cycles.
