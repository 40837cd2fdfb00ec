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

With the drawn core, every bench that holds frontend simulates its extraction. Magic's holds 235 MOS
fingers (157 of them OTA1's), 140 cmim (52 of them dummies with both plates on vss), one rppd and about
1200 wiring capacitors, in place of the schematic's 114 MOS. The benches simulate it reduced by
layout/reduce.tcl (section "The reduced extraction" below): 131 MOS, 26 cmim, the same rppd and every
wiring capacitor. OTA1 has 38 devices and OTA2 31, each finger at most 10 um. Had OTA1 kept its first
cut's 928 fingers, the extracted core would have held 1006 MOS.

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
1.3 mV. mod_dc uses gear at reltol 2e-3 with a 2 ns step ceiling (reltol 5e-3 with 3 ns was tried in the
CI run of 8182727 and stalled, section "The two-hour limit" below); the block benches keep gear at 1e-4.

Stalls
------

Some level jobs stop with a time step too small, a stall that depends on the step sequence (the same
deck with another step ceiling passes the same point). mod_dc therefore
runs such a level again at the next of its settings (reltol 5e-3 with a 2.5 ns ceiling, then the settings
of the CI run of 0b3455d: reltol 2e-3 with 2 ns, then 1 ns), and fails if the last one stalls too.
The stalls met so far sat at comparator events: decisions under the first cut's self-timed reset, and
the end of a shared comparator-clock pulse, which stalled four of nine level jobs and was taken out
(doc/design_notes.rst). With the comparators reset while clk is low, six level jobs at tt_1v20_27c and
ss_1v14_m40c ran through without a stall.

The stalls since then have one signature, and it is not what we first read into it. In the CI run of
8182727 the 0 V level at ss_1v14_m40c (reltol 5e-3, 3 ns) stopped at 8.21772 us with a last step of
3.75e-21 s, and in the CI run of 40b8a7e the same level (reltol 2e-3, 2 ns) at 3.71761 us with a last
step of 2.5e-21 s, both with ngspice's "cause unrecorded" (no node or device named), 7.6 to 7.7 ns after
a rising clock edge. We took the tiny last step for a logic breakpoint a rounding error away. It is not:
ngspice's smallest step is 1e-11 of the step ceiling (3e-20 s at 3 ns, 2e-20 s at 2 ns), and both last
steps are an eighth of it. So Newton failed to converge at the smallest step, and the step was cut once
more after that.

A short reproducer showed where. At reltol 5e-3 with 3 ns and KLU, two of the three levels at
ss_1v14_m40c stopped in reset, at 17.1 and 217 ns. The -0.4 V deck stops at 17.1167 ns after 20 s of
CPU, whatever its stop time. There the logic is quiet (its last event came 5 ns earlier, every bridge
input sits at a rail), and the nodes that move are the latch nodes of the outer comparators (xa and xb of
comparators 0 and 7, then 1 and 6), still resolving 5 ns after phase 1 rose: in reset y is zero, the
two mirrored comparators see the same overdrive, and at -40 C their latches flip slowly and at the same
moment. We then tried, on that deck:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Outcome at 17.1 ns
   * - ``resume`` after the stop, with or without another reltol
     - no step is taken: ngspice does not resume an aborted transient
   * - itl4 = 30 or 100 (Newton iterations a step, default 10)
     - stops at the same point, so Newton does not just need more iterations
   * - abstol = 1e-10
     - nearly the same step sequence, stops at 17.1186 ns: the failure belongs to the circuit's state
       there, not to one step sequence
   * - gmin = 1e-10 or 1e-11 (default 1e-12)
     - passes, with a timepoint at 17.1162 ns

Short runs of 1.2 us (twelve cycles in reset) at ss_1v14_m40c and ten input levels from -0.4 to +0.4 V
then stopped in 2 of 9 runs at the default gmin (17 and 914 ns; the tenth was not finished) and in none of
10 at gmin = 1e-11. mod_dc therefore runs its levels at gmin = 1e-11. It adds 10 pS across each junction,
10 pA at 1 V: on int2's 200 fF feedback capacitor that is at most a few tens of uV a cycle, which the loop
takes up as an offset far below a code. The fallback ladder stays for stalls that remain.

We also read ngspice's d_cosim. When an output comes more than one delay after its input, d_cosim cuts the
analog step back to that input; else it hands the output on at once. A delay longer than the step ceiling
would have removed the cuts, but then d_cosim hands on twice in one call when two inputs fall in one step,
and the second hand-over drops the first one's change. With a 3.5 ns delay a sel line stayed low with all
eight units asked for, from cycle 24 of a run at +0.4 V (doc/design_notes.rst), so the delay stays at 50
ps, where sel held as many units as therm in every cycle of a 37-cycle run.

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

The two-hour limit
------------------

The CI run of commit bd801b1 did not finish within the 7200 s that CI allows. Its level jobs alone need
about 500 min of CPU: on the tree of this issue a level at reltol 2e-3 took 86000 to 89700 timepoints
and 5133 to 5318 s of analysis at tt_1v20_27c, on a machine that was busy for most of the run. We cut
the CPU in two places, tried a third, and measured what did not help.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Measured
     - Figures
   * - The model's and mod_dc's block runs take the ota1, ota2 and noise analyses from one run of the
       network (benches/lib/model_blocks.sp) in place of three and two
     - The model bench at tt_1v20_27c in 12.0 min of CPU with its block runs, where the three network
       transients alone took about 20 min
     - The same parameters to the printed digit (59.16 dB, 588.9 mV, 97.8 MHz, 42.36 uV) and the same
       SNDR, spur rise and screen margin (70.24, 14.83, 12.30 dB) as the CI run of bd801b1
   * - comp_low stops at its trip point; comp alone follows the taps over one period
     - 41 runs at tt_1v20_27c in 22.1 min of CPU against comp's 28.5 min
     - The same offset in each sample (sigma 5.46 mV)
   * - mod_dc started each level at reltol 5e-3 with a 3 ns ceiling (reltol 2e-3 and 2 ns after a
       stall), in the CI run of 8182727 only
     - 30 cycles at +0.4 V (16 of reset) in 461 s of analysis against 631 s at reltol 2e-3 and 2 ns, with
       four such runs on eight cores: 357 timepoints a cycle against 548
     - At each cycle's end x1 within 0.044 mV and y within 1.15 mV of the 2e-3 run, and the same code in
       every cycle
   * - Not taken: int1_settle with a step ceiling of 0.2 or 0.5 ns in place of the 0.05 ns print step
     - 1417 and 1331 s of analysis, no less than the print step's run
     - settle_ns 24.32 and 24.84 ns against 24.11 ns: the coarser steps misplace the 0.2% crossing
   * - Not taken: KLU in place of the sparse solver
     - 7% less CPU on int1_settle's first 600 ns
     - KLU breaks .noise, so it could serve the transients only
   * - Not taken: vntol 1e-5 and abstol 1e-10 at reltol 2e-3
     - 601 s against 631 s on the 30-cycle run
     - 5%
   * - Not taken: the network's reset held for 1 us in place of 2 us (ota1, ota2, noise and the block
       runs)
     - 282 s of CPU for the noise deck at ss_1v14_m40c, about a third less
     - The summing nodes still drift 3.5 mV a cycle at the end (0.06 mV after 2 us) and sit 23 mV lower:
       the held analyses would anchor to a state that has not settled
   * - Not taken: reltol 5e-3 with the 2 ns ceiling
     - 468 s on the 30-cycle run
     - One of the three levels at tt_1v20_27c stalled, and its run at the next setting cost a level's
       time again

