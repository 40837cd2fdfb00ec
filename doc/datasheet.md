# DATSAM datasheet

DATSAM is a second-order, 9-level switched-capacitor delta-sigma modulator on IHP SG13G2 for the
receive path of a narrowband radio. It samples at 10 MHz with an oversampling ratio of 32, so its
signal band is 156.25 kHz, and its full scale is 1 Vpp differential, set by a 0.5 V reference. The
feedback DAC has eight 125 fF cmim units per side, rotated by data weighted averaging (DWA). A
test-mode pin bypasses the rotation so that a tester can screen unit mismatch from the bitstream.

```
 vinp/vinn ─►[ int1: OTA1, Cf1 4 pF ]─x1─►[ int2: OTA2, Cf2 200 fF ]─y─►[ flash: 8 StrongARM + rppd ladder ]
                ▲ 8 x 125 fF units/side         ▲ Ci2 + 8 x 25 fF units/side          │ therm[7:0]
                └──────────────── DAC drivers ◄─┴──── sel[7:0] ◄──[ DWA logic ]◄──────────┘
                                                                       │ code[3:0]
   phase generator: p1, p2, delayed copies and complements from clk
```

The loop is a feedback (CIFB) pair of delaying integrators. In volts, with v the DAC level
(±0.5 V differential):

    x1[n+1] = x1[n] + 0.25 (u[n] - v[n])
    y[n+1]  = y[n]  + 2 x1[n] - v[n]

so NTF = (1 - z^-1)^2 and STF = z^-2. The flash compares y with thresholds at ±31.25, ±93.75,
±156.25 and ±218.75 mV differential, taken from a 32-segment ladder across the reference.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | analog in | input, common mode 0.6 V, full scale ±0.25 V on each pin |
| vrefp, vrefn | analog in | reference, 0.85 V and 0.35 V |
| vcm | analog in | 0.6 V, output common mode of both OTAs |
| clk | in | 10 MHz, 50% duty; phase 1 while high |
| rst_n | in | low: integrators reset, DWA pointer and code cleared |
| tmode | in | high: DWA bypassed, units used in thermometer order from unit 0 |
| code[3:0] | out | output code 0 to 8, registered at the end of each phase 2 |
| vdd, vss | supply | 1.14 to 1.26 V |

The output code counts the comparators that tripped, so the mean code is 4 + 8 vin/(2 vref) for a
differential input vin and a reference vref = vrefp - vrefn.

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply vdd | 1.14 to 1.26 V |
| Temperature | -40 to 85 C |
| Process corners signed off | tt_1v20_27c, ss_1v14_m40c (slow, low supply, cold), ff_1v26_85c (fast, high supply, hot) |
| Clock | 10 MHz, 50% duty, edges of 0.5 ns |
| Reference | 0.85 V and 0.35 V, each from at most 50 ohm |
| vcm and input common mode | 0.6 V, each from at most 50 ohm |
| Reset | rst_n low for at least 16 cycles after power-up; the output is valid 16 cycles after rst_n rises |
| tmode | static during a conversion |

## Performance

The figures of every row of the specification, at each corner, with their source and the run that
made them, are in the table below. Source "model" means the real-number model of the loop in Icarus,
whose parameters come from block simulations at the same corner (OTA gain, swing and crossover, the
ladder taps, the in-band noise estimate, and the unit capacitors of the extracted core with their
wiring couplings). "Extracted" means a bench that simulates the extraction of the drawn core.

Key figures of the model on the final tree, from the model bench of the CI run of commit bd801b1 (that
run had not finished as a whole when this page was written; its model benches had):

| Figure | tt_1v20_27c | ss_1v14_m40c | ff_1v26_85c |
|---|---|---|---|
| SNDR at -6 dBFS near 30 kHz, 2^14 codes (at least 66, 70 stretch) | 70.24 dB | 70.38 dB | 69.02 dB |
| spur_rise, smallest of the eight single-unit cases (at least 10) | 14.83 dB | 17.07 dB | 15.13 dB |
| Screen margin (project row, at least 6) | 12.30 dB | 12.90 dB | 12.13 dB |
| Test-mode spur of a chip with no unit off | -85.1 dBFS | -85.7 dBFS | -84.6 dBFS |
| Smallest test-mode spur with one unit 1% off | -72.7 dBFS | -72.8 dBFS | -72.5 dBFS |

The table of every row below is written by `make datasheet` from a CI run's values and names that run.

<!-- rows begin -->
<!-- rows end -->

## Plots

The four plots of the model and the loop gain come from the model bench's run at the typical corner
in the CI run of commit bd801b1 (`make plots PLOT_RUN=...` on that run's folder), the layout from
`make layout-png`.

The output spectrum at -6 dBFS (model, typical corner):

![output spectrum](spectrum.png)

SNDR against input level (model, typical corner):

![SNDR against level](sndr_level.png)

The test mode against DWA with one unit 1% off, with the tester's 0.8 FS tone near 10 kHz (model,
typical corner):

![test mode](test_mode.png)

OTA1's differential loop gain in phase 1, where its feedback factor is largest (extracted core,
typical corner):

![OTA1 loop gain](ota1_loop.png)

The drawn core (frontend): OTA1, Cf1, the integrator switches, the sixteen DAC units in their ring of
dummies, and the input bootstraps:

![frontend layout](frontend_layout.png)

## Test mode

With tmode high, the DAC uses its units in thermometer order from unit 0, so a unit's error is no
longer shaped and shows as harmonics of the input. A tester screens the DAC as follows.

1. Apply a 0.8 FS differential tone (0.4 V peak) near 10 kHz, coherent with a record of 2^16 output
   codes.
2. Hold tmode high, release rst_n and discard the first 512 codes.
3. Take the largest in-band spur (to 156.25 kHz, the tone's own bins excluded) of the record.

4. Pass the chip if that spur lies below -79 dBFS.

The tone is large so that units 0 and 7, which toggle only near the peaks, still carry the signal,
and it is low so that a unit error's harmonics up to the 15th fall in the band while the quantizer's
own harmonics stay under the noise shaping. The long record lowers the noise in a bin, so that a
spur stands clear of it.

The bound lies at least 6.5 dB under the smallest spur that one unit 1% off gives in the model
(-72.5 dBFS at ff_1v26_85c) and at least 5.6 dB over the spur of a chip with no unit off (-84.6 dBFS at
ff_1v26_85c), with comparator offsets drawn at the 10 mV limit and unit errors at the kit's sigma. The units' own spread in the drawn core is 0.043%
(`tclsh scripts/unit_weights.tcl` on the extraction), well under the kit's random sigma of 0.11%.
