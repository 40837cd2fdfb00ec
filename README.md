# DATSAM

DATSAM is a second-order, 9-level switched-capacitor delta-sigma modulator for the baseband receive
path of a narrowband radio, on IHP SG13G2. At a 10 MHz clock and an oversampling ratio of 32 it
digitizes a 156.25 kHz band from a 1 Vpp differential full scale, set by a 0.5 V reference from the
bench. The feedback DAC rotates its eight unit capacitors by data weighted averaging (DWA), which
shapes their mismatch out of band. A test-mode pin bypasses the rotation, so that a tester can screen
unit mismatch from the bitstream.

Everything is built from sg13_lv MOS, cap_cmim and rppd at 1.14 to 1.26 V and -40 to 85 C. The first
integrator's core (OTA1, Cf1, its switches, the sixteen DAC units and the input bootstraps) is drawn in
Magic and signed off as the cell frontend; every bench that holds it simulates its extracted netlist.

```
 vinp/vinn ─►[ int1: OTA1, Cf1 4 pF ]─x1─►[ int2: OTA2, Cf2 200 fF ]─y─►[ flash: 8 StrongARM + rppd ladder ]
                ▲ 8 x 125 fF units/side         ▲ Ci2 + 8 x 25 fF units/side          │ therm[7:0]
                └──────────────── DAC drivers ◄─┴──── sel[7:0] ◄──[ DWA logic, rtl/dwa.sv ]◄┘
                                                                          │ code[3:0]
   phase generator: p1, p2, delayed copies and complements from clk; bootstrapped mid-rail switches
```

The loop is a feedback (CIFB) pair of delaying integrators, x1 += 0.25 (u - v) and y += 2 x1 - v in
volts, with NTF = (1 - z^-1)^2 and STF = z^-2. The eight DAC units of int1 also sample the input; the
eight units of int2 sample x1 beside Ci2, so x1 and the DAC reach int2 through 400 fF and 200 fF on
Cf2 = 200 fF.

## Results

The figures below come from one CI run (`.ci/run` with an empty HOME in a fresh clone, 2026-12-21, commit
46e5886, 74 min on eight cores, with a crossings run sharing the machine for its first 40 min). It ended
SIGNOFF OPEN for signoff/datsam.toml, with every failed row on the pending list, and SIGNOFF PASS for
signoff/frontend.toml. Every bench that holds the drawn core (ota1, ota2, noise, int1_settle, mod_dc)
simulated its extraction; signoff's row lines say "on the schematic" for kind models, and its notes list
the cells that stayed schematic. Phase margins are the worse of the two held phases.

| Row | Limit | tt_1v20_27c | ss_1v14_m40c | ff_1v26_85c | Status | Source |
|---|---|---|---|---|---|---|
| ota1.dc_gain_db | at least 55 | 61.85 | 62.91 | 60.42 | met | extracted |
| ota1.pm_deg | at least 60 | 76.2 | 76.1 | 74.6 | met | extracted |
| ota1.cm_pm_deg | at least 45 | 95.7 | 96.6 | 100.6 | met | extracted |
| ota1.swing_mv | at least 400 | 497.9 | 551.6 | 405.3 | met | extracted |
| ota2.pm_deg | at least 60 | 81.2 | 82.3 | 80.3 | met | schematic OTA2 beside the extracted core |
| ota2.cm_pm_deg | at least 45 | 96.9 | 91.8 | 99.2 | met | as above |
| ota2.swing_mv | at least 400 | 637.7 | 694.3 | 532.0 | met | as above |
| int1_settle.settle_ns | at most 40 (30 stretch) | 24.04 | 24.48 | 23.90 | met | extracted |
| core_settle (signoff/frontend.toml) | at most 40 (30 stretch) | 24.04 | 24.48 | 23.90 | met | extracted |
| noise.inband_uvrms (estimate from .noise and kT/C) | at most 60 | 42.98 | 36.87 | 48.17 | met | extracted |
| comp.offset_mv, sigma of 40 samples at +218.75 mV | at most 10 | 5.02 | 5.43 | | met | schematic |
| comp_low.offset_mv, sigma of 40 samples at -218.75 mV (project row) | at most 10 | 5.46 | 5.74 | | met | schematic |
| bias.startup_us, later of the two cells | at most 10 | 0 | 0 | 0 | met | schematic |
| bias.vcmi_mv (project row) | 150 to 400 | 244.9 | 184.8 | 309.4 | met | schematic |
| sample.residue_pct (project row) | at most 0.01 | 0.0031 | 0.0035 | 0.0026 | met | schematic |
| unit_match.spread_ratio, mean of 8 samples (project row) | 0.5 to 2 | 0.947 | | | met | schematic |
| logic.failures, logic.unknown_outputs | 0 | 0, 0 | | | met | RTL in Icarus |
| mod_dc.gain_error_pct | at most 2 | 0.183 | | | met | extracted core in the whole loop |
| mod_dc.code_error_pct | at most 2 | 0.073 | 0.098 | 0.067 | met | as above |
| mod_dc.int1_peak_mv | at most 400 | 251.4 | 262.1 | 253.5 | met | as above |
| mod_dc.int2_peak_mv | at most 400 | 326.4 | 350.1 | 319.6 | met | as above |
| mod_dc.power_mw | at most 2.6 | 1.198 | | | met | as above |
| mod_dc.incm_error_mv (project row) | at most 10 | 2.12 | 2.35 | 2.57 | met | as above |
| frontend DRC, LVS | clean, match | clean, match | | | met | layout |

