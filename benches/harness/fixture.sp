* supplies, shunt, reference and clock of the whole front end

.param vsh=20m
.csparam supply={vdd}
.csparam rail={vcm}

* ip supply, a pwl that a power-up bench can alter; bench cells run from their own supply so vdd carries
* the ip alone
vdd vdd 0 pwl(0 {vdd} 1 {vdd})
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
vref vref_src 0 pwl(0 0.5 1 0.5)
rref vref_src vref 1k

* 250 mhz clock through a kit buffer, rising edges at 0.5 ns + k * 4 ns
vclk clk_src 0 pulse(0 {vdd} 0.4n 100p 100p 1.9n 4n)
xclk clk clk_src vddb 0 sg13g2_buf_4
