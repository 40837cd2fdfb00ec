DATSAM ota2 in the second integrator's own network
.include $ROOT/benches/lib/network.sp

.control
set stages = 2
.endc
.include $ROOT/benches/lib/network_tran.sp
.include $ROOT/benches/lib/ota_loop.sp
.end
