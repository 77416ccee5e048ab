Gibrel trip point at every code
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/front_end.sp

* one code alone (make run sweeps it); -1 runs all 16
.param code=-1
.csparam code_only={code}

.control
set num_threads=1
save flag

* each code from its own operating point, its search starting about the last code's trip point, the
* first about -0.4 mV, where every corner has put it so far
let code = 0
let last = 15
if code_only ge 0
  let code = code_only
  let last = code_only
end
let prior = -0.4e-3
while code le last
.include $ROOT/benches/harness/set_code.ctl
  let key = code
  let threshold = 20e-3 + 5e-3 * code
.include $ROOT/benches/search/trip_point.ctl
  let code = code + 1
end
.endc
.end
