* First integrator: bias cell, drawn core and the DAC drivers
* The drivers' outputs also reach the int2 units on the same sel lines.
.subckt int1 vinp vinn x1p x1n vcm vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7 vdd vss
xbias vbp vbpc vbnc vbn vcmi vdd vss bias

* CORE
* The summing nodes' two ports are joined here.
xcore vinp vinn x1p x1n sp sn sp sn vcm vcmi vbp vbpc vbnc vbn vrefp vrefn
+ p1 p1b p2 p2b p1d p1db rst rstb
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7 vdd vss frontend

* DRIVERS
xdrv0 sel0 p2d p2db gpp0 gpn0 gnp0 gnn0 vdd vss dacdrv
xdrv1 sel1 p2d p2db gpp1 gpn1 gnp1 gnn1 vdd vss dacdrv
xdrv2 sel2 p2d p2db gpp2 gpn2 gnp2 gnn2 vdd vss dacdrv
xdrv3 sel3 p2d p2db gpp3 gpn3 gnp3 gnn3 vdd vss dacdrv
xdrv4 sel4 p2d p2db gpp4 gpn4 gnp4 gnn4 vdd vss dacdrv
xdrv5 sel5 p2d p2db gpp5 gpn5 gnp5 gnn5 vdd vss dacdrv
xdrv6 sel6 p2d p2db gpp6 gpn6 gnp6 gnn6 vdd vss dacdrv
xdrv7 sel7 p2d p2db gpp7 gpn7 gnp7 gnn7 vdd vss dacdrv
.ends int1
