* Second integrator: OTA2, Ci2, its own DAC units and switches
* As in the drawn core, each summing node leaves as a network-side port (sp, sn) and a gate-side port
* (gp, gn), which the level above joins and the loop-gain bench breaks.
.subckt int2 x1p x1n yp yn sp sn gp gn vcm vrefp vrefn
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss
xbias vbp vbpc vbnc vbn vcmi vdd vss bias

* OTA
xota gn gp yp yn vcm vbp vbpc vbnc vbn p1 p1b p2 p2b vdd vss ota2

* FEEDBACK
* Cf2 = 200 fF per side.
xcfp sp yp cap_cmim w=11.5u l=11.5u m=1
xcfn sn yn cap_cmim w=11.5u l=11.5u m=1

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

* WIRE LOADS
xwsp sp vss cparasitic C=20f
xwsn sn vss cparasitic C=20f
xwop yp vss cparasitic C=50f
xwon yn vss cparasitic C=50f
xwtp topp vss cparasitic C=20f
xwtn topn vss cparasitic C=20f
.ends int2
