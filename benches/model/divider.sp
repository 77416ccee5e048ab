model: divider ratio, thevenin resistance and mismatch at the sense common mode
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.csparam rail={vcm}

* rail through 2 ohm kelvin traces, dac current as an ideal sink on inp
vsp sp_src 0 {vcm}
vsn sn_src 0 {vcm}
rsp sp_src sensep 2
rsn sn_src sensen 2
isink inp 0 0
xdut sensep sensen inp inn 0 divider

.control
set num_threads=1
save v(inp) v(inn)
let rest_p = 0
let rest_n = 0
let ratio_p = 0
let ratio_n = 0
let thevenin_ohm = 0

* pins at the common mode, no dac current
op
let const.rest_p = v(inp)
let const.rest_n = v(inn)
destroy all

* both pins 10 mV higher
let high = rail + 0.01
alter vsp dc = $&high
alter vsn dc = $&high
op
let const.ratio_p = (v(inp) - const.rest_p)/0.01
let const.ratio_n = (v(inn) - const.rest_n)/0.01
destroy all

* 6 uA drawn from inp, about the full-scale dac current
alter vsp dc = $&rail
alter vsn dc = $&rail
alter isink dc = 6u
op
let const.thevenin_ohm = (const.rest_p - v(inp))/6u
destroy all

let mismatch_uv = (rest_p - rest_n)*1e6
print ratio_p ratio_n thevenin_ohm mismatch_uv
.endc
.end
