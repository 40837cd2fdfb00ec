Design review
=============

The plan was reviewed before design work began, by readers who had only the requirements and the plan.
They worked concrete cases by hand and with small models of the loop equations, and simulated nothing.
Each finding below was checked against the plan and the kit, and the plan was changed where it held.
No limit was eased. A second reading of the plan later added cases C1 and C2.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Mid-rail switches barely conduct at ss_1v14_m40c: a transmission gate at 0.6 V has both devices in
       subthreshold, about 25 ns on a 125 fF unit, with a signal-dependent residue of percents.
     - high
     - Every mid-rail switch that samples (vin, x1, the Ci2 short) is an NMOS driven by a bootstrap cell
       (bootsw), VGS about VDD. Switches at VCMI and vrefn are plain NMOS, at vrefp plain PMOS. The reset
       short across the outputs is a transmission gate: a bootstrap on rst is never charged while rst is
       high from power-up, and the short is static and carries only the differential current of the
       OTA's offset.
     - Bench ``sample``: one unit's network at 0.35, 0.6 and 0.85 V at every corner, project row
       ``sample_residue``. Bench ``bootsw``: gate drive and time constant at every corner.
   * - R2
     - The OTA benches' operating point is wrong when the summing nodes and the CMFB control node float:
       the kit's gate current pulls them away, and seven rows rest on that point.
     - high
     - Each floating node is anchored to the value that a transient of the same deck settled to. The
       anchors are 1 GH inductors rather than 1 Gohm resistors: gate leakage through 1 Gohm still moved
       the operating point by up to 0.24 V at ff. Since the OTAs are measured in their own networks, DC
       gain and swing come from a DC sweep of one anchored summing node in the held integrating phase,
       around the checked operating point (see R17).
     - Benches ``ota1``, ``ota2`` and ``noise`` print ``anchor_mv`` over the summing nodes, the CMFB node
       and the outputs, held to 5 mV by project rows; tests/ota.test feeds the check a 6 mV error, which
       must fail.
   * - R3
     - The mean code of a level includes x1's move to its new level, about 0.6% of full scale.
     - high
     - 16 settle-in cycles after reset, then the plain mean over 128 counted cycles, with the mean corrected
       by x1's change printed beside it.
     - ``mod_dc`` prints raw and corrected means; tests/modulator.test checks both procedures on a record
       with a known answer.
   * - R4
     - The whole loop on transistors is slow: 384 cycles in one job exceed the run time a corner may take.
     - high
     - Three concurrent single-thread ngspice jobs, one per level, each from reset. Faults aim at block
       benches.
     - ``make loop8`` (8 whole-loop cycles at typical) and the CI runs, recorded in doc/cpu_budget.rst. A
       level job takes about 60 min of CPU, against the plan's 15 min, and 103 to 108 min of wall time in
       CI; the whole CI run of 0b3455d took 116 min, inside the two hours that CI allows and over the
       plan's 90 (8182727: 143 min, with a stalled level run again); the mod_dc rows are met.
   * - R5
     - The ladder's current through the bench's 50 ohm sources lowers the reference by over 1%.
     - medium
     - 2 kohm segments (8 uA, 0.16%); figures use vrefp - vrefn measured at the pins.
     - ``comp`` follows the taps over one period after a decision; they end about 1.5 mV from their
       value at the next edge (the comparators reset while clk is low), which its post step reports in
       place of ``tap_recovery_ns``. ``mod_dc`` prints the reference at the pins.
   * - R6
     - A plain short across Cf during reset sets OTA1's input common mode to 0.6 V, above the PMOS pair's
       range at the slow corner.
     - medium
     - In reset the summing nodes are tied to VCMI and the outputs shorted p to n (intsw), in both
       integrators. The CMFB keeps running in reset, so the outputs' common mode, and through Cf the
       summing nodes', is the working one at release; rst_n is held low for 16 cycles.
     - ``mod_dc`` prints OTA1's input common mode at the first counted cycle at every corner.
   * - R7
     - With a -6 dBFS tone the end units of the thermometer order rarely toggle, so a tester misses two of
       eight units.
     - medium
     - Test tone at 0.8 of full scale; spur_rise is the smallest rise over the eight single-unit cases.
       The model showed two more limits, so the tester's tone lies near 10 kHz and the record holds
       2^16 codes (design notes, Model), and the project row ``screen_margin`` holds the nominal chip's
       test-mode spur clear of the bound that a 1% error exceeds.
     - The model bench prints the eight rises and their minimum (spur_rise) and the screen margin.
   * - R8
     - Slewing was budgeted with the whole tail on one side; a folded cascode slews each side on half.
     - medium
     - OTA1 tail at least 130 uA at the slow corner.
     - ``int1_settle`` at ss_1v14_m40c.
   * - R9
     - A 15 uV flicker budget needs input devices whose capacitance breaks the settling budget.
     - medium
     - One input-pair size, about 30 um^2 each; flicker budget 20 uV.
     - ``noise`` and ``int1_settle`` from the same netlist.
   * - R10
     - 2 um^2 comparator pairs give about 6.7 mV of offset; larger pairs load y with a capacitance that no
       OTA2 budget carried.
     - low
     - Design target 7 mV; the comparators' input capacitance counts in OTA2's load.
     - ``comp`` and ``comp_low`` rows; ``ota2`` loaded by the comparators' inputs.
   * - R11
     - int2's noise was referred to the input without the 1/g1 factor.
     - low
     - 12 uV carried for int2; Ci2 plus the DAC units sampling x1 stay at 400 fF per side.
     - ``noise`` prints int2's share.
   * - R12
     - Tap recovery and the model's agreement rest on measured values that the plan did not route to the model.
     - low
     - The agreement run uses zero offsets, nominal caps and the reference as measured at the pins.
     - ``model_agree`` row: mod_dc runs the model with the input and reference as measured in each
       level's run.
   * - C1
     - The outer comparators are worse than the one at balance: at +-218.75 mV at ss_1v14_m40c two input
       gates sit near 0.49 V and the offset sigma may reach 11 mV, while a bench at balance shows 7 mV.
     - medium
     - The comparator is sized at the outermost trip points.
     - ``comp`` runs the +218.75 mV comparator (locked row), ``comp_low`` the -218.75 mV one (project row),
       40 samples each at tt_1v20_27c, and the project rows ``comp_offset_slow`` and
       ``comp_offset_low_slow`` hold both to 10 mV over 40 samples at ss_1v14_m40c.
   * - C2
     - A bias cell that never starts passes the start-up row, because its leakage is also its final current;
       and the chip has two bias cells.
     - medium
     - The bench ramps both bias cells with their OTAs as loads, checks the final current against its design
       value, and prints a failing start-up time for a cell that stays dead.
     - ``bias`` prints ``startup_us`` (the later cell) and ``live_pct``.

