.control
* Phase 2 held at the settled values of network_tran.sp's run, the noise of both integrators at their
* summing nodes. It alters only the sources that it anchors, so it may follow ota_loop.sp, which leaves
* phase 2 held.
setplot $tran_plot

* SETTLED VALUES AT THE END OF PHASE 2
* The last two cycles are read, so drift shows.
foreach node s1p s1n c1 o1p o1n s2p s2n c2 o2p o2n bp gsh
  meas tran last find v($node) at=3.0455u
  meas tran before find v($node) at=2.9455u
  let drift_mv = 1000 * (last - before)
  echo "$node: $&last V, drift $&drift_mv mV over the last cycle"
end
meas tran t_sp1 find v(s1p) at=3.0455u
meas tran t_sn1 find v(s1n) at=3.0455u
meas tran t_cmc1 find v(c1) at=3.0455u
meas tran t_x1p find v(o1p) at=3.0455u
meas tran t_x1n find v(o1n) at=3.0455u
meas tran t_sp2 find v(s2p) at=3.0455u
meas tran t_sn2 find v(s2n) at=3.0455u
meas tran t_cmc2 find v(c2) at=3.0455u
meas tran t_yp find v(o2p) at=3.0455u
meas tran t_yn find v(o2n) at=3.0455u
meas tran t_bp find v(bp) at=3.0455u
meas tran t_gsh find v(gsh) at=3.0455u
meas tran t_gxp find v(gxp) at=3.0455u
meas tran t_gxn find v(gxn) at=3.0455u
meas tran t_ginp find v(xcore.ginp) at=3.0455u
meas tran t_ginn find v(xcore.ginn) at=3.0455u
let t_ocm1 = (t_x1p + t_x1n) / 2
let t_ocm2 = (t_yp + t_yn) / 2

* HELD PHASE 2
let offset = t_cmc1 - t_ocm1
alter vkc1 dc = $&offset
let offset = t_cmc2 - t_ocm2
alter vkc2 dc = $&offset
alter vas1p dc = $&t_sp1
alter vas1n dc = $&t_sn1
alter vas2p dc = $&t_sp2
alter vas2n dc = $&t_sn2
alter vabp dc = $&t_bp
alter vagsh dc = $&t_gsh
alter vagxp dc = $&t_gxp
alter vagxn dc = $&t_gxn
alter vaginp dc = $&t_ginp
alter vaginn dc = $&t_ginn
op
set opplot = $curplot
let h_sp1 = v(s1p)
let h_sn1 = v(s1n)
let h_cmc1 = v(c1)
let h_ocm1 = (v(o1p) + v(o1n)) / 2
let h_sp2 = v(s2p)
let h_sn2 = v(s2n)
let h_cmc2 = v(c2)
let h_ocm2 = (v(o2p) + v(o2n)) / 2
let h_bp = v(bp)
let h_gsh = v(gsh)
let kelvin = v(celsius) + 273.15
print v(o1p) - v(o1n) {$tran_plot}.t_x1p - {$tran_plot}.t_x1n v(o2p) - v(o2n) {$tran_plot}.t_yp - {$tran_plot}.t_yn

* ANCHOR RECORD
* Transient and held values of each anchored node, and of the output common modes that the CMFB
* anchors set.
setplot new
let transient = vector(10)
let held = vector(10)
let transient[0] = {$tran_plot}.t_sp1
let transient[1] = {$tran_plot}.t_sn1
let transient[2] = {$tran_plot}.t_cmc1
let transient[3] = {$tran_plot}.t_ocm1
let transient[4] = {$tran_plot}.t_sp2
let transient[5] = {$tran_plot}.t_sn2
let transient[6] = {$tran_plot}.t_cmc2
let transient[7] = {$tran_plot}.t_ocm2
let transient[8] = {$tran_plot}.t_bp
let transient[9] = {$tran_plot}.t_gsh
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
* One unit of each integrator's drawn size, beside the circuit, as the kit evaluates it at this corner.
* The post step counts each integrator's units in the netlist, extracted or not.
setplot new
let sampling = vector(4)
let sampling[0] = @c.xunit.c1[capacitance]
let sampling[1] = const.unit_side
let sampling[2] = @c.xunit2.c1[capacitance]
let sampling[3] = const.unit2_side
let kelvin = {$opplot}.kelvin
print sampling kelvin
wrdata noise_caps.dat sampling
wrdata noise_temp.dat kelvin

* NOISE AT THE SUMMING NODES
* Each device's integrated share goes to devices_int1.txt and devices_int2.txt.
delete all
save all
alter vcm acmag = 1
noise v(s1p, s1n) vcm dec 20 10 10g 1
print all > devices_int1.txt
setplot previous
let psd = onoise_spectrum * onoise_spectrum
wrdata noise_int1.dat psd
noise v(s2p, s2n) vcm dec 20 10 10g 1
print all > devices_int2.txt
setplot previous
let psd = onoise_spectrum * onoise_spectrum
wrdata noise_int2.dat psd
.endc
