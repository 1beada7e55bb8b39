Design review
=============

The plan was reviewed once before design work, and a second set of cases came from a
later reading of the plan and the specification. Each finding below is a case that
breaks the plan as first written, with its severity, the fix taken and the test or run
that covers it now. Where the part is not built yet the finding says so, and the part
is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The switched-capacitor CMFB had no reference for cmc, so Cc held 0 V and the
       outputs sat where the controlled sinks balanced (about 0.7 V at tt).
     - serious
     - The OTA carries a replica half circuit that gives cmref, and Cr is charged
       between vcm and cmref in phase 1.
     - ``startup`` row on the modulator bench at every corner; the held-phase AC and
       noise benches stop when an output common mode is 20 mV from vcm.
   * - R2
     - A transmission gate passing 0.9 V has no channel at ss_cold, which breaks input
       sampling, the cal short and the Cs2 sampling of x1.
     - serious
     - Bootstrapped switches (``bootsw``) on the input, cal, Cs2 and Cd2 paths to
       mid-rail nodes; single devices at refp, refn and vcmi.
     - ``switches`` bench (``make switches``) at every corner; the ``cal_short`` row
       on the trim bench at ss_cold (worst bottom-plate distance from vcm as Cs1 is
       sampled, 0.0092 mV against 0.1 mV). Not yet covered: the crossing runs outside CI.
   * - R3
     - A standard pfet_01v8 input pair needs about 2.0 V at ss_cold.
     - serious
     - pfet_01v8_lvt pair in its own n-well tied to the tail, vcmi at 0.54 V.
     - ``ota1_gain`` and ``ota1_phase_margin`` rows at every corner; ``ota1_loop``
       prints the tail's drain-source voltage in its log (0.31 V at ss_cold).
   * - R4
     - The trim unit ignored the MIM edge capacitance, so the step was 1.31 mV.
     - serious
     - Cu is a 1.03 um square, 2.78 fF with the model's edge term.
     - The trim bench prints each bit's measured step at every corner and sample
       (bit 0 0.89 to 1.14 mV nominal over the corners). The ``offset_after_trim`` row
       waits for the search half of the bench.
   * - R5
     - The settling budget took too small a load and missed the wrong-way kick of
       the feedthrough.
     - serious
     - OTA1 sized for about 2 pF and gm of at least 400 uS (about 320 uA).
     - ``settling`` row on the ``settle`` bench at every corner (schematic until the
       integrator is drawn).
   * - R6
     - The held-phase AC and noise benches have no DC path at the summing nodes and
       cmc, so leakage sets the operating point with no error from ngspice.
     - serious
     - Bench DC paths (1 GH across each Ci with a 0.36 V shift, a servo on cmc, and a
       DC hold on every boost capacitor); each bench stops when an output common
       mode is 20 mV from vcm, the differential output 20 mV from zero, or the
       summing nodes 20 mV from vcmi. The last check is needed because a symmetric
       schematic keeps its differential output at zero with no DC path at all.
     - ``ota1_loop``, ``ota2_loop``, ``cm_loop`` and ``noise`` benches; ``make dcpath``
       runs the noise bench on a copy without the DC path across Ci1 and requires it
       to stop.
   * - R7
     - The weighted mean carries up to 0.8 % of full scale from the integrator states
       at the window ends, so a model started from reset can miss agreement.
     - serious
     - The model starts at cycle 32 from the transistor run's x1 and x2.
     - The ``modulator`` bench prints both weighted means and the starting states
       beside its whole-circuit figures, and the ``agreement`` row runs at the four
       corners (0.0481 %FS at most in the CI run of d8022b8, as the separate
       agreement bench gave in the CI run of 4ff030e). ``tests/agreement.test`` holds the case: windows of one stream
       move with the states at their ends, and a model started from the reference
       states at cycle 32 agrees exactly.
   * - R8
     - A StrongARM left at q = qb = 1 at power-up closes both DAC switches.
     - minor
     - dp = p2d and q and not qb, dn = p2d and qb and not q, in ``swdrive``.
     - The modulator bench prints the peak reference current during start-up
       over the start-up window (``startup_ref_peak_ma``, 0.603 mA at tt against a
       settled peak of 0.571 mA in the CI run of 795ac5e, so no DAC short).
   * - R9
     - 70 % of a +/-1 V range is 78 % of the real +/-0.9 V one.
     - minor
     - The coefficient script takes twice the smaller one-sided swing.
     - Tcl test with unequal one-sided ranges in both orders.
   * - R10
     - The noise allocation did not close and missed the aliased white noise.
     - minor
     - Budget reallocated; the white floor is folded by the closed-loop bandwidth
       and divided by OSR, and each term is printed.
     - ``noise`` row. The row is missed on the schematic, see ``doc/failures.rst``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Nothing runs the trim and cal controls through ``swdrive`` on transistors, so
       an inverted trim bit or a dead cal control passes every row.
     - serious
     - A whole-circuit bench with cal = 1 at codes 0 and 31.
     - ``trim_path`` bench with the rows ``trim_path_code0`` and
       ``trim_path_code31`` (means near -1.72 % and +1.72 % of full scale; -1.68 %
       and +1.68 % at tt). The trim bench now drives integrator1 through ``swdrive`` per
       mismatch sample, and the ``trim_weights`` row with its planted fault (bit 3 with
       seven units) checks each bit's step.
   * - S2
     - The model has no distortion, so a first integrator whose gain falls at large
       x1 passes the SNDR row while the real SNDR is about 77 dB.
     - serious
     - The model's first integrator takes a curve fitted to integrator1's charge per
       cycle, measured through its input switches at several input and x1 levels with
       both DAC signs.
     - The model bench's curve run walks x1 from -0.58 to 0.53 V with both decisions at
       every level while the input steps over +/-0.7 V. Terms in x1^2, x1^3, u^2, u^3,
       u x1 and v x1 enter beyond three standard errors. None did at the four corners
       (commit 52a5601); x1^3 came closest, positive at 2.5 to 3.1 errors, and the sndr
       row read 81.1 dB or more. ``tests/curve.test`` holds the fit's known answers.
   * - S3
     - offset_after_mv was not defined as a magnitude, so a negative residual of any
       size passes a row with only an upper limit.
     - serious
     - offset_after_mv is the absolute residual of each sample, and the worst sample
       is the largest magnitude.
     - The trim bench prints offset_after_mv as the magnitude, with
       offset_after_signed_mv beside it, and ``tests/trim.test`` requires a large
       negative residual to give a large positive figure and the worst sample to be
       the largest magnitude. The ``offset_after_trim`` row over 160 samples gave at
       most 0.964 mV in the CI runs of 4ff030e and d8022b8.
   * - S4
     - Phase margin was measured in phase 2 only, but in phase 1 Cs1 and the trim
       bank leave the summing node and the loop is faster.
     - serious
     - ``ota1_loop`` and ``ota2_loop`` hold each phase with the load that it connects
       (Cs2 on OTA1 in phase 1, the comparator on OTA2) and print the lower margin.
     - ``ota1_phase_margin`` and ``ota2_phase_margin`` rows. The case held: phase 1
       has the lower margin at every corner (OTA1 66.7 against 85.4 degrees, OTA2
       66.2 against 84.3 degrees at ff_cold, in the sign-off run of the README's
       results table).

