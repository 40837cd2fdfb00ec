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
   * - A d_cosim delay of 3.5 ns in place of 50 ps, meant to keep d_cosim from cutting analog steps back
       (the stalls, doc/cpu_budget.rst), broke the loop: from cycle 24 of a scratch run at +0.4 V,
       tt_1v20_27c, the code stayed at 8 while x1 rose 6 mV a cycle, because sel1 stayed low with all
       eight comparators high.
     - d_cosim hands an output on at once when it comes less than one delay after its input, so with a
       delay longer than the step it does so for every input. When two inputs that each change an
       output fall within one analog step, it hands on twice in one call, and the second hand-over
       marks the outputs that the first one changed as unchanged, so that change is lost. At 50 ps a
       late output makes d_cosim cut the step back to its input instead, and the next input is passed in
       the next step.
     - The delay stays at 50 ps (spice/dwa_logic.sp). At 50 ps the outputs follow the inputs in every
       cycle of a scratch run at +0.4 V (sel holds as many units as therm in each phase 2).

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
       benches/lib/network.sp and its transient, benches/lib/network_tran.sp, with the noise bench.
   * - Sample bench: 3.4% residue.
     - It read the plate during the p1 edge, where the top switch's charge injection kicks it.
     - The residue is read 1 ns before the edge: 0.004% at tt.

OTA1 redesign
-------------

OTA1 stays a PMOS-input folded cascode with an SC CMFB on the folding sinks, but every current source now
runs in strong or moderate inversion from references made inside the cell, and the NMOS cascodes are gain
boosted. The cell takes only vbp from the bias cell (vbpc, vbnc and vbn stay in its port list, unused).

- M24 copies 11 uA from vbp into three local references: vsn (a diode at the sinks' density), vsp (the
  density of the tail, top sources and booster tails) and vpc (a narrow diode that puts the top sources at
  their saturation voltage).
- The SC CMFB refreshes to vsn instead of vbn, so the sinks sit at their own density when the outputs are
  at vcm.
- Each NMOS cascode has a booster: a PMOS pair (fold node against vfr) with a current-source load on vsn,
  27 uA at tt. vfr is an NMOS follower from vsn with the sinks' channel length, so the fold nodes track the
  sinks' saturation voltage over the corners.
- The top sources carry 0.57 of the tail (see the failures below).
- 2 x 60 fF between the outputs narrows the band of thermal noise that phase 2 folds into the signal band.
  About two thirds of OTA1's in-band figure came from above 300 MHz.
- Every finger is at most 10 um wide: 38 MOS devices and 157 fingers, against 928 fingers in the first cut.

The attempts were measured on the old ideal-capacitor fixture. The final circuit is given on the present
benches (``signoff sim signoff/datsam.toml BENCH --corner CORNER``), which simulate the extracted core;
on the schematic the same benches gave 61.78, 62.82 and 60.38 dB, 493.2, 542.6 and 416.6 mV, and
10.78, 14.92 and 7.65 ns of settling.

.. list-table::
   :header-rows: 1

   * - Figure, extracted core
     - tt_1v20_27c
     - ss_1v14_m40c
     - ff_1v26_85c
   * - ota1.dc_gain_db
     - 61.85
     - 62.91
     - 60.42
   * - ota1.swing_mv
     - 497.9
     - 551.6
     - 405.3
   * - ota1.pm_deg, worse phase
     - 76.2
     - 76.1
     - 74.6
   * - ota1.cm_pm_deg, worse phase
     - 95.7
     - 96.6
     - 100.6
   * - noise.inband_uvrms
     - 42.98
     - 36.87
     - 48.17
   * - int1_settle.settle_ns
     - 24.04
     - 24.48
     - 23.90

The tail carries 248 uA at tt and 169 uA at ss. OTA1 takes 0.75 mW at tt against 0.47 mW before.

