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

doc/datasheet.md holds every row of the specification with its limit, its figure at each corner, its
source (model, schematic or extracted) and the run that made it, with the plots, the operating
conditions and the tester's procedure for the test mode. signoff/pending is empty: every row is
expected to be met.

The last CI run that finished whole was that of commit 46e5886 (74 min on eight cores, SIGNOFF OPEN
for signoff/datsam.toml with only the model and the flow pending, SIGNOFF PASS for
signoff/frontend.toml). Since then the model, the flow, the mended unit array and the OTA1 bias change
came in. The first CI run with them (commit cde15e8) was stopped after 36 min, because the model's
block decks ran all at once beside the level jobs and starved them (doc/cpu_budget.rst). The CI run of
commit bd801b1 had not finished as a whole when this was written. The figures of the new parts come
from its finished benches and from single runs, named where they are given:

| Figure | Limit | Value | Run |
|---|---|---|---|
| model.sndr_db at -6 dBFS | at least 66 (70 stretch) | 70.24, 70.38, 69.02 (tt, ss, ff) | model benches of the CI run of bd801b1 |
| model.spur_rise_db | at least 10 | 14.83, 17.07, 15.13 | as above |
| model.screen_margin_db (project row) | at least 6 | 12.30, 12.90, 12.13 | as above |
| mod_dc.model_agree_pct | at most 0.5 | 0.098 (tt) | mod_dc on the tree of 8e2f927 (first unit array), the agreement recomputed from its waveforms by the code of efe77b3 |
| mod_dc.int1_peak_agree_pct, int2_peak_agree_pct (project rows) | at most 10 | 0.12, 4.81 (tt) | as above |
| flow.setup_slack_ns, hold_slack_ns, route_violations | at least 0, at least 0, 0 | 4.567, 0.157, 0 | make flow, e5f3367 |
| logic.failures, unknown_outputs | 0, 0 | 0, 0 | logic bench with the model, 69485bd |
| ota1.swing_mv at ff, 1.14 V, 85 C and at ss, 1.14 V, 85 C (project rows) | at least 400 | 412.2, 460.3 | ota1 bench with the bias change (doc/crossings.rst) |
| unit spread of the drawn DAC | | 0.043% | scripts/unit_weights.tcl on the mended core |
| core_settle (signoff/frontend.toml: DRC, LVS, pex, layout fault) | at most 40 (30 stretch) | 24.11, 24.38, 23.90 (tt, ss, ff) | CI run of bd801b1, SIGNOFF PASS for frontend |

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
