jarrah-loop datasheet
=====================

jarrah-loop is a second-order, 1-bit, fully differential switched-capacitor delta-sigma
modulator on SKY130 1.8 V devices, for the measurement ADC of a sensor-interface chip. It
samples at 5.12 MHz and keeps a 20 kHz band at an oversampling ratio of 128. The loop is
a CIFB structure with two delaying integrators, and its noise transfer function has its
poles from a second-order Butterworth high-pass prototype with an out-of-band gain of 2.
A 5-bit trim on the first integrator nulls the input offset, and the start-up logic
(``rtl/startup_cal.sv``) sets it at power-up by successive approximation on the
modulator's own bitstream. The decimation filter is not part of the IP.

Block diagram
-------------

::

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

The capacitors are 50 fF MIM units: Cs1 is 20 units, Ci1 106, Cs2 9, Cd2 4 and Ci2 24,
so a1 = 20/106, c1 = 9/24 and a2 = 4/24 (``tcl/coefficients.txt``). The modulator is the
subcircuit ``jarrah_loop`` in ``cells/jarrah_loop.spice``. The start-up logic is a
separate digital block that sits between dout and the trim and cal pins.

Ports
-----

.. list-table:: jarrah_loop
   :header-rows: 1

   * - Port
     - Dir
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - one supply for every block
   * - vinp, vinn
     - in
     - 0.9 V common mode, +/-0.9 V differential full scale
     - input, sampled by Cs1 (1 pF a side) in phase 1 through bootstrapped switches
   * - refp, refn
     - in
     - 1.35 V and 0.45 V (0.9 V differential)
     - DAC reference and the ladder that gives vcm, vcmi and the trim taps
   * - clk
     - in
     - 0 to vdd, 5.12 MHz, 50 % duty cycle
     - sample clock, phase 1 while high and phase 2 while low
   * - ibias
     - in
     - 10 uA into the pin
     - bias current, sunk by an NMOS diode
   * - trim4..trim0
     - in
     - logic, offset binary
     - offset trim, code k adds about (k - 15.5) mV at the input
   * - cal
     - in
     - logic
     - 1 connects both Cs1 inputs to vcm for the offset search
   * - dout
     - out
     - logic
     - 1 when x2 > 0, changes after the rising clk edge (median 6.6 ns at ff_cold to
       14.2 ns at ss_hot in the model bench)

Full scale is 0.9 V differential, so a bitstream mean of m (with dout = 1 as +1 and
dout = 0 as -1) stands for 0.9 m volts at the input. The benches drive the input through
1 kOhm a side, the reference through 10 Ohm and the clock with 1 ns edges through 50 Ohm.
The ladder draws at most 20 uA from the reference. trim and cal must change only in
phase 2 (clk low), as the start-up logic does.

.. list-table:: startup_cal
   :header-rows: 1

   * - Port
     - Dir
     - Function
   * - clk
     - in
     - the modulator's 5.12 MHz clock
   * - rst_n
     - in
     - active-low reset, asserted asynchronously, released through two flops
   * - dout
     - in
     - the modulator's bitstream
   * - trim[4:0]
     - out
     - trim code to trim4..trim0, 16 during reset and settling
   * - cal
     - out
     - to cal, 1 from reset until the search ends
   * - done
     - out
     - 1 once the code is final and cal has fallen

Start-up
--------

Every flop of startup_cal runs on the falling clk edge, where dout has long been still,
so trim and cal change at the start of phase 2. The sequence after rst_n is released:

#. Two cycles in the reset synchroniser.
#. cal = 1 at code 16 for 64 cycles while the loop settles.
#. For each bit from 4 down to 0: the bit is set, 32 cycles pass, and 1024 cycles of
   dout are summed with triangular weights (1, 2 .. 512, 512 .. 1, +w for a one and -w
   for a zero). A positive sum means that the trimmed offset is above zero, so the bit is
   cleared.
#. cal falls and done rises, 5,346 falling edges after the release, or 1.044 ms at
   5.12 MHz.

The search ends at the highest code whose offset is not positive, so it leaves a
residual of up to one step below zero. rst_n should be released once the supply and the
clock run. The analog blocks settle within 3.12 us of the supply ramp at the worst
corner (startup row below), well inside the 12.5 us of the settling wait. The input
source may stay connected during the search, because cal samples vcm on Cs1 in its place.
Once done is high, Cs1 samples the input again and the trim code stays fixed until the
next reset.

The logic bench runs startup_cal around the model in Icarus over 62 cases of offset and
step, and the stock OpenROAD flow closes it on sky130hd cells with at least 20.2 ns of
setup slack and 0.175 ns of hold slack (Electrical characteristics).