.. list-table::
   :header-rows: 1

   * - Attempt (old fixture)
     - Change
     - Gain dB / PM deg / swing mV
   * - first cut
     - none
     - ff 54.66 / 62.6 / 398.8, noise 62.79 uV
   * - 1
     - boosters with mirror loads
     - tt 59.47 / 11.1 / 549.1
   * - 2
     - boosters with current-source loads
     - ss 60.49 / 67.3 / 599.1, tt 60.35 / 68.5 / 549.2, ff 60.09 / 67.3 / 424.4, noise ff 55.85 uV
   * - 3, 4
     - booster pair 10 um, top sources 80 um, refresh 150 then 55 fF
     - tt 57.71 / 63.9 / 573.8 and 61.27 / 63.5 / 524.3, ff transient stopped
   * - 5
     - top sources at half the tail
     - tt 60.15 / 67.4 / 549.2, ff 59.78 / 66.3 / 149.7 (dead state)
   * - 6, 7
     - top sources at 0.64 of the tail, then 120 um with a 190 um tail
     - ff 56.71 / 67.5 / 399.1 and 57.36 / 63.3 / 424.1
   * - 8
     - top sources 110 um, tail 180 um
     - ss 59.60 / 67.5 / 574.1, tt 59.29 / 68.6 / 524.1, ff 58.68 / 67.6 / 424.2, noise ff 56.73 uV
   * - 9
     - 2 x 125 fF between the outputs
     - ff swing 374.1, noise ff 49.94 uV
   * - 10 (final)
     - 2 x 60 fF between the outputs
     - ff 58.67 / 69.5 / 424.2, noise ff 52.55 uV

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A PMOS finger wider than about 14 um carries too little current (18 um: 12 to 29% short against
       5 um fingers; scratch deck at -40, 27 and 85 C).
     - The kit's PMOS model. NMOS fingers follow a smooth narrow-width trend up to 60 um.
     - Fingers of at most 10 um, where both types stay within 3% of the 5 um density.
   * - Boosted OTA1 with mirror-loaded boosters: 11.1 degrees of phase margin (ota1 at tt_1v20_27c).
     - The boosters' NMOS mirror put a pole near 100 MHz inside the booster loop.
     - A PMOS pair with a plain current-source load on vsn: 68.5 degrees.
   * - At ff the fold nodes sat 70 mV above the sinks' saturation voltage (scratch).
     - A fold reference of a current into a resistor spreads 2:1 over the corners, the saturation voltage
       only 1.7:1.
     - A follower from the sink reference with the sinks' channel length.
   * - OTA1 dead for about 1 us at ff_1v26_85c (swing 149.7 mV); in another variant the transient stopped
       with a time step too small.
     - With the top sources at half the tail or less, a fully steered pair took the whole sink current,
       the cascode turned off and its booster held it off.
     - Top sources at 0.57 of the tail.
   * - 150 fF refresh capacitors, to bring the CMFB in sooner: 57.7 dB at tt against 61.3 dB.
     - A refresh capacitor is a switched resistor of 1/(fC), 0.67 Mohm from each output.
     - Back to 55 fF.
   * - 2 x 125 fF between the outputs: swing 374.1 mV at ff_1v26_85c.
     - At +-0.4 V out the output common mode fell 70 mV after a CMFB edge and took 150 ns to recover.
     - 2 x 60 fF.

After power-up with reset held, int1's output common mode comes within 50 mV of vcm after 13, 15 and 18
cycles at ss, tt and ff (scratch runs of the noise deck). The CMFB node needs about eight cycles to climb,
then the error falls by about a quarter each cycle, the ratio of the refresh to the sense capacitors.

Reset and common mode
---------------------

