# DATSAM

DATSAM is a second-order, 9-level switched-capacitor delta-sigma modulator for the baseband receive
path of a narrowband radio, on IHP SG13G2. At a 10 MHz clock and an oversampling ratio of 32 it
digitizes a 156.25 kHz band from a 1 Vpp differential full scale, set by a 0.5 V reference from the
bench. The feedback DAC rotates its eight unit capacitors by data weighted averaging (DWA), which
shapes their mismatch out of band. A test-mode pin bypasses the rotation, so that a tester can screen
unit mismatch from the bitstream.

Everything is built from sg13_lv MOS, cap_cmim and rppd at 1.14 to 1.26 V and -40 to 85 C.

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

Each figure is from the schematic (the core is not drawn yet) and names the run that made it. A run is
`signoff sim signoff/datsam.toml BENCH --corner CORNER` on this tree unless the table says otherwise.

RESULTS_TABLE

Figures that need long records (SNDR, the test-mode spur) will come from the real-number model, which
is not built yet. The rows that are not met, and the parts not built, are listed in signoff/pending,
which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | analog in | input, common mode 0.6 V, full scale +-0.25 V on each pin |
| vrefp, vrefn | analog in | 0.85 V and 0.35 V from the bench |
| vcm | analog in | 0.6 V from the bench, output common mode of both OTAs |
| clk | in | 10 MHz, 50% duty; phase 1 while high |
| rst_n | in | low: integrators reset, CMFB control nodes at their bias, DWA pointer and code cleared |
| tmode | in | high: DWA bypassed, units used in thermometer order from unit 0 |
| code[3:0] | out | output code 0 to 8, registered at the end of each phase 2 |
| vdd, vss | supply | 1.14 to 1.26 V |

## Tools

The project needs ngspice 45, xschem, Icarus Verilog, the IHP SG13G2 kit under PDK_ROOT, Tcl with
tcllib, and `signoff`, the sign-off command installed on the chip machine. signoff runs the benches at
the corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

On a fresh machine, from the project's root:

    make typical      # the whole modulator on transistors at tt_1v20_27c, three DC levels
    make check        # CI: netlists, logic, measurement tests, signoff run, pending list

`make test` runs the measurement tests alone and `make bench BENCH=ota1 CORNER=ss_1v14_m40c` one bench
at one corner. `make loop8` runs the whole loop for eight cycles to measure its run time.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematics) |
| spice/ | hand-written levels: dac, int1, int2, quantizer, dwa_logic, datsam |
| rtl/ | DWA logic |
| benches/ | ngspice decks, the whole-modulator command and their Tcl measurements (benches/lib) |
| tb/ | logic benches |
| tests/ | tcltest files for the measurements, cases and fault patches |
| signoff/ | configuration, locked limits (a copy) and the pending list |
| doc/ | review table, run-time record and design notes |