Electrical characteristics
--------------------------

Every figure below comes from the CI run of commit 795ac5e on 2026-12-24
(``signoff run signoff/jarrah_loop.toml`` on a clean clone, verdict SIGNOFF OPEN, because the
six device-limit rows of the stress bench are not met). The worst figure is taken over the four sign-off
corners: tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, slow passives), ss_cold (1.71 V, -40 C,
slow passives) and ff_cold (1.89 V, -40 C, fast passives). Rows at a single corner name it.
The From column gives the specification's label: M for the real-number model with its
parameters measured at the same corner, T for transistors and X for the extracted first
integrator. Every bench that holds integrator1 (every one but cm_loop) simulates its
extraction, so the T rows of those benches also run on the drawn integrator. The other
blocks are simulated from their schematics. RTL rows come from startup_cal in Icarus
and flow rows from the stock OpenROAD flow for sky130hd.

.. begin electrical table (datasheet/tables.py)

Generated by ``datasheet/tables.py`` from the CI run of 795ac5e, 2026-12-24, verdict SIGNOFF OPEN.
The worst figure is taken over the corners at which a row runs and over every mismatch
sample of a sampled row. The checks of ``signoff/integrator1.toml`` come from their own
run and are not in this table.

.. list-table::
   :header-rows: 1
   :widths: 36 14 22 6 10 12

   * - Row
     - Limit
     - Worst (corner)
     - From
     - Status
     - Bench
   * - function_tt, weighted bitstream mean error, 0.3 V DC at mid-code, typical
     - at most 1 %FS
     - 0.0321 (tt)
     - T
     - met
     - modulator
   * - mean_error, weighted bitstream mean error, 0.3 V DC at mid-code, 128 cycles after 32
     - at most 1 %FS
     - 0.1282 (ss_cold)
     - T
     - met
     - modulator
   * - power, supply power, whole circuit, from the transient
     - at most 1.9 mW
     - 0.8046 (tt)
     - T
     - met
     - modulator
   * - startup, supply ramp to both OTA output common modes within 20 mV of vcm, no operating point
     - at most 5 us
     - 3.122 (ss_hot)
     - T
     - met
     - modulator
   * - ota1_gain, first OTA DC gain with its integrator load
     - at least 60 dB
     - 67.53 (ss_hot)
     - X
     - met
     - ota1_loop
   * - ota1_phase_margin, first integrator loop phase margin
     - at least 60 deg
     - 71.84 (ff_cold)
     - X
     - met
     - ota1_loop
   * - ota2_phase_margin, second integrator loop phase margin
     - at least 60 deg
     - 65.58 (ff_cold)
     - T
     - met
     - ota2_loop
   * - ota1_cm_phase_margin, first OTA common-mode loop phase margin
     - at least 45 deg
     - 92.33 (ff_cold)
     - T
     - met
     - cm_loop
   * - ota2_cm_phase_margin, second OTA common-mode loop phase margin
     - at least 45 deg
     - 84.65 (ff_cold)
     - T
     - met
     - cm_loop
   * - settling, first integrator settling to 0.05% after a full-scale feedback step
     - at most 80 ns
     - 65.06 (ss_hot)
     - X
     - met
     - settle
   * - noise, in-band input noise 20 Hz to 20 kHz, estimate from kT/C plus extracted-OTA .noise
     - at most 25 uV
     - 17.3 (ss_hot)
     - X
     - met
     - noise
   * - offset_after_trim, input offset after the start-up search, 40 mismatch samples
     - at most 1.5 mV
     - 1.273 (tt, 160 samples)
     - M
     - met
     - trim
   * - offset_before_trim, input offset before trim, reported (stretch)
     - no limit
     - -3.089 to 2.668 (160 samples)
     - T
     - measured
     - trim
   * - sndr, SNDR in 20 kHz at -6 dBFS
     - at least 78 dB
     - 82.52 (ff_cold)
     - M
     - met
     - model
   * - msa, maximum stable amplitude, slow ramp watching the quantizer input
     - at least 0.7 of reference
     - 0.9773 (ff_cold)
     - M
     - met
     - model
   * - agreement, model against transistors on the weighted mean, 0.3 V DC at mid-code
     - at most 0.5 %FS
     - 0.0481 (tt)
     - M, T
     - met
     - modulator
   * - sndr_m4, SNDR in 20 kHz at -4 dBFS (stretch)
     - at least 81 dB
     - 82.99 (ss_hot)
     - M
     - met
     - model
   * - ntf_peak, NTF peak gain from extracted-integrator coefficients (stretch)
     - at most 2.2
     - 2.019 (ss_cold)
     - X
     - met
     - model
   * - logic_bench, start-up logic bench failures around the model
     - at most 0
     - 0
     - RTL
     - met
     - logic
   * - logic_reset, outputs unknown after reset
     - at most 0
     - 0
     - RTL
     - met
     - logic
   * - flow_route, routing violations after the stock OpenROAD flow
     - at most 0
     - 0
     - flow
     - met
     - flow
   * - flow_setup_slow, setup slack, slow corner, 5% derate
     - at least 0 ns
     - 20.69
     - flow
     - met
     - flow
   * - flow_hold_slow, hold slack, slow corner, 5% derate
     - at least 0 ns
     - 0.3776
     - flow
     - met
     - flow
   * - flow_setup_fast, setup slack, fast corner, 5% derate
     - at least 0 ns
     - 20.24
     - flow
     - met
     - flow
   * - flow_hold_fast, hold slack, fast corner, 5% derate
     - at least 0 ns
     - 0.1746
     - flow
     - met
     - flow
   * - trim_path_code0, bitstream mean with cal = 1 at code 0, near -1.72 % (project row)
     - -2.6 to -0.8 %FS
     - -1.704 (tt)
     - T
     - met
     - trim_path
   * - trim_path_code31, bitstream mean with cal = 1 at code 31, near +1.72 % (project row)
     - 0.8 to 2.6 %FS
     - 1.704 (tt)
     - T
     - met
     - trim_path
   * - trim_weights, worst error of a trim bit's step against its binary weight times bit 0's step, nominal (project row)
     - at most 5 %
     - 1.918 (tt)
     - T
     - met
     - trim_steps
   * - cal_short, worst distance of a Cs1 bottom plate from vcm as Cs1 is sampled with cal = 1, nominal (project row)
     - at most 0.1 mV
     - 0.0159 (ss_cold)
     - T
     - met
     - trim
   * - drawn_input_switch_ron, on-resistance of integrator1's drawn input switch at 1.35 V in phase 1, extracted (project row)
     - at most 1 kOhm
     - 0.5797 (ss_cold)
     - X
     - met
     - switches
   * - nmos_terminal_stress, worst \|Vds\|, \|Vgs\| and \|Vgd\| of every NMOS over the stress run (project row)
     - at most 1.95 V
     - 2.408 (ff_cold)
     - T
     - not met
     - stress
   * - pmos_terminal_stress, worst \|Vds\|, \|Vgs\| and \|Vgd\| of every PMOS over the stress run (project row)
     - at most 1.95 V
     - 3.306 (ff_cold)
     - T
     - not met
     - stress
   * - nmos_body_forward, highest Vbs of every NMOS over the stress run (project row)
     - at most 0.3 V
     - 0.8988 (ff_cold)
     - T
     - not met
     - stress
   * - nmos_body_reverse, lowest Vbs of every NMOS over the stress run (project row)
     - at least -1.95 V
     - -2.376 (ff_cold)
     - T
     - not met
     - stress
   * - pmos_body_forward, lowest Vbs of every PMOS over the stress run (project row)
     - at least -0.1 V
     - -0.9577 (ff_cold)
     - T
     - not met
     - stress
   * - pmos_body_reverse, highest Vbs of every PMOS over the stress run (project row)
     - at most 1.95 V
     - 2.046 (ff_cold)
     - T
     - not met
     - stress

