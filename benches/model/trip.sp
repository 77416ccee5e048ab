model: transistor trip point of every code_step-th code from code_first, whole front end
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/front_end.sp

* written by the model bench in the run's folder: .csparam code_first and code_step
.include codes.sp

.control
set num_threads=1
save flag

* each code from its own operating point, its search starting about the last code's trip point, the
* first about -0.4 mV, where every corner has put it so far
let code = code_first
let prior = -0.4e-3
while code le 15
.include $ROOT/benches/harness/set_code.ctl
  let key = code
  let threshold = 20e-3 + 5e-3 * code
.include $ROOT/benches/search/trip_point.ctl
  let code = code + code_step
end
.endc
.end
