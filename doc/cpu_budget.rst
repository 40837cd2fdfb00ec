Run time of the whole loop
==========================

The whole modulator on transistors is the longest simulation of the project. It holds about 790 devices
in the first cut (table below) and about 900 with the extracted core, most of them PSP transistors
through OSDI, and every one is evaluated at every Newton iteration. The plan budgeted 5 s a cycle and
15 min a level job. The loop took about 8 s a cycle alone and 12 to 16 s with the rest of CI in the first
cut, and 16 to 17 s with the extracted core on a busy machine, so the budget is not met; mod_dc fits CI
with a time-out of 120 min.

Device count
------------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
   * - quantizer (eight comparators of 27, ladder of 40, one wire load)
     - 256
   * - DAC (eight drivers of 18, eight units of 8, two bootstraps of 11)
     - 230
   * - int2 (bias 19, OTA2 32, switches 8, three bootstraps, Ci2, eight units)
     - 163
   * - phase generator
     - 76
   * - int1 (bias 19, OTA1 32, switches 8, Cf1)
     - 61
   * - logic (d_cosim and its bridges)
     - 4

The first cut had 930: each comparator had 42 devices (a self-timed early reset of 15), and each
integrator a bootstrapped reset short of 11 and a CMFB reset switch.

With the drawn core, every bench that holds frontend simulates its extraction: 235 MOS fingers (157 of
them OTA1's), 140 cmim, one rppd and about 1200 wiring capacitors, in place of the schematic's 114 MOS.
OTA1 has 38 devices and OTA2 31, each finger at most 10 um. Had OTA1 kept its first cut's 928 fingers,
the extracted core would have held 1006 MOS.

First whole-loop run
--------------------

``make loop8`` runs 5 reset cycles and 8 counted cycles at 0 V, tt_1v20_27c, one thread.

.. list-table::
   :header-rows: 1

   * - Run
     - Solver settings
     - Timepoints a cycle
     - CPU a cycle
   * - make loop8 (14 cycles)
     - gear, reltol 1e-4, 0.2 ns step ceiling
     - 2230
     - 54 s
   * - first 3.5 cycles of the same deck
     - gear, reltol 1e-4, 2 ns ceiling
     - 1920
     - 46 s
   * - same
     - gear, reltol 1e-3, 2 ns ceiling
     - 840
     - 28 s
   * - same
     - trap, reltol 1e-3, 5 ns ceiling
     - 590
     - 22 s
   * - same, logic bridges with 100 ps edges
     - trap, reltol 1e-3, 5 ns ceiling
     - 390
     - 18 s
   * - same, quantizer removed (diagnostic only)
     - trap, reltol 1e-3, 5 ns ceiling
     - 450
     - 7 s
   * - same, ideal phases in place of the phase generator (diagnostic only)
     - trap, reltol 1e-3, 5 ns ceiling
     - 400
     - 17 s

The CPU figures of the short runs were taken with two to four runs sharing the machine, so they are
good to about 20%. Trapezoidal integration was dropped again: with it Icarus saw the time run backwards
in the cosimulation.

Where the timepoints go
-----------------------

In a settled cycle the solver steps at about 20 ps through each group of edges (clock, p2 and p2d
falling, p1 and p1d rising, the comparator decisions, then the same for the other half cycle), about 60
timepoints a group, and at the step ceiling in between. ``trtol`` changed nothing, so the steps follow
the Newton iterations rather than the truncation error. Scratch runs with the 27-device comparator, 15
cycles at 0 V from reset at tt_1v20_27c (the last two rows 12 cycles at ss_1v14_m40c), two to four runs
sharing the machine:

.. list-table::
   :header-rows: 1

   * - Run
     - Solver settings
     - Timepoints a cycle
     - CPU a cycle
   * - reltol 1e-3, 1 ns ceiling
     - gear
     - 740
     - 12 s
   * - reltol 2e-3, 2 ns ceiling (mod_dc)
     - gear
     - 544
     - 10 s
   * - reltol 5e-3, 3 ns ceiling
     - gear
     - 347
     - 6 s
   * - reltol 2e-3, 2 ns ceiling, ss
     - gear
     - 570
     - 10 s
   * - reltol 2e-3, 2 ns ceiling, ss
     - backward Euler (gear, maxord 1)
     - 2610
     - 31 s

At reltol 2e-3 x1 and y at the end of each cycle agree with the reltol 1e-3 run to 0.2 mV, and at 5e-3 to
1.3 mV. mod_dc uses gear at reltol 2e-3 with a 2 ns step ceiling; the block benches keep gear at 1e-4.

Stalls
------

Some level jobs stop with a time step too small, a stall that depends on the step sequence (the same
deck run to another stop time, or with another step ceiling, passes the same point). mod_dc therefore
runs such a level again with a step ceiling of 1 ns, then 0.6 ns, and fails if the third run stalls too.
The stalls met so far sat at comparator events: decisions under the first cut's self-timed reset, and
the end of a shared comparator-clock pulse, which stalled four of nine level jobs and was taken out
(doc/design_notes.rst). With the comparators reset while clk is low, six level jobs at tt_1v20_27c and
ss_1v14_m40c ran through without a stall.

Level jobs
----------

In a run of mod_dc at tt_1v20_27c and ss_1v14_m40c (six level jobs and three comparator jobs on eight
cores, a netlist that still held the CMFB node in reset, 5 reset cycles), each level ran its 155 cycles
in 1900 to 1962 s of analysis: about 82000 timepoints, 530 a cycle, 12.6 s a cycle. With 16 reset cycles
a level runs 165 cycles.

Extracted core
--------------

Runs of 16 reset, 16 settle-in and one counted cycle at 0 V (``DATSAM_MOD_DC_CYCLES="16 1"``), three at
once beside the crossings run, about eight busy cores:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Timepoints a cycle
     - CPU a cycle
   * - schematic core, redesigned OTA1, first-cut OTA2
     - tt_1v20_27c
     - 553
     - 12.5 s
   * - extracted core, redesigned OTAs
     - tt_1v20_27c
     - 556
     - 16.6 s
   * - extracted core, redesigned OTAs
     - ss_1v14_m40c
     - 562
     - 16.8 s
   * - extracted core, redesigned OTAs
     - ff_1v26_85c
     - 543
     - 17.1 s

In two 24-cycle runs on a similarly busy machine, an extraction of the core with an intermediate OTA1 took 30.8 ms a
timepoint against 28.2 ms for the schematic, so the extracted core costs about 10% of the whole loop's
time; the rest of the rise comes from the busier machine. The timepoints a cycle did not change.

CI runs
-------

The CI run of commit 46e5886, the first with the extracted core in every bench that holds it, took
4463 s (74 min) on eight cores, while ``make crossings`` and two single-bench runs shared the machine
for its first 40 min. Its longest part was mod_dc: nine level jobs at once beside the comparators'
mismatch runs, each level job 68 to 74 min (about 535 timepoints a cycle) with about 40 min of CPU.
signoff/frontend.toml ran beside signoff/datsam.toml (make check starts the configurations together)
and took 29 min.

In the CI runs of commits 91ac4a4 and 8dae874 (``.ci/run`` in a fresh clone, nine level jobs at once with
the block benches on eight cores) every level job ran its 165 cycles without a stall, and the whole runs
took 65 and 58 min, against the 35 min that CI should take. mod_dc's time-out is 120 min, so that a level that stalls late and
runs again still finishes.

Model and its block runs
------------------------

The model bench and mod_dc both take the model's parameters from block decks at their own corner
(ota1, ota2, phasegen and a parts deck, and for the model bench the noise deck too). Alone, ota1 and
ota2 take about 7 min of CPU each, noise about 5 min and int1_settle about 20 min, which is why the model
times its integrators from the OTAs' loop crossover and not from int1_settle. The model's own
conversions (Icarus, one cycle a step) take about 4 min a corner: twelve SNDR records of 16,896
cycles and seventeen test-mode records of 66,048.

The first CI run with the model (commit cde15e8) ran every block deck of a bench at once. With nine
level jobs, three model benches and three mod_dc block sets, the machine held about 20 single-thread
jobs on eight cores, the level jobs got 30% of a core, and after 36 min each had 10.7 min of CPU of the
40 to 50 it needs. frontend's int1_settle runs timed out at 30 min. We stopped that run. The block decks
of a bench now run one after another, mod_dc's agreement run leaves out the noise deck, and int1_settle,
mod_dc and the model have time-outs of 90, 180 and 120 min.
