startup of bias, vtoi and dac: from a supply ramp with every node at 0 V, and from the bias's zero-current state

.csparam supply={vdd}

* supply and reference rise together over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref_src 0 pwl(0 0 1u 0.5)
rref vref_src vref 1k

* the bias runs from its own probe, so its current shows whether it has started
vbiasprobe vdd vddbias 0
xbias vddbias 0 vbn vcp bias
xvtoi vdd 0 vref vbn vcp iref_out icas idet vtoi
xrefgood vdd 0 vref vbn idet good refgood
vprobe iref_out iref 0

* iref target: vref over a bench copy of rvi (ten ru units) at the run's own corner and temperature.
* against iref's own last value, a bias that never starts would settle at its leakage
etarget target_src 0 vref_src 0 1
vtarget target_src target 0
xrvi1 target rvi1 0 rppd w=2u l=115.805u
xrvi2 rvi1 rvi2 0 rppd w=2u l=115.805u
xrvi3 rvi2 rvi3 0 rppd w=2u l=115.805u
xrvi4 rvi3 rvi4 0 rppd w=2u l=115.805u
xrvi5 rvi4 rvi5 0 rppd w=2u l=115.805u
xrvi6 rvi5 rvi6 0 rppd w=2u l=115.805u
xrvi7 rvi6 rvi7 0 rppd w=2u l=115.805u
xrvi8 rvi7 rvi8 0 rppd w=2u l=115.805u
xrvi9 rvi8 rvi9 0 rppd w=2u l=115.805u
xrvi10 rvi9 0 0 rppd w=2u l=115.805u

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

* zero-current state of the beta multiplier: a bench switch holds vbn at 0 V until 100 ns in the second
* run. An .ic hold of the same node failed to converge at ss_cold and silently became a transient
* operating point
vhold hold 0 pwl(0 0 1 0)
shold vbn 0 hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e13

.control
set num_threads=1
save i(vprobe) i(vtarget) i(vbiasprobe) v(xvtoi.fb) v(vbn) v(good) v(idet) v(vref)

* run 1: supply ramp, every node at 0 V
tran 10n 20u uic
let iref = i(vprobe)
let itarget = i(vtarget)
let target = itarget[length(itarget) - 1]
let deviation = abs(iref/target - 1)
let settle = vecmax(time*(deviation gt 0.01))
let fb = v(xvtoi.fb)
let fb_error_pct = 100*abs(fb[length(fb) - 1]/0.5 - 1)
let ibias = i(vbiasprobe)
let ibias_ramp = ibias[length(ibias) - 1]
let settle_us = settle*1e6
let iref_end_pct = 100*(iref[length(iref) - 1]/target - 1)
echo "iref ends $&iref_end_pct % from vref over rvi"
echo "settle_us = $&settle_us"
echo "fb_error_pct = $&fb_error_pct"

* the detector's last rise, and the settling that the ready count must still cover after it
let good = v(good)
let good_rise = vecmax(time*(good lt supply/2))
let good_us = good_rise*1e6
let after_good_ns = (settle - good_rise)*1e9
echo "good_us = $&good_us"
echo "after_good_ns = $&after_good_ns"

* the detector's copy of iref through 11 ru against vref, 11/10 by the count of units
let idet = v(idet)
let vref = v(vref)
let ratio = idet[length(idet) - 1]/vref[length(vref) - 1]
let ratio_error_pct = 100*abs(ratio/1.1 - 1)
echo "ratio_error_pct = $&ratio_error_pct"
set bias_ramp = "$&ibias_ramp"
destroy all

* run 2: supply and reference up, bias released from zero current at 100 ns
alter @vdd[pwl] = [ 0 $&supply 1u $&supply ]
alter @vref[pwl] = [ 0 0.5 1u 0.5 ]
alter @vhold[pwl] = [ 0 1 100n 1 101n 0 ]
tran 10n 20u
let vbn = v(vbn)
let held_mv = vbn[0]*1000
echo "vbn held at $&held_mv mV until 100 ns"
let iref = i(vprobe)
let itarget = i(vtarget)
let target = itarget[length(itarget) - 1]
let deviation = abs(iref/target - 1)
let iref_settle = vecmax(time*(deviation gt 0.01))

* the bias has no target outside itself, so its settling is taken against the end of the supply-ramp
* run, which the restart cannot move
let ibias = i(vbiasprobe)
let ibias_end = ibias[length(ibias) - 1]
let deviation = abs(ibias/$bias_ramp - 1)
let bias_settle = vecmax(time*(deviation gt 0.01))
let fb = v(xvtoi.fb)
let fb_error_pct = 100*abs(fb[length(fb) - 1]/0.5 - 1)
let bias_error_pct = 100*abs(ibias_end/$bias_ramp - 1)
let restart_us = (max(iref_settle, bias_settle) - 100n)*1e6
let good = v(good)
let good_rise = vecmax(time*(good lt supply/2))
let after_good_restart_ns = (iref_settle - good_rise)*1e9
echo "after_good_restart_ns = $&after_good_restart_ns"
let bias_ua = abs(ibias_end)*1e6
echo "restart_us = $&restart_us"
echo "fb_error_pct = $&fb_error_pct"
echo "bias_error_pct = $&bias_error_pct"
echo "bias_ua = $&bias_ua"
.endc
.end
