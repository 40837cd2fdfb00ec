* Drawn second integrator: OTA2 with its CMFB, Cf2, the integrator switches, the x1 input network with its
* three bootstraps and the int2 DAC units
* As in frontend, each summing node leaves as two ports, the network side (sp, sn) and the OTA gate side
* (gp, gn). The CMFB node (cmc), Ci2's p-side bottom plate (bp) and the bootstrapped gates (gxp, gxn, gsh)
* are ports too, so that a bench can anchor them from its top level.

* LEAF CELLS
* Paths are relative to this file, so that a configuration listing int2core alone still finds them.
.include ../build/xschem/ota2.spice
.include ../build/xschem/intsw.spice
.include ../build/xschem/bootsw.spice
.include ../build/xschem/int2in.spice
.include ../build/xschem/dac2slice.spice

.subckt int2core x1p x1n yp yn sp sn gp gn vcm vcmi vbp vbpc vbnc vbn vrefp vrefn
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7
+ cmc bp gsh gxp gxn vdd vss

* OTA
xota gn gp yp yn vcm vbp vbpc vbnc vbn p1 p1b p2 p2b cmc vdd vss ota2

* FEEDBACK
* Cf2 = 200 fF per side, drawn as eight of the DAC's 25 fF units so that Ci2/Cf2 and Cd2/Cf2 track them.
xcfp sp yp cap_cmim w=4.03u l=4.03u m=8
xcfn sn yn cap_cmim w=4.03u l=4.03u m=8

* SWITCHES
xsw topp topn sp sn vcmi yp yn p1 p2 rst rstb vdd vss intsw

* X1 SAMPLING
* The DAC units sample x1 beside Ci2, so x1 sees (200 + 200)/200 = 2 and the DAC 200/200 = 1.
xbxp x1p gxp p1d p1db vdd vss bootsw
xbxn x1n gxn p1d p1db vdd vss bootsw
xbsh bp gsh p2d p2db vdd vss bootsw
xci topp topn x1p x1n gxp gxn gsh bp vss int2in

* DAC UNITS
xu0 topp topn x1p x1n gxp gxn vrefp vrefn gpp0 gpn0 gnp0 gnn0 vdd vss dac2slice
xu1 topp topn x1p x1n gxp gxn vrefp vrefn gpp1 gpn1 gnp1 gnn1 vdd vss dac2slice
xu2 topp topn x1p x1n gxp gxn vrefp vrefn gpp2 gpn2 gnp2 gnn2 vdd vss dac2slice
xu3 topp topn x1p x1n gxp gxn vrefp vrefn gpp3 gpn3 gnp3 gnn3 vdd vss dac2slice
xu4 topp topn x1p x1n gxp gxn vrefp vrefn gpp4 gpn4 gnp4 gnn4 vdd vss dac2slice
xu5 topp topn x1p x1n gxp gxn vrefp vrefn gpp5 gpn5 gnp5 gnn5 vdd vss dac2slice
xu6 topp topn x1p x1n gxp gxn vrefp vrefn gpp6 gpn6 gnp6 gnn6 vdd vss dac2slice
xu7 topp topn x1p x1n gxp gxn vrefp vrefn gpp7 gpn7 gnp7 gnn7 vdd vss dac2slice

.ends int2core
