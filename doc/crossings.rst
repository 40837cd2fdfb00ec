Crossings of the corners
========================

The three sign-off corners pair the slow process with cold and low supply, and the fast process with
hot and high supply. The supply (1.14 to 1.26 V), temperature (-40 to 85 C) and passives also cross
those pairings, so we ran each block's shortest bench once at the crossings below. These runs are not
part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - rppd and cmim
   * - ss_1v14_m40c (the slow sign-off corner)
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - ff_1v14_85c
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - ss_1v14_85c
     - ss
     - 1.14 V
     - 85 C
     - wcs
   * - ff_1v26_m40c
     - ff
     - 1.26 V
     - -40 C
     - bcs
   * - ss_1v14_m40c_bcs
     - ss
     - 1.14 V
     - -40 C
     - bcs
   * - ff_1v26_85c_wcs
     - ff
     - 1.26 V
     - 85 C
     - wcs

``make crossings`` runs ``signoff sim scripts/crossings.toml BENCH --corner CROSSING`` for every pair,
two runs at a time on one thread each. scripts/crossings.toml includes the sign-off configuration and
adds the five new corners. It sits outside signoff/, because CI runs every configuration there. Each
run's log and table of rows are left in build/crossings, with a summary in build/crossings/summary.md.
The comparator runs once without mismatch (``--samples 0``), so no row judges its offset there.

Netlists
--------

Every figure below is from the schematics of commit 63249a6, with estimated wire loads. OTA1 is the
first cut, which is being redesigned. Its figures, the bias figures (the bench loads each bias cell
with an OTA) and the sample figures (the bench holds a bias cell) must be run again on the new
netlist.

Results
-------

Phase margins are the worse of the two held phases. Figures without a limit are printed by the
bench and judged by no row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_1v14_m40c
     - ff_1v14_85c
     - ss_1v14_85c
     - ff_1v26_m40c
     - ss_1v14_m40c_bcs
     - ff_1v26_85c_wcs
     - Verdict
   * - ota1.dc_gain_db
     - at least 55
     - 56.45
     - 53.75
     - 52.92
     - 58.25
     - 56.65
     - 54.39
     - missed at three crossings
   * - ota1.pm_deg
     - at least 60
     - 65.44
     - 63.07
     - 64.98
     - 64.85
     - 64.03
     - 64.27
     - met
   * - ota1.cm_pm_deg
     - at least 45
     - 103.8
     - 118.3
     - 109.7
     - 108.2
     - 112.0
     - 105.8
     - met
   * - ota1.swing_mv
     - at least 400
     - 598.6
     - 348.8
     - 398.6
     - 648.8
     - 573.6
     - 448.6
     - missed at two crossings
   * - ota1.anchor_mv
     - at most 5
     - 0.015
     - 0.026
     - 0.017
     - 0.024
     - 0.016
     - 0.029
     - met
   * - ota2.pm_deg
     - at least 60
     - 77.69
     - 75.07
     - 76.30
     - 76.14
     - 76.84
     - 75.61
     - met
   * - ota2.cm_pm_deg
     - at least 45
     - 94.06
     - 96.83
     - 94.91
     - 95.71
     - 95.16
     - 95.07
     - met
   * - ota2.swing_mv
     - at least 400
     - 594.3
     - 320.8
     - 394.4
     - 694.1
     - 569.6
     - 444.2
     - missed at two crossings
   * - ota2.anchor_mv
     - at most 5
     - 0.017
     - 0.049
     - 0.024
     - 0.023
     - 0.017
     - 0.047
     - met
   * - bias.startup_us
     - at most 10
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - bias.vcmi_mv
     - 150 to 400
     - 185.1
     - 294.7
     - 273.3
     - 211.5
     - 193.4
     - 298.1 to 298.3
     - met
   * - bias.live_pct
     -
     - 31.3
     - 31.5
     - 1.5
     - 0.9
     - 13.2
     - 11.0
     - both cells live
   * - comp.offset_mv, no mismatch
     -
     - -1.02
     - -1.17
     - -0.86
     - -1.95
     - -1.17
     - -1.33
     - decides
   * - phasegen.gap_ns
     -
     - 1.75
     - 1.89
     - 2.29
     - 1.26
     - 1.75
     - 1.67
     - works
   * - phasegen.edge_ns
     -
     - 0.377
     - 0.259
     - 0.417
     - 0.194
     - 0.320
     - 0.266
     - works
   * - phasegen.p1_ns
     -
     - 47.11
     - 47.09
     - 46.33
     - 48.02
     - 47.15
     - 47.39
     - works
   * - bootsw.vgs_min_mv
     -
     - 1039
     - 992
     - 1038
     - 1124
     - 1026
     - 1118
     - works
   * - bootsw.tau_ns
     -
     - 0.138
     - 0.104
     - 0.144
     - 0.088
     - 0.111
     - 0.116
     - works
   * - bootsw.droop_mv (over 2 us)
     -
     - 0.47
     - 25.4
     - 0.96
     - 3.64
     - 0.56
     - 24.4
     - works
   * - sample.residue_pct
     - at most 0.01
     - 0.0049
     - 0.0051
     - 0.0017
     - 0.0050
     - 0.0047
     - 0.0033
     - met

Every run took 4 to 50 s, and the whole ``make crossings`` took 10 min 13 s with two runs at a time on
a shared machine. By bench, one run took: ota1 36 to 44 s, ota2 29 to 44 s, bias 4 to 7 s, comp 23 to
28 s, phasegen 13 to 15 s, bootsw 31 to 34 s and sample 42 to 50 s.

Misses
------

Every miss is at 85 C. No circuit was changed for these runs, and the misses stay open in
signoff/pending under ``crossings``.

- OTA1's DC gain falls to 52.92 dB at ss_1v14_85c, 53.75 dB at ff_1v14_85c and 54.39 dB at
  ff_1v26_85c_wcs, against 54.66 dB at the fast sign-off corner. The slow process at 85 C is the worst
  case, which none of the sign-off corners reaches.
- OTA1's linear swing falls to 348.8 mV at ff_1v14_85c and 398.6 mV at ss_1v14_85c. The fast sign-off
  corner gives 398.8 mV, and the lower supply takes another 50 mV.
- OTA2 meets its swing at all three sign-off corners (419.5 mV at the fast one), but gives 320.8 mV at
  ff_1v14_85c and 394.4 mV at ss_1v14_85c. OTA2 is not being redesigned, so this is a new open case.

The phase margins, start-up, comparator, phase generator, bootstrap and sampling network work at every
crossing.

Notes on the benches
--------------------

- At ss_1v14_85c and ff_1v14_85c the sample bench reads a plate's phase-2 level up to 118 mV away
  from its reference (steps of -618.4, -365.7 and +551.4 mV in place of -500, -250 and +500 mV at
  ss_1v14_85c). The residue is divided by that step, so a larger step reads smaller. Scaled to the
  nominal steps, the residues at both crossings stay at or below 0.0051%, inside the row.
- The bootstrap's gate droops by about 25 mV over 2 us at 85 C on the fast process, which is leakage. A
  phase lasts 50 ns.
- The comparator's taps are still 0.5 to 3.2 mV from their value at the end of the bench's window,
  which its post step prints in place of a recovery time.
