DATSAM in-band noise of both integrators in the integrating phase
* ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an
* estimate: .noise at each summing node with phase 2 held, sampled and folded once a cycle, plus kT/C.
.include $ROOT/spice/int2.sp

* SUPPLY AND REFERENCES
* Bench source resistors are kept out of the noise, since they are not part of the IP.
vsup vdd 0 {vdd}
vrp vrefp_src 0 0.85
rrp vrefp_src vrefp 50 noisy=0
vrn vrefn_src 0 0.35
rrn vrefn_src vrefn 50 noisy=0
vcm vcm_src 0 dc 0.6 ac 1
rcm vcm_src vcm 50 noisy=0
vip vinp_src 0 0.6
rip vinp_src vinp 50 noisy=0
vin vinn_src 0 0.6
rin vinn_src vinn 50 noisy=0

* CLOCKS AND RESET
* Each period starts in phase 2: p2 high to 46 ns, p2d to 47 ns, p1 high 49 to 95 ns, p1d to 96 ns.
* Every source sits at its first level at DC, so .op and .noise see phase 2 with reset released.
* The transient starts from power-up (uic: every node at 0 V, the supplies on): from the operating point
* its first step failed with 'timestep too small' at one corner or another whenever the netlist changed.
* Reset runs from 1.5 ns to 2 us, while the CMFB brings the output common mode in and the summing nodes
* sit at vcmi; the last two cycles of the following microsecond give the settled values.
vp1 kp1 0 pulse(0 {vdd} 48.5n 0.5n 0.5n 46n 100n)
vp1b kp1b 0 pulse({vdd} 0 48.5n 0.5n 0.5n 46n 100n)
vp1d kp1d 0 pulse(0 {vdd} 49n 0.5n 0.5n 46.5n 100n)
vp1db kp1db 0 pulse({vdd} 0 49n 0.5n 0.5n 46.5n 100n)
vp2 kp2 0 pulse({vdd} 0 46n 0.5n 0.5n 51n 100n)
vp2b kp2b 0 pulse(0 {vdd} 46n 0.5n 0.5n 51n 100n)
vp2d kp2d 0 pulse({vdd} 0 47n 0.5n 0.5n 51n 100n)
vp2db kp2db 0 pulse(0 {vdd} 47n 0.5n 0.5n 51n 100n)
vrst krst 0 pwl(0 0 1n 0 1.5n {vdd} 2000n {vdd} 2000.5n 0)
vrstb krstb 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 2000n 0 2000.5n {vdd})
rp1 kp1 p1 50 noisy=0
rp1b kp1b p1b 50 noisy=0
rp1d kp1d p1d 50 noisy=0
rp1db kp1db p1db 50 noisy=0
rp2 kp2 p2 50 noisy=0
rp2b kp2b p2b 50 noisy=0
rp2d kp2d p2d 50 noisy=0
rp2db kp2db p2db 50 noisy=0
rrst krst rst 50 noisy=0
rrstb krstb rstb 50 noisy=0

* SEL
* Mid code: units 0 to 3 up, 4 to 7 down, so the reference noise reaches both sides alike.
vselh selh_src 0 {vdd}
rselh selh_src selh 50 noisy=0
vsell sell_src 0 0
rsell sell_src sell 50 noisy=0

* DUT: int1 with the DAC, loaded by int2
* The int1 level is written out here, so that the drawn core is a top-level instance whose inner nodes
* the probes can reach.
xbias vbp vbpc vbnc vbn vcmi vdd 0 bias
xcore vinp vinn x1p x1n sp sn sp sn vcm vcmi vbp vbpc vbnc vbn vrefp vrefn
+ p1 p1b p2 p2b p1d p1db rst rstb
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7 vdd 0 frontend
xdrv0 selh p2d p2db gpp0 gpn0 gnp0 gnn0 vdd 0 dacdrv
xdrv1 selh p2d p2db gpp1 gpn1 gnp1 gnn1 vdd 0 dacdrv
xdrv2 selh p2d p2db gpp2 gpn2 gnp2 gnn2 vdd 0 dacdrv
xdrv3 selh p2d p2db gpp3 gpn3 gnp3 gnn3 vdd 0 dacdrv
xdrv4 sell p2d p2db gpp4 gpn4 gnp4 gnn4 vdd 0 dacdrv
xdrv5 sell p2d p2db gpp5 gpn5 gnp5 gnn5 vdd 0 dacdrv
xdrv6 sell p2d p2db gpp6 gpn6 gnp6 gnn6 vdd 0 dacdrv
xdrv7 sell p2d p2db gpp7 gpn7 gnp7 gnn7 vdd 0 dacdrv
xint2 x1p x1n yp yn vcm vrefp vrefn
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7
+ p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd 0 int2