In the CI run of the first cut the OTA outputs started at the supply, and their common-mode fall in reset
pulled vcmi through Cf1 and the reset switches. In ``make loop8`` at tt_1v20_27c, vcmi fell from 246 to
58 mV in cycles 6 to 15 and the first counted cycle opened with OTA1's input common mode 101 mV below it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Input common-mode error 101 mV at the first cycle after reset (``make loop8``, tt_1v20_27c).
     - vcmi was 4 uA into 54 kohm with 1 pF, and the reset ties 8 pF of Cf1 to it while the outputs fall
       0.55 V.
     - vcmi from 20 uA into 10.8 kohm: 24 mV with the first-cut OTA1. With the redesigned OTAs and the
       extracted core the error at the first counted cycle of mod_dc (16 reset and 16 settle-in cycles)
       is 2.12, 2.35 and 2.48 mV at tt, ss and ff (mod_dc with one counted cycle,
       ``DATSAM_MOD_DC_CYCLES="16 1"``).

OTA2 at the 85 C crossings
--------------------------

The first cut of OTA2 met its swing row at the three sign-off corners but gave 313.7 mV at ff_1v14_85c
and 377.9 mV at ss_1v14_85c on the present bench. Each output had three NMOS devices under it (a 300/1 um
weak-inversion sink, a sink cascode and the output cascode), and the cascode gates came from the shared
bias cell, whose resistor drops do not track the top sources' saturation voltage. We took the sink
cascodes out and gave OTA2 its own references (sinks at gm/Id 10 at 85 C, 60/2 um; a low-density diode
for the NMOS cascodes; a top-source density below that of vbp), with 10 um fingers: 132 devices in place
of 417. OTA2 draws 200 uA at tt, 30 uA more than before.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_m40c
     - ff_1v26_85c
     - ff_1v14_85c
     - ss_1v14_85c
   * - ota2.swing_mv
     - 637.0
     - 695.5
     - 532.2
     - 476.9
     - 510.1
   * - ota2.pm_deg
     - 81.24
     - 82.41
     - 80.26
     - 80.45
     - 81.12
   * - ota2.dc_gain_db
     - 48.33
     - 50.25
     - 47.18
     - 46.93
     - 47.05

The DC gain falls from 55 to 61 dB to 47 to 50 dB, since the NMOS side's output resistance is now the
sink's 20 to 26 kohm times the cascode's gain. With a feedback factor of about 0.22, int2 then leaks about
2% a cycle, which moves the second NTF zero to 0.98 and raises the in-band quantization noise by about
0.2 dB (27.5 to 28.3 uV, an estimate). noise.int2_uvrms is 15.74 uV at ff_1v26_85c against 15.90 before.
A second attempt with 90/3 um sinks gave 428.1 mV at ff_1v14_85c, because the larger sink gates slowed the
CMFB and the outputs had not settled by the end of the bench's transient.

Drawn core
----------

