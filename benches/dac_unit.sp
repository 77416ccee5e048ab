dac_unit: unit and full-scale current of the dac against inp

.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* bench reference, 3.33 uA through a cascoded pmos copy and 0.67 uA through a plain copy
iset pin 0 3.333u
xpdiode pmid pin vdd vdd sg13_lv_pmos w=4u l=2u
xpdcas pin pcas pmid vdd sg13_lv_pmos w=8u l=1u
xpcopy pdrain pin vdd vdd sg13_lv_pmos w=4u l=2u
xpcas psense pcas pdrain vdd sg13_lv_pmos w=8u l=1u
vsense psense iref 0
vpcas vdd pcas 0.65
xpicas icas pin vdd vdd sg13_lv_pmos w=0.8u l=2u

* code pins through kit buffers
vcode0 c0 0 0
vcode1 c1 0 0
vcode2 c2 0 0
vcode3 c3 0 0
xb0 code0 c0 vdd vss sg13g2_buf_1
xb1 code1 c1 vdd vss sg13g2_buf_1
xb2 code2 c2 vdd vss sg13g2_buf_1
xb3 code3 c3 vdd vss sg13g2_buf_1

* inp and inn forced through 1 kohm
vinp sourcep 0 0.7
vinn sourcen 0 0.7
rinp sourcep inp 1k
rinn sourcen inn 1k

xdut vdd vss iref icas code3 code2 code1 code0 inp inn dac

.control
set num_threads=1
save v(inp) i(vinp) i(vinn) v(iref) v(icas) i(vsense)

* operating point at inp 0.7 V, code 0
op
let iref_v = v(iref)
let icas_v = v(icas)
let iref_ua = i(vsense)*1e6
echo "iref_v = $&iref_v"
echo "icas_v = $&icas_v"
echo "iref_ua = $&iref_ua"

* inp sweeps at codes 0, 1 and 15
* measures print to /dev/null, so that only the echoed lines read as figures
dc vinp 0.35 0.9 0.005
meas dc zero_039 find i(vinp) when v(inp)=0.39 > /dev/null
meas dc zero_054 find i(vinp) when v(inp)=0.54 > /dev/null
meas dc zero_070 find i(vinp) when v(inp)=0.7 > /dev/null
meas dc zero_087 find i(vinp) when v(inp)=0.87 > /dev/null
meas dc inn_zero find i(vinn) at=0.7 > /dev/null

alter vcode0 dc = $&supply
dc vinp 0.35 0.9 0.005
meas dc one_054 find i(vinp) when v(inp)=0.54 > /dev/null
meas dc one_070 find i(vinp) when v(inp)=0.7 > /dev/null
meas dc one_087 find i(vinp) when v(inp)=0.87 > /dev/null

alter vcode1 dc = $&supply
alter vcode2 dc = $&supply
alter vcode3 dc = $&supply
dc vinp 0.35 0.9 0.005
meas dc full_039 find i(vinp) when v(inp)=0.39 > /dev/null
meas dc full_054 find i(vinp) when v(inp)=0.54 > /dev/null
meas dc full_070 find i(vinp) when v(inp)=0.7 > /dev/null
meas dc full_087 find i(vinp) when v(inp)=0.87 > /dev/null
meas dc inn_full find i(vinn) at=0.7 > /dev/null

* unit current against inp (sink current, so source current negated)
let zero_039 = dc1.zero_039
let zero_054 = dc1.zero_054
let zero_070 = dc1.zero_070
let zero_087 = dc1.zero_087
let inn_zero = dc1.inn_zero
let one_054 = dc2.one_054
let one_070 = dc2.one_070
let one_087 = dc2.one_087
let unit_054 = -(one_054 - zero_054)*1e9
let unit_070 = -(one_070 - zero_070)*1e9
let unit_087 = -(one_087 - zero_087)*1e9
echo "inp 0.54 V: unit $&unit_054 nA"
echo "inp 0.70 V: unit $&unit_070 nA"
echo "inp 0.87 V: unit $&unit_087 nA"

let unit_na = unit_070
let unit_shift_pct = 100*abs(unit_087 - unit_054)/unit_070
let unit_rout_mohm = 0.33/abs(unit_087 - unit_054)*1e3
let full_scale_ua = -full_070*1e6
let full_shift_pct = 100*(full_087 - full_054)/full_070
let headroom_drop_pct = 100*(full_054 - full_039)/full_054
let gain_err_pct = 100*(full_scale_ua/(1.9*op1.iref_ua) - 1)
let fixed_ua = -zero_070*1e6
let leak_na = abs(-zero_070 - 4/15*(zero_070 - full_070))*1e9
let inn_na = max(abs(inn_zero), abs(inn_full))*1e9
echo "unit_na = $&unit_na"
echo "unit_shift_pct = $&unit_shift_pct"
echo "unit_rout_mohm = $&unit_rout_mohm"
echo "full_scale_ua = $&full_scale_ua"
echo "gain_err_pct = $&gain_err_pct"
echo "full_shift_pct = $&full_shift_pct"
echo "headroom_drop_pct = $&headroom_drop_pct"
echo "fixed_ua = $&fixed_ua"
echo "leak_na = $&leak_na"
echo "inn_na = $&inn_na"
.endc
.end
