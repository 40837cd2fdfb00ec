sample: one unit's sampling network at three input levels
* Each unit tracks its input in phase 1 through its bootstrapped switch. Its top plate leaves vcmi when p1
* falls, which fixes the sampled charge, so the residue is read there.

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrp vrefp_src 0 0.85
rrp vrefp_src vrefp 50
vrn vrefn_src 0 0.35
rrn vrefn_src vrefn 50

* CLOCKS
vclk clk_src 0 pulse(0 {vdd} 9.75n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 130n 0 130.5n {vdd})
rrst rst_src rst_n 50
xclk clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd 0 phasegen
* The run starts from power-up (uic: every node at 0 V, the supplies on), because the operating point at
* ss_1v14_m40c fails on small changes of the netlist. The non-overlap latch starts set; clk starts low.
.ic v(xclk.fb1)=0 v(xclk.fb2)={vdd}
xbias vbp vbpc vbnc vbn vcmi vdd 0 bias

* INPUTS
* In phase 2 each bottom plate sits at the reference farther from its input, the largest step.
vi1 in1_src 0 0.35
ri1 in1_src in1 50
vi2 in2_src 0 0.6
ri2 in2_src in2 50
vi3 in3_src 0 0.85
ri3 in3_src in3 50
vhi hi_src 0 {vdd}
rhi hi_src hi 50
vlo lo_src 0 0
rlo lo_src lo 50

* UNITS
xb1 in1 g1 p1d p1db vdd 0 bootsw
xd1 hi p2d p2db gpp1 gpn1 gnp1 gnn1 vdd 0 dacdrv
xu1 top1 topn1 in1 in1 g1 g1 vrefp vrefn gpp1 gpn1 gnp1 gnn1 vdd 0 dac1slice
xs1 top1 topn1 sum1 sumn1 vcmi out1 outn1 p1 lo lo hi vdd 0 intsw
xb2 in2 g2 p1d p1db vdd 0 bootsw
xd2 hi p2d p2db gpp2 gpn2 gnp2 gnn2 vdd 0 dacdrv
xu2 top2 topn2 in2 in2 g2 g2 vrefp vrefn gpp2 gpn2 gnp2 gnn2 vdd 0 dac1slice
xs2 top2 topn2 sum2 sumn2 vcmi out2 outn2 p1 lo lo hi vdd 0 intsw
xb3 in3 g3 p1d p1db vdd 0 bootsw
xd3 lo p2d p2db gpp3 gpn3 gnp3 gnn3 vdd 0 dacdrv
xu3 top3 topn3 in3 in3 g3 g3 vrefp vrefn gpp3 gpn3 gnp3 gnn3 vdd 0 dac1slice
xs3 top3 topn3 sum3 sumn3 vcmi out3 outn3 p1 lo lo hi vdd 0 intsw
* The switch's far side is idle here, so give its loose nodes the summing-node wire loads.
cs1 sum1 0 30f
cs2 sum2 0 30f
cs3 sum3 0 30f
csn1 sumn1 0 30f
csn2 sumn2 0 30f
csn3 sumn3 0 30f
co1 out1 outn1 50f
co2 out2 outn2 50f
co3 out3 outn3 50f

.control
save v(p1) v(in1) v(in2) v(in3) v(xu1.bp) v(xu2.bp) v(xu3.bp)
tran 0.05n 500n uic
set wr_singlescale
set wr_vecnames
option numdgt=8
let p1 = v(p1)
let in1 = v(in1)
let in2 = v(in2)
let in3 = v(in3)
let bp1 = v(xu1.bp)
let bp2 = v(xu2.bp)
let bp3 = v(xu3.bp)
wrdata wave.txt p1 in1 in2 in3 bp1 bp2 bp3
.endc
.end
