Gibrel brown-out with the shunt at half the code 15 threshold: vdd dips to 0.5 V for 2 us with rst_n high
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/logic_cosim.sp

.control
set num_threads=1
save flag ready refgood vdd
let shunt_level = 0.5
.include $ROOT/benches/harness/brownout.ctl

* flag must never rise
meas tran flag_max max v(flag) > /dev/null
let false_flag = flag_max gt half
echo "false_flag = $&false_flag"
.endc
.end
