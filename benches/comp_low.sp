Comparator offset at the lowest threshold (-218.75 mV) on the quantizer's ladder
.include $ROOT/spice/quantizer.sp

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefp refp_source 0 0.85
rrefp refp_source vrefp 50
vrefn refn_source 0 0.35
rrefn refn_source vrefn 50

* INPUT AND CLOCK
vyp yp_source 0 0.490625
ryp yp_source yp 50
vyn yn_source 0 0.709375
ryn yn_source yn 50
vclk clk_source 0 pulse(0 {vdd} 1n 0.5n 0.5n 45.5n 100n)
rclk clk_source clk 50

* QUANTIZER
xq yp yn clk vrefp vrefn th0 th1 th2 th3 th4 th5 th6 th7 vdd 0 quantizer
xw0 th0 0 cparasitic c=5f
xw1 th1 0 cparasitic c=5f
xw2 th2 0 cparasitic c=5f
xw3 th3 0 cparasitic c=5f
xw4 th4 0 cparasitic c=5f
xw5 th5 0 cparasitic c=5f
xw6 th6 0 cparasitic c=5f
xw7 th7 0 cparasitic c=5f

.control
* Bisection over single decisions. A slow ramp would need hundreds of
* cycles to reach 0.1 mV, while nine decisions of 14 ns each bracket the
* trip point to 156 uV within +-40 mV, so the midpoint is within 78 uV.
* Every transient caps its step at 50 ps, because a run can otherwise stop
* with a timestep too small at the clock edge in a few mismatch samples.
save v(th0) v(vdd)
let threshold = -0.21875
let low = -0.04
let high = 0.04
let decided = 1

* BISECTION
let step = 0
while step < 9
  let middle = (low + high) / 2
  let y = threshold + middle
  alter vyp dc = 0.6 + y/2
  alter vyn dc = 0.6 - y/2
  tran 0.2n 15n 0 0.05n
  let last = length(v(th0)) - 1
  let ratio = v(th0)[last] / v(vdd)[last]
  set ratio_text = "$&ratio"
  setplot const
  destroy tran1
  let middle_out = $ratio_text
  if middle_out > 0.9
    let high = middle
  else
    if middle_out < 0.1
      let low = middle
    else
      echo "unresolved decision at $&middle V from the threshold"
      let decided = 0
    end
  end
  let step = step + 1
end

* A bracket still at either end of the range means the comparator never
* changed its decision there.
if low < -0.0399
  let decided = 0
end
if high > 0.0399
  let decided = 0
end

* OFFSET
* comp follows the taps over one period after its decision; the ladder is the same at this end, so this
* bench stops at the trip point.
if decided > 0
  let offset_mv = 500 * (low + high)
  print offset_mv
else
  echo "offset_mv not measured: no clean trip point within 40 mV of the threshold"
end
.endc
.end
