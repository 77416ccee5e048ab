Gibrel warm reset with the reference steady, then a step over the code 15 threshold
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/logic_cosim.sp

.control
set num_threads=1
save flag ready

* rst_n low from the operating point until 10 ns; the shunt steps from 47.5 to 142.5 mV at 12 ns
let code = 15
.include $ROOT/benches/harness/set_code.ctl
alter @vshunt[pwl] = [ 0 27.5e-3 12n 27.5e-3 12.1n 122.5e-3 1 122.5e-3 ]
tran 20p 700n

let half = supply / 2
let flag = v(flag)
let caught = flag[length(flag) - 1] gt half
if caught
  meas tran ready_rise when v(ready)=$&half rise=1 > /dev/null
  meas tran flag_rise when v(flag)=$&half rise=1 > /dev/null
  let ready_ns = ready_rise * 1e9
  let flag_ns = (flag_rise - 12n) * 1e9
  echo "ready at $&ready_ns ns"
  echo "flag_ns = $&flag_ns"
else
  echo "Error: warm reset: no flag 688 ns after the step"
end
let first_edge = 0.45n
let clock_period = 4n
.include $ROOT/benches/harness/clock_edges.ctl
.endc
.end
