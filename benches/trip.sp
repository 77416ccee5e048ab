Gibrel trip point at every code
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/front_end.sp

.control
set num_threads=1
save flag
let half = supply / 2
let x_tol = 0.1e-3

* bisection of the shunt about each nominal threshold; each probe is an operating
* point and two clock edges, and the flag is read after the second
let code = 0
while code lt 16
.include $ROOT/benches/harness/set_code.ctl
  let threshold = 20e-3 + 5e-3 * code
  let x_lo = -5e-3
  let x_hi = 5e-3
.include $ROOT/benches/search/bisect_open.ctl
  let shunt_lo = threshold + x
  let shunt_hi = shunt_lo
  let shunt_at = 1
.include $ROOT/benches/harness/set_shunt.ctl
  tran 20p 8n
  meas tran flag_end find v(flag) at=7.9n > /dev/null
  set probe_flag = "$&flag_end"
  destroy all
  let hit = $probe_flag gt half
  echo "$&code $&x $&hit" >> record.txt
.include $ROOT/benches/search/bisect_close.ctl
  let code = code + 1
end
.endc
.end
