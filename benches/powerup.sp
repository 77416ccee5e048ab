Gibrel power-up from a supply ramp with every node at 0 V, code 15, 91 mV across the shunt
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/logic_cosim.sp

.control
set num_threads=1
save flag ready refgood xdut.idet

* supply and reference rise together over 1 us, the soc holds rst_n low until 1.2 us
alter @vdd[pwl] = [ 0 0 1u $&supply ]
alter @vref[pwl] = [ 0 0 1u 0.5 ]
alter @vrst_n[pwl] = [ 0 0 1.2u 0 1.21u $&supply ]

* a 10 MHz clock covers the ramp and the start-up in few edges; the ready count, 128 edges, then takes 12.8 us
alter @vclk[pulse] = [ 0 $&supply 0.4n 100p 100p 49.9n 100n ]

* code 15 (95 mV) with the shunt 4 mV under it
let code = 15
.include $ROOT/benches/harness/set_code.ctl
alter @vshunt[pwl] = [ 0 71e-3 1 71e-3 ]
tran 10n 16.5u uic

let half = supply / 2
let ready = v(ready)
let finished = ready[length(ready) - 1] gt half
if finished
  meas tran ready_rise when v(ready)=$&half rise=1 > /dev/null
  meas tran good_rise when v(refgood)=$&half rise=last > /dev/null
  let idet = v(xdut.idet)
  let deviation = abs(idet/idet[length(idet) - 1] - 1)
  let settle = vecmax(time*(deviation gt 0.01))
  meas tran flag_max max v(flag) > /dev/null
  let false_flag = flag_max gt half
  let good_us = good_rise * 1e6
  let ready_us = ready_rise * 1e6
  let settle_us = settle * 1e6
  echo "detector up at $&good_us us, reference within 1 % at $&settle_us us, ready at $&ready_us us"
  echo "flag_max_v = $&flag_max"
  echo "false_flag = $&false_flag"
else
  echo "Error: power-up: ready did not rise"
end
let first_edge = 0.45n
let clock_period = 100n
.include $ROOT/benches/harness/clock_edges.ctl
.endc
.end
