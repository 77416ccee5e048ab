Gibrel trip point at every code
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/front_end.sp

.control
set num_threads=1
save flag
let x_tol = 0.1e-3

* bisection of the shunt about each nominal threshold
let code = 0
while code lt 16
.include $ROOT/benches/harness/set_code.ctl
  let key = code
  let threshold = 20e-3 + 5e-3 * code
  let x_lo = -5e-3
  let x_hi = 5e-3
.include $ROOT/benches/search/bisect_open.ctl
.include $ROOT/benches/harness/trip_probe.ctl
.include $ROOT/benches/search/bisect_close.ctl
  let code = code + 1
end
.endc
.end
