.control
* The deck sets stages to the OTAs whose loops are measured, 1, 2 or both, and runs network_tran.sp
* first. Each stage's records go to files named after it.
foreach stage $stages
  setplot $tran_plot
  let supply = v(vdd)[length(v(vdd)) - 1]
  let minus_supply = -supply

  foreach phase 1 2
    * SETTLED VALUES
    * Phase 1 ends at 2.9945 us and phase 2 at 3.0455 us. Each held phase takes its anchors from the end
    * of its own phase in the transient.
    setplot $tran_plot
    if $phase = 1
      let end = 2.9945e-6
    else
      let end = 3.0455e-6
    end
    meas tran t_s1p find v(s1p) at=$&end
    meas tran t_s1n find v(s1n) at=$&end
    meas tran t_c1 find v(c1) at=$&end
    meas tran t_o1p find v(o1p) at=$&end
    meas tran t_o1n find v(o1n) at=$&end
    meas tran t_s2p find v(s2p) at=$&end
    meas tran t_s2n find v(s2n) at=$&end
    meas tran t_c2 find v(c2) at=$&end
    meas tran t_o2p find v(o2p) at=$&end
    meas tran t_o2n find v(o2n) at=$&end
    meas tran t_bp find v(bp) at=$&end
    meas tran t_gsh find v(gsh) at=$&end
    meas tran t_gxp find v(gxp) at=$&end
    meas tran t_gxn find v(gxn) at=$&end
    meas tran t_ginp find v(xcore.ginp) at=$&end
    meas tran t_ginn find v(xcore.ginn) at=$&end
    let t_k1 = t_c1 - (t_o1p + t_o1n) / 2
    let t_k2 = t_c2 - (t_o2p + t_o2n) / 2

    * HOLD
    * Phase 1 is held by +vdd on the series sources of p1, p1d, p2b and p2db and -vdd on the others,
    * phase 2 by zero on all of them.
    if $phase = 1
      alter vh1 dc = $&supply
      alter vh1d dc = $&supply
      alter vh2b dc = $&supply
      alter vh2db dc = $&supply
      alter vh1b dc = $&minus_supply
      alter vh1db dc = $&minus_supply
      alter vh2 dc = $&minus_supply
      alter vh2d dc = $&minus_supply
    else
      alter vh1 dc = 0
      alter vh1d dc = 0
      alter vh2b dc = 0
      alter vh2db dc = 0
      alter vh1b dc = 0
      alter vh1db dc = 0
      alter vh2 dc = 0
      alter vh2d dc = 0
    end
    alter vas1p dc = $&t_s1p
    alter vas1n dc = $&t_s1n
    alter vkc1 dc = $&t_k1
    alter vas2p dc = $&t_s2p
    alter vas2n dc = $&t_s2n
    alter vkc2 dc = $&t_k2
    alter vabp dc = $&t_bp
    alter vagsh dc = $&t_gsh
    alter vagxp dc = $&t_gxp
    alter vagxn dc = $&t_gxn
    alter vaginp dc = $&t_ginp
    alter vaginn dc = $&t_ginn
    let sweep_from = t_s{$stage}p - 8e-3
    let sweep_to = t_s{$stage}p + 8e-3
    op

    * ANCHOR RECORD
    * Summing nodes, CMFB node and outputs of the measured OTA, transient against held.
    set op_plot = $curplot
    setplot new
    let transient = vector(5)
    let held = vector(5)
    let transient[0] = {$tran_plot}.t_s{$stage}p
    let transient[1] = {$tran_plot}.t_s{$stage}n
    let transient[2] = {$tran_plot}.t_c{$stage}
    let transient[3] = {$tran_plot}.t_o{$stage}p
    let transient[4] = {$tran_plot}.t_o{$stage}n
    let held[0] = {$op_plot}.s{$stage}p
    let held[1] = {$op_plot}.s{$stage}n
    let held[2] = {$op_plot}.c{$stage}
    let held[3] = {$op_plot}.o{$stage}p
    let held[4] = {$op_plot}.o{$stage}n
    print transient held
    wrdata ota{$stage}_anchor_{$phase}.dat transient held

    * DIFFERENTIAL LOOP
    * Voltage, then current injection.
    alter vbk{$stage}p acmag = 0.5
    alter vbk{$stage}n acmag = 0.5
    alter vbk{$stage}n acphase = 180
    ac dec 40 1k 10g
    let gate = v(g{$stage}p) - v(g{$stage}n)
    let probe = i(vbk{$stage}p) - i(vbk{$stage}n)
    set dm_plot = $curplot
    alter vbk{$stage}p acmag = 0
    alter vbk{$stage}n acmag = 0
    alter ibk{$stage}p acmag = 0.5
    alter ibk{$stage}n acmag = 0.5
    alter ibk{$stage}n acphase = 180
    ac dec 40 1k 10g
    alter ibk{$stage}p acmag = 0
    alter ibk{$stage}n acmag = 0
    let coupling = -(v(s{$stage}p) - v(s{$stage}n)) * {$dm_plot}.probe / ({$dm_plot}.gate * {$dm_plot}.gate)
    let forward = ({$dm_plot}.gate - 1) / {$dm_plot}.gate + coupling
    let loop = -forward / (1 + coupling)
    let loop_db = db(loop)
    let loop_deg = cph(loop) * 180 / pi
    meas ac dm_cross when loop_db=0 cross=last
    meas ac dm_phase find loop_deg when loop_db=0 cross=last
    let pm_deg = 180 + dm_phase
    print pm_deg
    wrdata ota{$stage}_loop_{$phase}.dat loop_db loop_deg
    * The integrating phase's crossover sets the linear settling of the model's integrators.
    if $phase = 2
      let transfer_crossover{$stage}_hz = dm_cross
      print transfer_crossover{$stage}_hz
    end

    * COMMON-MODE LOOP
    * CMFB node forced, then outputs forced.
    alter ccf{$stage} capacitance = 1
    alter vfc{$stage} acmag = 1
    ac dec 40 1k 10g
    let cm_forward = (v(o{$stage}p) + v(o{$stage}n)) / 2
    set cm_plot = $curplot
    alter ccf{$stage} capacitance = 1e-18
    alter vfc{$stage} acmag = 0
    alter ccf{$stage}p capacitance = 1
    alter ccf{$stage}n capacitance = 1
    alter vfo{$stage}p acmag = 1
    alter vfo{$stage}n acmag = 1
    ac dec 40 1k 10g
    alter ccf{$stage}p capacitance = 1e-18
    alter ccf{$stage}n capacitance = 1e-18
    alter vfo{$stage}p acmag = 0
    alter vfo{$stage}n acmag = 0
    let loop = -{$cm_plot}.cm_forward * v(c{$stage})
    let loop_db = db(loop)
    let loop_deg = cph(loop) * 180 / pi
    meas ac cm_cross when loop_db=0 cross=last
    meas ac cm_phase find loop_deg when loop_db=0 cross=last
    let cm_pm_deg = 180 + cm_phase
    print cm_pm_deg
  end

  * DC TRANSFER
  setplot $tran_plot
  * Phase 2 held, one summing node swept through its anchor: output against summing-node difference, in
  * the sense in which the OTA gains.
  dc vas{$stage}p $&sweep_from $&sweep_to 2e-5
  let od = v(o{$stage}p) - v(o{$stage}n)
  let sd = v(s{$stage}n) - v(s{$stage}p)
  option numdgt=8
  wrdata ota{$stage}_dc.dat od sd
end
.endc
