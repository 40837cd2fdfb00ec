* Second integrator: its bias cell and the drawn int2core
.subckt int2 x1p x1n yp yn sp sn gp gn vcm vrefp vrefn
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss
xbias vbp vbpc vbnc vbn vcmi vdd vss bias

* CORE
* The summing nodes' two ports are joined by the level above, and the ports that benches anchor are left
* to the core.
xcore x1p x1n yp yn sp sn gp gn vcm vcmi vbp vbpc vbnc vbn vrefp vrefn
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7
+ cmc bp gsh gxp gxn vdd vss int2core
.ends int2
