* DATSAM top level
.subckt datsam vinp vinn vrefp vrefn vcm clk rst_n tmode code0 code1 code2 code3 vdd vss
xclk clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss phasegen

xint1 vinp vinn x1p x1n vcm vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7 vdd vss int1

xint2 x1p x1n yp yn s2p s2n s2p s2n vcm vrefp vrefn
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss int2

xq yp yn p1 vrefp vrefn th0 th1 th2 th3 th4 th5 th6 th7 vdd vss quantizer

xlogic th0 th1 th2 th3 th4 th5 th6 th7 p2 rst_n tmode sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ code0 code1 code2 code3 vdd vss dwa_logic

* CLOCK WIRE LOADS
* The phase lines run across both integrators and the quantizer.
xwp1 p1 vss cparasitic C=60f
xwp2 p2 vss cparasitic C=60f
xwp1d p1d vss cparasitic C=60f
xwp2d p2d vss cparasitic C=60f
xwp2db p2db vss cparasitic C=60f
.ends datsam
