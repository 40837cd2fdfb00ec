* First integrator: OTA1, Cf1, top-plate and reset switches
.subckt int1 topp topn x1p x1n vcm p1 p1b p2 p2b rst rstb vdd vss
xbias vbp vbpc vbnc vbn vcmi vdd vss bias

* OTA
* sp collects the p-side units and feeds the inverting input, so x1p rises with vinp.
xota sn sp x1p x1n vcm vbp vbpc vbnc vbn p1 p1b p2 p2b vdd vss ota1

* FEEDBACK
* Cf1 = 4 pF per side, so Cs1/Cf1 = 0.25; top plate on the summing node.
xcfp sp x1p cap_cmim w=51.6u l=51.6u m=1
xcfn sn x1n cap_cmim w=51.6u l=51.6u m=1

* SWITCHES
xsw topp topn sp sn vcmi x1p x1n p1 p2 rst rstb vdd vss intsw

* WIRE LOADS
xwsp sp vss cparasitic C=30f
xwsn sn vss cparasitic C=30f
xwop x1p vss cparasitic C=50f
xwon x1n vss cparasitic C=50f
.ends int1
