* DWA logic: rtl/dwa.sv in ngspice's d_cosim, compiled by Verilator, between bridges
* The bench links build/rtl/dwa_cosim.so into the run folder. Icarus through d_cosim stopped the whole
* loop with a time step too small whenever the analog solver stepped back after a logic event.
.subckt dwa_logic th0 th1 th2 th3 th4 th5 th6 th7 p2 rst_n tmode sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ code0 code1 code2 code3 vdd vss
aclk [rst_n tmode p2] [drst dtmode dclk] adcclk
athm [th7 th6 th5 th4 th3 th2 th1 th0] [dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] adcthm
adwa [drst dtmode dclk dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] [dc3 dc2 dc1 dc0 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] null dwa
adac [dc3 dc2 dc1 dc0 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] [code3 code2 code1 code0 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0] dac
* Clock and control see one threshold at mid-supply: a band would pass p2 as 1, X, 0, which the
* logic takes for two falling edges.
.model adcclk adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
* The comparator outputs get a band instead, so a slow decision crossing mid-supply gives one event, not
* a train of them that stalls the time step. They settle long before p2 falls.
.model adcthm adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p)
* d_cosim's delay stays short. With a delay longer than the analog step, d_cosim hands each output on
* at once, and where two inputs that each change an output fall within one step, the second hand-over
* clears the first one's change: at 3.5 ns a sel line stayed low with all eight units asked for
* (doc/design_notes.rst, "Whole loop").
.model dwa d_cosim simulation="./dwa_cosim.so" delay=50p
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.ends dwa_logic
