* the whole front end in its test fixture: rail, shunt, reference, clock, code and flag load

.param vsh=20m
.csparam supply={vdd}
.csparam rail={vcm}

* ip supply; bench cells run from their own supply so vdd carries the ip alone
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* shunt about the rail, 2 ohm kelvin traces
* vshunt adds a bench's own differential waveform (volts across the shunt, 0 unless altered)
vsp sp_pulse 0 pulse({vcm+vsh/2} {vcm+vsh/2} 1 100p 100p 1 2)
vsn sn_pulse 0 pulse({vcm-vsh/2} {vcm-vsh/2} 1 100p 100p 1 2)
vshunt shunt 0 pwl(0 0 1 0)
esp sp_src sp_pulse shunt 0 0.5
esn sn_src sn_pulse shunt 0 -0.5
rsp sp_src sensep 2
rsn sn_src sensen 2

* 0.5 v reference through 1 kohm
vref vref_src 0 0.5
rref vref_src vref 1k

* 250 mhz clock through a kit buffer, rising edges at 0.5 ns + k * 4 ns
vclk clk_src 0 pulse(0 {vdd} 0.4n 100p 100p 1.9n 4n)
xclk clk clk_src vddb 0 sg13g2_buf_4

* static code through kit buffers
vc0 c0_src 0 dc 0
vc1 c1_src 0 dc 0
vc2 c2_src 0 dc 0
vc3 c3_src 0 dc 0
xc0 code0 c0_src vddb 0 sg13g2_buf_1
xc1 code1 c1_src vddb 0 sg13g2_buf_1
xc2 code2 c2_src vddb 0 sg13g2_buf_1
xc3 code3 c3_src vddb 0 sg13g2_buf_1

xdut vdd 0 sensep sensen vref clk code3 code2 code1 code0 flag gibrel

* flag drives a kit flip-flop input
xload flag_q flag_qn clk flag vddb vddb 0 sg13g2_dfrbp_1
