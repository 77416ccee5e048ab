* the core behind the divider; the bench drives node diff and loads flag

.csparam supply={vdd}
.param common={2/3*vcm - 0.03}

vdd vdd 0 {vdd}
vss vss 0 0

* clock through a kit buffer, rising edges at 1 ns + k * 4 ns
vclock clocksource 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xclockbuffer clk clocksource vdd vss sg13g2_buf_2

* thevenin voltage of each divided node about the common mode, and the divider's pins at 3/2 of it
vcommon common 0 {common}
ep sourcep common diff 0 0.5
en sourcen common diff 0 -0.5
esensep sensep 0 sourcep 0 1.5
esensen sensen 0 sourcen 0 1.5

.include $ROOT/ip/divider.sp
.include $ROOT/ip/core.sp
xdivider sensep sensen inp inn vss divider
xdut vdd vss clk inp inn flag core
