Phase generator, non-overlap gaps and edges under its loads

xphase clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd 0 phasegen

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 5n 0 5.5n {vdd})
rrst rst_src rst_n 50

* The cold slow corner finds no operating point from a zero start through the long inverter
* chains, so the feedback nodes are given their clk-low values.
.nodeset v(xphase.fb1)=0 v(xphase.fb2)={vdd}

* LOADS
xl1 p1 0 cparasitic C=300f
xl2 p2 0 cparasitic C=300f
xl3 p1d 0 cparasitic C=250f
xl4 p2d 0 cparasitic C=200f
xl5 p2db 0 cparasitic C=200f
xl6 p1b 0 cparasitic C=150f
xl7 p2b 0 cparasitic C=150f
xl8 p1db 0 cparasitic C=150f
xl9 rst 0 cparasitic C=100f
xl10 rstb 0 cparasitic C=100f

.control
save p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd i(vdd)
tran 20p 260n

meas tran vdd_level find v(vdd) at=100n
let low = 0.1 * vdd_level
let mid = 0.5 * vdd_level
let high = 0.9 * vdd_level

* GAPS, CLK FALLING AT 160 NS
meas tran f_p1 when v(p1)=low fall=1 from=150n
meas tran f_p1d when v(p1d)=low fall=1 from=150n
meas tran r_p2 when v(p2)=low rise=1 from=150n
meas tran r_p2d when v(p2d)=low rise=1 from=150n
* GAPS, CLK RISING AT 210 NS
meas tran f_p2 when v(p2)=low fall=1 from=200n
meas tran f_p2d when v(p2d)=low fall=1 from=200n
meas tran r_p1 when v(p1)=low rise=1 from=200n
meas tran r_p1d when v(p1d)=low rise=1 from=200n
let early = (r_p2 + r_p2d - abs(r_p2 - r_p2d)) / 2
let late = (f_p1 + f_p1d + abs(f_p1 - f_p1d)) / 2
let gap_fall = early - late
let early = (r_p1 + r_p1d - abs(r_p1 - r_p1d)) / 2
let late = (f_p2 + f_p2d + abs(f_p2 - f_p2d)) / 2
let gap_rise = early - late
let gap_ns = 1e9 * (gap_fall + gap_rise - abs(gap_fall - gap_rise)) / 2

* WIDTH AND DELAYED COPIES
meas tran p1_width trig v(p1) val=mid rise=1 from=100n targ v(p1) val=mid fall=1 from=150n
let p1_ns = 1e9 * p1_width
meas tran p2_width trig v(p2) val=mid rise=1 from=150n targ v(p2) val=mid fall=1 from=200n
let p2_ns = 1e9 * p2_width
meas tran d1r trig v(p1) val=mid rise=1 from=200n targ v(p1d) val=mid rise=1 from=200n
meas tran d1f trig v(p1) val=mid fall=1 from=150n targ v(p1d) val=mid fall=1 from=150n
meas tran d2r trig v(p2) val=mid rise=1 from=150n targ v(p2d) val=mid rise=1 from=150n
meas tran d2f trig v(p2) val=mid fall=1 from=200n targ v(p2d) val=mid fall=1 from=200n
let delay_min_ns = 1e9 * d1r
let delay_max_ns = 1e9 * d1r
foreach delay d1f d2r d2f
  let delay_min_ns = (delay_min_ns + 1e9 * $delay - abs(delay_min_ns - 1e9 * $delay)) / 2
  let delay_max_ns = (delay_max_ns + 1e9 * $delay + abs(delay_max_ns - 1e9 * $delay)) / 2
end

* EDGES, 10 TO 90 PERCENT
meas tran rst_edge trig v(rst) val=high fall=1 targ v(rst) val=low fall=1
meas tran rstb_edge trig v(rstb) val=low rise=1 targ v(rstb) val=high rise=1
let slowest = (rst_edge + rstb_edge + abs(rst_edge - rstb_edge)) / 2
foreach node p1 p1b p1d p1db p2 p2b p2d p2db
  meas tran er trig v($node) val=low rise=1 from=100n targ v($node) val=high rise=1 from=100n
  meas tran ef trig v($node) val=high fall=1 from=100n targ v($node) val=low fall=1 from=100n
  let slowest = (slowest + er + abs(slowest - er)) / 2
  let slowest = (slowest + ef + abs(slowest - ef)) / 2
end
let edge_ns = 1e9 * slowest

* SUPPLY, ONE CLOCK PERIOD
meas tran supply_current avg i(vdd) from=100n to=200n
let power_uw = -1e6 * supply_current * vdd_level

print gap_ns p1_ns p2_ns edge_ns delay_min_ns delay_max_ns power_uw
.endc

.end
