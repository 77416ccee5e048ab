* the core in its test fixture: supply, clock, and the divided node's impedance on each input;
* the bench drives node diff (the differential source voltage) and loads flag

.csparam supply={vdd}
.param common={2/3*vcm - 0.03}

vdd vdd 0 {vdd}
vss vss 0 0

* clock through a kit buffer, rising edges at 1 ns + k * 4 ns
vclock clocksource 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xclockbuffer clk clocksource vdd vss sg13g2_buf_2

* divider thevenin on each input, split about the common mode: 10 kohm (ru || 2 ru), the node cmim to
* vss, and the compensation cmim to a pin node at 3/2 of the thevenin voltage, as in the divider
vcommon common 0 {common}
ep sourcep common diff 0 0.5
en sourcen common diff 0 -0.5
epinp pinp 0 sourcep 0 1.5
epinn pinn 0 sourcen 0 1.5
xrp sourcep inp vss rppd w=2u l=77.115u
xrn sourcen inn vss rppd w=2u l=77.115u
xcp inp vss cap_cmim w=22.6u l=22.6u
xcn inn vss cap_cmim w=22.6u l=22.6u
xctp pinp inp cap_cmim w=35.5u l=35.5u
xctn pinn inn cap_cmim w=35.5u l=35.5u

.include $ROOT/ip/core.sp
xdut vdd vss clk inp inn flag core