Second review
-------------

The landed first circuit and the plan's second part (OTA1 at the fast corner, drawn core, model, logic
flow, datasheet) were read a second time, as netlists, results and the whole-loop waveforms of a CI run.
Nothing was simulated for that reading; the fixes below were.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R13
     - OTA1's folding sinks were 720/1 um devices in weak inversion, so with the top sources they made 37%
       of its noise, and the noise row failed at ff_1v26_85c (62.8 uV).
     - high
     - Sinks and top sources in strong inversion (100/2 um and 110/1 um, 10 um fingers), with local
       references for their gates. Design target 54 uV at every corner.
     - ``noise`` at the three corners (extracted core: 42.98, 36.87 and 48.17 uV at tt, ss and ff); ``make crossings``.
   * - R14
     - One cascode level gave about 55 dB: gain 54.66 dB and swing 398.8 mV at ff_1v26_85c.
     - high
     - Gain boosting of OTA1's NMOS cascodes (one PMOS-input booster per side), targets 58 dB and 500 mV.
       The boosters' slow doublet is checked by the 0.2% settling row.
     - ``ota1`` in its own network (extracted core: 61.85, 62.91 and 60.42 dB, swing 497.9, 551.6 and 405.3 mV at tt, ss and ff); ``int1_settle`` at the three corners (extracted core: 24.04, 24.48 and 23.90 ns).
   * - R15
     - Extraction makes one PSP instance of every finger; the first cut's OTA1 had 928 fingers.
     - high
     - OTA1 has 157 fingers and OTA2 132 (10 um fingers, valid in this kit's model).
     - The extracted core holds 235 MOS fingers (157 of them OTA1's), 140 cmim and one rppd; a whole-loop run of 33 cycles on it is recorded in doc/cpu_budget.rst, and so is the wall time of each CI run.
   * - R16
     - In kind analog a row fails while its bench holds a listed cell that has no layout.
     - high
     - signoff/frontend.toml lists frontend alone; its schematic includes its leaf netlists, and the
       int1_settle deck includes the neighbouring schematic cells.
     - ``signoff run signoff/frontend.toml`` (SIGNOFF PASS: DRC and LVS clean, core_settle met at the three corners, the planted top-plate fault caught by LVS).
   * - R17
     - Inside an extracted cell, device names change and nested paths are not rewritten, so capacitance
       reads and anchors on inner nodes break silently.
     - high
     - The OTA, noise and int1 benches hold the core as a top-level instance (benches/lib/network.sp)
       and bring each CMFB node out through a zero-volt source at the top level. signoff renames the core's inner nodes on that instance (xcore.xota.cmc becomes xcore.xota_cmc in the extracted netlist). The noise bench counts int1's units in the simulated netlist, schematic or extracted, and takes one unit's capacitance at the corner from a reference unit beside the circuit.
     - ``ota1``, ``ota2``, ``noise`` and ``int1_settle`` at the three corners.
   * - R18
     - int1 and the DAC level would both have held the core's parts, and a Cf1 drawn as units against a
       one-square schematic differs by 1.1% in area.
     - medium
     - spice/frontend.sp is the one level that holds OTA1, Cf1, the switches, units and bootstraps;
       spice/int1.sp holds it with the bias cell and drivers and replaces the old int1 and DAC levels.
       Cf1 is written as 32 units of 9.07 um (m=32) and drawn so.
     - LVS of frontend; ``mod_dc``.
   * - R19
     - model_agree cannot catch a broken parameter path, since an ideal model agrees within 0.03%.
     - medium
     - Peak-agreement project rows and a low-gain test case come with the model. The model then showed
       that the held peaks at +-0.4 V move by less than 2% from ideal OTAs to 40 dB ones, so the peaks
       do not catch a 40 dB OTA either. The parameter path is tested on its own instead: every block
       figure, printed with a known value, must reach its model parameter.
     - Project rows ``int1_peak_agree`` and ``int2_peak_agree`` (held peaks at the two levels with an
       input); tests/model.test: ``path-1`` (parameter path) and ``lowgain-1`` and ``lowgain-2`` (a
       recorded 30 dB case that an ideal model fails on the mean code).
   * - R20
     - The OTA outputs started at the supply and their common-mode fall in reset pulled vcmi, and the
       summing nodes tied to it, 190 mV down at tt; the first counted cycle opened with OTA1's input
       common mode 54 to 75 mV low.
     - medium
     - vcmi comes from 20 uA into 10.8 kohm (was 4 uA into 54 kohm), and OTA1's strong-inversion sinks
       load the CMFB node far less, so the common mode is in before rst_n rises. rst_n stays 16 cycles.
     - Project row ``int1_input_cm``: mean summing-node voltage against vcmi at the first counted cycle,
       at most 10 mV: 2.12, 2.35 and 2.48 mV at tt, ss and ff on the extracted core (mod_dc with
       ``DATSAM_MOD_DC_CYCLES="16 1"``, 16 reset, 16 settle-in and one counted cycle at 0 V).
   * - R21
     - The decimator's start-up falls inside its own record, and the first code after reset enters it
       as negative full scale.
     - high
     - Open, with the decimator: records start at least 1024 cycles after release, the decimator takes
       mid-scale on the first edge after reset, and the datasheet states fill and group delay.
     - The decimator bench's SNDR row and the reset test (open).
   * - R22
     - The solver rule forbade the setting that CI runs at: reltol 5e-3, KLU and gmin were never
       compared with reltol 1e-3.
     - high
     - ``make reltol-check`` compares one whole level at each corner with reltol 1e-3: every code and the
       peaks of x1 and y within 1%. It fails at ss_1v14_m40c (73 of 145 codes, y's peak 3.2% apart) and
       ff_1v26_85c (20 codes); reltol 2e-3 fails the same way, and the corrected mean codes agree to
       1e-4 of a code. The level jobs stay at 5e-3; the rule is not met and stays open.
     - The recorded run in doc/cpu_budget.rst ("Solver setting against reltol 1e-3").
   * - R23
     - The CPU targets were not itemized.
     - high
     - The budget by item in doc/cpu_budget.rst, filled from each CI run's own CPU record
       (scripts/cpu_record.tcl).
     - doc/cpu_budget.rst's table at the landing of int2core.
   * - R24
     - With the decimator in its own flow, the hand-off of code to the CIC is timed by neither flow.
     - medium
     - Open, with the decimator: the DWA logic and the decimator as one design in one flow.
     - The flow bench's hold slack (open).
   * - R25
     - Ci2 as 16 units a side would weigh x1 by three in int2, since int2's DAC units also sample x1.
     - high
     - Ci2 and Cf2 are each eight 25 fF units a side, written so in spice/int2core.sp and
       xschem/int2in.sch, and drawn so in the array.
     - The model's printed ci2 and unit2 from the extraction (0.992 of Cf2 and 0.126 to 0.127 each at
       tt_1v20_27c in the CI run of 8435d16, wiring included); mod_dc's int2_peak.
   * - R26
     - Benches reached int2's inner nodes by hierarchical path, which an extracted int2core turns into
       new, unconnected nodes.
     - high
     - int2core brings cmc, bp, gsh, gxp and gxn out as ports, the network decks write the int2 level out
       at their top level, the noise bench counts int2's sampling units from the netlist, and the model
       reads int2core. tests/nodes.test fails any bench whose anchored, forced, set or probed node has a
       single element (it found benches/bias.sp one node short of OTA2's new port).
     - tests/nodes.test; ota2, noise and model at the three corners in CI.
   * - R27
     - The int2 feedback fault patched Cf2 in spice/int2.sp, which no longer holds it.
     - high
     - The fault writes Cf2 as four units a side in spice/int2core.sp and gives the layout script's right
       Cf2 block yp and yn as top-plate nets, so its units short out; it builds with ``make netlists
       layout extraction``. In the CI run of 8435d16 the model on the patched extraction printed ci2
       1.98 of Cf2 and unit2 0.252 to 0.255 (0.99 and 0.126 to 0.128 without the fault) and sndr_db
       47.94 at ff_1v26_85c.
     - The fault's run in CI, aimed at sndr_fast_hot (caught).
   * - R28
     - comp and comp_low would run their mismatch rows on an extracted flash.
     - medium
     - Open, with flash: comp and comp_low keep the schematic comp and ladder cells.
     - comp_offset rows (open).
   * - R29
     - The CPU of two more extractions was unsettled.
     - medium
     - int2core landed alone. ``make loop8`` gave 2% more timepoints and 4% more time on its extraction,
       and mod_dc ran whole on the new netlist before CI, which renewed first_setting.
     - The runs in doc/cpu_budget.rst ("Second integrator drawn").
   * - R30
     - The plan gave comparator j the taps 16+j and 16-j; the quantizer uses 9+2j and 23-2j.
     - low
     - Open, with flash: the table is corrected in the plan, and flash's LVS and comp_low will hold it.
     - LVS of flash; comp_low (open).
   * - R31
     - Every leaf schematic was a grid of devices joined by net labels, with no wires (ota1.sch: 38
       devices, 0 wires), so a designer could not see a topology at review.
     - medium
     - OTA1, the comparator, OTA2 and int2in are redrawn as wired sheets, signal flow from top to bottom
       with both halves mirrored, and the datasheet shows them (``make schematics-png``). Each sheet
       keeps its devices in their old order, so its netlist is the same as before byte for byte and the
       seeded mismatch draws stay where they were. Open: the ladder, redrawn with flash, and the other
       leaf sheets after it.
     - The sheets as drawn (doc/ota1_schematic.png, doc/comp_schematic.png, doc/ota2_schematic.png,
       doc/int2in_schematic.png); ``make netlists``.
   * - R32
     - The drawn core's floorplan leaves much of its box empty and runs long wires: 381 fF of wiring on
       each of x1p and x1n.
     - low
     - Open, for the modulator's top level. int2core, drawn the same way, carried so much wiring at
       first that int2 missed its settling row; shorter spines and a wider OTA2 tail mended that
       (doc/design_notes.rst, "Second integrator settling"), and it still holds about 90 fF on each
       summing node.
     - The extractions' capacitances at that review (open).
   * - R33
     - screen_margin judges one draw of offsets and unit errors; other draws at the kit's sigma put
       good chips above the -79 dBFS bound.
     - medium
     - Open; the datasheet's test mode states it.
     - None run.
