startup of bias, vtoi and dac from a 1 us supply ramp with every node at 0 v

* supply and reference rise together over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref_src 0 pwl(0 0 1u 0.5)
rref vref_src vref 1k

xbias vdd 0 vbn vcp bias
xvtoi vdd 0 vref vbn vcp iref_out icas vtoi
vprobe iref_out iref 0

* dac at code 0, inp and inn from the dividers at the sense common mode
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
save i(vprobe)
tran 10n 20u uic

* settled: the dac reference current stays within 1 % of its value at the end of the run
let iref = i(vprobe)
let final = iref[length(iref) - 1]
let deviation = abs(iref/final - 1)
meas tran settle when deviation=0.01 cross=last > /dev/null

let settle_us = settle*1e6
echo "settle_us = $&settle_us"
.endc
.end