.. end electrical table

offset_after_trim is measured by the search half of the trim bench. For each corner and
mismatch sample the bench measures the offset at code 16 and each bit's step on
transistors, runs startup_cal around the model with those figures in Icarus, and applies
the chosen code on transistors again. The row is the magnitude of the offset at that
code. The CI run measured all 160 samples. The largest was 1.273 mV (tt sample 24),
and the mean per corner was 0.48 to 0.71 mV with a sigma of 0.30 to 0.33 mV (Offset after
trim below), against 0.964 mV at most and 0.36 to 0.41 mV in the CI run of d8022b8, before
the redrawn integrator1, the 206 fF boost capacitor and the segmented comparator tail.
What raised it is not traced. At the chosen code the offset on transistors differs from the model's own
residual by -0.20 to +0.96 mV, 0.24 mV on average (``signoff sim
signoff/jarrah_loop.toml trim --corner tt,ss_hot,ss_cold,ff_cold -j 4``, commit ff96723,
which gave the same 320 offset figures as the CI run of d8022b8). That difference is left in the
row, because the model only chooses the code.

offset_before_trim is the offset at code 16, signed, so it holds that code's +0.5 step.
Its mean is 0.19 to 0.35 mV and its sigma 1.24 to 1.30 mV per corner (Offset before trim
below), well inside the +/-15.5 mV trim range. The trim steps were measured on every
sample. Bit 0 gives 0.81 to 1.18 mV over the 160 samples, lowest at ff_cold. Under
mismatch the bits are less nearly binary than the nominal trim_weights row shows: the
worst bit of a sample departs from its binary weight times that sample's bit 0 step by
1.3 to 8.0 % at tt and by up to 12.5 % at ff_cold. The search still ends within the offset_after_trim limit on every
sample, because it works from each sample's own steps.

