Crossing runs
=============

The sign-off corners pair slow transistors with slow passives and fast with fast. The
specification's ranges also allow the crossings, so each block's shortest bench was run
once outside CI at four more points of the range:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold (also a sign-off corner)
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ss_passives_low
     - ss
     - 1.71 V
     - 85 C
     - low
   * - ff_passives_high
     - ff
     - 1.89 V
     - -40 C
     - high

``crossings/crossings.toml`` adds these corners to the sign-off configuration, and
``make crossings`` runs ota1_loop (OTA1), ota2_loop (OTA2), cm_loop (both CMFB loops),
settle and noise (integrator1), switches (every switch kind) and modulator (the whole
circuit, which is the shortest bench that holds the comparator, clockgen, swdrive, bias
and ladder). The config is kept out of ``signoff/`` so that CI does not run it.

On the extracted first integrator
--------------------------------

One run of ``make crossings`` on 2026-12-23 at commit 02431fc, with integrator1 simulated
from its extraction (Magic's netlist with its parallel fingers merged,
``layout/merge_fingers.tcl``), on the drawing before the last change to the trim bank's
wiring. Every row was met at every crossing:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
     - Limit
   * - mean_error_pct (%FS)
     - 0.0801
     - 0.0321
     - 0.016
     - 0.0321
     - at most 1
   * - power_mw
     - 0.736
     - 0.782
     - 0.761
     - 0.848
     - at most 1.9 (typical)
   * - startup_us
     - 2.83
     - 2.63
     - 2.54
     - 2.93
     - at most 5
   * - OTA1 dc_gain_db
     - 68.0
     - 66.7
     - 67.5
     - 68.5
     - at least 60
   * - OTA1 phase_margin_deg
     - 75.1
     - 75.7
     - 76.2
     - 73.5
     - at least 60
   * - OTA2 phase_margin_deg
     - 71.7
     - 70.2
     - 72.2
     - 68.7
     - at least 60
   * - CMFB margins, OTA1 / OTA2 (deg)
     - 95.1 / 89.5
     - 92.9 / 85.8
     - 94.8 / 87.9
     - 90.8 / 84.3
     - at least 45
   * - settle_ns
     - 58.3
     - 46.7
     - 50.9
     - 52.6
     - at most 80
   * - inband_uv (estimate)
     - 14.1
     - 17.3
     - 17.4
     - 13.8
     - at most 25
   * - input tau, (1 kOhm + Ron) Cs1 (ns)
     - 1.53
     - 1.58
     - 1.81
     - 1.33
     - under 10

The x1 common-mode dip after phase 2 begins was 37 to 57 mV on the extraction, against 71
to 115 mV on the schematic with its wire estimates. The clock-to-dout delay reached
38.2 ns at ss_passives_low, from a decision near zero. The cm_loop and switches benches
hold no integrator1, so they run on schematics, as in the sign-off configuration.

On the schematic
----------------

One run of ``make crossings`` on 2026-12-23, on the schematic of every block (integrator1
with its wire estimates, before the drawn layout was merged), after OTA1 was resized for
noise and Ci1 grew to 106 units. Every row was met at every crossing:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
     - Limit
   * - mean_error_pct (%FS)
     - 0.0801
     - 0.0321
     - 0.1282
     - 0.0321
     - at most 1
   * - power_mw
     - 0.729
     - 0.775
     - 0.753
     - 0.839
     - at most 1.9 (typical)
   * - startup_us
     - 2.83
     - 2.63
     - 2.54
     - 3.02
     - at most 5
   * - OTA1 dc_gain_db
     - 68.1
     - 66.7
     - 67.6
     - 68.5
     - at least 60
   * - OTA1 phase_margin_deg
     - 73.7
     - 74.4
     - 75.0
     - 71.7
     - at least 60
   * - OTA2 phase_margin_deg
     - 71.7
     - 70.2
     - 72.2
     - 68.7
     - at least 60
   * - CMFB margins, OTA1 / OTA2 (deg)
     - 95.1 / 89.6
     - 92.9 / 85.9
     - 94.8 / 87.9
     - 90.8 / 84.3
     - at least 45
   * - settle_ns
     - 51.8
     - 33.4
     - 39.5
     - 40.0
     - at most 80
   * - inband_uv (estimate)
     - 16.7
     - 20.4
     - 20.9
     - 15.9
     - at most 25
   * - input tau, (1 kOhm + Ron) Cs1 (ns)
     - 1.53
     - 1.58
     - 1.82
     - 1.33
     - under 10

The CMFB transmission gates are the weakest switches: 17.3 kOhm at 0.9 V at ss_cold and
12.3 kOhm at ss_passives_low, against 0.3 pF of Cr, which still settles in a 98 ns phase.
The bootstrapped switches stay between 0.30 and 0.82 kOhm over 0.3 to 1.5 V at every
crossing. The x1 common-mode dip after phase 2 begins was 71 to 115 mV, largest at ss_cold
(114.7 mV), which is the corner the coefficient script already takes it from.

Not run at the crossings: the trim bench, whose mismatch samples run at the four sign-off
corners only.
