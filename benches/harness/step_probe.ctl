* one probe of a latency search, from an operating point with the shunt at shunt_lo: the first clock
* edge (0.5 ns) does not count, and the shunt steps to shunt_hi at x. caught is 1 when the second edge
* (4.5 ns) took the step, read from the flag at 7.2 ns, before the third edge; a run past 7.3 ns
* (probe_end) also gives tflag, the time the flag rose after the step
let shunt_at = x
.include $ROOT/benches/harness/set_shunt.ctl
let caught = 0
let tflag = 0
tran 20p $&probe_end
meas tran flag_second find v(flag) at=7.2e-9 > /dev/null
let const.caught = flag_second gt supply / 2
if probe_end gt 7.3e-9
  let half = supply / 2
  meas tran flag_rise when v(flag)=$&half rise=1 td=$&x > /dev/null
  let const.tflag = flag_rise
end
let first_edge = 0.45n
let clock_period = 4n
.include $ROOT/benches/harness/clock_edges.ctl
destroy all