The drawn core is one Magic script, layout/frontend.tcl. Devices come from the kit's generators with gate
contacts below each finger; sources and drains rise to metal3 tracks above each row, gates drop to tracks
below it, and each net's tracks meet on metal4 spines. The unit array (22 x 6 plates: a dummy ring around
16 Cf1 columns, with the 16 DAC units in the middle four columns) sits above the rows; its p and n halves
mirror about the horizontal axis. OTA pairs are split ABBA, with a dummy finger at each end of the input
pair. The output compensation pair (C5, C6) sits in the capacitor stack beside the array. The core
covers 118,510 um^2, and its extraction holds 235 MOS fingers, 140 cmim and one rppd. The benches
simulate it with parallel devices merged and shorted dummies dropped, 131 MOS and 26 cmim
(layout/reduce.tcl, doc/cpu_budget.rst).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - LVS reported vinp shorted to vinn and every port to vss.
     - Magic's load read the previous run's frontend.mag from build/, so old geometry survived.
     - The script deletes its old cells first.
   * - Drain and source of single-finger devices shorted.
     - The MOS generator labels one finger D, S, G and several D0, S1, G0; a missing label leaves the
       cursor where it was.
     - Label names chosen by finger count.
   * - LVS saw no resistor.
     - Magic writes the rppd without EXTBlock (111/0).
     - layout/extblock.py adds the layer over the rppd's pSD.
   * - DRC: M2.b (40), TV1.d (71), M3.d (1).
     - The generator's gate and drain stubs 0.1 um apart on 0.5 um devices; TopMetal1 must enclose
       TopVia1 by 0.42 um; a missing pad at the resistor's via stack.
     - Short gates stay on metal1 and drop below the device; metal6 runs 0.32 um past every via area
       with a 3 um row gap; a metal3 pad.
   * - The schematic's estimated wire loads failed LVS.
     - signoff's LVS refuses ideal elements, cparasitic among them.
     - They left spice/frontend.sp; the benches simulate the extracted core (2.6 pF of wiring in all).
   * - Extracted settling 47.5 ns against 10.1 ns on the schematic.
     - p1 and p2 ran beside OTA bias and booster nodes (2.6 fF p1 to a booster gate), and the input risers
       beside the unit bottom plates (3.8 fF per unit).
     - CMFB switches moved to the switch rows, input tracks shielded by vss, summing-path tracks ordered
       topp, sp, vcmi, sn, topn, top-plate spines in the column gaps: 24.04, 24.48 and 23.90 ns
       (``signoff run signoff/frontend.toml``).

   * - int1's DAC units differed by 1.307% (side means 124.97 to 126.62 fF, ``tclsh
       scripts/unit_weights.tcl`` on signoff's extraction of the earlier layout), with units 0, 2, 5
       and 7 as the outliers.
     - Those four units sit in the outer rows, where each column's outermost bottom-plate spines ran
       4 to 5 um beside a top-plate spine from the array down to the switch rows (1.1 to 1.4 fF each,
       topp to bn0 and bn2, topn to bp0 and bp2, in a Magic extraction with plates, sheets and spines
       labelled apart). In the n switch row's channel the topn track faced
       bn0's at 1.6 um wherever vrefn's short track left a gap (2.2 fF). Each half column's metal6 ran
       1.9 um past its outer unit's edge to the TopVia1 island but stopped 0.8 um inside the inner
       unit's edge (0.35 fF more on the outer units), and the outer units' spines crossed under the
       sheets in the row gaps (up to 0.1 fF).
     - vss metal4 lines fill the two outer spine slots of every unit column, from the top unit down past
       the lowest unit track, and vrefn's track runs the length of topn's. A DAC column's sheet now
       stays inside both outer edges and reaches its island through a 1.64 um strap, and the inner edge
       gets the same strap, TopVia1 and metal5. Grounded metal5 lies between the sheets and the spines
       in the row gaps. The spread is 0.043% (side means 125.84 to 125.90 fF on the p side, 125.83 to
       125.93 fF on the n side) on the extraction of ``signoff run signoff/frontend.toml``, whose
       settling row reads 23.85 to 24.43 ns over the three corners.

These figures are Magic's coupling model, so the units match to the accuracy of that model. The top
plates now carry 114 and 116 fF of wiring (109 and 104 fF before), more of it to vss.

Matching bench and planted faults
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - unit_match: every unit read 0.2% low.
     - With a 20 ps step ceiling, integrating the top-plate current lost charge at the switch edges.
     - A 5 ps ceiling: without mismatch the bench reads 124.83 fF against the kit's 124.84 fF, with no
       spread across the eight units.
   * - A start-up device drawn too weak did not fail bias_startup: M7 at l=10u or l=100u gave 0 us at
       all three corners, M5 at l=100u 0.275 us and at l=1000u 8.3 us at ss (bias deck run alone).
     - Any injected current above about a nanoampere starts the beta multiplier, and each of these
       sizes still drove more than that.
     - The planted fault draws the live detector M6 62 um wide in place of 0.62 um, a dropped "0.". On
       the present bias cell it leaves both cells dead at ss_1v14_m40c (1000 us) and starts them in
       1.04 us at tt_1v20_27c (``signoff sim`` on a patched copy), so bias_startup catches it at ss.

