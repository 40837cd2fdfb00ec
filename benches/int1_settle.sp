int1 settling on its largest step
* The input swaps between +0.5 and -0.5 V every cycle and sel between 0 and all ones, so every
* integrating phase moves each bottom plate by 0.5 V and x1 by 0.25 V, up and down in turn.
.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp
* Schematic neighbours of the core, for a configuration that lists frontend alone; one that lists them drops
* these copies. int2core's schematic brings the leaf cells that it holds.
.include $ROOT/spice/int2core.sp
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/dacdrv.spice
.include $ROOT/build/xschem/phasegen.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrp vrefp_src 0 0.85
rrp vrefp_src vrefp 50
vrn vrefn_src 0 0.35
rrn vrefn_src vrefn 50
vcm vcm_src 0 0.6
rcm vcm_src vcm 50

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 9.75n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 330n 0 330.5n {vdd})
rrst rst_src rst_n 50
xclk clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd 0 phasegen
* The non-overlap latch has no operating point at the slow corner without a hint; clk starts low.
.nodeset v(xclk.fb1)=0 v(xclk.fb2)={vdd}

* INPUT AND SEL
* Input changes in mid phase 2 and sel in mid phase 1, so both are steady where they count.
vip vinp_src 0 pulse(0.35 0.85 284.75n 0.5n 0.5n 99.5n 200n)
rip vinp_src vinp 50
vin vinn_src 0 pulse(0.85 0.35 284.75n 0.5n 0.5n 99.5n 200n)
rin vinn_src vinn 50
vsel sel_src 0 pulse(0 {vdd} 429.75n 0.5n 0.5n 99.5n 200n)
rsel sel_src sel 50

* DUT: int1 with the DAC, loaded by int2
xint1 vinp vinn x1p x1n vcm vrefp vrefn sel sel sel sel sel sel sel sel
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7 vdd 0 int1
xint2 x1p x1n yp yn s2p s2n s2p s2n vcm vrefp vrefn
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd 0 int2

* Reltol 1e-3 in place of the configuration's 1e-4: with steps of 0.05 ns the step size, not reltol, sets
* the error. With a 0.05 ns ceiling throughout, the settling time at tt_1v20_27c moved from 24.106 to
* 24.054 ns and the run took 23% less time (doc/cpu_budget.rst).
.option reltol=1e-3
* PACING
* The settling time is read in phase 2 of cycles 16 to 19, from 1640 ns on. From there a 2 GHz sine on
* a capacitor of its own, apart from the circuit, holds the steps to about 0.05 ns through the solver's
* error control (median 0.043 ns), while before it the steps may grow to 0.5 ns. At tt_1v20_27c this
* takes 15139 timepoints in place of 42953, and settle_ns is 24.043 ns against 24.054 ns with a 0.05 ns
* ceiling throughout (doc/cpu_budget.rst).
vpace pace 0 sin(0 1 2G 1640n)
cpace pace 0 1n
.control
save v(x1p) v(x1n) v(p2)
tran 0.05n 2100n 0 0.5n
set wr_singlescale
set wr_vecnames
option numdgt=8
let x1 = v(x1p) - v(x1n)
let p2 = v(p2)
wrdata wave.txt x1 p2
.endc
.end
