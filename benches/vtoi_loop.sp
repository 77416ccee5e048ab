vtoi loop gain, opened between fb and sense for ac
.include $ROOT/ip/vtoi.sp

vdd vdd 0 {vdd}

* 0.5 v reference through 1 kohm
vref vref_src 0 0.5
rref vref_src vref 1k

xbias vdd 0 vbn vcp bias
xvtoi vdd 0 vref fb sense vbn vcp iref icas idet vtoi_core
xrefgood vdd 0 vref vbn idet good refgood

* the inductor closes the loop for the operating point, the capacitor injects at sense for ac
lopen fb sense 1e6
copen sense inject 1
vinject inject 0 dc 0 ac 1

* dac load at code 0, inp and inn from the dividers at the sense common mode
vc0 c0_src 0 dc 0
vc1 c1_src 0 dc 0
vc2 c2_src 0 dc 0
vc3 c3_src 0 dc 0
xc0 code0 c0_src vdd 0 sg13g2_buf_1
xc1 code1 c1_src vdd 0 sg13g2_buf_1
xc2 code2 c2_src vdd 0 sg13g2_buf_1
xc3 code3 c3_src vdd 0 sg13g2_buf_1
vrail rail 0 {vcm}
rsp rail sensep 2
rsn rail sensen 2
xdivider sensep sensen inp inn 0 divider
xdac vdd 0 iref icas code3 code2 code1 code0 inp inn dac

.control
set num_threads=1
save fb sense
ac dec 40 10 1g

let loop = -v(fb)/v(sense)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity when loop_mag=1 fall=1 > /dev/null
meas ac phase_unity find loop_phase at=$&unity > /dev/null

let phase_margin_deg = 180 + phase_unity
let unity_gain_mhz = unity/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
.endc
.end
