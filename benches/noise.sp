DATSAM in-band noise of both integrators in the integrating phase
* ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an
* estimate: .noise at each summing node with phase 2 held, sampled and folded once a cycle, plus kT/C.
.include $ROOT/benches/lib/network.sp
.include $ROOT/benches/lib/reference_unit.sp
.include $ROOT/benches/lib/network_tran.sp
.include $ROOT/benches/lib/noise_held.sp
.end