* QUANTIZER LOAD
* Eight comparator inputs per side on y.
cyp yp 0 300f
cyn yn 0 300f

* ANCHORS
* With phase 2 held, the summing nodes, both CMFB nodes, int2's shorted bottom plates and the gate of
* their bootstrapped short have no DC path. Each is tied to a source through 1 GH, a short at DC, so the
* kit's gate and switch leakage cannot pull it off the transient's value as it pulls a 1 Gohm anchor,
* and over 60 Gohm from 10 Hz up. In the transient each inductor carries its operating-point leakage
* current, a few hundred pA, unchanged.
* A CMFB anchor follows its output common mode with an offset, because with the common-mode gain of
* the OTA a fixed one would leave that common mode far from where the loop holds it.
lasp1 sp asp1 1e9
lasn1 sn asn1 1e9
vasp1 asp1 0 dc 0.21
vasn1 asn1 0 dc 0.21
lacm1 xcore.xota.cmc acm1 1e9
bocm1 ocm1 0 v = (v(x1p) + v(x1n)) / 2
eacm1 acm1 kcm1 ocm1 0 1
vkcm1 kcm1 0 dc -0.37
lasp2 xint2.sp asp2 1e9
lasn2 xint2.sn asn2 1e9
vasp2 asp2 0 dc 0.21
vasn2 asn2 0 dc 0.21
lacm2 xint2.xota.cmc acm2 1e9
bocm2 ocm2 0 v = (v(yp) + v(yn)) / 2
eacm2 acm2 kcm2 ocm2 0 1
vkcm2 kcm2 0 dc -0.37
labp xint2.bp abp 1e9
vabp abp 0 dc 0.55
lagsh xint2.gsh agsh 1e9
vagsh agsh 0 dc 1.71

* Corner temperature for kT/C.
btemp celsius 0 v = temper
rtemp celsius 0 1meg noisy=0

.nodeset v(x1p)=0.6 v(x1n)=0.6 v(yp)=0.6 v(yn)=0.6

.control
* TRANSIENT
save v(x1p) v(x1n) v(yp) v(yn) v(sp) v(sn) v(xcore.xota.cmc)
+ v(xint2.sp) v(xint2.sn) v(xint2.xota.cmc) v(xint2.bp) v(xint2.gsh) v(celsius)
tran 0.1n 3.0465u 0 0.5n uic
set tranplot = $curplot

* SETTLED VALUES AT THE END OF PHASE 2
* The last two cycles are read, so drift shows.
foreach node sp sn xcore.xota.cmc x1p x1n xint2.sp xint2.sn xint2.xota.cmc yp yn xint2.bp xint2.gsh
  meas tran last find v($node) at=3.0455u
  meas tran before find v($node) at=2.9455u
  let drift_mv = 1000 * (last - before)
  echo "$node: $&last V, drift $&drift_mv mV over the last cycle"
end
meas tran t_sp1 find v(sp) at=3.0455u
meas tran t_sn1 find v(sn) at=3.0455u
meas tran t_cmc1 find v(xcore.xota.cmc) at=3.0455u
meas tran t_x1p find v(x1p) at=3.0455u
meas tran t_x1n find v(x1n) at=3.0455u
meas tran t_sp2 find v(xint2.sp) at=3.0455u
meas tran t_sn2 find v(xint2.sn) at=3.0455u
meas tran t_cmc2 find v(xint2.xota.cmc) at=3.0455u
meas tran t_yp find v(yp) at=3.0455u
meas tran t_yn find v(yn) at=3.0455u
meas tran t_bp find v(xint2.bp) at=3.0455u
meas tran t_gsh find v(xint2.gsh) at=3.0455u
let t_ocm1 = (t_x1p + t_x1n) / 2
let t_ocm2 = (t_yp + t_yn) / 2

* HELD PHASE 2
let offset = t_cmc1 - t_ocm1
alter vkcm1 dc = $&offset
let offset = t_cmc2 - t_ocm2
alter vkcm2 dc = $&offset
alter vasp1 dc = $&t_sp1
alter vasn1 dc = $&t_sn1
alter vasp2 dc = $&t_sp2
alter vasn2 dc = $&t_sn2
alter vabp dc = $&t_bp
alter vagsh dc = $&t_gsh
op
set opplot = $curplot
let h_sp1 = v(sp)
let h_sn1 = v(sn)
let h_cmc1 = v(xcore.xota.cmc)
let h_ocm1 = (v(x1p) + v(x1n)) / 2
let h_sp2 = v(xint2.sp)
let h_sn2 = v(xint2.sn)
let h_cmc2 = v(xint2.xota.cmc)
let h_ocm2 = (v(yp) + v(yn)) / 2
let h_bp = v(xint2.bp)
let h_gsh = v(xint2.gsh)
let kelvin = v(celsius) + 273.15
print v(x1p) - v(x1n) {$tranplot}.t_x1p - {$tranplot}.t_x1n v(yp) - v(yn) {$tranplot}.t_yp - {$tranplot}.t_yn

