.control
* TRANSIENT
* From power-up (uic: every node at 0 V, the supplies on), through reset and ten running cycles: from an
* operating point the first step failed with 'timestep too small' at one corner or another whenever the
* netlist changed. The held analyses that follow (ota_loop.sp, noise_held.sp) anchor their nodes to where
* this run settled, so a deck that holds several of them runs the transient once.
save v(vdd) v(o1p) v(o1n) v(o2p) v(o2n) v(s1p) v(s1n) v(s2p) v(s2n) v(c1) v(c2)
+ v(bp) v(gsh) v(gxp) v(gxn) v(xcore.ginp) v(xcore.ginn) v(celsius)
tran 0.1n 3.0465u 0 0.5n uic
set tran_plot = $curplot
* The held analyses keep every vector.
delete all
.endc
