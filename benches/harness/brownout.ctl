* brown-out at code 15 with the shunt at shunt_level times the threshold: ready counts up from the soc's
* reset at 10 ns, then vdd dips to 0.5 V for 2 us with rst_n high; a 10 MHz clock covers the dip in few edges,
* and each ready count, 128 edges, takes 12.8 us
let dip_start = 13.6u
let dip_end = dip_start + 2.1u
let dip_low = dip_start + 0.1u
let dip_rise = dip_end + 0.1u
alter @vdd[pwl] = [ 0 $&supply $&dip_start $&supply $&dip_low 0.5 $&dip_end 0.5 $&dip_rise $&supply ]
alter @vclk[pulse] = [ 0 $&supply 0.4n 100p 100p 49.9n 100n ]
let code = 15
.include $ROOT/benches/harness/set_code.ctl
let shunt = shunt_level * 95e-3 - 20e-3
alter @vshunt[pwl] = [ 0 $&shunt 1 $&shunt ]
tran 10n 31.5u

let half = supply / 2
meas tran ready_fall when v(ready)=$&half fall=1 td=$&dip_start > /dev/null
meas tran ready_back when v(ready)=$&half rise=1 td=$&dip_start > /dev/null
meas tran flag_before find v(flag) at=$&dip_start > /dev/null
* the window closes 5 ns before ready rises: the slow clock's steps are up to 10 ns long, and a window
* that ends on ready's rise takes in the flag that rises with it
let blind_end = ready_back - 5n
meas tran blind_max max v(flag) from=$&dip_low to=$&blind_end > /dev/null
let fall_ns = (ready_fall - dip_start) * 1e9
let back_us = ready_back * 1e6
echo "flag $&flag_before V before the dip; ready fell $&fall_ns ns after the dip started and was back at $&back_us us"
