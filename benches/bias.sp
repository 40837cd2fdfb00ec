DATSAM bias cells, start-up from a supply ramp

* SUPPLY RAMP
* 0 V to vdd in 10 us; with uic every node starts at 0 V.
vsup vdd 0 pwl(0 0 10u {vdd})
ecm cm0 0 vdd 0 0.5
rcm cm0 vcm 50

* BIAS CELLS, EACH ON ITS OWN SUPPLY AMMETER
* Design supply current of one cell at tt_1v20_27c: 44.5 uA, six branches of the 4 uA reference,
* the 20 uA vcmi branch and the start-up pull-up. Under half of it at the end means a dead cell.
vam1 vdd vdd1 0
vam2 vdd vdd2 0
xbias1 vbp1 vbpc1 vbnc1 vbn1 vcmi1 vdd1 0 bias
xbias2 vbp2 vbpc2 vbnc2 vbn2 vcmi2 vdd2 0 bias

* LOADS
* Each OTA with its inputs on its own vcmi, clocks held in the CMFB refresh phase.
xota1 vcmi1 vcmi1 o1p o1n vcm vbp1 vbpc1 vbnc1 vbn1 0 vdd vdd 0 vdd 0 ota1
xota2 vcmi2 vcmi2 o2p o2n vcm vbp2 vbpc2 vbnc2 vbn2 0 vdd vdd 0 c2 vdd 0 ota2
c1p o1p 0 450f
c1n o1n 0 450f
c2p o2p 0 350f
c2n o2n 0 350f

.control
save i(vam1) i(vam2) v(vcmi1) v(vcmi2)
tran 10n 40u uic
wrdata bias_tran.dat i(vam1) i(vam2) v(vcmi1) v(vcmi2)
setplot new
let cell = vector(2)
let design = vector(2)
let design[0] = 44.5e-6
let design[1] = 44.5e-6
wrdata bias_design.dat design
.endc
.end
