* brown-out at code 15 with the shunt at shunt_level times the threshold: the logic's reset and ready count run
* ahead of a 10 MHz ip clock (forward.ctl), ready decides for six edges, then vdd dips to 0.5 V for 2 us with
* rst_n high; the slow clock covers the dip in few edges, and the ready count after it, 128 edges, takes 12.8 us
let clock_period = 100n
let forward_end = 160.9n
.include $ROOT/benches/harness/forward.ctl
let dip_start = forward_end + 600n
let dip_end = dip_start + 2.1u
let dip_low = dip_start + 0.1u
let dip_rise = dip_end + 0.1u
let run_end = dip_end + 15.8u
alter @vdd[pwl] = [ 0 $&supply $&dip_start $&supply $&dip_low 0.5 $&dip_end 0.5 $&dip_rise $&supply ]
let code = 15
.include $ROOT/benches/harness/set_code.ctl
let shunt = shunt_level * 95e-3 - 20e-3
alter @vshunt[pwl] = [ 0 $&shunt 1 $&shunt ]
* a 5 ns step ceiling: with the default 10 ns the run at half the threshold stopped with a time step too small
* 1.9 us into the dip (tt)
tran 10n $&run_end 0 5n

let half = supply / 2
meas tran ready_before find v(ready) at=$&dip_start > /dev/null
if ready_before lt half
  echo "Error: brown-out: ready was not up before the dip"
end
meas tran ready_fall when v(ready)=$&half fall=1 td=$&dip_start > /dev/null
meas tran ready_back when v(ready)=$&half rise=1 td=$&dip_start > /dev/null
meas tran flag_before find v(flag) at=$&dip_start > /dev/null

* the logic's bridges read every input low while vdd is under their fixed threshold, so the detector's own
* output is judged against half the supply it shares with the logic: it must fall during the dip
let good_margin = v(refgood) - v(vdd) / 2
meas tran good_margin_min min good_margin from=$&dip_low to=$&dip_end > /dev/null
let detector_low = good_margin_min lt 0
echo "detector_low = $&detector_low"
* the window closes 5 ns before ready rises: the run's steps are up to 5 ns long, and a window
* that ends on ready's rise takes in the flag that rises with it
let blind_end = ready_back - 5n
meas tran blind_max max v(flag) from=$&dip_low to=$&blind_end > /dev/null
let fall_ns = (ready_fall - dip_start) * 1e9
let back_us = ready_back * 1e6
let first_edge = clock_delay + 50p
.include $ROOT/benches/harness/clock_edges.ctl
echo "flag $&flag_before V before the dip; ready fell $&fall_ns ns after the dip started and was back at $&back_us us"
