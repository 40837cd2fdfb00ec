* DAC: drivers, int1 units and the input bootstraps
.subckt dac vinp vinn topp topn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 p1d p1db p2d p2db vrefp vrefn
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7 vdd vss

* INPUT BOOTSTRAPS
* One per input pin drives the eight unit switches on it.
xbootp vinp ginp p1d p1db vdd vss bootsw
xbootn vinn ginn p1d p1db vdd vss bootsw

* DRIVERS
* Their outputs also drive the int2 units on the same sel lines.
xdrv0 sel0 p2d p2db gpp0 gpn0 gnp0 gnn0 vdd vss dacdrv
xdrv1 sel1 p2d p2db gpp1 gpn1 gnp1 gnn1 vdd vss dacdrv
xdrv2 sel2 p2d p2db gpp2 gpn2 gnp2 gnn2 vdd vss dacdrv
xdrv3 sel3 p2d p2db gpp3 gpn3 gnp3 gnn3 vdd vss dacdrv
xdrv4 sel4 p2d p2db gpp4 gpn4 gnp4 gnn4 vdd vss dacdrv
xdrv5 sel5 p2d p2db gpp5 gpn5 gnp5 gnn5 vdd vss dacdrv
xdrv6 sel6 p2d p2db gpp6 gpn6 gnp6 gnn6 vdd vss dacdrv
xdrv7 sel7 p2d p2db gpp7 gpn7 gnp7 gnn7 vdd vss dacdrv

* UNITS
xu0 topp topn vinp vinn ginp ginn vrefp vrefn gpp0 gpn0 gnp0 gnn0 vdd vss dac1slice
xu1 topp topn vinp vinn ginp ginn vrefp vrefn gpp1 gpn1 gnp1 gnn1 vdd vss dac1slice
xu2 topp topn vinp vinn ginp ginn vrefp vrefn gpp2 gpn2 gnp2 gnn2 vdd vss dac1slice
xu3 topp topn vinp vinn ginp ginn vrefp vrefn gpp3 gpn3 gnp3 gnn3 vdd vss dac1slice
xu4 topp topn vinp vinn ginp ginn vrefp vrefn gpp4 gpn4 gnp4 gnn4 vdd vss dac1slice
xu5 topp topn vinp vinn ginp ginn vrefp vrefn gpp5 gpn5 gnp5 gnn5 vdd vss dac1slice
xu6 topp topn vinp vinn ginp ginn vrefp vrefn gpp6 gpn6 gnp6 gnn6 vdd vss dac1slice
xu7 topp topn vinp vinn ginp ginn vrefp vrefn gpp7 gpn7 gnp7 gnn7 vdd vss dac1slice

* WIRE LOADS
* Top plates span the array, bootstrapped gate lines reach eight switches.
xwtp topp vss cparasitic C=40f
xwtn topn vss cparasitic C=40f
xwgp ginp vss cparasitic C=20f
xwgn ginn vss cparasitic C=20f
.ends dac
