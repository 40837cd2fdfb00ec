Bootstrap gate driver on nine sampling switches at three input levels

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 20n 0 20.5n {vdd} 2060n {vdd} 2060.5n 0)
ren en_src en 50
venb enb_src 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 2060n 0 2060.5n {vdd})
renb enb_src enb 50

* INPUT AT 0.35 V
* A 0.1 V step at 40 ns, with the gate boosted, gives the tracking time constant.
vin_lo src_lo 0 pwl(0 0.25 40n 0.25 40.02n 0.35)
rin_lo src_lo in_lo 50
xboot_lo in_lo g_lo en enb vdd 0 bootsw
xwire_lo g_lo 0 cparasitic C=20f
xs_lo1 c_lo1 g_lo in_lo 0 sg13_lv_nmos w=2u l=0.13u
xc_lo1 c_lo1 0 cap_cmim w=9.07u l=9.07u
xs_lo2 c_lo2 g_lo in_lo 0 sg13_lv_nmos w=2u l=0.13u
xc_lo2 c_lo2 0 cap_cmim w=9.07u l=9.07u
xs_lo3 c_lo3 g_lo in_lo 0 sg13_lv_nmos w=2u l=0.13u
xc_lo3 c_lo3 0 cap_cmim w=9.07u l=9.07u
xs_lo4 c_lo4 g_lo in_lo 0 sg13_lv_nmos w=2u l=0.13u
xc_lo4 c_lo4 0 cap_cmim w=9.07u l=9.07u
xs_lo5 c_lo5 g_lo in_lo 0 sg13_lv_nmos w=2u l=0.13u
xc_lo5 c_lo5 0 cap_cmim w=9.07u l=9.07u
xs_lo6 c_lo6 g_lo in_lo 0 sg13_lv_nmos w=2u l=0.13u
xc_lo6 c_lo6 0 cap_cmim w=9.07u l=9.07u
xs_lo7 c_lo7 g_lo in_lo 0 sg13_lv_nmos w=2u l=0.13u
xc_lo7 c_lo7 0 cap_cmim w=9.07u l=9.07u
xs_lo8 c_lo8 g_lo in_lo 0 sg13_lv_nmos w=2u l=0.13u
xc_lo8 c_lo8 0 cap_cmim w=9.07u l=9.07u
xs_lo9 c_lo9 g_lo in_lo 0 sg13_lv_nmos w=2u l=0.13u
xc_lo9 c_lo9 0 cap_cmim w=9.07u l=9.07u

* INPUT AT 0.6 V
* A 0.1 V step at 40 ns, with the gate boosted, gives the tracking time constant.
vin_mid src_mid 0 pwl(0 0.50 40n 0.50 40.02n 0.60)
rin_mid src_mid in_mid 50
xboot_mid in_mid g_mid en enb vdd 0 bootsw
xwire_mid g_mid 0 cparasitic C=20f
xs_mid1 c_mid1 g_mid in_mid 0 sg13_lv_nmos w=2u l=0.13u
xc_mid1 c_mid1 0 cap_cmim w=9.07u l=9.07u
xs_mid2 c_mid2 g_mid in_mid 0 sg13_lv_nmos w=2u l=0.13u
xc_mid2 c_mid2 0 cap_cmim w=9.07u l=9.07u
xs_mid3 c_mid3 g_mid in_mid 0 sg13_lv_nmos w=2u l=0.13u
xc_mid3 c_mid3 0 cap_cmim w=9.07u l=9.07u
xs_mid4 c_mid4 g_mid in_mid 0 sg13_lv_nmos w=2u l=0.13u
xc_mid4 c_mid4 0 cap_cmim w=9.07u l=9.07u
xs_mid5 c_mid5 g_mid in_mid 0 sg13_lv_nmos w=2u l=0.13u
xc_mid5 c_mid5 0 cap_cmim w=9.07u l=9.07u
xs_mid6 c_mid6 g_mid in_mid 0 sg13_lv_nmos w=2u l=0.13u
xc_mid6 c_mid6 0 cap_cmim w=9.07u l=9.07u
xs_mid7 c_mid7 g_mid in_mid 0 sg13_lv_nmos w=2u l=0.13u
xc_mid7 c_mid7 0 cap_cmim w=9.07u l=9.07u
xs_mid8 c_mid8 g_mid in_mid 0 sg13_lv_nmos w=2u l=0.13u
xc_mid8 c_mid8 0 cap_cmim w=9.07u l=9.07u
xs_mid9 c_mid9 g_mid in_mid 0 sg13_lv_nmos w=2u l=0.13u
xc_mid9 c_mid9 0 cap_cmim w=9.07u l=9.07u

