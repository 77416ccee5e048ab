model: input pair of the comparator over its integration, schematic core in its fixture
.include $SIGNOFF_HEADER
* the schematic core comes ahead of the netlist's extracted one, so that its devices keep their names
.include $ROOT/ip/comparator.sp
.include $ROOT/ip/srlatch.sp
.include $ROOT/ip/core.sp
.include $SIGNOFF_NETLIST
.include $ROOT/benches/harness/core_fixture.sp

.csparam rail={vcm}

vdiff diff 0 0
xflop q qn clk flag vdd vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
save v(clk) v(xdut.xcomparator.fn) v(xdut.xcomparator.fp)
save v(xdut.outp) v(xdut.outn)
save @n.xdut.xcomparator.xinp1.nsg13_lv_nmos[gm] @n.xdut.xcomparator.xinp2.nsg13_lv_nmos[gm]
save @n.xdut.xcomparator.xinp1.nsg13_lv_nmos[ids] @n.xdut.xcomparator.xinp2.nsg13_lv_nmos[ids]
save @n.xdut.xcomparator.xrstp.nsg13_lv_nmos[gm]

* at the trip's common mode, as in the offset run
let level = 2/3*(rail - 0.02875)
alter vcommon dc = $&level
tran 20p 10.5n
let first_edge = 1.025n
let clock_period = 4n
.include $ROOT/benches/harness/clock_edges.ctl

* window of the third edge: clock at half supply until fn and fp fall to half supply, where
* the second stage starts to regenerate
let half = supply/2
let side_gm = @n.xdut.xcomparator.xinp1.nsg13_lv_nmos[gm] + @n.xdut.xcomparator.xinp2.nsg13_lv_nmos[gm]
let fall = (v(xdut.xcomparator.fn) + v(xdut.xcomparator.fp))/2
meas tran window_start when v(clk)=$&half rise=3 > /dev/null
meas tran window_end when fall=$&half fall=1 td=window_start > /dev/null
meas tran gm_time integ side_gm from=window_start to=window_end > /dev/null
let window_ns = (window_end - window_start)*1e9
let gm_time_ff = gm_time*1e15

* fn's capacitance over the window, from the charge that the pair draws and the drop it makes
let side_current = @n.xdut.xcomparator.xinp1.nsg13_lv_nmos[ids] + @n.xdut.xcomparator.xinp2.nsg13_lv_nmos[ids]
meas tran side_charge integ side_current from=window_start to=window_end > /dev/null
meas tran fn_start find v(xdut.xcomparator.fn) at=window_start > /dev/null
meas tran fn_end find v(xdut.xcomparator.fn) at=window_end > /dev/null
let fn_cap_ff = side_charge/(fn_start - fn_end)*1e15

* stage 2 from the end of the window until its outputs reach a third of the supply, where the latch
* takes over; at the trip point they part only later
let third = supply/3
let rise = (v(xdut.outp) + v(xdut.outn))/2
meas tran decision when rise=$&third rise=1 td=window_end > /dev/null
meas tran stage2_gm_time integ @n.xdut.xcomparator.xrstp.nsg13_lv_nmos[gm] from=window_end to=decision > /dev/null
let stage2_gm_time_ff = stage2_gm_time*1e15
print window_ns gm_time_ff fn_cap_ff stage2_gm_time_ff
.endc
.end
