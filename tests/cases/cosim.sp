DWA logic in d_cosim under Icarus

.param vdd=1.2

vdd vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 10n 0 10.5n {vdd})
vclk clk 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)

* THERM AND TMODE, ONE STEP PER CYCLE
vtherm7 t7 0 pwl(0 0 205n 0 205.5n {vdd} 305n {vdd} 305.5n 0)
vtherm6 t6 0 pwl(0 0 205n 0 205.5n {vdd} 305n {vdd} 305.5n 0 505n 0 505.5n {vdd} 605n {vdd} 605.5n 0)
vtherm5 t5 0 pwl(0 0 105n 0 105.5n {vdd} 305n {vdd} 305.5n 0 505n 0 505.5n {vdd} 605n {vdd} 605.5n 0)
vtherm4 t4 0 pwl(0 0 105n 0 105.5n {vdd} 305n {vdd} 305.5n 0 505n 0 505.5n {vdd} 605n {vdd} 605.5n 0 905n 0 905.5n {vdd})
vtherm3 t3 0 pwl(0 0 105n 0 105.5n {vdd} 305n {vdd} 305.5n 0 505n 0 505.5n {vdd} 705n {vdd} 705.5n 0 905n 0 905.5n {vdd})
vtherm2 t2 0 pwl(0 {vdd} 305n {vdd} 305.5n 0 505n 0 505.5n {vdd} 705n {vdd} 705.5n 0 805n 0 805.5n {vdd})
vtherm1 t1 0 pwl(0 {vdd} 305n {vdd} 305.5n 0 405n 0 405.5n {vdd})
vtherm0 t0 0 pwl(0 {vdd} 305n {vdd} 305.5n 0 505n 0 505.5n {vdd})
vtmode tmode 0 pwl(0 0 605n 0 605.5n {vdd} 805n {vdd} 805.5n 0)

* LOGIC
* The bridge thresholds meet at mid-supply: a band between them gives X on every edge, and clk
* passing 1 -> X -> 0 is two falling edges to the RTL.
aadc [rst_n tmode clk t7 t6 t5 t4 t3 t2 t1 t0] [drst dtmode dclk dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] adc
adwa [drst dtmode dclk dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] [dc3 dc2 dc1 dc0 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] null dwa
adac [dc3 dc2 dc1 dc0 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] [c3 c2 c1 c0 s7 s6 s5 s4 s3 s2 s1 s0] dac
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model dwa d_cosim simulation="ivlng" sim_args=["build/rtl/dwa.vvp"] delay=50p
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* WORDS FOR THE CHECK
bsel selword 0 v=(v(s0)+2*v(s1)+4*v(s2)+8*v(s3)+16*v(s4)+32*v(s5)+64*v(s6)+128*v(s7))/{vdd}
bcode codeword 0 v=(v(c0)+2*v(c1)+4*v(c2)+8*v(c3))/{vdd}

.control
tran 0.1n 1u
compose sel_expected values 7 249 255 0 2 253 15 3 7 248
compose code_expected values 0 3 6 8 0 1 7 4 2 3
let mismatches = 0
let k = 0
while k < 10
  let at_time = k * 100n + 90n
  meas tran selk find v(selword) at=$&at_time
  meas tran codek find v(codeword) at=$&at_time
  echo cycle $&k sel $&selk code $&codek
  if abs(selk - sel_expected[k]) > 0.01
    let mismatches = mismatches + 1
  end
  if abs(codek - code_expected[k]) > 0.01
    let mismatches = mismatches + 1
  end
  let k = k + 1
end
print mismatches
.endc

.end