The CI run of commit 8182727, with the three changes, took 8598 s (143 min) on eight cores, the
frontend configuration 45 min of it. Its level jobs at reltol 5e-3 took 55900 to 59000 timepoints
each, 36% fewer than at 2e-3, but about 46 min of CPU each beside the rest of CI, against about 53 min
at 2e-3 in the run of bd801b1. Two levels at ss_1v14_m40c stopped with a time step too small: +0.4 V
at 117 ns, which cost little, and 0 V at 8.2 us, after 53 min. That level ran again at reltol 2e-3 from
the start and ended the run alone, 50 min after the others. ngspice repeats a run exactly, so the same
tree stalls at the same points in every CI run: reltol 5e-3 as the first setting does not fit the two
hours either, and a next cut has to take CPU out of the level jobs without a setting that stalls (where
the extraction costs it, below) or start the level jobs ahead of the rest. mod_dc is back at reltol 2e-3 with
2 ns, at which the same decks ran through at tt_1v20_27c (three levels, a run of mod_dc on this tree) and
at ss_1v14_m40c (the two levels run again in that CI run); a CI run of the tree with it has not been
made yet.

How much the load itself costs was measured with copies of a six-cycle whole-loop deck: one alone took
104 s of CPU, each of eight at once 120 s and each of sixteen at once 130 s. A loaded machine therefore
costs each job about 15 to 25% more CPU than it takes alone, and running more jobs than cores adds only
about 8% to that; the CI time follows the CPU that all jobs need together.

