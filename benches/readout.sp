Gibrel test-mode read-out with 52.5 mV across the shunt, the tester starting once ready is up
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/logic_cosim.sp

.control
set num_threads=1
save ready sdo done test dac_code3 dac_code2 dac_code1 dac_code0 flag_latch

* 52.5 mV forced; the code pins ask for 35 mV, which test mode overrides
alter @vshunt[pwl] = [ 0 32.5e-3 1 32.5e-3 ]
let code = 3
.include $ROOT/benches/harness/set_code.ctl

* the ready count runs ahead of the ip's clock, which the power-up and warm-reset benches run through
let clock_period = 4n
let forward_end = 160.9n
.include $ROOT/benches/harness/forward.ctl
let half = supply / 2
stop when v(ready) > $&half
* a 50 ps ceiling on the time step rather than the 20 ps print step: the read-out is decided at
* the clock edges, where the edges' own breakpoints and the error control set the step
tran 20p 4u 0 50p
let test_at = time[length(time) - 1] + 0.2n
if test_at lt forward_end
  let test_at = forward_end + 0.2n
end
let test_top = test_at + 0.1n
let test_ns = test_at * 1e9
echo "ready up, test raised at $&test_ns ns"
alter @vtest[pwl] = [ 0 0 $&test_at 0 $&test_top $&supply ]

* on to done; the first stop must go, or it halts the run again at once
delete all
stop when v(done) > $&half
resume
.include $ROOT/benches/harness/readout.ctl
let first_edge = clock_delay + 50p
.include $ROOT/benches/harness/clock_edges.ctl
.endc
.end
