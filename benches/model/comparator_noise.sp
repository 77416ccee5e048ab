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
save @n.xdut.xcomparator.xinp1.nsg13_lv_nmos[gm] @n.xdut.xcomparator.xinp2.nsg13_lv_nmos[gm]

* at the trip's common mode, as in the offset run
let level = 2/3*(rail - 0.02875)
alter vcommon dc = $&level
tran 20p 10.5n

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
print window_ns gm_time_ff
.endc
.end