* INPUT AT 0.85 V
* A 0.1 V step at 40 ns, with the gate boosted, gives the tracking time constant.
vin_hi src_hi 0 pwl(0 0.75 40n 0.75 40.02n 0.85)
rin_hi src_hi in_hi 50
xboot_hi in_hi g_hi en enb vdd 0 bootsw
xwire_hi g_hi 0 cparasitic C=20f
xs_hi1 c_hi1 g_hi in_hi 0 sg13_lv_nmos w=2u l=0.13u
xc_hi1 c_hi1 0 cap_cmim w=9.07u l=9.07u
xs_hi2 c_hi2 g_hi in_hi 0 sg13_lv_nmos w=2u l=0.13u
xc_hi2 c_hi2 0 cap_cmim w=9.07u l=9.07u
xs_hi3 c_hi3 g_hi in_hi 0 sg13_lv_nmos w=2u l=0.13u
xc_hi3 c_hi3 0 cap_cmim w=9.07u l=9.07u
xs_hi4 c_hi4 g_hi in_hi 0 sg13_lv_nmos w=2u l=0.13u
xc_hi4 c_hi4 0 cap_cmim w=9.07u l=9.07u
xs_hi5 c_hi5 g_hi in_hi 0 sg13_lv_nmos w=2u l=0.13u
xc_hi5 c_hi5 0 cap_cmim w=9.07u l=9.07u
xs_hi6 c_hi6 g_hi in_hi 0 sg13_lv_nmos w=2u l=0.13u
xc_hi6 c_hi6 0 cap_cmim w=9.07u l=9.07u
xs_hi7 c_hi7 g_hi in_hi 0 sg13_lv_nmos w=2u l=0.13u
xc_hi7 c_hi7 0 cap_cmim w=9.07u l=9.07u
xs_hi8 c_hi8 g_hi in_hi 0 sg13_lv_nmos w=2u l=0.13u
xc_hi8 c_hi8 0 cap_cmim w=9.07u l=9.07u
xs_hi9 c_hi9 g_hi in_hi 0 sg13_lv_nmos w=2u l=0.13u
xc_hi9 c_hi9 0 cap_cmim w=9.07u l=9.07u

.control
save vdd en in_lo g_lo c_lo1 in_mid g_mid c_mid1 in_hi g_hi c_hi1
tran 50p 2080n

* GATE DRIVE AND DROOP
let vgs_min_mv = 10000
let droop_mv = -10000
let tau_ns = 0
let vgs_lo = v(g_lo) - v(in_lo)
let vgs_mid = v(g_mid) - v(in_mid)
let vgs_hi = v(g_hi) - v(in_hi)
meas tran early_lo min vgs_lo from=22n to=39n
meas tran late_lo min vgs_lo from=45n to=2059n
meas tran start_lo find vgs_lo at=50n
meas tran end_lo find vgs_lo at=2050n
meas tran early_mid min vgs_mid from=22n to=39n
meas tran late_mid min vgs_mid from=45n to=2059n
meas tran start_mid find vgs_mid at=50n
meas tran end_mid find vgs_mid at=2050n
meas tran early_hi min vgs_hi from=22n to=39n
meas tran late_hi min vgs_hi from=45n to=2059n
meas tran start_hi find vgs_hi at=50n
meas tran end_hi find vgs_hi at=2050n
foreach level lo mid hi
  let low = (early_$level + late_$level - abs(early_$level - late_$level)) / 2
  let vgs_min_mv = (vgs_min_mv + 1000 * low - abs(vgs_min_mv - 1000 * low)) / 2
  let drop = 1000 * (start_$level - end_$level)
  let droop_mv = (droop_mv + drop + abs(droop_mv - drop)) / 2
end

* TRACKING TIME CONSTANT, FROM 1/e TO 1/e^3 OF THE STEP
let err1 = 0.35 - 0.1 * exp(-1)
let err3 = 0.35 - 0.1 * exp(-3)
meas tran tau_lo trig v(c_lo1) val=err1 rise=1 from=40n targ v(c_lo1) val=err3 rise=1 from=40n
let err1 = 0.6 - 0.1 * exp(-1)
let err3 = 0.6 - 0.1 * exp(-3)
meas tran tau_mid trig v(c_mid1) val=err1 rise=1 from=40n targ v(c_mid1) val=err3 rise=1 from=40n
let err1 = 0.85 - 0.1 * exp(-1)
let err3 = 0.85 - 0.1 * exp(-3)
meas tran tau_hi trig v(c_hi1) val=err1 rise=1 from=40n targ v(c_hi1) val=err3 rise=1 from=40n
foreach level lo mid hi
  let tau_ns = (tau_ns + 0.5e9 * tau_$level + abs(tau_ns - 0.5e9 * tau_$level)) / 2
end
let tau_mid_ns = 0.5e9 * tau_mid

* GATE HELD LOW WHILE DISABLED
let off_mv = -10000
foreach level lo mid hi
  meas tran before_$level max v(g_$level) from=5n to=19n
  meas tran after_$level max v(g_$level) from=2066n to=2080n
  let high = (before_$level + after_$level + abs(before_$level - after_$level)) / 2
  let off_mv = (off_mv + 1000 * high + abs(off_mv - 1000 * high)) / 2
end

* BOOST TIME, EN AT HALF SUPPLY TO 95 PERCENT OF THE SETTLED DRIVE
let boost_ns = 0
meas tran en_half find v(vdd) at=30n
let en_half = en_half / 2
foreach level lo mid hi
  let boosted = 0.95 * early_$level
  meas tran boost_$level trig v(en) val=en_half rise=1 targ vgs_$level val=boosted rise=1 from=20n
  let boost_ns = (boost_ns + 1e9 * boost_$level + abs(boost_ns - 1e9 * boost_$level)) / 2
end

print vgs_min_mv tau_ns tau_mid_ns droop_mv boost_ns off_mv
.endc

.end