A fault is run alone with ``signoff sim`` on a patched copy or a small configuration holding its bench
and row; ``signoff run ... --only faults`` first runs every row on a clean copy, mod_dc included.

Logic flow
----------

``make flow`` and the flow bench run flow/flow.tcl, which takes rtl/dwa.sv through the stock
OpenROAD flow on the ihp-sg13g2 platform (synthesis, floorplan, placement, clock tree, global and detailed
routing, fill, final report) into build/flow, or into the bench's own folder under signoff. The flow loads
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries together, so its repairs see both corners. A
last OpenROAD step on the routed design times each corner alone with the flow's extracted parasitics,
and the script prints the worst setup and hold slack of the two and the detailed router's violations.
The SDC derates every cell and net by 5%, early and late, and adds 0.2 ns of setup and 0.05 ns of hold
uncertainty. Inputs are driven by sg13g2_buf_4, sel carries 20 fF (a DAC driver and its wire) and code 10 fF.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Constraint (phase 2 high from 52 to 98 ns of the 100 ns cycle, registers on its falling edge)
   * - therm
     - Valid 10 ns after phase 2 falls. The earliest change is 1 ns after it, the generator's gap at
       the fast corner, since the comparators fire on phase 1.
   * - sel
     - Settled 4 ns before phase 2 rises, 50 ns after it falls. Held until phase 2 falls, when the top
       plates let go.
   * - code
     - Taken by logic on the next falling edge, with 5 ns left for its wiring and setup.
   * - rst_n, tmode
     - Asynchronous and static: a 10 ns bound and no hold check.

``make flow`` on commit e5f3367 took 2 min 46 s with two cores (56 s of it detailed routing), and
``signoff sim signoff/datsam.toml flow`` gave the same figures in 2 min 56 s. Synthesis gave 183 cells,
repair and the clock tree 212, on a 6,985 um^2 core at 33% utilisation.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Where
   * - Worst setup slack
     - 4.567 ns
     - The 10 ns bound from tmode to sel at the slow corner. Clocked paths have 36.12 ns (therm to sel).
   * - Worst hold slack
     - 0.157 ns
     - The pointer's own feedback at the fast corner, above the flow's 0.1 ns repair margin with no
       hold buffer
   * - Violations after detailed routing
     - 0
     - 46 after the first pass

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first final report put phase 2's falling edge at 50 ns.
     - The global-route step writes a reference SDC and then makes the clock again from its period
       alone, so every later stage lost the waveform.
     - The SDC is sourced again after global routing (POST_GLOBAL_ROUTE_TCL).
   * - The first flow script found no hold slack in the final report.
     - The stock final report gives only the worst setup slack, taken over both corners at once.
     - The corner step above. Its worst slacks must agree with the final metrics to 0.6 ps, or the
       script fails.

The stock flow places fill after detailed routing, where the router never checks it. Our fill (no decap
cells) goes in just before detailed routing instead.

Model
-----

model/datsam_model.sv is the loop in real numbers, one clock cycle per step, around rtl/dwa.sv itself.
In phase 1 the flash compares y with the ladder's thresholds plus each comparator's offset, int1 samples
the input with its noise and int2 samples x1. In phase 2 each integrator takes the charge of its
sampled input and of its DAC units as sel sets them, leaks by its OTA's finite gain, settles with its
OTA's time constant and clips at its OTA's linear swing. The DWA logic registers the pointer and the
code when phase 2 falls.

