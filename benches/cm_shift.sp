Gibrel trip shift with the sense common mode
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/front_end.sp

.control
set num_threads=1
save flag

* trip points at codes 0 and 15 with the rail at 0.9 and at 1.3 V, keys 0, 1, 150 and 151; each search
* starts about the last trip point, the first about -0.4 mV, where every corner has put it so far
let run_code = vector(2)
let run_code[1] = 15
let run_rail = vector(2)
let run_rail[0] = 0.9
let run_rail[1] = 1.3
let prior = -0.4e-3
let run = 0
while run lt 4
  let code = run_code[floor(run / 2)]
  let rail = run_rail[run - 2 * floor(run / 2)]
  let key = 10 * code + run - 2 * floor(run / 2)
.include $ROOT/benches/harness/set_code.ctl
  let threshold = 20e-3 + 5e-3 * code
.include $ROOT/benches/search/trip_point.ctl
  let run = run + 1
end
.endc
.end