Where the whole loop's time goes now
------------------------------------

The same 30-cycle deck at +0.4 V (reltol 5e-3, 3 ns ceiling), two or three runs at once on an otherwise
quiet machine, with the core as signoff extracts it and three variants of it:

.. list-table::
   :header-rows: 1

   * - Core
     - Timepoints
     - CPU
   * - extraction (235 MOS fingers, 1184 wiring capacitors)
     - 10707
     - 467 s
   * - extraction without its wiring capacitors
     - 10150
     - 440 s
   * - extraction without the 818 wiring capacitors under 0.5 fF (101 of 2817 fF)
     - 10534
     - 460 s
   * - extraction with identical parallel fingers as one instance with m (235 MOS to 133)
     - 10689
     - 439 s
   * - schematic (114 MOS)
     - 10094
     - 324 s

The wiring capacitors cost about 6%, and so do the unmerged fingers: the merged netlist follows the
extraction to 0.13 mV in y. The rest of the extraction's 44% over the schematic lies elsewhere, not yet
found (candidates: the extraction's extra nodes between fingers and devices, and its 140 cmim
instances, dummies included, against the schematic's units). signoff would let the core sign off on the
project's own extraction (``extracted = "path"``, matching the schematic and holding at least half of
Magic's capacitance), but finger merging alone is not worth one.

The reduced extraction
----------------------

Since the CI run of 8182727, ``make extraction`` writes the core's netlist that both configurations
simulate (``extracted`` of the cell frontend): ``signoff extract`` gives Magic's extraction matched to
the schematic, and layout/reduce.tcl merges devices of one model and one size between the same nets into
one instance with m (a MOS also with drain and source swapped, with their areas) and drops devices whose
terminals all sit on one net. Both steps are exact: m multiplies a PSP instance's currents and charges,
and a device with every terminal on one net carries no current. The wiring capacitors stay as Magic gives
them. signoff matches the reduced netlist to the schematic and compares its capacitance with Magic's
(pex: 2818 fF of wiring, the same as Magic's). The core goes from 376 devices to 158: 235 MOS fingers to
131 instances, and 140 cmim to 26 (Cf1's 32 units a side as one instance each, the 52 dummies dropped).
A layout fault builds with ``make layout`` alone, so that its mismatch reaches signoff's own LVS, which
caught the planted top-plate fault in a trial run with the reduced netlist configured.

Measured on 30 whole-loop cycles at +0.4 V (reltol 2e-3, 2 ns ceiling), five or six runs at once on eight
cores, with the same timepoints in each row:

.. list-table::
   :header-rows: 1

   * - Core
     - Timepoints, iterations
     - Seconds
   * - Magic's extraction
     - 16436, 62957
     - 695
   * - the same with the fingers, Cf1's units and the dummies merged or dropped
     - 16445, 63036
     - 648 and 608 (two runs)
   * - the merged core with KLU in place of the sparse solver (not taken)
     - 16414, 63254
     - 583
   * - Magic's extraction with itl4 = 30 (not taken)
     - 16436, 62957
     - 708 (628 on the merged core)

The reduced core saves about 8% of a level job; the model bench at tt_1v20_27c gave the same figures on
it (70.24, 14.83 and 12.30 dB) and int1_settle the same settling time as on Magic's extraction. KLU saves
4% more, which we did not take: ngspice repeats its step sequence exactly, and a new sequence would have
to show again, at nine levels, that it does not stall. itl4 changed neither the iterations nor the
timepoints, so the steps follow the truncation error and not failed Newton iterations. A profile of the
same deck (perf, 28,000 samples) puts 55% of the time in PSP's evaluation and loading, 15% in libm
under it, and 26% in ngspice itself: the whole loop's time follows its PSP instances (about 700 with the
reduced core: eight comparators of 27, eight DAC drivers of 18, the phase generator's 76) times the
Newton iterations.

ngspice's "Total analysis time", which mod_dc prints for each level, is wall time, not CPU: two copies of
a four-cycle deck pinned to one core took 64 s of CPU each and reported 122 s. The level-job times
quoted above from CI logs (5133 to 6528 s) are therefore wall times on a loaded machine, and the CI run's
length follows the CPU that all its jobs need together divided by eight cores.

Two more cuts went in with the reduced core:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Measured
     - Figures
   * - int1_settle at reltol 1e-3 in place of the configuration's 1e-4; the 0.05 ns print step, which is
       also the step ceiling, then sets the steps (42953 data rows against 47775)
     - 13.5 against 17.5 min of wall time at tt_1v20_27c, eight runs on eight cores
     - settle_ns 24.054 against 24.106 ns (each of the four steps within 0.06 ns)
   * - The model bench converts its 29 records four at a time (loopmodel::run_all)
     - The records in 1.1 min in place of about 4 min; the int2 feedback fault, which reruns the model
       bench at ff_1v26_85c after all else, ends that much sooner
     - The same figures to the printed digit
   * - Not taken: the network transient of ota1, ota2, noise and the block runs at reltol 1e-3
     - 4.7 against 7 min for the noise bench, 5 against 7 for ota1, at tt_1v20_27c
     - The same gain, noise and anchors, but int2's summing nodes still drift 0.8 mV a cycle at the end
       (0.16 mV at 1e-4) and sit 2.2 mV lower: the held analyses would anchor to a less settled state


The CI run of commit 40b8a7e, with these cuts and every level at reltol 2e-3 with 2 ns, was stopped by
hand after 76 min. Up to then: ota1 and ota2 took 13 to 14 min at each corner (17 to 19 min in the run
of 8182727), the frontend configuration 28 min (45), the model benches 18 min (26), and each level job
had 38.5 min of CPU in 74 min of wall time beside about fourteen runs on eight cores. The 0 V level at
ss_1v14_m40c stopped with a time step too small at 3.71761 us after 29 min (section "Stalls") and ran
again at 1 ns; by our count of the CPU still needed, that level would have ended near 124 min and the
faults after it near 132 min, over the two hours. Since ngspice repeats the stall, mod_dc now starts
that one level at the 1 ns ceiling (a short run at ss_1v14_m40c checked that it does), which stands in
until the stalls' cause is found.

The CI run of commit 0b3455d took 6975 s (116 min) on eight cores, 225 s inside the two hours and
26 min over the 90 we aim for. No level stalled. The nine level jobs ran from the start to 108 min,
85700 to 93800 timepoints each in 6174 to 6482 s of wall time (the 0 V level at ss_1v14_m40c at 1 ns
took the most timepoints); the frontend configuration took 32 min beside them, and the faults 7 min
after them. So the level jobs still set the CI time, and the ways on are finding the stalls' cause, so that
the levels can run at reltol 5e-3 (36% fewer timepoints), or fewer PSP evaluations in the whole loop.
The submitted CI run of the same tree (commit 1c07364) passed in 6563 s (109 min).

Reltol 5e-3 again, KLU, gmin and a paced int1_settle
----------------------------------------------------

With the stalls understood as Newton failures at comparator latches (section "Stalls"), the level jobs
start at reltol 5e-3 again. Measured on 37 cycles at +0.4 V (16 of reset), tt_1v20_27c, six to eight runs
on eight cores:

.. list-table::
   :header-rows: 1

   * - Setting
     - Timepoints, iterations
     - CPU
   * - reltol 2e-3, 2 ns ceiling (the setting of the CI run of 0b3455d)
     - 20466, 78540
     - 745 s
   * - reltol 5e-3, 3 ns ceiling
     - 13275, 57068
     - 545 s
   * - the same deck with a 3.5 ns d_cosim delay, sparse solver against KLU (the delay was not taken,
       doc/design_notes.rst)
     - 12752, 54413 and 12751, 53947
     - 513 and 477 s

So reltol 5e-3 with 3 ns takes 27% less time and KLU 7% less again. At reltol 5e-3 about 200 of the 263
timepoints of a settled cycle fall within 5 ns after the clock's two edges, where the phase generator
switches; the comparator decisions take about 20.

int1_settle, in both configurations, ran its 2100 ns at a 0.05 ns ceiling, while it reads the settling
time only in phase 2 of cycles 16 to 19. A 2 GHz sine on a capacitor of its own, from 1640 ns on, now
holds the solver's steps there to a median of 0.043 ns through its error control, and before it the
steps may grow to 0.5 ns. At tt_1v20_27c that took 15139 timepoints in place of 42953, and settle_ns came
to 24.043 ns against 24.054 ns. Breakpoints every 50 ps in the same windows gave 24.645 ns, since every
breakpoint sets the integration back to first order; a 1 GHz sine gave steps of 0.086 ns and 24.174 ns.

A run of mod_dc at the three corners on this tree (``signoff sim``, nine level jobs and the three block
runs on eight cores, with a few scratch runs beside them) ran seven levels through at reltol 5e-3 with
3 ns, KLU and gmin of 1e-11, each in 55800 to 59100 timepoints and 2670 to 2840 s of wall time. Two
stalled: +0.4 V at tt_1v20_27c at 4.81739 us and +0.4 V at ss_1v14_m40c at 14.7142 us, both with a last
step of 3.75e-21 s, 4 to 7 ns after a rising clock edge. Run alone at the second setting (reltol 5e-3
with 2.5 ns), both ran through: 59058 and 57246 timepoints. Since ngspice repeats a stall, mod_dc starts
those two levels at the second setting (``first_setting``). At 5e-3 with 2 ns the ss level stopped in
reset at 914.19 ns, the same instant at which one of the short gmin runs had stopped. At ff_1v26_85c that run gave model_agree 0.098%,
int1_peak_agree 2% and int2_peak_agree 8.56% (8.99% at reltol 2e-3 in the CI run of 0b3455d).

Not taken: the network transient of ota1, ota2, noise and the block runs with a 1 ns step ceiling in
place of 0.5 ns took 12% less CPU (13483 against 16104 timepoints at tt_1v20_27c), too little to move
every block figure for.

CPU by bench in CI
------------------

make check now records the CPU of every process that the configurations start
(scripts/cpu_record.tcl). A sampler reads /proc once a second and places each process by the
SIGNOFF_DIR it inherited, or by its working folder, so a level job counts under mod_dc at its corner
and the OpenROAD run under flow. It misses the last second of each process, and .ci/run prints the
exact total from the shell's own account (``times``) beside it.

The CI run of commit 07ab967 (``.ci/run`` in a fresh clone, empty HOME, eight cores, nothing else
running) took 2406 s (40 min) and 283.0 core-min (281.8 user, 1.2 system), of which the sampler placed
279.8. Both configurations ended SIGNOFF PASS. In core-minutes:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v20_27c
     - ss_1v14_m40c
     - ff_1v26_85c
   * - mod_dc (nine level jobs and the agreement's block runs)
     - 55.3
     - 54.8
     - 55.9
   * - comp, 40 samples
     - 11.4
     - 12.3
     -
   * - comp_low, 40 samples
     - 8.6
     - 6.9
     -
   * - model
     - 4.6
     - 4.8
     - 4.5
   * - int1_settle (datsam)
     - 3.1
     - 3.0
     - 2.8
   * - int1_settle (frontend)
     - 3.2
     - 3.2
     - 3.2
   * - ota1, and at ff 1.14 V and ss 85 C
     - 2.8
     - 2.9, 2.2
     - 2.9, 2.3
   * - ota2, and at ff 1.14 V and ss 85 C
     - 2.8
     - 3.0, 2.1
     - 2.6, 2.2
   * - noise
     - 2.3
     - 2.3
     - 2.3
   * - sample, bias
     - 0.7
     - 0.7
     - 0.7
   * - unit_match, 8 samples
     - 0.5
     -
     -
   * - flow, logic (no corners)
     - 1.0
     -
     -

The faults took 4.8 core-min (most of it the int2 feedback fault's model run at ff_1v26_85c), frontend's
DRC, LVS and layout fault 0.4, and make, signoff and the tests in the project's root 1.0.

Against the plan's budget items, measured on this machine:

.. list-table::
   :header-rows: 1

   * - Item
     - Plan, d3d58e6 (items estimated)
     - 07ab967, measured
     - Budget with the whole modulator drawn
   * - whole-loop level jobs, with mod_dc's block runs
     - about 135
     - 165.9
     - 190
   * - block benches, network runs and mismatch samples
     - about 75
     - 83.3
     - 110
   * - model, its three corners and the faults
     - about 25
     - 18.7
     - 40
   * - drawn-block configurations
     - about 10
     - 10.0
     - 35
   * - logic: benches and the OpenROAD flow
     - about 5
     - 1.0
     - 25
   * - total
     - 249
     - 283.0 (279.8 placed)
     - 400

The plan's 249 core-min and 35 min come from the CI run of d3d58e6 on another machine. The tree of
07ab967 simulates the same netlists (the redrawn OTA1 and comparator sheets give the same netlists byte
for byte), so this machine is about 14% slower than that one, and the budget scales with it
(455 core-min here). The whole-loop item takes 87% of its 190 core-min, or 77% of it scaled to this
machine, before int2core and flash add their extractions.

The first CI run of the redrawn sheets (commit 828ef33, before the devices got their old order back)
took 2454 s and 291.7 core-min on this machine, with mod_dc at 171.2 core-min, of which the nine level
jobs took 161.3 and the agreement's block runs 10.0. Its sampler did not yet follow SIGNOFF_DIR, so it
put the flow and the model's conversions outside any bench.

Second integrator drawn
-----------------------

With int2core drawn, every bench that holds it simulates its extraction, reduced as the core's is: 314
devices from Magic to 162 (OTA2's fingers merged, Ci2's and Cf2's eight units a side each one instance
with m, the dummies dropped) and about 1500 wiring capacitors. int2's estimated wire loads are gone.

``make loop8`` measures the cost. The tree of beb2317 and the first int2core layout (commit b862432) ran
it at the same time beside twelve level jobs on eight cores:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Timepoints
     - Analysis time
   * - beb2317, schematic int2 with estimated wire loads
     - 8749
     - 368.5 s
   * - b862432, int2core extracted
     - 8917
     - 383.5 s

Over the 25 cycles of the run (16 of reset) that is 357 against 350 timepoints and 15.3 against 14.7 s
a cycle on the loaded machine. So int2core's extraction costs the whole loop about 2% more timepoints and 4% more time, well inside
its share of the budget. No cause needs to be found before flash is drawn.

mod_dc whole on the first int2core layout (``make mod-dc-whole``, nine level jobs at once beside three
reltol runs and the helpers' bench runs) ran every level through without a stall, in 53700 to 60000
timepoints and 1744 to 1882 s of analysis each. The two levels that ``first_setting`` started at the
second setting (+0.4 V at tt_1v20_27c and ss_1v14_m40c) were then run at the first setting alone
(55271 and 58696 timepoints) and ran through too, so mod_dc now starts every level at the first setting.
The layout changed after that (design notes, "Second integrator settling"), and mod_dc whole ran again
on the final netlist (commit d85ad9f, whose netlists 8435d16 keeps, nine level jobs at once and little
else on eight cores), every level at the first setting, without a stall:

.. list-table::
   :header-rows: 1

   * - Level
     - tt_1v20_27c
     - ss_1v14_m40c
     - ff_1v26_85c
   * - -0.4 V
     - 58354 in 1244 s
     - 55707 in 1183 s
     - 60938 in 1329 s
   * - 0 V
     - 57711 in 1236 s
     - 53486 in 1155 s
     - 60770 in 1296 s
   * - +0.4 V
     - 59194 in 1255 s
     - 55549 in 1175 s
     - 60336 in 1273 s

That is 320 to 370 timepoints and 7.0 to 8.1 s of analysis a cycle over the 165 cycles of a level. Every
mod_dc row was met in that run (int2_peak 322, 342 and 331 mV, int2_peak_agree 6.80, 6.46 and 8.23% at
tt, ss and ff), so first_setting stays empty.

Solver setting against reltol 1e-3
----------------------------------

``make reltol-check REFERENCE=build/loop`` runs the +0.4 V level at each corner with reltol 1e-3 in
every setting, and scripts/reltol_check.tcl compares it with the same level of a whole mod_dc run: every
code from the first cycle after release, and the peaks of x1 and y. We ran it once, on the first
int2core layout (commit 67cdba9), with extra runs at reltol 2e-3:

.. list-table::
   :header-rows: 1

   * - Corner
     - Runs compared
     - Codes that differ (of 145)
     - x1 peak apart
     - y peak apart
   * - tt_1v20_27c
     - 5e-3 (2.5 ns) against 1e-3 (2 ns, after two stalls)
     - 3
     - 0.03%
     - 0.09%
   * - ss_1v14_m40c
     - 5e-3 (2.5 ns) against 1e-3 (2.5 ns)
     - 73, the first in cycle 15
     - 0.31%
     - 3.19%
   * - ss_1v14_m40c
     - 2e-3 against 1e-3 (2.5 ns)
     - 69
     - 0.70%
     - 1.50%
   * - ff_1v26_85c
     - 5e-3 (3 ns) against 1e-3 (3 ns)
     - 20, the first in cycle 90
     - 0.79%
     - 0.58%
   * - ff_1v26_85c
     - 2e-3 against 1e-3 (3 ns)
     - 20
     - 0.81%
     - 0.32%

The check fails: the setting of the level jobs does not give the same codes as reltol 1e-3 at two
corners, and at ss_1v14_m40c y's peak moves by 3.2%, over the 1% that the rule allows. Reltol 2e-3
fails the same way, so a tighter setting short of 1e-3 would not pass either. Before the codes part,
y at the held instants differs by up to 4.2 mV at ss_1v14_m40c and 1.6 mV at ff_1v26_85c, and once one
decision flips the two records follow different code sequences with the same mean: the corrected mean
codes agree to 0.0001 of a code at ss_1v14_m40c (7.20289 against 7.20281). The rows that mod_dc signs off
keep their margins over these differences (int2_peak, at most 400 mV, reads 376 mV at 1e-3 and 364 mV
at 5e-3; the mean-code rows allow 0.5% of full scale), so the level jobs stay at reltol 5e-3. Reltol 1e-3 costs about
twice the timepoints (108800 to 112500 against 55900 to 60000) and a third more time a level; whether CI
should pay that for code-exact records is left open, as R22 in the design review records.

CI with int2core extracted
--------------------------

The CI run of commit 8435d16 (``.ci/run`` in a fresh clone, empty HOME, eight cores, nothing else
running, the same machine as the run of 07ab967) took 2685 s (45 min) and 317.5 core-min (316.2 user,
1.3 system), of which the sampler placed 314.1. All three configurations ended SIGNOFF PASS. In
core-minutes:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v20_27c
     - ss_1v14_m40c
     - ff_1v26_85c
   * - mod_dc (nine level jobs and the agreement's block runs)
     - 58.9
     - 54.7
     - 62.2
   * - comp, 40 samples
     - 11.3
     - 11.2
     -
   * - comp_low, 40 samples
     - 7.4
     - 7.0
     -
   * - model
     - 5.4
     - 5.3
     - 5.3
   * - int2_settle (int2core)
     - 4.6
     - 4.6
     - 5.0
   * - int1_settle (datsam)
     - 3.7
     - 3.8
     - 3.8
   * - int1_settle (frontend)
     - 3.0
     - 3.3
     - 3.1
   * - ota1, and at ff 1.14 V and ss 85 C
     - 3.5
     - 3.4, 3.0
     - 3.4, 3.1
   * - ota2, and at ff 1.14 V and ss 85 C
     - 3.4
     - 3.5, 3.1
     - 3.1, 3.0
   * - noise
     - 2.8
     - 2.8
     - 2.7
   * - sample, bias
     - 0.7
     - 0.7
     - 0.7
   * - unit_match, 8 samples
     - 0.4
     -
     -
   * - flow, logic (no corners)
     - 0.9
     -
     -

The faults took 4.3 core-min, the two drawn cells' DRC, LVS and layout faults 0.9, and make, signoff
and the tests in the project's root 1.3.

.. list-table::
   :header-rows: 1

   * - Item
     - 07ab967
     - 8435d16
     - Budget with the whole modulator drawn
   * - whole-loop level jobs, with mod_dc's block runs
     - 165.9
     - 175.8
     - 190
   * - block benches, network runs and mismatch samples
     - 83.3
     - 91.5
     - 110
   * - model, its three corners and the faults
     - 18.7
     - 20.3
     - 40
   * - drawn-block configurations
     - 10.0
     - 24.5
     - 35
   * - logic: benches and the OpenROAD flow
     - 1.0
     - 0.9
     - 25
   * - total
     - 283.0 (279.8 placed)
     - 317.5 (314.1 placed)
     - 400

With int2core extracted CI takes 1.12 times the CPU of the last run before it on this machine, inside
the 1.3 allowed, and 45 min of wall time. The whole loop grew by 6% (mod_dc now starts every level at
the first setting, and the extraction adds about 4% a timepoint), the block benches by 10% (the network
now holds int2core's extraction in place of its schematic), and int2core's own configuration adds 14.4
core-min, most of it int2_settle. Scaled to this machine (455 core-min), the whole-loop item takes 81% of
its 190 core-min before flash adds its extraction.
