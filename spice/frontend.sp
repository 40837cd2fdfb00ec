* Drawn core: OTA1 with its CMFB, Cf1, the integrator switches, the int1 DAC units and the input bootstraps
* Each summing node leaves as two ports, the network side (sp, sn) and the OTA gate side (gp, gn), which the
* level above joins and the loop-gain bench breaks.

* LEAF CELLS
* Paths are relative to this file, so that a configuration listing frontend alone still finds them.
.include ../build/xschem/ota1.spice
.include ../build/xschem/intsw.spice
.include ../build/xschem/bootsw.spice
.include ../build/xschem/dac1slice.spice

.subckt frontend vinp vinn x1p x1n sp sn gp gn vcm vcmi vbp vbpc vbnc vbn vrefp vrefn
+ p1 p1b p2 p2b p1d p1db rst rstb
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7 vdd vss

* OTA
* sp collects the p-side units and feeds the inverting input, so x1p rises with vinp.
xota gn gp x1p x1n vcm vbp vbpc vbnc vbn p1 p1b p2 p2b vdd vss ota1

* FEEDBACK
* Cf1 = 4 pF per side, drawn as 32 of the DAC's 125 fF units so that Cs1/Cf1 tracks their edges.
xcfp sp x1p cap_cmim w=9.07u l=9.07u m=32
xcfn sn x1n cap_cmim w=9.07u l=9.07u m=32

* SWITCHES
xsw topp topn sp sn vcmi x1p x1n p1 p2 rst rstb vdd vss intsw

* INPUT BOOTSTRAPS
* One per input pin drives the eight unit switches on it.
xbootp vinp ginp p1d p1db vdd vss bootsw
xbootn vinn ginn p1d p1db vdd vss bootsw

* UNITS
xu0 topp topn vinp vinn ginp ginn vrefp vrefn gpp0 gpn0 gnp0 gnn0 vdd vss dac1slice
xu1 topp topn vinp vinn ginp ginn vrefp vrefn gpp1 gpn1 gnp1 gnn1 vdd vss dac1slice
xu2 topp topn vinp vinn ginp ginn vrefp vrefn gpp2 gpn2 gnp2 gnn2 vdd vss dac1slice
xu3 topp topn vinp vinn ginp ginn vrefp vrefn gpp3 gpn3 gnp3 gnn3 vdd vss dac1slice
xu4 topp topn vinp vinn ginp ginn vrefp vrefn gpp4 gpn4 gnp4 gnn4 vdd vss dac1slice
xu5 topp topn vinp vinn ginp ginn vrefp vrefn gpp5 gpn5 gnp5 gnn5 vdd vss dac1slice
xu6 topp topn vinp vinn ginp ginn vrefp vrefn gpp6 gpn6 gnp6 gnn6 vdd vss dac1slice
xu7 topp topn vinp vinn ginp ginn vrefp vrefn gpp7 gpn7 gnp7 gnn7 vdd vss dac1slice

.ends frontend
