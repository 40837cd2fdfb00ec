DATSAM ota1 in the first integrator's own network
.include $ROOT/benches/lib/network.sp

.control
set stages = 1
.endc
.include $ROOT/benches/lib/network_tran.sp
.include $ROOT/benches/lib/ota_loop.sp
.end
