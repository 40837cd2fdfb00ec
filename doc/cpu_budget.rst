Run time of the whole loop
==========================

The whole modulator on transistors is the longest simulation of the project. It holds about 930 devices
(table below), most of them PSP transistors through OSDI, and every one is evaluated at every Newton
iteration. The plan budgeted 5 s a cycle and 15 min a level job. The first whole-loop runs show that
the quantizer dominates and that the budget is not met.

Device count
------------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
   * - quantizer (eight comparators of 42, ladder of 40)
     - 376
   * - DAC (eight drivers of 18, eight units of 8, two bootstraps of 11)
     - 230
   * - int2 (bias 19, OTA2 34, switches 7, four bootstraps, Ci2, eight units)
     - 173
   * - phase generator
     - 76
   * - int1 (bias 19, OTA1 34, switches 7, one bootstrap, Cf1)
     - 73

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
in the cosimulation. mod_dc uses gear at reltol 1e-3 with a 1 ns step ceiling; the block benches keep
gear at 1e-4.

At that tolerance some level jobs stopped with a time step too small at a comparator decision, four of
nine in each of three CI runs, mostly within the first seven cycles. The stall depends on the step
sequence (the same deck run to another stop time passes the same point), so mod_dc runs such a level
again with a step ceiling of 0.8 ns, then 0.6 ns, and fails if the third run stalls too. That does not
cure every case: the 0 V level at ss_1v14_m40c stalls at 417 ns with a 1 ns ceiling and at 17 ns with
0.8 and 0.6 ns, all inside reset. During reset the OTA outputs sit near 1.1 V, because the CMFB node is
held at vbn, about 7 mV below its working value, so the comparators decide on y with a common mode far
from 0.6 V; the comparators' self-timed reset is the other suspect. A comparator with fewer devices is
also the main lever on the run time.

CI runs
-------

In the CI run of commit e8b3845 (``make check``, nine level jobs at once with the block benches on eight
cores), the -0.4 V level at tt_1v20_27c ran 90 cycles in 2920 s of analysis before a stall at 9.0 us:
79321 timepoints, 880 a cycle, 32 s a cycle. The other tt levels were still running after 65 min. A level
job therefore needs more than an hour under CI load, against the plan's 15 min. The mod_dc bench now
stops at 45 min, which fails its rows visibly (they are on the pending list) and bounds CI at about
50 min; that bound is an estimate, since no whole CI run finished with it during this session.