The model bench (benches/model.tcl) and mod_dc take its parameters from block runs at their own corner,
through signoff's header and netlist (benches/lib/blocks.tcl writes the decks, benches/lib/loop_model.tcl
reads the figures). The ota1, ota2 and noise benches each start the same network from power-up; the
block run holds their analyses in one deck (benches/lib/model_blocks.sp), so the network's transient
runs once a corner, and the benches' own post steps read its records.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Source
   * - OTA gain and linear swing
     - the ota1 and ota2 benches' analyses (dc_gain_db, swing_mv)
   * - OTA time constant
     - 1/(2 pi f) of the loop crossover in the integrating phase, printed by the same analyses
   * - Phase 2 width
     - phasegen bench (p2_ns)
   * - Thresholds and reference
     - a parts deck: the ladder's taps and vrefp - vrefn at the pins
   * - Unit weights
     - the simulated netlist: each unit's cmim, plus its top plate's wiring capacitance to its own
       bottom plate, less that to the other side's, over Cf1 (or Cf2), with each cmim geometry's
       capacitance from the parts deck
   * - Noise
     - the noise bench's analysis, as a Gaussian at the input with sigma = inband sqrt(OSR)
   * - Comparator offsets and unit errors (model bench only)
     - seeded draws at the 10 mV limit and at the kit's 1%/sqrt(area)

An earlier cut timed each integrator from int1_settle's 0.2% settling time, but that run took 20 min
of CPU at one corner, so both now use their OTA's crossover; the error left after 46 ns is below 1e-3
either way. The int2 coefficients first counted only Ci2 as sampling x1, which gave y += 3 x1 - v and
a start-up overshoot to 425 mV in the model; int2's DAC units sample x1 too, so each of its units is
counted in both terms.

SNDR and the test-mode screen
.............................

On the first layout the model gave 69.94, 70.19 and 68.95 dB at -6 dBFS at tt, ss and ff (``signoff
sim`` of the model bench on commits 8e2f927 to 6df3fe9), against 66 dB and the 70 dB stretch. The extracted core's units
differ by up to 1.3% through their top-plate couplings (``tclsh scripts/unit_weights.tcl``), which DWA
shapes out of band.

The first spur_rise run used the SNDR tone near 30 kHz with 2^14 cycles and gave 7.07 dB at tt. Two
things held it down. The comparator offsets, drawn at the 10 mV limit, give the quantizer harmonics
that the NTF suppresses by only 45 dB at 120 kHz, so with DWA the largest in-band spur was the fourth
harmonic at -80 dBFS. And with units 0 and 7 toggling only near the peaks, and unit 2 already 0.7% low,
a 1% error on some units raised the test-mode spur to no more than -73 dBFS. With the tone near 10 kHz
the quantizer's harmonics sit under 60 dB or more of noise shaping while a unit error's harmonics up to
the 15th stay in band, and 2^16 cycles lower the shaped noise in each bin by 6 dB. spur_rise is then
16.95, 13.86 and 19.93 dB at tt, ss and ff. The datasheet gives this as the tester's procedure.

