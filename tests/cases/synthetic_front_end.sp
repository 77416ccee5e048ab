* a synthetic front end with the sources of benches/harness/front_end.sp and a known trip point and timing

.param vdd=1.2 vcm=1.1 vsh=20m
.param aperture=0.5n delay=0.9n
.csparam supply={vdd}
.csparam rail={vcm}

* shunt about the rail, as in the fixture
vsp sp_pulse 0 pulse({vcm+vsh/2} {vcm+vsh/2} 1 100p 100p 1 2)
vsn sn_pulse 0 pulse({vcm-vsh/2} {vcm-vsh/2} 1 100p 100p 1 2)
vshunt shunt 0 pwl(0 0 1 0)
esp sp_src sp_pulse shunt 0 0.5
esn sn_src sn_pulse shunt 0 -0.5
rsp sp_src sensep 2
rsn sn_src sensen 2

* clock and code sources as in the fixture; the code does not act
vclk clk_src 0 pulse(0 {vdd} 0.4n 100p 100p 1.9n 4n)
vc0 c0_src 0 dc 0
vc1 c1_src 0 dc 0
vc2 c2_src 0 dc 0
vc3 c3_src 0 dc 0

* comparator: the shunt against vtrip, which a test sets, sampled aperture after each clock edge
* (the clock source crosses half the supply at 0.45 ns + k * 4 ns) and passed to flag delay later;
* switches rather than XSPICE gates, whose outputs stick after destroy all
vtrip trip 0 dc 20m
bcompare compare 0 v = {vdd} * u(v(sensep) - v(sensen) - v(trip))
vsample sample 0 pulse(0 1 {0.45n + aperture} 1p 1p 1p 4n)
vpass pass 0 pulse(0 1 {0.45n + aperture + delay} 1p 1p 1p 4n)
ssample compare held sample 0 switch
ebuffer buffered 0 held 0 1
spass buffered flag pass 0 switch
.model switch sw(vt=0.5 ron=1 roff=1e12)
chold held 0 0.1p
cflag flag 0 0.1p
