Design notes
============

Each failure met while building the first cut, with its cause and the fix. Figures name the bench and
corner that gave them; every run is a ``signoff sim signoff/datsam.toml BENCH --corner CORNER`` unless
said otherwise.

Whole loop
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - After power-up both integrator outputs sat at the supply for about ten cycles (scratch run of
       int1 and int2 at tt_1v20_27c).
     - The SC CMFB's control node has no DC path. The operating point left it at 0.13 V against the
       0.24 V it needs, and the switched capacitors move it only a few percent of the error each cycle,
       since the sinks' gates load it with far more than the CMFB capacitors.
     - First, each OTA tied its CMFB node to vbn during reset (replaced, see the next row). Now the CMFB
       keeps running in reset and rst_n is held for 16 cycles, which brings the outputs within 70 mV
       of vcm at every corner (scratch runs at the three corners).
   * - The whole loop took 54 s a cycle (``make loop8``), so one level job would take over two hours.
     - A 0.2 ns step ceiling from the transient's print step, reltol 1e-4, and 930 devices, of which
       the eight comparators are 336. See doc/cpu_budget.rst.
     - mod_dc runs at reltol 1e-3 with a 5 ns ceiling and 100 ps logic bridge edges, about 23 s a
       cycle at tt. Still over the plan's 5 s; the comparator's size is the next lever.
   * - Trapezoidal integration made Icarus report time running backwards in the cosimulation, and
       stopped with a time step too small.
     - The analog solver rejected steps after the logic had already advanced.
     - Gear integration in every whole-loop run.
   * - The whole loop stopped with a time step too small at the first decision (17 ns) and again in
       mid-run.
     - The comparators' SR latches start balanced at mid-supply after the operating point, and a
       single bridge threshold at mid-supply turned each slow crossing into a train of logic events.
     - The SR latches start decided (nodesets), and the comparator outputs enter the logic through a
       bridge with a band between 0.4 and 0.6 of the supply. The clock keeps a single threshold, since
       a band there passed p2 as 1, X, 0, which the logic took for two falling edges.
   * - The whole loop still stopped with a time step too small 6 to 9 ns into phase 1 in four of nine
       level jobs (a CI run at all three corners), as late as the twelfth cycle.
     - Icarus through d_cosim: the same deck at ss_1v14_m40c stops at 417 ns with Icarus and runs
       through 1.5 us with the same logic compiled by Verilator.
     - The transistor benches load the logic as a Verilator library (build/rtl/dwa_cosim.so, made by
       ngspice's vlnggen from the same sources). The logic bench and its reset test stay in Icarus.
   * - In the first cycles after reset y reached 699 mV and x1 380 mV at tt_1v20_27c (-0.4 V level of a
       CI run), against 293 and 277 mV once settled; int2_peak holds every cycle to 400 mV.
     - The CMFB node was held at vbn in reset. The sinks are in weak inversion, so a few mV on their
       gates is a large share of their current: at vbn they were 23% short at tt (the vbn diode ran at
       1.38 times their density) and the outputs rose to 1.1 V. The output short was a bootstrapped
       switch on rst, whose capacitor is never charged while rst is high from power-up. At release,
       Cf carried the common-mode error onto the summing nodes, which fell to 0.03 V.
     - Two steps. Resizing the vbn diode to 15.2 um (the sinks' density at balance) and holding the
       outputs at vcm through transmission gates fixed tt, but at ss_1v14_m40c 2 mV of control error
       still put the outputs at 0.86 V through the weak mid-rail gates, and y reached 794 mV after
       release (mod_dc at ss); the smaller diode also cost 25 to 50 mV of swing at ff_1v26_85c (ota1,
       ota2), so it is back at 21 um. Now no node is forced: the CMFB runs through reset and a
       transmission gate only shorts the outputs p to n (see the first row).
   * - The loop still took 18 to 21 s a cycle after the first cuts of the run time.
     - About 60 timepoints for each of ten edge groups a cycle (clock, phases, delayed phases,
       comparator decisions), at 20 ps steps through each group. The comparators' self-timed early
       reset added a group of events per comparator.
     - The comparator resets on its clock (27 devices, not 42), and mod_dc runs at reltol 2e-3 with a
       2 ns step ceiling: 544 timepoints and about 10 s a cycle at tt with two runs sharing the machine.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - OTA: a 60 um single-finger device carried about 1/60 of the expected current.
     - The model is not valid far beyond about 10 um a finger.
     - Every wide device is split into fingers of at most 4 um.
   * - OTA: 40 dB of DC gain at first.
     - The kit's Early voltage is low (about 0.9 V at L = 0.5 um), and the folding sinks limited the
       output resistance.
     - Longer channels, lower current density and a cascode on each sink: 55.5 to 56.5 dB.
   * - OTA1: tail current 121 uA at ss_1v14_m40c, under the 130 uA of the settling budget.
     - Tail sized at typical.
     - Tail widened from 250 to 280 um: 135 uA at ss.
   * - OTA benches: at ff_1v26_85c the operating point put the outputs at 0.78 V against 0.61 V in the
       transient, and at ss the common-mode loop-gain runs had settled with the input pair off, yet
       the anchor check read 0.1 mV.
     - 1 Gohm anchors leave tens of mV of error from gate leakage; the trim loop covered only the
       summing and CMFB nodes, and the forced-output AC runs re-solved their own operating point.
     - Anchors are 1 GH inductors to the transient's values (a short at DC, over 60 Gohm from 10 Hz),
       the check covers outputs too, and every AC run shares the held operating point. The ss
       common-mode margins moved from 75 to 104 degrees (OTA1) and 76 to 99 (OTA2).
   * - Comparator: a clocked-tail StrongARM read 1 at -40 mV.
     - The tail's step kicked the ladder taps by up to 250 mV through their 13 kohm.
     - An always-on weak tail, cascodes on the input drains and 0.1 pF on each tap.
   * - Comparator: nodes collapsing after the decision kicked the taps by 70 mV at reset.
     - The latch nodes were restored only when the clock fell.
     - First a self-timed early reset once the SR latch agreed with the decision (15 devices in each
       comparator). It added a group of events per comparator to every cycle of the whole loop and was
       taken out: the comparator resets while clk is low. The taps are then within about 1.5 mV of their
       value at the next decision (comp at tt_1v20_27c, 100 mV kick, 12 ns time constant), 2.4% of a
       quantizer step, an error that the loop shapes like the quantizer's own.
   * - A shared comparator clock, a pulse of 20 ns from each rising edge, left the taps within 0.2 mV,
       but the whole loop stopped with a time step too small in four of nine level jobs (mod_dc at the
       three corners, all at the pulse's end, 16 to 27 ns after the edge), also with a weak pull-down
       that spread the end over a few ns.
     - The pulse's end resets all eight comparators at once, away from any clock edge. What stalls the
       solver there was not found.
     - Taken out again. With the comparators on clk, six level jobs at tt_1v20_27c and ss_1v14_m40c
       (mod_dc, a run that still held the CMFB node in reset) ran through without a stall.
   * - Comparator: -13.9 mV of offset at ss from the SR latch.
     - A NAND latch directly on the latch nodes loads them by the held state.
     - Inverter buffers and a NOR latch.
   * - Comparator: 8.5 mV sigma over 12 samples with 2 um^2 inputs.
     - At the outer thresholds only the upper input pair conducts (weak inversion), as the second
       review of the plan predicted.
     - Inputs of 3.92 um^2: 5.8 and 5.4 mV sigma over 40 samples at tt (comp, comp_low).
   * - Logic in cosimulation: the pointer moved twice a cycle.
     - With a band between the bridge thresholds, p2 passed through X, and 1 to X to 0 is two falling
       edges for the RTL.
     - One threshold at mid-supply for the clock input.
   * - Phase generator: no operating point at ss_1v14_m40c.
     - The non-overlap latch has two stable states and the solver's stepping failed.
     - A nodeset on the latch, in every deck that holds the generator.
   * - Phase generator: 0.71 ns of non-overlap at tt.
     - Gap inverters too fast.
     - Gap inverters at L = 1.5 um: 1.68 ns at ff.
   * - Bootstrap: the pass device stayed on for 7 ns after the enable fell at ss, draining the boost
       capacitor.
     - No device pulled its gate off.
     - A PMOS that pulls that gate to vdd while en is low.
   * - Noise bench: operating points fell back to the transient method and left 1 Gohm nodes unsettled.
     - Gate leakage through the anchors.
     - 1 GH inductor anchors, as later in the OTA benches.
   * - Noise and sample benches: the transient's first step, or the operating point, failed ('timestep
       too small') after the reset changes, at tt_1v20_27c with one netlist and at ss_1v14_m40c and
       ff_1v26_85c with the next.
     - Both decks started from an operating point that holds latches, a bias cell with a start-up branch
       and, in the noise bench, 1 GH anchors; whether the solver finds it changed with small edits of the
       netlist (a switch's width, a 1 Mohm resistor on an idle node).
     - Both start from power-up (uic: every node at 0 V, the supplies on). The noise bench holds reset
       for 2 us while the CMFB brings the outputs in, then reads the last two cycles of the following
       microsecond: 47.6, 55.7 and 62.8 uV at ss, tt and ff, as before (scratch runs). The sample bench
       reads 0.0049% at ss and 0.0042% at tt.
   * - OTA benches: the first cut's OTA1 read 2.6 dB more DC gain in its own network (DC sweep) than in the
       old ideal-capacitor fixture (staircase transient): 58.14 against 55.54 dB at tt_1v20_27c, 60.64
       against 56.45 at ss_1v14_m40c and 56.69 against 54.66 at ff_1v26_85c.
     - Two differences. The network holds the summing nodes where the real switches leave them, 50 to
       60 mV below vcmi at tt (R20), while the fixture held them at vcmi; the pair's tail then has more
       headroom. The staircase also averaged each level over two clock periods, switching transients
       included. At tt the AC loop gain at 1 kHz divided by the feedback factor (0.73 in phase 2, about
       0.9 in phase 1) gives 57.1 to 57.3 dB, within 1 dB of the sweep.
     - The network and the sweep stay, since they measure the OTA where it works. The gain and swing
       targets of the redesign (58 dB, 500 mV) are held on this bench. Both benches share
       benches/lib/network.sp and benches/lib/ota_loop.sp with the noise bench.
   * - Sample bench: 3.4% residue.
     - It read the plate during the p1 edge, where the top switch's charge injection kicks it.
     - The residue is read 1 ns before the edge: 0.004% at tt.

Limits still missed
-------------------

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Row
     - Best figure
     - Attempts so far
   * - ota1_gain
     - 54.66 dB at ff_1v26_85c
     - First cut: a 34 um^2 input pair gave 54.93 dB; a longer NMOS cascode (L = 1.2 um) gave 55.3 dB
       but cost phase margin (57 degrees) and swing (399 mV); moving the sink drain by 10 mV either way
       gave nothing. Gain boosting of the NMOS cascode is the next attempt.
   * - ota1_swing
     - 398.8 mV at ff_1v26_85c
     - Wider PMOS cascodes and sinks raised it from 299 to 424 mV on the old operating point; on the
       corrected one it reads 399 mV. The swing staircase's steps of 25 mV set its resolution.
   * - noise
     - 62.8 uVrms at ff_1v26_85c
     - None yet. OTA1's sinks and top sources make 37% of its noise against 21% for the input pair,
       so their gm relative to the pair is the lever.
