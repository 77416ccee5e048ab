Gibrel supply power at 250 MHz with the flag toggling every cycle
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/front_end.sp

.control
set num_threads=1
save flag sp_src sn_src i(vdd) i(vsp) i(vsn)

* code 8 (60 mV); the shunt alternates between 50 and 70 mV between clock edges
let code = 8
.include $ROOT/benches/harness/set_code.ctl
let sp_lo = rail + 25e-3
let sp_hi = rail + 35e-3
let sn_lo = rail - 25e-3
let sn_hi = rail - 35e-3
alter @vsp[pulse] = [ $&sp_lo $&sp_hi 2.5n 100p 100p 3.9n 8n ]
alter @vsn[pulse] = [ $&sn_lo $&sn_hi 2.5n 100p 100p 3.9n 8n ]
tran 20p 48.5n

* four whole shunt periods after settling
let p_vdd = -supply * i(vdd)
let p_rail = -v(sp_src) * i(vsp) - v(sn_src) * i(vsn)
meas tran vdd_w avg p_vdd from=16.5n to=48.5n > /dev/null
meas tran rail_w avg p_rail from=16.5n to=48.5n > /dev/null

* the flag must toggle at every edge of the window: a missed rise or fall voids the run
let half = supply / 2
meas tran fourth_rise when v(flag)=$&half rise=4 td=16.5n > /dev/null
meas tran fourth_fall when v(flag)=$&half fall=4 td=16.5n > /dev/null

let vdd_uw = vdd_w * 1e6
let rail_uw = rail_w * 1e6
let power_uw = vdd_uw + rail_uw
echo "vdd_uw = $&vdd_uw"
echo "rail_uw = $&rail_uw"
echo "power_uw = $&power_uw"
.endc
.end
