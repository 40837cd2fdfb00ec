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

The figures below come from one run of ``make crossings`` on the tree that this record is committed
with: the redesigned OTA1 and OTA2, the stiffer vcmi, and the drawn core extracted in the ota1 and ota2
benches, which hold it. The other benches hold schematic cells only. The first run, on the first
cut, is summarised at the end.

Results
-------

Phase margins are the worse of the two held phases. Figures without a limit are printed by the bench
and judged by no row.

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
     - 62.91
     - 58.08
     - 59.26
     - 63.62
     - 62.12
     - 61.54
     - met
   * - ota1.swing_mv
     - at least 400
     - 551.6
     - 299.3
     - 352.9
     - 637.3
     - 525.3
     - 448.7
     - missed
   * - ota1.pm_deg, worse phase
     - at least 60
     - 76.08
     - 75.03
     - 76.73
     - 75.29
     - 74.24
     - 76.42
     - met
   * - ota1.cm_pm_deg, worse phase
     - at least 45
     - 96.58
     - 101.8
     - 95.35
     - 96.55
     - 99.71
     - 96.26
     - met
   * - ota1.anchor_mv
     - at most 5
     - 0.206
     - 0.333
     - 0.041
     - 0.396
     - 0.142
     - 0.261
     - met
   * - ota2.swing_mv
     - at least 400
     - 694.3
     - 476.9
     - 510.4
     - 761.3
     - 671.7
     - 576.6
     - met
   * - ota2.pm_deg, worse phase
     - at least 60
     - 82.33
     - 80.44
     - 81.12
     - 81.47
     - 82.06
     - 80.5
     - met
   * - ota2.cm_pm_deg, worse phase
     - at least 45
     - 91.83
     - 99.83
     - 96.24
     - 97.28
     - 94.63
     - 96.78
     - met
   * - ota2.anchor_mv
     - at most 5
     - 0.176
     - 0.126
     - 0.14
     - 0.256
     - 0.12
     - 0.201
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
     - 184.8
     - 293.3
     - 272.6
     - 210.2
     - 193.5
     - 296.2
     - met
   * - comp.offset_mv, no mismatch
     - 
     - -1.016
     - -1.172
     - -0.8594
     - -1.953
     - -1.172
     - -1.328
     - works
   * - phasegen.gap_ns
     - 
     - 1.746
     - 1.886
     - 2.291
     - 1.265
     - 1.754
     - 1.67
     - works
   * - phasegen.edge_ns
     - 
     - 0.3769
     - 0.2586
     - 0.4171
     - 0.194
     - 0.3198
     - 0.2659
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
     - 991.7
     - 1038
     - 1124
     - 1026
     - 1118
     - works
   * - bootsw.tau_ns
     - 
     - 0.1379
     - 0.1043
     - 0.1437
     - 0.08772
     - 0.1112
     - 0.1162
     - works
   * - bootsw.droop_mv
     - 
     - 0.471
     - 25.38
     - 0.96
     - 3.636
     - 0.562
     - 24.37
     - works
   * - sample.residue_pct
     - at most 0.01
     - 0.003483
     - 0.002785
     - 0.00272
     - 0.002088
     - 0.001996
     - 0.004699
     - met

The whole run took 61 min with two runs at a time, beside other simulations on the same machine. One
ota1 or ota2 run took 3.5 to 5 min (up to 28 min while the CI run shared the machine), the others 12 s
to 1.5 min.

Misses
------

- OTA1's linear swing falls to 299.3 mV at ff_1v14_85c and 352.9 mV at ss_1v14_85c, against 405.3 mV at
  the fast sign-off corner. Its gain holds (58.08 dB at worst). At 85 C the bias current and so every
  saturation voltage is largest, and 1.14 V leaves the least headroom. This stays open in
  signoff/pending under ``crossings``.
- OTA2 missed its swing at both 85 C crossings in the first run (320.8 and 394.4 mV) and was mended
  (doc/design_notes.rst). It now gives 476.9 and 510.4 mV there, and the project rows
  ``ota2_swing_fast_low`` (ff_1v26_85c at 1.14 V) and ``ota2_swing_slow_hot`` (ss_1v14_m40c at 85 C)
  keep both cases in CI.

The phase margins, start-up, comparator, phase generator, bootstrap and sampling network work at every
crossing.

OTA1 at the hot low-supply crossings
------------------------------------

We held phase 2 of the ota1 bench on the extracted core and read each OTA1 device's drain-source voltage
against the PSP model's saturation voltage (vdss) at balance. The PMOS cascodes M10 and M11 leave
saturation first. At ff_1v14_85c they have 128 mV above vdss (0.303 against 0.175 V), against 182 mV for
the NMOS cascodes, while the top sources and the sinks sit within 13 mV of their own vdss (0.226 and
0.241 V). At ss_1v14_85c the cascode margins are 166 and 205 mV. The PMOS stack hangs from vdd while the
outputs stay at vcm, so at 1.14 V it has 120 mV less than at 1.26 V, and at 85 C the bias current and so
every vdss is highest.

