Gibrel flag latency at the worst clock phase
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/front_end.sp

.control
set num_threads=1
save flag

* steps: 10 to 30 mV at code 0, 85 to 105 mV and 0 to 105 mV at code 15
let step_code = vector(3)
let step_from = vector(3)
let step_to = vector(3)
let step_code[1] = 15
let step_code[2] = 15
let step_from[0] = 10e-3
let step_from[1] = 85e-3
let step_from[2] = 0
let step_to[0] = 30e-3
let step_to[1] = 105e-3
let step_to[2] = 105e-3

let run = 0
while run lt 3
  let code = step_code[run]
  let shunt_lo = step_from[run]
  let shunt_hi = step_to[run]
.include $ROOT/benches/harness/set_code.ctl
.include $ROOT/benches/search/step_time.ctl
  echo "code $&code, $&shunt_lo to $&shunt_hi V, worst step at $&step_ns ns"
  echo "latency_ns = $&latency_ns"
  let run = run + 1
end
.endc
.end