The same runs showed the screen's real limit. In test mode a chip with no unit off already had its
largest spur at -62.1 dBFS (tt) from the units' own 1.3% spread, above the -72.8 dBFS that a 1% error
on unit 2 gave, so a tester could not have told a good chip from one with a unit 1% off. The project
row ``screen_margin`` (the smallest 1%-error spur over the nominal chip's spur, at least 6 dB) holds
this. It was -10.7 dB at tt and -9.06 dB at ff. The couplings came from the array's routing, which was
mended (Drawn core above). On the mended core the units agree within 0.043%, and the model bench at tt
gives SNDR 70.68 dB, spur_rise 14.81 dB and a screen margin of 12.37 dB: the nominal chip's largest
test-mode spur is -85.1 dBFS and a 1% error on any unit gives at least -72.8 dBFS (``signoff sim`` of
the model bench at tt_1v20_27c on commit d99cbb9 with the mended layout).

Agreement with the transistors
..............................

mod_dc runs the model at its three levels with its reset and windows, the input and reference as
measured at the pins, zero offsets, the netlist's units and no noise. It prints both codes' histograms
and compares the mean codes (model_agree) and the peaks of x1 and y as held in phase 1 of each cycle
(project rows ``int1_peak_agree`` and ``int2_peak_agree``, within 10% of the transistors' largest).
The transistors' own peak rows (int1_peak_mv, int2_peak_mv) take the largest value at any time,
including the transitions inside each phase, which the model does not have.

In the model, the held peaks at +-0.4 V barely depend on the OTAs' gain (within 2% from ideal down to
40 dB, 7% at 30 dB), and the mean code moves by 0.1% of full scale at 40 dB and 0.6% at 30 dB. So
neither DC figure catches a 40 dB OTA. tests/model.test covers the parameter path itself (each block
figure, printed with a known value, must reach its model parameter) and holds a recorded 30 dB case
(tests/cases/low_gain.txt, from the model through scripts/low_gain_case.tcl), which an ideal model fails
on the mean code and the model with the case's gains passes.

In the CI run of 8182727 int2's held peak missed its 10% at ff_1v26_85c (10.34%), with the levels
mostly at reltol 5e-3. In the CI run of 0b3455d, every level at reltol 2e-3 on the reduced extraction,
the mean codes agree to 0.098% at worst, the held int1 peaks to 1.96% and the held int2 peaks to 3.12,
3.70 and 8.99% at tt, ss and ff: all met, with 1% to spare at ff, where the model holds y at 286.8 mV and
the transistors at 267.8 mV (-0.4 V).

We looked for the cause in that run's waveforms. A least-squares fit of y at each phase 1 on the
previous cycle's y, x1 and code reproduces the transistors' y to 0.004 to 0.17 mV rms, and its
coefficients are the model's within 1 to 2%: y is kept at 0.987 to 0.994 a cycle (the model's leak,
0.992 at tt), x1 enters with 1.95 to 1.97 (2 times the model's scale of 0.989) and the DAC with 0.98 to
0.99 of its unit. So int2 itself is not the difference. The quantizer is: reading which y gave which code,
the comparators at +-218.75 mV trip near +-210 mV at tt and near +-195 to +-202 mV at ff, but at their
taps at ss (219 and -217 mV), while the comparator benches find a mean offset of about 1 mV there. With
thresholds 4 to 8% inside the taps the loop keeps y that much lower, which is the agreement's figure at
each corner (3.1, 3.7 and 9.0%). Something in the loop moves the outer comparators' trip points inward,
most at the fast corner: the OTA2 output and the taps as the comparators' sources while eight of them
regenerate, or y's motion at the decision. The model takes its thresholds from the taps; a block run of
the quantizer as the loop drives it would give it the trip points instead. The row holds for now, with
little margin at ff.

Planted fault
.............

tests/faults/int2_feedback.patch writes int2's Cf2 at 8.13 um square in place of 11.5 um. Half of Cf2
doubles both of int2's coefficients, y clips at OTA2's swing and SNDR falls to 46.36 dB at ff_1v26_85c
(``signoff sim`` of the model bench on a patched copy). The block benches do not see it.

Limits and targets still missed
-------------------------------

Every locked row of the three sign-off corners is met on the extracted core, and so is every project
row in the CI run of 0b3455d, int2_peak_agree at ff_1v26_85c with 1% to spare (above, Agreement with
the transistors). The
first cut's misses (ota1_gain 54.66 dB, ota1_swing 398.8 mV and noise 62.8 uV at ff_1v26_85c) were
closed by the redesign above, and OTA1's swing at the hot low-supply crossings by the bias change in
doc/crossings.rst. What remains are design targets, which no row holds:

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Target
     - Best figure
     - Note
   * - OTA1 gain of 58 dB at every corner and crossing
     - 56.40 dB at ff_1v14_85c, 57.31 dB at ss_1v14_85c (the row asks 55 dB)
     - The bias change that gave the crossings their swing costs 2 to 3 dB of gain
       (doc/crossings.rst). At the three sign-off corners the gain is 58.44 dB or more.
   * - sndr stretch of 70 dB
     - 69.02 dB at ff_1v26_85c (70.24 and 70.38 dB at tt and ss), model benches of the CI runs of bd801b1 and 8182727
     - The in-band noise (47.5 uV at ff against the ideal loop's 27.5 uV of quantization noise) sets it;
       the locked 66 dB row is met.
   * - CI within 90 min on eight cores
     - met: 40 min in the CI run of 07ab967, after 116 min in the CI run of 0b3455d
     - The nine whole-loop level jobs set it, about 18 min of CPU each at reltol 5e-3 with KLU
       (doc/cpu_budget.rst, "CPU by bench in CI").

Schematic sheets
----------------

OTA1 and the comparator were redrawn with wires (R31 in doc/design_review.rst).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The redrawn comparator moved comp_offset from 5.02 to 6.55 mV sigma at tt_1v20_27c and
       comp_offset_low from 5.46 to 7.10 mV (CI run of 828ef33, against that of 0b3455d), with a netlist
       whose sorted lines were unchanged.
     - xschem writes the devices in the order of the sheet, and the kit draws each instance's mismatch in
       instance order, so the same seeds fell on other devices: another draw of the same 40 samples.
     - The devices keep their old order in both sheets, and each netlist is compared with the old one
       byte for byte.


Second integrator settling
--------------------------

int2core was drawn with the same rows, channels and spines as the core, and its first extraction missed
int2_settle at every corner. Four attempts, each measured with int2_settle on the extraction at
ss_1v14_m40c (signoff sim, one run):

.. list-table::
   :header-rows: 1
   :widths: 28 36 22 14

   * - Layout or circuit
     - Wiring on the extraction
     - Cause found
     - int2_settle at ss
   * - First layout (b862432): bootstraps between the OTA rows and the switch rows, every plate spine
       reaching all of its net's tracks
     - sp 108 fF, topp 171 fF, yp 235 fF (yp to yn 76 fF); unit bottom plates 0.3 to 6.5 fF to the top
       plates, so the model read int2's units 0.114 to 0.140 of Cf2 and screen_margin fell to 1.8 dB at
       tt_1v20_27c
     - unit, summing and output nets ran some 200 um of parallel metal4 from the array down to their
       rows
     - not settled when phase 2 ends (57.6 ns; 53.9 at tt, 50.5 at ff)
   * - Switch rows right under the array, bootstraps lowest, vss spines between the DAC columns'
       top-plate and bottom-plate spines
     - unit couplings 0.3 to 0.8 fF (screen_margin 12.9 dB again); yp 226 fF
     - the outputs' spines still ran the whole height three times
     - not settled (54.1 ns)
   * - Plate spines beyond a net's first reach only its nearest track; p and n tracks apart
     - sp 90 fF, topp 145 fF, yp 140 fF
     - as above
     - 45.6 ns
   * - yp's and yn's full spines in different blocks
     - yp 137 fF
     - OTA2's tail, 51 uA at ss, slews y for the first 15 ns, then the loop settles with about 10 ns
     - 45.3 ns (41.3 at tt, 38.2 at ff)
   * - OTA2's tail 140 um in place of 110 um (about 65 uA at ss)
     - unchanged
     -
     - 39.7 ns

The summing nodes still carry about 90 fF each and the top plates 145 fF, mostly as couplings between
the two sides (sp to sn 34 fF, topp to topn 48 fF), against 20 fF each in the old estimate. OTA2's rows
moved little with the wider tail (swing 647, 691 and 559 mV, phase margin 83.8, 84.6 and 83.1 degrees at
tt, ss and ff, extracted int2core in signoff sim). A compact floorplan of int2core with the array beside the
switch rows is left for the modulator's top level (R32).
