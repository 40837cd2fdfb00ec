int2 settling on its largest step
* The largest step of y that the loop makes is 234 mV, in the model at 0.8 of full scale (a 30 kHz tone at
* tt_1v20_27c, from -92 to +142 mV with x1 near zero and two units up), against 187 mV in the transistor
* loop at 0 V. Here y steps by 250 mV, up and down in turn: x1 swaps between +62.5 and -62.5 mV, which
* counts twice since Ci2 and the DAC units both sample it, and sel between three and five units up. The
* first live cycle has four units up, a half step, so that y swings about zero. With no loop around it
* y still creeps by a few mV every two cycles, and in the cycles read it stays between -140 and +260 mV
* at the three corners, inside OTA2's swing of 400 mV.
* Schematic neighbours of int2core, for a configuration that lists it alone; one that lists them drops these copies.
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/dacdrv.spice
.include $ROOT/build/xschem/phasegen.spice
.include $ROOT/build/xschem/comp.spice
.include $ROOT/build/xschem/ladder.spice
.include $ROOT/spice/quantizer.sp

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrp vrefp_src 0 0.85
rrp vrefp_src vrefp 50
vrn vrefn_src 0 0.35
rrn vrefn_src vrefn 50
vcm vcm_src 0 0.6
rcm vcm_src vcm 50

* CLOCK AND RESET
* Phase 1 is 50 ns as in the 100 ns clock, and phase 2 is stretched to 100 ns, so that y's final value
* can be read after the real phase 2 has ended. Up to then y moves as it does at 10 MHz.
vclk clk_src 0 pulse(0 {vdd} 9.75n 0.5n 0.5n 49.5n 150n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 480n 0 480.5n {vdd})
rrst rst_src rst_n 50
xclk clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd 0 phasegen
* The non-overlap latch has no operating point at the slow corner without a hint; clk starts low.
.nodeset v(xclk.fb1)=0 v(xclk.fb2)={vdd}
* Phase lines across both integrators and the quantizer, as at the top level; int1's switches are not on them.
xwp1 p1 0 cparasitic C=60f
xwp2 p2 0 cparasitic C=60f
xwp1d p1d 0 cparasitic C=60f
xwp2d p2d 0 cparasitic C=60f
xwp2db p2db 0 cparasitic C=60f

* X1
* int1 stands in as ideal sources that move in the first 5 ns of phase 2, as its output starts to when
* p2 rises, and hold through phase 1, while Ci2 and the units sample them.
vxp x1p_src 0 pulse(0.56875 0.63125 363.5n 5n 5n 145n 300n)
rxp x1p_src x1p 50
vxn x1n_src 0 pulse(0.63125 0.56875 363.5n 5n 5n 145n 300n)
rxn x1n_src x1n 50

* SEL
* Units 0 to 2 always up and 5 to 7 always down. Units 3 and 4 change in mid phase 1: both down in the
* cycles where x1 is positive, both up where it is negative, and unit 3 alone up in the first live cycle.
vselh selh_src 0 {vdd}
rselh selh_src selh 50
vsell sell_src 0 0
rsell sell_src sell 50
vsel3 sel3_src 0 pulse({vdd} 0 779.75n 0.5n 0.5n 149.5n 300n)
rsel3 sel3_src sel3 50
vsel4 sel4_src 0 pulse(0 {vdd} 629.75n 0.5n 0.5n 149.5n 300n)
rsel4 sel4_src sel4 50
xdrv0 selh p2d p2db gpp0 gpn0 gnp0 gnn0 vdd 0 dacdrv
xdrv1 selh p2d p2db gpp1 gpn1 gnp1 gnn1 vdd 0 dacdrv
xdrv2 selh p2d p2db gpp2 gpn2 gnp2 gnn2 vdd 0 dacdrv
xdrv3 sel3 p2d p2db gpp3 gpn3 gnp3 gnn3 vdd 0 dacdrv
xdrv4 sel4 p2d p2db gpp4 gpn4 gnp4 gnn4 vdd 0 dacdrv
xdrv5 sell p2d p2db gpp5 gpn5 gnp5 gnn5 vdd 0 dacdrv
xdrv6 sell p2d p2db gpp6 gpn6 gnp6 gnn6 vdd 0 dacdrv
xdrv7 sell p2d p2db gpp7 gpn7 gnp7 gnn7 vdd 0 dacdrv

* DUT: int2core with its bias cell, loaded by the quantizer
xbias vbp vbpc vbnc vbn vcmi vdd 0 bias
xcore x1p x1n yp yn s2p s2n s2p s2n vcm vcmi vbp vbpc vbnc vbn vrefp vrefn
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7
+ cmc bp gsh gxp gxn vdd 0 int2core
* The comparators reset as p1 falls and kick y by about 20 mV before p2 rises, so the steps read from
* there are 250 to 265 mV.
xq yp yn p1 vrefp vrefn th0 th1 th2 th3 th4 th5 th6 th7 vdd 0 quantizer
* The comparators' SR latches start decided, not balanced at mid-supply.
.nodeset v(th0)=0 v(xq.xcomp0.outb)={vdd} v(th1)=0 v(xq.xcomp1.outb)={vdd}
.nodeset v(th2)=0 v(xq.xcomp2.outb)={vdd} v(th3)=0 v(xq.xcomp3.outb)={vdd}
.nodeset v(th4)=0 v(xq.xcomp4.outb)={vdd} v(th5)=0 v(xq.xcomp5.outb)={vdd}
.nodeset v(th6)=0 v(xq.xcomp6.outb)={vdd} v(th7)=0 v(xq.xcomp7.outb)={vdd}

* Reltol 1e-3 in place of the configuration's 1e-4: with steps of 0.05 ns the step size, not reltol, sets
* the error. On the schematic at tt_1v20_27c settle_ns moved from 23.071 to 23.104 ns, and the run took
* 19668 timepoints and about 3 min of CPU in place of 47215 and 7 min.
* Gmin of 1e-11 in place of 1e-12, as in mod_dc: without it the run at ff_1v26_85c stopped with a time
* step too small 3 ns after a rising clock edge, where a comparator decides slowly. The 10 pS across each
* junction moves y by a few uV a cycle.
.option reltol=1e-3 gmin=1e-11
* PACING
* The settling time is read in phase 2 of cycles 16 to 19, from 2410 ns on. From there a 2 GHz sine on a
* capacitor of its own, apart from the circuit, holds the solver's steps to about 0.05 ns, while before
* it the steps may grow to 0.5 ns. On the schematic at tt_1v20_27c this takes 19668 timepoints in place
* of 61445 with a 0.05 ns ceiling throughout, and settle_ns is 23.104 against 23.091 ns.
vpace pace 0 sin(0 1 2G 2410n)
cpace pace 0 1n
.control
save v(yp) v(yn) v(p2)
tran 0.05n 3020n 0 0.5n
set wr_singlescale
set wr_vecnames
option numdgt=8
let y = v(yp) - v(yn)
let p2 = v(p2)
wrdata wave.txt y p2
.endc
.end