The noise row is an estimate from kT/C and a held-phase .noise run, because ngspice has
no periodic noise analysis. The model's SNDR holds that estimate as a seeded noise
sample. The model's first integrator follows a curve fitted to integrator1 with x1
walked from -0.58 to 0.53 V and the input over +/-0.7 V, with terms in x1^2, x1^3, u^2,
u^3, u x1 and v x1. None of them was resolved to three standard errors at any corner,
so the first integrator is linear in the model to about 1.5e-4 V^-2 on x1^3. The model
takes its trim steps from the same run, and its clip levels from the swing deck at the
same corner, each twice the smaller one-sided range at 60 dB of gain (0.832 and 0.817 V
differential for x1 and x2 at tt, 0.585 and 0.568 V at ss_hot, where the OTAs have the
least gain, in the same run).

The same run caught each planted fault: a trim bank with seven bit 3 units (trim_weights
13.2 %), the bank b select of bit 3 taken from trim2 (147 %), Cd2 at half its size
(sndr 41.48 dB at ss_hot and at most 63.25 dB at any corner) and a count window one cycle
short (62 logic bench failures). Its six device-limit rows of the stress bench at ff_cold
are missed and listed in ``signoff/pending`` (the README gives their figures), so the
verdict of ``signoff run signoff/jarrah_loop.toml`` was SIGNOFF OPEN.
``signoff run signoff/integrator1.toml`` in that run ended in SIGNOFF PASS.

Layout
------

The first integrator (OTA1, its CMFB, Cs1, Ci1, the trim bank and their switches) is
drawn by ``layout/integrator1.tcl`` in Magic and measures 475.2 by 312.7 um. It is DRC
clean in Magic and KLayout and matches its schematic in LVS (``signoff run
signoff/integrator1.toml``, SIGNOFF PASS in the same CI run). Cs1, Ci1 and the trim units
share one common-centroid MIM array with a ring of dummy units, and the OTA1 input pair
is a cross-coupled quad. The other blocks are not drawn yet, so the area of the whole IP
is not known.

.. image:: integrator1_layout.png
   :alt: integrator1 layout, capacitor array on the left and transistor rows on the right

Curves
------

The model curves are rerun by ``make datasheet RUN=<run folder>`` with the tt parameters
of that run (``spec/model/tt/model_parameters.txt``), and the offset plot reads the run's
``spec/values.csv``. The plots below were made from the CI run of commit 795ac5e on
2026-12-24. The parameter file holds six significant digits, so the rerun is not bit for
bit the bench's own run: the -6 dBFS spectrum gives 82.33 dB against the row's 82.80 dB
at tt, while the level sweep's -6 dBFS point (0.451 V) gives 83.34 dB. The gaps are not
traced.

.. figure:: spectrum.png
   :alt: output spectrum at -6 dBFS

   Output spectrum at -6 dBFS (0.45 V amplitude at 4.14 kHz), model at tt, 65,536
   points with a 4-term Blackman-Harris window. The noise rises at 40 dB a decade above
   the band, as a second-order NTF gives.

.. figure:: sndr_level.png
   :alt: SNDR against input level

   SNDR in the 20 kHz band against input level, model at tt with the outputs clipped at
   the run's clip levels. It peaks at 84.1 dB at -4 dBFS and falls to 68.6 dB at -0.5 dBFS.

.. figure:: ramp.png
   :alt: slow ramp, quantizer input against DC input

   Slow ramp from 0 to full scale over 100,000 cycles, model at tt without clipping. The
   stable amplitude is the input at which the magnitude of x2 first exceeds 20 times its rms over the
   first tenth of the ramp, 0.980 of the reference here and 0.980 in the msa row at tt.

.. figure:: offset_before_trim.png
   :alt: offset before trim at four corners

   Offset at code 16 before trim, 40 mismatch samples at each corner, from the trim
   bench on transistors with the extracted first integrator.

.. figure:: offset_after_trim.png
   :alt: offset after trim at four corners

   Magnitude of the offset at the code that startup_cal chose, for the same samples,
   measured on transistors after the search. The dashed line is the 1.5 mV limit.
