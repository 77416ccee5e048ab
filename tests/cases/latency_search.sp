latency search on a synthetic comparator
.include $ROOT/tests/cases/synthetic_front_end.sp

.control
set num_threads=1
save flag

* 10 to 30 mV across a 20 mV trip point
let shunt_lo = 10e-3
let shunt_hi = 30e-3
.include $ROOT/benches/search/step_time.ctl
echo "latency_ns = $&latency_ns"
echo "step_ns = $&step_ns"
.endc
.end
