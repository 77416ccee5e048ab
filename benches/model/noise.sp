model: noise of the dividers and the dac at the divided nodes, codes 0 and 15
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.csparam supply={vdd}

vdd vdd 0 {vdd}
vref vref_src 0 dc 0.5 ac 1
rref vref_src vref 1k
xbias vdd 0 vbn vcp bias
xvtoi vdd 0 vref vbn vcp iref icas idet vtoi
xrefgood vdd 0 vref vbn idet good refgood
xdac vdd 0 iref icas code3 code2 code1 code0 inp inn dac

* shunt at the mid code's threshold (57.5 mV) about the rail, 2 ohm kelvin traces
vsp sp_src 0 {vcm + 0.02875}
vsn sn_src 0 {vcm - 0.02875}
rsp sp_src sensep 2
rsn sn_src sensen 2
xdivider sensep sensen inp inn 0 divider

vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0

* spectra of the differential node voltage, V^2/Hz; below 1 kHz the dac's flicker noise is a slow drift
* of the trip point rather than noise of a decision
.control
set num_threads=1
set sqrnoise
noise v(inp,inn) vref dec 20 1k 100g
setplot previous
wrdata noise_code0.txt onoise_spectrum
destroy all
alter vcode0 dc = $&supply
alter vcode1 dc = $&supply
alter vcode2 dc = $&supply
alter vcode3 dc = $&supply
noise v(inp,inn) vref dec 20 1k 100g
setplot previous
wrdata noise_code15.txt onoise_spectrum
.endc
.end