* ANCHOR RECORD
* Transient and held values of each anchored node, and of the output common modes that the CMFB
* anchors set.
setplot new
let transient = vector(10)
let held = vector(10)
let transient[0] = {$tranplot}.t_sp1
let transient[1] = {$tranplot}.t_sn1
let transient[2] = {$tranplot}.t_cmc1
let transient[3] = {$tranplot}.t_ocm1
let transient[4] = {$tranplot}.t_sp2
let transient[5] = {$tranplot}.t_sn2
let transient[6] = {$tranplot}.t_cmc2
let transient[7] = {$tranplot}.t_ocm2
let transient[8] = {$tranplot}.t_bp
let transient[9] = {$tranplot}.t_gsh
let held[0] = {$opplot}.h_sp1
let held[1] = {$opplot}.h_sn1
let held[2] = {$opplot}.h_cmc1
let held[3] = {$opplot}.h_ocm1
let held[4] = {$opplot}.h_sp2
let held[5] = {$opplot}.h_sn2
let held[6] = {$opplot}.h_cmc2
let held[7] = {$opplot}.h_ocm2
let held[8] = {$opplot}.h_bp
let held[9] = {$opplot}.h_gsh
print transient held
wrdata noise_anchor.dat transient held

* CAPACITANCES AND TEMPERATURE
* Sampling capacitance per side as the kit evaluates it at this corner: int1's eight units, and int2's
* Ci2 with its eight DAC units.
setplot new
let sampling = vector(4)
let sampling[2] = @c.xint2.xci.xcp.c1[capacitance]
let sampling[3] = @c.xint2.xci.xcn.c1[capacitance]
let sampling[0] = @c.xcore.xu0.xcp.c1[capacitance] + @c.xcore.xu1.xcp.c1[capacitance] + @c.xcore.xu2.xcp.c1[capacitance] + @c.xcore.xu3.xcp.c1[capacitance]
let sampling[0] = sampling[0] + @c.xcore.xu4.xcp.c1[capacitance] + @c.xcore.xu5.xcp.c1[capacitance] + @c.xcore.xu6.xcp.c1[capacitance] + @c.xcore.xu7.xcp.c1[capacitance]
let sampling[1] = @c.xcore.xu0.xcn.c1[capacitance] + @c.xcore.xu1.xcn.c1[capacitance] + @c.xcore.xu2.xcn.c1[capacitance] + @c.xcore.xu3.xcn.c1[capacitance]
let sampling[1] = sampling[1] + @c.xcore.xu4.xcn.c1[capacitance] + @c.xcore.xu5.xcn.c1[capacitance] + @c.xcore.xu6.xcn.c1[capacitance] + @c.xcore.xu7.xcn.c1[capacitance]
let sampling[2] = sampling[2] + @c.xint2.xu0.xcp.c1[capacitance] + @c.xint2.xu1.xcp.c1[capacitance] + @c.xint2.xu2.xcp.c1[capacitance] + @c.xint2.xu3.xcp.c1[capacitance]
let sampling[2] = sampling[2] + @c.xint2.xu4.xcp.c1[capacitance] + @c.xint2.xu5.xcp.c1[capacitance] + @c.xint2.xu6.xcp.c1[capacitance] + @c.xint2.xu7.xcp.c1[capacitance]
let sampling[3] = sampling[3] + @c.xint2.xu0.xcn.c1[capacitance] + @c.xint2.xu1.xcn.c1[capacitance] + @c.xint2.xu2.xcn.c1[capacitance] + @c.xint2.xu3.xcn.c1[capacitance]
let sampling[3] = sampling[3] + @c.xint2.xu4.xcn.c1[capacitance] + @c.xint2.xu5.xcn.c1[capacitance] + @c.xint2.xu6.xcn.c1[capacitance] + @c.xint2.xu7.xcn.c1[capacitance]
let kelvin = {$opplot}.kelvin
print sampling kelvin
wrdata noise_caps.dat sampling
wrdata noise_temp.dat kelvin

* NOISE AT THE SUMMING NODES
* Each device's integrated share goes to devices_int1.txt and devices_int2.txt.
delete all
save all
noise v(sp, sn) vcm dec 20 10 10g 1
print all > devices_int1.txt
setplot previous
let psd = onoise_spectrum * onoise_spectrum
wrdata noise_int1.dat psd
noise v(xint2.sp, xint2.sn) vcm dec 20 10 10g 1
print all > devices_int2.txt
setplot previous
let psd = onoise_spectrum * onoise_spectrum
wrdata noise_int2.dat psd
.endc
.end
