unit_match: charge of eight int1 DAC units on a reference step
* Every p-side bottom plate moves from vrefn to vrefp through its own switches while the top plates
* sit at vcmi through one ammeter each. The units are separate dac1slice instances, because copies
* made with m share one mismatch draw.

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrp vrefp_src 0 0.85
rrp vrefp_src vrefp 50
vrn vrefn_src 0 0.35
rrn vrefn_src vrefn 50
vtop top_src 0 0.25
rtop top_src top 50
vcm cm_src 0 0.6
rcm cm_src cm 50

* SWITCH GATES
* gpn opens the path to vrefn at 20 ns, and gpp closes the path to vrefp 1 ns later.
vgpn gpn_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rgpn gpn_src gpn 50
vgpp gpp_src 0 pwl(0 {vdd} 21n {vdd} 21.2n 0)
rgpp gpp_src gpp 50
vhi hi_src 0 {vdd}
rhi hi_src hi 50
vlo lo_src 0 0
rlo lo_src lo 50

* UNITS
vam1 top1 top 0
vam2 top2 top 0
vam3 top3 top 0
vam4 top4 top 0
vam5 top5 top 0
vam6 top6 top 0
vam7 top7 top 0
vam8 top8 top 0
xu1 top1 top cm cm lo lo vrefp vrefn gpp gpn hi hi vdd 0 dac1slice
xu2 top2 top cm cm lo lo vrefp vrefn gpp gpn hi hi vdd 0 dac1slice
xu3 top3 top cm cm lo lo vrefp vrefn gpp gpn hi hi vdd 0 dac1slice
xu4 top4 top cm cm lo lo vrefp vrefn gpp gpn hi hi vdd 0 dac1slice
xu5 top5 top cm cm lo lo vrefp vrefn gpp gpn hi hi vdd 0 dac1slice
xu6 top6 top cm cm lo lo vrefp vrefn gpp gpn hi hi vdd 0 dac1slice
xu7 top7 top cm cm lo lo vrefp vrefn gpp gpn hi hi vdd 0 dac1slice
xu8 top8 top cm cm lo lo vrefp vrefn gpp gpn hi hi vdd 0 dac1slice

* WIRE LOADS
xwtop top 0 cparasitic c=40f
xwgpp gpp 0 cparasitic c=30f
xwgpn gpn 0 cparasitic c=30f

.control
* A 20 ps step ceiling read every unit 0.2% low through the trapezoidal integral; 5 ps reads
* within 0.02% of the kit's value for the nominal unit.
save i(vam1) i(vam2) i(vam3) i(vam4) i(vam5) i(vam6) i(vam7) i(vam8)
+ v(xu1.bp) v(xu2.bp) v(xu3.bp) v(xu4.bp) v(xu5.bp) v(xu6.bp) v(xu7.bp) v(xu8.bp)
tran 5p 35n 15n 5p
set wr_singlescale
set wr_vecnames
option numdgt=12
let i1 = i(vam1)
let i2 = i(vam2)
let i3 = i(vam3)
let i4 = i(vam4)
let i5 = i(vam5)
let i6 = i(vam6)
let i7 = i(vam7)
let i8 = i(vam8)
let bp1 = v(xu1.bp)
let bp2 = v(xu2.bp)
let bp3 = v(xu3.bp)
let bp4 = v(xu4.bp)
let bp5 = v(xu5.bp)
let bp6 = v(xu6.bp)
let bp7 = v(xu7.bp)
let bp8 = v(xu8.bp)
wrdata units.txt i1 i2 i3 i4 i5 i6 i7 i8 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8
.endc
.end
