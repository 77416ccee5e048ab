Gibrel brown-out with the shunt at 1.5 times the code 15 threshold: vdd dips to 0.5 V for 2 us with rst_n high
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/logic_cosim.sp

.control
set num_threads=1
save flag ready refgood vdd
let shunt_level = 1.5
.include $ROOT/benches/harness/brownout.ctl

* flag high before the dip, low from the dip until ready is back, high at the end
let flag = v(flag)
let flag_end = flag[length(flag) - 1] gt half
let early_flag = blind_max gt half
echo "early_flag = $&early_flag"
echo "flag_end = $&flag_end"
.endc
.end
