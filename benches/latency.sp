Gibrel flag latency at the worst clock phase
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/front_end.sp

.control
set num_threads=1
save flag
let half = supply / 2
let period = 4e-9
let x_tol = 10e-12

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

* step time on a grid over one period after two settling edges, then bisection
* of the bracket that ends at the worst grid point
let grid_n = 9
let grid_start = 4.55e-9
let grid_step = 0.5e-9
let run = 0
while run lt 3
  let code = step_code[run]
  let shunt_lo = step_from[run]
  let shunt_hi = step_to[run]
.include $ROOT/benches/harness/set_code.ctl
.include $ROOT/benches/search/grid_open.ctl
.include $ROOT/benches/harness/step_probe.ctl
.include $ROOT/benches/search/grid_close.ctl
.include $ROOT/benches/search/bisect_open.ctl
.include $ROOT/benches/harness/step_probe.ctl
.include $ROOT/benches/search/step_edge.ctl
.include $ROOT/benches/search/bisect_close.ctl
  let latency_ns = (tflag_hit - bisect_lo) * 1e9
  let step_ns = bisect_lo * 1e9
  echo "code $&code, $&shunt_lo to $&shunt_hi V, worst step at $&step_ns ns"
  echo "latency_ns = $&latency_ns"
  let run = run + 1
end
.endc
.end