Third review
------------

The first cut was read again at review after it landed: its netlists, the waveforms of
a sign-off run at the four corners, and patched copies of two benches at one corner
each (T1, T3). The plan of the parts not yet built was read as well (T7). Each case and
its cover:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The noise bench referred x1's held-phase noise by a1 = Cs1/Ci1, so the
       summing-node noise reached the input multiplied by Ctot/Cs1 (about 6).
     - serious
     - The bench runs .noise at the summing nodes and refers it 1:1, times
       (Cs1 + Ctrim)/Cs1 = 1.086. The phase-2 switch noise stays in 4kT/Cs1 and is
       counted once more in the summing-node total (11 to 15 % of it), on purpose,
       because the summing-node voltage misses the part across Cs1's bottom plate.
       OTA1 was then resized for noise (the pair four times wider, the sinks at twice
       the current density).
     - Tcl tests of the referral that catch Ctot/Cs1 in place of 1 and a factor of 2;
       ``make ktc`` runs an RC with a 1 pF MIM capacitor through the bench's sweep
       and requires kT/C within 2 % (0.3 % under at tt); the bench prints each term
       and the five largest devices; the ``noise`` row at every corner.
   * - T2
     - The coefficients were scaled on an assumed 0.45 V one-sided swing.
     - serious
     - The ``swing`` bench measures at ss_cold the range over which each OTA with its
       load keeps 60 dB of incremental gain (OTA1 0.523 V below and 0.429 V above vcm,
       OTA2 0.505 and 0.423 V). The script takes 0.523 V less the x1 common-mode dip
       of T6 (0.116 V) below and 0.423 V above, and gives a1 = 0.1898, so Ci1 is now
       106 units (5.3 pF), Ci2 24, Cs2 9 and Cd2 4 units.
     - ``tcl/coefficients.txt`` quotes the swing; ``signoff sim signoff/jarrah_loop.toml
       swing --corner ss_cold``. The model's fitted first-integrator curve (S2) covers
       x1 up to 0.58 V.
   * - T3
     - The whole-circuit benches loosened trtol and chgtol, which made them slower and
       moved the weighted mean by 0.048 % of full scale.
     - serious
     - Default error control. ngspice capped the step at the 1 ns print step, so the
       benches now give a 4 ns cap, which kept the weighted mean, power and start-up
       time to the last printed digit at tt and ff_cold. On the extraction the benches
       simulate Magic's netlist with its parallel fingers merged
       (``layout/merge_fingers.tcl``).
     - Both sets of runs in ``doc/failures.rst`` (Whole-circuit run time, Run time on
       the extraction). On the final drawing before its last trim-bank change, the
       modulator bench took 186, 172, 178 and 232 CPU s at tt, ss_hot, ss_cold and
       ff_cold (``signoff sim ... modulator --corner C``, one corner a run).
   * - T4
     - Devices written with m= carry one finger's mismatch, about 2.8 times too much
       for an m = 8 pair.
     - serious
     - OTA1 and OTA2's pairs, sinks, cmc sinks and loads are repeated instances of
       their original fingers, and every m = N instance passes mult = N, which the kit
       uses to size the draw. A first rewrite into wide single fingers broke the cmref
       replica's tracking at ff_cold and was dropped (``doc/failures.rst``).
     - The trim bench's offset spread over 40 samples at four corners, against a
       Pelgrom estimate in the README.
   * - T5
     - vcm sits 7 to 14 mV under its 0.9 V tap with 6.6 mV of ripple a cycle.
     - minor
     - Left as it is. vcm only sets common modes: it is the CMFB target of both OTAs,
       the level that Cs2 and Cd2 return to on both sides at once, and the cal short,
       which ties both inputs to the same node. Its droop and ripple are common to
       both sides, so they reach the differential path only through the mismatch of
       the two sides' capacitors and switches.
     - ``vcm_mean_v`` and ``vcm_ripple_mv`` printed by the modulator bench (0.888 V
       and 5.3 mV at tt, 0.892 V and 6.2 mV at ff_cold, on the schematic).
   * - T6
     - x1's common mode falls 72 mV (tt) and 104 mV (ss_cold) for about 15 ns after
       phase 2 begins.
     - minor
     - Measured and subtracted from the swing of T2. The cause is not found: the
       settle bench, with ideal phases and a held decision, shows no dip, so it comes
       from clockgen, swdrive or the comparator.
     - ``x1_cm_kick_phase2_mv`` and ``x1_cm_kick_phase1_mv`` and x1's per-side extremes
       printed by the modulator bench.
   * - T7
     - A trim sample of seven transients from a supply ramp costs about 55 CPU s at
       tt and 140 s at ff_cold, which takes sign-off past 40 minutes.
     - serious
     - The trim bench starts in phase 2 from an operating point set by bench DC paths,
       with no supply ramp, and runs codes 16, 17, 18, 20, 24 and 0 as segments of one
       14-cycle transient, changing the trim pins between segments.
     - One sample took 12.8 CPU s at tt and 18.6 s at ff_cold on the schematic (40
       samples a corner, two runs at a time). On Magic's extraction a sample at tt took
       about 59 CPU s; on the merged netlist about 14 s (``signoff sim ... trim
       --corner tt --samples 2``).
   * - T8
     - The trim bench's V16 already holds code 16's half step. A model that adds
       (k - 15.5) steps to V16 counts it twice: with V16 = +0.67 mV and 1.14 mV
       steps its search ends at code 14, -1.61 mV on transistors, instead of code 15.
     - serious
     - The model's trim is r(k) = V16 + sum over b of (bit_b(k) - bit_b(16)) s_b
       (``rtl/jarrah_loop_model.sv``), and offset_before_mv is V16, labelled so.
     - Cases of the logic bench (``benches/logic_tb.sv``): V16 = +0.67 mV with 1.14 mV
       steps must end at code 15 exactly, and its mirrors at -0.47 mV (code 16) and
       -1.61 mV (code 17); ``tests/model.test`` checks r(15) = -0.47 mV on the model.
       ``signoff sim signoff/jarrah_loop.toml logic --corner tt``: failures = 0.
   * - T9
     - A sign quantizer leaves the x2 scale free, so ntf_peak_gain from the scaled
       coefficients with unit quantizer gain gives about 2.77 for an exact circuit.
     - minor
     - The NTF takes the quantizer gain that the design's x2 scale fixes, 1/x2_scale
       (``tcl/spectrum.tcl``).
     - ``tests/spectrum.test``: the first cut's counts (a1 = 20/96,
       ``tests/cases/coefficients_first_cut.txt``) give 2.04 within 0.01, the present
       counts give the coefficient file's own 1.99, and a 5 % change of a2 moves the
       result both ways.

