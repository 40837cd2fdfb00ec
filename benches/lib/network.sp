* SUPPLY AND REFERENCES
* Bench source resistors are kept out of the noise, since they are not part of the IP.
vsup vdd 0 {vdd}
vrp vrefp_src 0 0.85
rrp vrefp_src vrefp 50 noisy=0
vrn vrefn_src 0 0.35
rrn vrefn_src vrefn 50 noisy=0
vcm vcm_src 0 dc 0.6 ac 0
rcm vcm_src vcm 50 noisy=0
vip vinp_src 0 0.6
rip vinp_src vinp 50 noisy=0
vin vinn_src 0 0.6
rin vinn_src vinn 50 noisy=0

* CLOCKS AND RESET
* Each period starts in phase 2: p2 high to 46 ns, p2d to 47 ns, p1 high 49 to 95 ns, p1d to 96 ns.
* Every source sits at its first level at DC, so an operating point sees phase 2 with reset released.
* The series sources hold phase 1 instead when set to +vdd (p1, p1d, p2b, p2db) and -vdd (the others).
* Reset runs from 1.5 ns to 2 us, while the CMFB brings the output common mode in and the summing nodes
* sit at vcmi.
vp1 kp1 0 pulse(0 {vdd} 48.5n 0.5n 0.5n 46n 100n)
vp1b kp1b 0 pulse({vdd} 0 48.5n 0.5n 0.5n 46n 100n)
vp1d kp1d 0 pulse(0 {vdd} 49n 0.5n 0.5n 46.5n 100n)
vp1db kp1db 0 pulse({vdd} 0 49n 0.5n 0.5n 46.5n 100n)
vp2 kp2 0 pulse({vdd} 0 46n 0.5n 0.5n 51n 100n)
vp2b kp2b 0 pulse(0 {vdd} 46n 0.5n 0.5n 51n 100n)
vp2d kp2d 0 pulse({vdd} 0 47n 0.5n 0.5n 51n 100n)
vp2db kp2db 0 pulse(0 {vdd} 47n 0.5n 0.5n 51n 100n)
vh1 hp1 kp1 0
vh1b hp1b kp1b 0
vh1d hp1d kp1d 0
vh1db hp1db kp1db 0
vh2 hp2 kp2 0
vh2b hp2b kp2b 0
vh2d hp2d kp2d 0
vh2db hp2db kp2db 0
vrst krst 0 pwl(0 0 1n 0 1.5n {vdd} 2000n {vdd} 2000.5n 0)
vrstb krstb 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 2000n 0 2000.5n {vdd})
rp1 hp1 p1 50 noisy=0
rp1b hp1b p1b 50 noisy=0
rp1d hp1d p1d 50 noisy=0
rp1db hp1db p1db 50 noisy=0
rp2 hp2 p2 50 noisy=0
rp2b hp2b p2b 50 noisy=0
rp2d hp2d p2d 50 noisy=0
rp2db hp2db p2db 50 noisy=0
rrst krst rst 50 noisy=0
rrstb krstb rstb 50 noisy=0

* SEL
* Mid code: units 0 to 3 up, 4 to 7 down, so the reference reaches both sides alike.
vselh selh_src 0 {vdd}
rselh selh_src selh 50 noisy=0
vsell sell_src 0 0
rsell sell_src sell 50 noisy=0

* INT1
* The int1 level is written out here, so that the drawn core is a top-level instance whose inner nodes
* the probes can reach.
xbias vbp vbpc vbnc vbn vcmi vdd 0 bias
xcore vinp vinn o1p o1n s1p s1n g1p g1n vcm vcmi vbp vbpc vbnc vbn vrefp vrefn
+ p1 p1b p2 p2b p1d p1db rst rstb
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7 vdd 0 frontend
xdrv0 selh p2d p2db gpp0 gpn0 gnp0 gnn0 vdd 0 dacdrv
xdrv1 selh p2d p2db gpp1 gpn1 gnp1 gnn1 vdd 0 dacdrv
xdrv2 selh p2d p2db gpp2 gpn2 gnp2 gnn2 vdd 0 dacdrv
xdrv3 selh p2d p2db gpp3 gpn3 gnp3 gnn3 vdd 0 dacdrv
xdrv4 sell p2d p2db gpp4 gpn4 gnp4 gnn4 vdd 0 dacdrv
xdrv5 sell p2d p2db gpp5 gpn5 gnp5 gnn5 vdd 0 dacdrv
xdrv6 sell p2d p2db gpp6 gpn6 gnp6 gnn6 vdd 0 dacdrv
xdrv7 sell p2d p2db gpp7 gpn7 gnp7 gnn7 vdd 0 dacdrv

