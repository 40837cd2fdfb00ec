.subckt quantizer yp yn clk vrefp vrefn th0 th1 th2 th3 th4 th5 th6 th7 vdd vss

* LADDER
xladder vrefp vrefn t9 t11 t13 t15 t17 t19 t21 t23 vss ladder

* COMPARATORS
* A negative threshold swaps the tap pair.
xcomp0 yp yn t9  t23 clk th0 vdd vss comp
xcomp1 yp yn t11 t21 clk th1 vdd vss comp
xcomp2 yp yn t13 t19 clk th2 vdd vss comp
xcomp3 yp yn t15 t17 clk th3 vdd vss comp
xcomp4 yp yn t17 t15 clk th4 vdd vss comp
xcomp5 yp yn t19 t13 clk th5 vdd vss comp
xcomp6 yp yn t21 t11 clk th6 vdd vss comp
xcomp7 yp yn t23 t9  clk th7 vdd vss comp

* WIRE LOADS
* The y lines and the clock run past all eight comparators, and each tap line reaches two of them.
xwyp yp vss cparasitic c=20f
xwyn yn vss cparasitic c=20f
xwt9  t9  vss cparasitic c=5f
xwt11 t11 vss cparasitic c=5f
xwt13 t13 vss cparasitic c=5f
xwt15 t15 vss cparasitic c=5f
xwt17 t17 vss cparasitic c=5f
xwt19 t19 vss cparasitic c=5f
xwt21 t21 vss cparasitic c=5f
xwt23 t23 vss cparasitic c=5f
xwclk clk vss cparasitic c=20f

.ends quantizer
