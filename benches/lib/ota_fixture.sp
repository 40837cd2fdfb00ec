* SUPPLY, BIAS AND REFERENCES
vsup vdd 0 {vdd}
xbias vbp vbpc vbnc vbn vcmi vdd 0 bias
vcm cm0 0 0.6
rcm cm0 vcm 50

* CLOCKS
* p1 high 47.5 to 96.5 ns, p2 high 98.5 to 145.5 ns of each 100 ns period.
* The series sources hold one phase for .op and .ac.
vp1 k1 0 pulse(0 {vdd} 47n 0.5n 0.5n 49n 100n)
vp1b k1b 0 pulse({vdd} 0 47n 0.5n 0.5n 49n 100n)
vp2 k2 0 pulse({vdd} 0 45.5n 0.5n 0.5n 52n 100n)
vp2b k2b 0 pulse(0 {vdd} 45.5n 0.5n 0.5n 52n 100n)
vh1 h1 k1 0
vh1b h1b k1b 0
vh2 h2 k2 0
vh2b h2b k2b 0
rp1 h1 p1 50
rp1b h1b p1b 50
rp2 h2 p2 50
rp2b h2b p2b 50

* LOOP BREAK
* Zero-volt probes between the summing nodes and the OTA gates carry the injections for
* the differential loop gain (voltage, then current, as in Tian's method).
vbkp gp sp dc 0 ac 0
vbkn gn sn dc 0 ac 0
ibkp 0 sp dc 0 ac 0
ibkn 0 sn dc 0 ac 0

* STAIRCASE INPUT
* The stair level is the target differential output, and the deck's stair_gain turns it into the
* differential input.
vstair stair 0 pwl(0 0 2.5u 0 2.505u 0.8 3.5u 0.8 3.505u 0.75 3.9u 0.75 3.905u 0.7 4.3u 0.7 4.305u 0.65
+ 4.7u 0.65 4.705u 0.6 5.1u 0.6 5.105u 0.575 5.5u 0.575 5.505u 0.55 5.9u 0.55 5.905u 0.525 6.3u 0.525
+ 6.305u 0.5 6.7u 0.5 6.705u 0.475 7.1u 0.475 7.105u 0.45 7.5u 0.45 7.505u 0.425 7.9u 0.425 7.905u 0.4
+ 8.3u 0.4 8.305u 0.375 8.7u 0.375 8.705u 0.35 9.1u 0.35 9.105u 0.325 9.5u 0.325 9.505u 0.3 9.9u 0.3
+ 9.905u 0.25 10.3u 0.25 10.305u 0.2 10.7u 0.2 10.705u 0.15 11.1u 0.15 11.105u 0.1 11.5u 0.1 11.505u 0.05
+ 11.9u 0.05 11.905u -0 12.3u -0 12.305u -0.05 12.7u -0.05 12.705u -0.1 13.1u -0.1 13.105u -0.15 13.5u -0.15
+ 13.505u -0.2 13.9u -0.2 13.905u -0.25 14.3u -0.25 14.305u -0.3 14.7u -0.3 14.705u -0.325 15.1u -0.325
+ 15.105u -0.35 15.5u -0.35 15.505u -0.375 15.9u -0.375 15.905u -0.4 16.3u -0.4 16.305u -0.425 16.7u -0.425
+ 16.705u -0.45 17.1u -0.45 17.105u -0.475 17.5u -0.475 17.505u -0.5 17.9u -0.5 17.905u -0.525 18.3u -0.525
+ 18.305u -0.55 18.7u -0.55 18.705u -0.575 19.1u -0.575 19.105u -0.6 19.5u -0.6 19.505u -0.65 19.9u -0.65
+ 19.905u -0.7 20.3u -0.7 20.305u -0.75 20.7u -0.75 20.705u -0.8 21.1u -0.8 21.105u 0)
eip ipx cm0 stair 0 {stair_gain / 2}
ein inx cm0 stair 0 {-stair_gain / 2}
rip ipx ip 50
rin inx in 50

* RESET
* Summing nodes at vcmi and outputs shorted from 1.5 ns to 2 us, as in int1's reset. Reset is off at
* DC, so every operating point sees the summing nodes on their anchors alone.
vrst rst 0 pwl(0 0 1n 0 1.5n {vdd} 2u {vdd} 2.005u 0)
srp sp vcmi rst 0 swreset
srn sn vcmi rst 0 swreset
sro outp outn rst 0 swreset
.model swreset sw vt=0.5 vh=0.1 ron=100 roff=1e13

* ANCHORS
* The summing nodes and the CMFB node have no DC path in either held phase. Each is tied to a source
* through 1 GH, a short at DC, so the kit's gate leakage (over 100 pA at ff_1v26_85c) cannot pull the
* op off the transient's value as it pulls a 1 Gohm anchor. From 1 kHz up each is over 6 Tohm. In the
* transient each inductor keeps its operating-point current to within a few fA.
lasp sp asp 1e9
lasn sn asn 1e9
vasp asp 0 dc 0.3
vasn asn 0 dc 0.3
* The CMFB anchor follows the output common mode with an offset, as the SC CMFB does at DC. A fixed
* anchor would leave the output common mode to the whole gain from the CMFB node. At ff_1v26_85c a
* CMFB node within 0.1 mV of the transient left the output common mode 170 mV off.
lacm xota.cmc acm 1e9
bocm ocm 0 v = (v(outp) + v(outn)) / 2
eacm acm kcm ocm 0 1
vkcm kcm 0 dc -0.4

* COMMON-MODE LOOP BREAK
* 1 F ties a node to its AC source at every analysed frequency and is open at DC, so forcing leaves
* the op where the anchors put it. The capacitors are 1 aF except in their own AC run.
ccfm xota.cmc fcm 1e-18
vfcm fcm 0 dc 0 ac 0
ccfp outp fcp 1e-18
ccfn outn fcn 1e-18
vfcp fcp 0 dc 0 ac 0
vfcn fcn 0 dc 0 ac 0

* Initial guess for every operating point, so that none settles in a railed state.
.nodeset v(outp)=0.6 v(outn)=0.6 v(sp)=0.25 v(sn)=0.25

.control
* STARTING POINT
* The transient starts with the summing nodes at vcmi and the CMFB node at the output common mode
* plus vbn - vcm, which is where reset and the SC CMFB hold them. Otherwise the first steps of the
* output common mode are coupled through Cf and the reset switches into vcmi, which has not recovered
* when reset ends, and the summing nodes keep that error (8 mV in OTA1 at ff_1v26_85c) to the end.
op
let start = v(vcmi)
alter vasp dc = $&start
alter vasn dc = $&start
let start = v(vbn) - v(vcm)
alter vkcm dc = $&start
destroy all

save v(vdd) v(outp) v(outn) v(sp) v(sn) v(gp) v(gn) i(vbkp) i(vbkn) v(stair) v(xota.cmc)
tran 0.2n 22.6u 2.5u 1n
set tran_plot = $curplot
let od = v(outp) - v(outn)
let sd = v(sp) - v(sn)
wrdata ota_tran.dat v(stair) od sd

* SETTLED VALUES AT THE END OF P1 AND OF P2
meas tran tran_sp_1 find v(sp) at=22.595u
meas tran tran_sn_1 find v(sn) at=22.595u
meas tran tran_cmc_1 find v(xota.cmc) at=22.595u
meas tran tran_outp_1 find v(outp) at=22.595u
meas tran tran_outn_1 find v(outn) at=22.595u
meas tran tran_sp_2 find v(sp) at=22.544u
meas tran tran_sn_2 find v(sn) at=22.544u
meas tran tran_cmc_2 find v(xota.cmc) at=22.544u
meas tran tran_outp_2 find v(outp) at=22.544u
meas tran tran_outn_2 find v(outn) at=22.544u
let tran_cm_1 = (tran_outp_1 + tran_outn_1) / 2
let tran_cm_2 = (tran_outp_2 + tran_outn_2) / 2
let tran_od_1 = tran_outp_1 - tran_outn_1
let tran_od_2 = tran_outp_2 - tran_outn_2
let offset_1 = tran_cmc_1 - tran_cm_1
let offset_2 = tran_cmc_2 - tran_cm_2
let supply = v(vdd)[length(v(vdd)) - 1]
let minus_supply = -supply

* P1 HELD: SAMPLING PHASE
alter vh1 dc = $&supply
alter vh1b dc = $&minus_supply
alter vh2 dc = $&minus_supply
alter vh2b dc = $&supply
alter csp capacitance = const.input_p1
alter csn capacitance = const.input_p1
alter clp capacitance = const.load_p1
alter cln capacitance = const.load_p1
let anchor = {$tran_plot}.tran_sp_1
alter vasp dc = $&anchor
let anchor = {$tran_plot}.tran_sn_1
alter vasn dc = $&anchor
let anchor = {$tran_plot}.offset_1
alter vkcm dc = $&anchor
op
let op_sp_1 = v(sp)
let op_sn_1 = v(sn)
let op_cmc_1 = v(xota.cmc)
let op_outp_1 = v(outp)
let op_outn_1 = v(outn)
let op_cm_1 = (v(outp) + v(outn)) / 2
let op_od_1 = v(outp) - v(outn)
set op_plot_1 = $curplot
print {$tran_plot}.tran_sp_1 op_sp_1 {$tran_plot}.tran_sn_1 op_sn_1 {$tran_plot}.tran_cmc_1 op_cmc_1
print {$tran_plot}.tran_cm_1 op_cm_1 {$tran_plot}.tran_od_1 op_od_1

* differential loop, voltage then current injection
alter vbkp acmag = 0.5
alter vbkn acmag = 0.5
alter vbkn acphase = 180
ac dec 40 1k 10g
let gate = v(gp) - v(gn)
let probe = i(vbkp) - i(vbkn)
set dm_plot = $curplot
alter vbkp acmag = 0
alter vbkn acmag = 0
alter ibkp acmag = 0.5
alter ibkn acmag = 0.5
alter ibkn acphase = 180
ac dec 40 1k 10g
alter ibkp acmag = 0
alter ibkn acmag = 0
let coupling = -(v(sp) - v(sn)) * {$dm_plot}.probe / ({$dm_plot}.gate * {$dm_plot}.gate)
let forward = ({$dm_plot}.gate - 1) / {$dm_plot}.gate + coupling
let loop = -forward / (1 + coupling)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac dm_cross_1 when loop_db=0 cross=last
meas ac dm_phase_1 find loop_deg when loop_db=0 cross=last
let pm_deg = 180 + dm_phase_1
print pm_deg

* common-mode loop, CMFB node forced, then outputs forced
alter ccfm = 1
alter vfcm acmag = 1
ac dec 40 1k 10g
let cm_forward = (v(outp) + v(outn)) / 2
set cm_plot = $curplot
alter ccfm = 1e-18
alter vfcm acmag = 0
alter ccfp = 1
alter ccfn = 1
alter vfcp acmag = 1
alter vfcn acmag = 1
ac dec 40 1k 10g
alter ccfp = 1e-18
alter ccfn = 1e-18
alter vfcp acmag = 0
alter vfcn acmag = 0
let loop = -{$cm_plot}.cm_forward * v(xota.cmc)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac cm_cross_1 when loop_db=0 cross=last
meas ac cm_phase_1 find loop_deg when loop_db=0 cross=last
let cm_pm_deg = 180 + cm_phase_1
print cm_pm_deg

* P2 HELD: INTEGRATING PHASE
alter vh1 dc = 0
alter vh1b dc = 0
alter vh2 dc = 0
alter vh2b dc = 0
alter csp capacitance = const.input_p2
alter csn capacitance = const.input_p2
alter clp capacitance = const.load_p2
alter cln capacitance = const.load_p2
let anchor = {$tran_plot}.tran_sp_2
alter vasp dc = $&anchor
let anchor = {$tran_plot}.tran_sn_2
alter vasn dc = $&anchor
let anchor = {$tran_plot}.offset_2
alter vkcm dc = $&anchor
op
let op_sp_2 = v(sp)
let op_sn_2 = v(sn)
let op_cmc_2 = v(xota.cmc)
let op_outp_2 = v(outp)
let op_outn_2 = v(outn)
let op_cm_2 = (v(outp) + v(outn)) / 2
let op_od_2 = v(outp) - v(outn)
set op_plot_2 = $curplot
print {$tran_plot}.tran_sp_2 op_sp_2 {$tran_plot}.tran_sn_2 op_sn_2 {$tran_plot}.tran_cmc_2 op_cmc_2
print {$tran_plot}.tran_cm_2 op_cm_2 {$tran_plot}.tran_od_2 op_od_2

* differential loop, voltage then current injection
alter vbkp acmag = 0.5
alter vbkn acmag = 0.5
alter vbkn acphase = 180
ac dec 40 1k 10g
let gate = v(gp) - v(gn)
let probe = i(vbkp) - i(vbkn)
set dm_plot = $curplot
alter vbkp acmag = 0
alter vbkn acmag = 0
alter ibkp acmag = 0.5
alter ibkn acmag = 0.5
alter ibkn acphase = 180
ac dec 40 1k 10g
alter ibkp acmag = 0
alter ibkn acmag = 0
let coupling = -(v(sp) - v(sn)) * {$dm_plot}.probe / ({$dm_plot}.gate * {$dm_plot}.gate)
let forward = ({$dm_plot}.gate - 1) / {$dm_plot}.gate + coupling
let loop = -forward / (1 + coupling)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac dm_cross_2 when loop_db=0 cross=last
meas ac dm_phase_2 find loop_deg when loop_db=0 cross=last
let pm_deg = 180 + dm_phase_2
print pm_deg

* common-mode loop, CMFB node forced, then outputs forced
alter ccfm = 1
alter vfcm acmag = 1
ac dec 40 1k 10g
let cm_forward = (v(outp) + v(outn)) / 2
set cm_plot = $curplot
alter ccfm = 1e-18
alter vfcm acmag = 0
alter ccfp = 1
alter ccfn = 1
alter vfcp acmag = 1
alter vfcn acmag = 1
ac dec 40 1k 10g
alter ccfp = 1e-18
alter ccfn = 1e-18
alter vfcp acmag = 0
alter vfcn acmag = 0
let loop = -{$cm_plot}.cm_forward * v(xota.cmc)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac cm_cross_2 when loop_db=0 cross=last
meas ac cm_phase_2 find loop_deg when loop_db=0 cross=last
let cm_pm_deg = 180 + cm_phase_2
print cm_pm_deg

* ANCHOR RECORD FOR THE POST SCRIPT
* Summing nodes, CMFB node and outputs, P1 then P2.
setplot new
let transient = vector(10)
let held = vector(10)
let transient[0] = {$tran_plot}.tran_sp_1
let transient[1] = {$tran_plot}.tran_sn_1
let transient[2] = {$tran_plot}.tran_cmc_1
let transient[3] = {$tran_plot}.tran_outp_1
let transient[4] = {$tran_plot}.tran_outn_1
let transient[5] = {$tran_plot}.tran_sp_2
let transient[6] = {$tran_plot}.tran_sn_2
let transient[7] = {$tran_plot}.tran_cmc_2
let transient[8] = {$tran_plot}.tran_outp_2
let transient[9] = {$tran_plot}.tran_outn_2
let held[0] = {$op_plot_1}.op_sp_1
let held[1] = {$op_plot_1}.op_sn_1
let held[2] = {$op_plot_1}.op_cmc_1
let held[3] = {$op_plot_1}.op_outp_1
let held[4] = {$op_plot_1}.op_outn_1
let held[5] = {$op_plot_2}.op_sp_2
let held[6] = {$op_plot_2}.op_sn_2
let held[7] = {$op_plot_2}.op_cmc_2
let held[8] = {$op_plot_2}.op_outp_2
let held[9] = {$op_plot_2}.op_outn_2
wrdata ota_anchor.dat transient held
.endc
