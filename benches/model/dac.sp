model: reference current and each dac weight's current, bias, v-to-i and dac at the trip's inp voltage
.include $SIGNOFF_HEADER
* a schematic unit for the sink's gm/id, which the flat extraction of the drawn dac does not name
.include $ROOT/ip/dac_unit.sp
.include $SIGNOFF_NETLIST

.csparam supply={vdd}

vdd vdd 0 {vdd}
vref vref_src 0 0.5
rref vref_src vref 1k

xbias vdd 0 vbn vcp bias
xvtoi vdd 0 vref vbn vcp iref_out icas idet vtoi
xrefgood vdd 0 vref vbn idet good refgood
viref iref_out iref 0
xdut vdd 0 iref icas code3 code2 code1 code0 inp inn dac
xunit unit iref icas 0 dac_unit
vunit unit 0 {2/3*(vcm - 0.02875)}

* inp and inn where the dividers hold them at the trip of a mid code (57.5 mV)
vinp inp 0 {2/3*(vcm - 0.02875)}
vinn inn 0 {2/3*(vcm - 0.02875)}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0

.control
set num_threads=1
let iref_ua = 0
let fixed_ua = 0
let bit0_ua = 0
let bit1_ua = 0
let bit2_ua = 0
let bit3_ua = 0
let unit_gm_id = 0

* code 0: the four fixed units alone, and the sink's gm/id for its mismatch
op
let const.iref_ua = i(viref)*1e6
let const.fixed_ua = -i(vinp)*1e6
let const.unit_gm_id = @n.xunit.xsink.nsg13_lv_nmos[gm]/@n.xunit.xsink.nsg13_lv_nmos[ids]
destroy all

* each weight on its own
alter vcode0 dc = $&supply
op
let const.bit0_ua = -i(vinp)*1e6 - const.fixed_ua
destroy all
alter vcode0 dc = 0
alter vcode1 dc = $&supply
op
let const.bit1_ua = -i(vinp)*1e6 - const.fixed_ua
destroy all
alter vcode1 dc = 0
alter vcode2 dc = $&supply
op
let const.bit2_ua = -i(vinp)*1e6 - const.fixed_ua
destroy all
alter vcode2 dc = 0
alter vcode3 dc = $&supply
op
let const.bit3_ua = -i(vinp)*1e6 - const.fixed_ua
destroy all

print iref_ua fixed_ua bit0_ua bit1_ua bit2_ua bit3_ua unit_gm_id
.endc
.end
