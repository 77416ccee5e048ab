Gibrel response at every code
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/front_end.sp

.control
set num_threads=1
save flag
let half = supply / 2
let first_edge = 0.45n
let clock_period = 4n

* the shunt sits one step (5 mV) under the threshold for three edges, then steps one step over it,
* so each code must trip inside its own step and not at a neighbour's threshold
* 0.15 ns after the fourth edge, just past the comparator's aperture. flag holds the operating point's
* state until the first decision lands, 2.3 ns in at ss_cold, so the low window opens at 3 ns
let step_at = 12.65e-9
let low_from = 3e-9
let low_to = 12.6e-9
let rise_by = step_at + 6e-9
let codes_ok = 0
let code = 0
while code lt 16
.include $ROOT/benches/harness/set_code.ctl
  let threshold = 20e-3 + 5e-3 * code
  let shunt_lo = threshold - 5e-3
  let shunt_hi = threshold + 5e-3
  let shunt_at = step_at
.include $ROOT/benches/harness/set_shunt.ctl
  tran 20p 19.5n
.include $ROOT/benches/harness/clock_edges.ctl
  meas tran flag_low max v(flag) from=$&low_from to=$&low_to > /dev/null
  meas tran flag_after find v(flag) at=$&rise_by > /dev/null
  set probe_low = "$&flag_low"
  set probe_after = "$&flag_after"
  destroy all
  let ok = ($probe_low lt half) and ($probe_after gt half)
  echo "code $&code: flag $probe_low V under the threshold, $probe_after V 6 ns after the step"
  let codes_ok = codes_ok + ok
  let code = code + 1
end
echo "codes_ok = $&codes_ok"
.endc
.end