We tried two reference devices, which move no device in the drawn core. M24 sets every current in OTA1,
and a smaller one lowers every vdss. A wider vpc diode M29 raises the top sources' drains into triode and
hands that headroom to the PMOS cascodes, at a cost in gain. The steps ran on the extracted netlist with
the widths edited, at ff_1v14_85c.

.. list-table::
   :header-rows: 1

   * - M24, M29
     - ota1.swing_mv
     - ota1.dc_gain_db
   * - 15.6 um, 3 um (as drawn)
     - 299.3
     - 58.08
   * - 12.48 um, 3 um
     - 333.0
     - 59.16
   * - 10.92 um, 3 um
     - 354.2
     - 59.67
   * - 10.92 um, 3.6 um
     - 388.0
     - 57.94
   * - 10.92 um, 4.2 um
     - 412.2
     - 56.40

With M24 at 10.92 um and M29 at 4.2 um in the schematic and the rebuilt layout (DRC, LVS, lock and
extraction of signoff/frontend.toml passed), the crossings came from ``signoff sim signoff/datsam.toml
ota1 --corner ff_1v26_85c --at vdd=1.14`` and ``--corner ss_1v14_m40c --at temp=85``, the corners from
``signoff sim signoff/datsam.toml ota1 noise int1_settle --corner tt_1v20_27c,ss_1v14_m40c,ff_1v26_85c``.
The tail current at ff_1v14_85c falls from 320 to 237 uA, and the top sources sit about 40 mV inside
triode there (0.163 against 0.206 V).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_1v14_85c
     - ss_1v14_85c
     - tt_1v20_27c
     - ss_1v14_m40c
     - ff_1v26_85c
   * - ota1.swing_mv
     - 412.2 (299.3)
     - 460.3 (352.9)
     - 588.0 (497.9)
     - 614.0 (551.6)
     - 507.0 (405.3)
   * - ota1.dc_gain_db
     - 56.40 (58.08)
     - 57.31 (59.26)
     - 59.16 (61.85)
     - 59.96 (62.91)
     - 58.44 (60.42)
   * - ota1.pm_deg, worse phase
     - 75.03
     - 76.94
     - 76.28
     - 76.05
     - 74.58
   * - ota1.cm_pm_deg, worse phase
     - 101.8
     - 97.16
     - 98.36
     - 97.90
     - 100.9

Figures as drawn are in parentheses. ota1.anchor_mv stays at or below 0.294 mV. The same change left
int1_settle.settle_ns at 24.09 and 24.43 ns at tt_1v20_27c and ss_1v14_m40c (24.04 and 24.48 ns as drawn)
and gave noise.inband_uvrms of 42.39, 36.31 and 47.51 uV at tt_1v20_27c, ss_1v14_m40c and ff_1v26_85c
(42.98, 36.87 and 48.17 uV as drawn).

We kept the change, together with the mended unit array (design notes, Drawn core): DRC and LVS of the
combined core pass, and the CI run checks its settling and the two crossings, which the project rows
``ota1_swing_fast_low`` and ``ota1_swing_slow_hot`` now hold as the OTA2 rows do. The gain falls by 2
to 3 dB and misses its 58 dB design target at both crossings (the row asks 55 dB). The other four
crossings were not run again on the change.

First run
---------

The first run, on the schematics of the first cut, missed OTA1's gain at 52.92 dB (ss_1v14_85c), 53.75 dB
(ff_1v14_85c) and 54.39 dB (ff_1v26_85c_wcs), OTA1's swing at 348.8 mV (ff_1v14_85c) and 398.6 mV
(ss_1v14_85c), and OTA2's swing at 320.8 mV (ff_1v14_85c) and 394.4 mV (ss_1v14_85c). Its OTA figures
came from the ideal-capacitor fixture that the network benches have since replaced.

Notes on the benches
--------------------

- In the first run, at ss_1v14_85c and ff_1v14_85c the sample bench read a plate's phase-2 level up to
  118 mV away from its reference (steps of -618.4, -365.7 and +551.4 mV in place of -500, -250 and
  +500 mV at ss_1v14_85c). The residue is divided by that step, so a larger step reads smaller. Scaled
  to the nominal steps, the residues at both crossings stayed at or below 0.0051%, inside the row.
- The bootstrap's gate droops by about 25 mV over 2 us at 85 C on the fast process, which is leakage. A
  phase lasts 50 ns.
- The comparator's taps are still 0.5 to 3.2 mV from their value at the end of the bench's window,
  which its post step prints in place of a recovery time.
