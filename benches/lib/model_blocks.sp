DATSAM model parameters: both OTAs' loops and transfers, and the in-band noise, from one transient
* The ota1, ota2 and noise benches each run the same network from power-up; the model's block run
* takes all three from one run of it. Its records are named as in those benches, the OTAs' after their
* stage.
.include $ROOT/benches/lib/network.sp
.include $ROOT/benches/lib/reference_unit.sp
.control
set stages = ( 1 2 )
.endc
.include $ROOT/benches/lib/network_tran.sp
.include $ROOT/benches/lib/ota_loop.sp
.include $ROOT/benches/lib/noise_held.sp
.end
