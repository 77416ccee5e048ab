Gibrel test-mode read-out with 52.5 mV across the shunt, the tester starting before ready is up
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

* the ready count runs ahead of the ip's clock until 120.9 ns, about 20 edges before its end, so ready rises
* on the ip's clock; test rises at 20 ns, 10 ns after rst_n, and sees code 15 held until ready
let clock_period = 4n
let forward_end = 120.9n
.include $ROOT/benches/harness/forward.ctl
alter @vtest[pwl] = [ 0 0 20n 0 20.1n $&supply ]
let half = supply / 2
stop when v(done) > $&half
* a 50 ps ceiling on the time step rather than the 20 ps print step: the read-out is decided at
* the clock edges, where the edges' own breakpoints and the error control set the step
tran 20p 4u 0 50p
.include $ROOT/benches/harness/readout.ctl
let first_edge = clock_delay + 50p
.include $ROOT/benches/harness/clock_edges.ctl
.endc
.end
