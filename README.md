# DATSAM

DATSAM is a second-order, 9-level switched-capacitor delta-sigma modulator for the baseband receive
path of a narrowband radio, on IHP SG13G2. At a 10 MHz clock and an oversampling ratio of 32 it
digitizes a 156.25 kHz band from a 1 Vpp differential full scale, set by a 0.5 V reference from the
bench. The feedback DAC rotates its eight unit capacitors by data weighted averaging (DWA), which
shapes their mismatch out of band. A test-mode pin bypasses the rotation, so that a tester can screen
unit mismatch from the bitstream.

Everything is built from sg13_lv MOS, cap_cmim and rppd at 1.14 to 1.26 V and -40 to 85 C. The first
integrator's core (OTA1, Cf1, its switches, the sixteen DAC units and the input bootstraps) is drawn in
Magic and signed off as the cell frontend; every bench that holds it simulates its extracted netlist,
Magic's extraction with parallel fingers merged and shorted dummies dropped (`make extraction`,
layout/reduce.tcl).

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
conditions and the tester's procedure for the test mode. Its rows table comes from the CI run of
commit 0b3455d (`.ci/run` in a fresh clone on eight cores, 2026-12-22).

That run took 116 min (6975 s), under the two hours that CI allows and over the 90 min we aim for
(doc/cpu_budget.rst). signoff/frontend.toml: SIGNOFF PASS (DRC, LVS, pex, lock, the layout fault;
core_settle 24.05, 24.33 and 23.82 ns at tt, ss and ff). signoff/datsam.toml: every row met, locked
and project, and the three planted faults caught; it ended SIGNOFF FAIL only because signoff/pending
still listed int2_peak_agree, which that run met (8.99% at ff_1v26_85c, where the run of 8182727, with
its levels at reltol 5e-3, gave 10.34%). The pending list is now empty, so the same figures give
SIGNOFF PASS; no whole CI run of the tree with the empty list has been made. The stretch row
sndr_stretch, which gates nothing, gave 69.02 dB at ff_1v26_85c against 70.

<!-- rows begin -->
<!-- rows end -->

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
from the model bench's run at tt_1v20_27c (gnuplot is needed), and `make datasheet RUN="..."` writes the
table of rows into the datasheet and this README. `make schematics-png` draws the OTA1 and comparator
sheets (xschem's SVG, turned into PNG by rsvg-convert from librsvg2-bin). `tclsh
scripts/unit_weights.tcl NETLIST` prints the DAC units of an extracted core with their wiring couplings.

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
