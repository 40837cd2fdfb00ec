DATSAM ota1 in integrator feedback

* OTA UNDER TEST
xota gp gn outp outn vcm vbp vbpc vbnc vbn p1 p1b p2 p2b vdd 0 ota1

* INTEGRATOR NETWORK
* Eight 125 fF units per side on the summing node while integrating, Cf1 = 4 pF. In the sampling phase
* the units leave the summing nodes and int2's sampling capacitors load the outputs.
cfp sp outn 4p
cfn sn outp 4p
csp sp ip 1p
csn sn in 1p
clp outp 0 450f
cln outn 0 450f
.param stair_gain=4
.csparam input_p1=1e-18 load_p1=450f input_p2=1p load_p2=50f

.include $ROOT/benches/lib/ota_fixture.sp
.end