The comparator columns give the tt_1v20_27c and ss_1v14_m40c mismatch runs. Two project rows added
after that run hold OTA2's swing at the 85 C crossings with 1.14 V (476.9 and 510.4 mV in
`make crossings`).

The whole modulator converts on transistors at every corner: in each of the three level jobs (-0.4, 0
and +0.4 V differential) it runs 16 reset cycles, 16 settle-in cycles and 128 counted cycles. At
tt_1v20_27c the mean codes were 0.789, 4.000 and 7.211 against 0.795, 4.000 and 7.205 for a reference
of 0.4992 V at the pins (corrected by x1's change over the window: 0.795, 3.999 and 7.203).

The crossings of supply, temperature and passives (doc/crossings.rst) leave one case open: OTA1's swing
at 85 C with 1.14 V (299.3 mV fast, 352.9 mV slow). Figures that need long records (SNDR, the test-mode
spur) will come from the real-number model, which is not built yet. The rows that are not met, and the
parts not built, are listed in signoff/pending, which CI prints.

The drawn core is shown below (doc/frontend_layout.png, made by `make layout-png`).

![frontend layout](doc/frontend_layout.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | analog in | input, common mode 0.6 V, full scale +-0.25 V on each pin |
| vrefp, vrefn | analog in | 0.85 V and 0.35 V from the bench |
| vcm | analog in | 0.6 V from the bench, output common mode of both OTAs |
| clk | in | 10 MHz, 50% duty; phase 1 while high |
| rst_n | in | low: integrators reset (summing nodes at VCMI, outputs shorted p to n), DWA pointer and code cleared; the CMFB keeps running. Hold it low for at least 16 clock cycles after power-up, and allow 16 more cycles before the output is used: the OTAs' output common mode is then in, and OTA1's input common mode within 10 mV of VCMI (row int1_input_cm) |
| tmode | in | high: DWA bypassed, units used in thermometer order from unit 0 |
| code[3:0] | out | output code 0 to 8, registered at the end of each phase 2 |
| vdd, vss | supply | 1.14 to 1.26 V |

In the transistor benches the DWA logic runs as rtl/dwa.sv inside ngspice's d_cosim, compiled by
Verilator (ngspice's vlnggen). Icarus through d_cosim stopped the whole loop with a time step too small
whenever the analog solver stepped back after a logic event; the logic's own bench and reset test run
in Icarus.

## Tools

The project needs ngspice 45, xschem, Magic, KLayout's Python module (PYTHON_EXE), Icarus Verilog, Verilator
with g++, the IHP SG13G2 kit under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME, Tcl with tcllib, and `signoff`, the sign-off command installed on the chip machine. signoff runs the benches at
the corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

On a fresh machine, from the project's root:

    make typical      # the whole modulator on transistors at tt_1v20_27c, three DC levels
    make check        # CI: netlists, logic, measurement tests, signoff run, pending list

`make test` runs the measurement tests alone and `make bench BENCH=ota1 CORNER=ss_1v14_m40c` one bench
at one corner. `make loop8` runs the whole loop for eight cycles to measure its run time. `make layout`
draws the core into build/layout, `make layout-png` redraws doc/frontend_layout.png, and `make crossings`
runs each block's shortest bench at the crossings of supply, temperature and passives (outside CI,
doc/crossings.rst). `make flow` takes the DWA logic through the OpenROAD flow into build/flow and prints
its worst slack and routing violations. After a signoff run, `make plots` draws the datasheet's plots
from the model bench's run at tt_1v20_27c and `make datasheet RUN="..."` writes its table of rows
(gnuplot is needed for the plots). `tclsh scripts/unit_weights.tcl NETLIST` prints the DAC units of an
extracted core with their wiring couplings.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematics) |
| spice/ | hand-written levels: frontend (the drawn core), int1, int2, quantizer, dwa_logic, datsam |
| layout/ | Magic script of the core, and the scripts that finish its GDS and draw its PNG |
| rtl/ | DWA logic |
| model/ | real-number model of the loop in SystemVerilog, around rtl/dwa.sv |
| flow/ | OpenROAD flow set-up for the DWA logic: config, SDC, the flow script and its report parser |
| benches/ | ngspice decks, the whole-modulator and model commands and their Tcl measurements (benches/lib) |
| tb/ | logic benches, one of them around the model |
| tests/ | tcltest files for the measurements, cases and fault patches |
| signoff/ | configurations (datsam, frontend), locked limits (copies) and the pending list |
| scripts/ | netlisting, logic build, crossings run, plots, datasheet table and the unit-weight report |
| doc/ | datasheet and its plots, review table, run-time record and design notes |