Fourth review
-------------

The design was read again once the specification was built, as at a review before
tape-out: every cell netlist, a whole-circuit transient with the switch, summing-node and
comparator nodes saved, short decks of the drawn input switch and of the comparator, and
the CPU time of every bench of a CI run. Each case, its fix and its cover. Where the fix
is not built the case says so, and ``signoff/pending`` lists it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - bootsw grounds bot on the undelayed onb while its gate still drains through
       three devices, so Min ties the switch input to ground for about 0.3 ns each
       cycle. This is most of the x1 common-mode dip of T6 and kicks the input source.
     - serious
     - Not built. A cell that turns off in order (boost path open, then the gate
       discharged to bot, then bot grounded on a delayed onb) was tried and not kept
       (Design failures, Bootstrapped switch turn-off order).
     - The switches bench prints the charge drawn from the input at turn-off and top's
       dip below vdd (``bootsw_qoff_fc_*``, ``bootsw_top_dip_mv_*``), and the modulator
       bench ``x1_cm_kick_phase2_mv``. Listed in ``signoff/pending``
       (bootsw_turn_off).
   * - U2
     - Device limits were not checked. At ff_cold bootsw's top plate falls 0.60 V below
       vdd and three of its devices reach 2.05 to 2.10 V.
     - serious
     - The ``stress`` bench reads every MOSFET of the whole circuit at ngspice's own time
       points and six rows hold the kit's limits at ff_cold. They are not met: bootsw,
       clockgen, swdrive and the comparator's tail segments all exceed them (Design
       failures, Clock generator and switch drivers past the rails).
     - ``signoff sim signoff/jarrah_loop.toml stress --corner ff_cold`` and its six rows,
       listed in ``signoff/pending`` with their figures; ``tests/stress.test`` (a known
       overstress in both terminal orders, NMOS and PMOS body cases, garbled, short and
       empty records).
   * - U3
     - The drawn input switches lost a third of their boost to 61 to 82 fF on top and
       22 to 35 fF on the gate, about 5 kOhm at ss_cold and 1.35 V.
     - serious
     - Each Cb sits beside its switch in a row of its own (26 fF on top, 14 fF on the
       gate), and Cb is 206 fF.
     - The switches bench's drawn case and the ``drawn_input_switch_ron`` row at ss_cold,
       at most 1 kOhm: 0.580 kOhm on the change, 4.15 kOhm on the drawing and cell of
       0cf306b (Design failures, Drawn input switch on-resistance).
   * - U4
     - The merged extraction wrote mf and no mult on its MIM lines, so each merged array
       drew one unit's mismatch.
     - minor
     - ``layout/merge_fingers.tcl`` writes mult = N beside m = N on every merged line.
     - ``tests/merge.test`` compares a merged array's spread over four seeds with the
       same units written separately; the trim bench at tt before and after (Design
       failures, MIM mismatch on the merged netlist).
   * - U5
     - p1 coupled 0.497 fF to tsp and 0.042 fF to tsn, about 0.7 mV of offset at code 16.
     - minor
     - The P and N halves of the wiring around the floating plates are drawn as mirrors,
       with shields (Design failures, Uneven strays around the floating plates).
     - ``signoff sim signoff/jarrah_loop.toml trim_steps --corner tt``:
       offset_code16_mv 0.502 against 1.43.
   * - U6
     - The comparator's 0.42/12 tail was one quasi-static device whose few-fF tail
       node read 6 to 7 V.
     - minor
     - Twelve series 0.42/1 segments.
     - The stress bench. In the CI run of 795ac5e no comparator device exceeds 2.35 V
       of |Vds|, |Vgs| or |Vgd| (a latch device), against 6.98 V on the single tail
       before, but the segment nodes dip below ground and forward-bias their
       junctions by up to 0.90 V (the nmos_body_forward row, in ``signoff/pending``).
   * - U7
     - startup_ref_peak_ma took its peak over 0 to 5 us, past the end of start-up.
     - minor
     - The peak is taken over the cycles that start before startup_us, with the settled
       peak of the rest of the first 32 cycles beside it.
     - The modulator bench's ``startup_ref_peak_ma`` and ``settled_ref_peak_ma``.
   * - U8
     - The modulator and agreement benches ran the same whole-circuit deck at every
       corner, and the settle bench spends 24 ramp cycles before its step.
     - serious
     - One whole-circuit run a corner (the modulator bench prints agreement_pct), the two
       configurations side by side, and trim_path's codes in one transient of 168
       cycles. The settle bench from initial conditions was tried twice and not kept.
     - The CI's CPU against the tt whole-circuit transient's, which the modulator bench
       times on its own (``transient_cpu_s``): 25.1 times and 17.2 minutes on 8 cores
       in the CI run of 795ac5e, stated in the README with its per-bench times.
   * - V1
     - Discharging the gate before bot is grounded, while Mgt still conducts, drains
       Cb through Min into the input.
     - serious
     - Part of U1's fix, not built.
     - As U1.
   * - V2
     - A row of (1 kOhm + Ron) x Cs1 under 10 ns allows 9 kOhm and passes the old drawing.
     - serious
     - The row holds Ron at 1 kOhm.
     - ``drawn_input_switch_ron``, which the old drawing's 4.15 kOhm fails.
   * - V3
     - One 0.3 V forward limit judged PMOS wells at three times their documented 0.1 V,
       and no reverse limit saw the gate-discharge cascode over a grounded p-well.
     - serious
     - Per-polarity Vbs rows from the kit's documentation. The cascode's isolated well
       or written exception is not built.
     - The nmos_body_reverse row (-2.38 V on that cascode at ff_cold in the CI run of
       795ac5e) and the other body rows, in ``signoff/pending``.
   * - V4
     - A stress run on the modulator stimulus never switches the cal switches and steps
       over 0.3 ns peaks with a 1 ns record.
     - serious
     - cal = 1 from the supply ramp for 10 cycles, then 30 cycles of full-scale
       overload, at ngspice's own time points.
     - ``benches/stress.sp``; its post script prints x1 and x2 after cal is released
       (x2 reaches 1.62 V differential in the CI run of 795ac5e).
   * - V5
     - The first cost cuts reached about 31 times, not 30, and timing the whole
       modulator bench would flatter the ratio.
     - serious
     - The divisor is the whole-circuit transient alone, timed inside the bench.
     - ``transient_cpu_s``; the ratio of the CI run of 795ac5e in the README (25.1).
