DATSAM ota2 in integrator feedback

* OTA UNDER TEST
xota gp gn outp outn vcm vbp vbpc vbnc vbn p1 p1b p2 p2b vdd 0 ota2

* INTEGRATOR NETWORK
* Ci2 and the eight 25 fF DAC units (600 fF) per side on the summing node while integrating, Cf2 = 200 fF.
* In the sampling phase only Cf2 stays on the summing nodes. The eight comparator inputs and the wire
* load each output with 350 fF.
cfp sp outn 200f
cfn sn outp 200f
csp sp ip 600f
csn sn in 600f
clp outp 0 350f
cln outn 0 350f
.param stair_gain=0.3333333
.csparam input_p1=1e-18 load_p1=350f input_p2=600f load_p2=350f

.include $ROOT/benches/lib/ota_fixture.sp
.end