* INT2 AND THE QUANTIZER LOAD
* The int2 level is written out as well. Its core brings the CMFB node (c2), Ci2's p-side bottom plate
* (bp) and the bootstrapped gates (gsh, gxp, gxn) out as ports, since probes cannot reach into its
* extraction. Eight comparator inputs per side on y.
xbias2 vbp2 vbpc2 vbnc2 vbn2 vcmi2 vdd 0 bias
xcore2 o1p o1n o2p o2n s2p s2n g2p g2n vcm vcmi2 vbp2 vbpc2 vbnc2 vbn2 vrefp vrefn
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp7 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn7
+ gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gnp7 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 gnn7
+ c2 bp gsh gxp gxn vdd 0 int2core
cyp o2p 0 300f
cyn o2n 0 300f

* LOOP BREAKS
* Zero-volt probes between each summing node and its OTA gate carry the injections for the differential
* loop gain (voltage, then current, as in Tian's method). Idle, they join the two ports.
vbk1p g1p s1p dc 0 ac 0
vbk1n g1n s1n dc 0 ac 0
ibk1p 0 s1p dc 0 ac 0
ibk1n 0 s1n dc 0 ac 0
vbk2p g2p s2p dc 0 ac 0
vbk2n g2n s2n dc 0 ac 0
ibk2p 0 s2p dc 0 ac 0
ibk2n 0 s2n dc 0 ac 0

* CMFB NODE
* A zero-volt source brings OTA1's CMFB node out to the top level as c1; OTA2's is the port c2.
vc1 c1 xcore.xota.cmc 0

* ANCHORS
* In a held phase the summing nodes, both CMFB nodes, int2's shorted bottom plates and the enabled
* bootstraps' gates have no DC path. Each is tied to a source through 1 GH, a short at DC, so the kit's
* gate and switch leakage cannot pull it off the transient's value as it pulls a 1 Gohm anchor, and over
* 60 Gohm from 10 Hz up. In the transient each inductor carries its operating-point leakage current, a few
* hundred pA, unchanged. A CMFB anchor follows its output common mode with an offset, because with the
* common-mode gain of the OTA a fixed one would leave that common mode far from where the loop holds it.
las1p s1p as1p 1e9
las1n s1n as1n 1e9
vas1p as1p 0 dc 0.21
vas1n as1n 0 dc 0.21
lac1 c1 ac1 1e9
boc1 oc1 0 v = (v(o1p) + v(o1n)) / 2
eac1 ac1 kc1 oc1 0 1
vkc1 kc1 0 dc -0.37
las2p s2p as2p 1e9
las2n s2n as2n 1e9
vas2p as2p 0 dc 0.21
vas2n as2n 0 dc 0.21
lac2 c2 ac2 1e9
boc2 oc2 0 v = (v(o2p) + v(o2n)) / 2
eac2 ac2 kc2 oc2 0 1
vkc2 kc2 0 dc -0.37
labp bp abp 1e9
vabp abp 0 dc 0.55
lagsh gsh agsh 1e9
vagsh agsh 0 dc 1.71
lagxp gxp agxp 1e9
vagxp agxp 0 dc 0
lagxn gxn agxn 1e9
vagxn agxn 0 dc 0
laginp xcore.ginp aginp 1e9
vaginp aginp 0 dc 0
laginn xcore.ginn aginn 1e9
vaginn aginn 0 dc 0

* COMMON-MODE LOOP BREAKS
* 1 F ties a node to its AC source at every analysed frequency and is open at DC, so forcing leaves the
* operating point where the anchors put it. The capacitors are 1 aF except in their own AC run.
ccf1 c1 fc1 1e-18
vfc1 fc1 0 dc 0 ac 0
ccf1p o1p fo1p 1e-18
ccf1n o1n fo1n 1e-18
vfo1p fo1p 0 dc 0 ac 0
vfo1n fo1n 0 dc 0 ac 0
ccf2 c2 fc2 1e-18
vfc2 fc2 0 dc 0 ac 0
ccf2p o2p fo2p 1e-18
ccf2n o2n fo2n 1e-18
vfo2p fo2p 0 dc 0 ac 0
vfo2n fo2n 0 dc 0 ac 0

* Corner temperature for kT/C.
btemp celsius 0 v = temper
rtemp celsius 0 1meg noisy=0

.nodeset v(o1p)=0.6 v(o1n)=0.6 v(o2p)=0.6 v(o2n)=0.6
