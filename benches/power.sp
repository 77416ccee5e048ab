Gibrel supply power at 250 MHz with the flag toggling every cycle and the logic idle on transistors
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/fixture.sp
.include $ROOT/benches/harness/code_pins.sp
.include $ROOT/build/logic/gibrel_logic.sp

* normal mode: rst_n high, test low; the logic selects the code pins and gates flag with ready
vrst_n rst_n 0 {vdd}
vtest test 0 0
xdut vdd 0 sensep sensen vref clk dac_code3 dac_code2 dac_code1 dac_code0 flag_latch refgood gibrel
xlogic vdd 0 clk rst_n test refgood flag_latch code3 code2 code1 code0 dac_code3 dac_code2 dac_code1 dac_code0
+ flag ready sdo done gibrel_logic

* the logic starts in its idle state after the ready count, which the bench checks below: the count from a
* release of rst_n takes 130 periods, and ready rose at 529 ns after 32 min of cpu at tt
.include $ROOT/build/logic/idle_state.sp

* flag drives 20 fF: a kit flip-flop input, 1.55 fF in the kit's typical liberty, and the rest as a capacitor
xload flag_q flag_qn clk flag vddb vddb 0 sg13g2_dfrbp_1
cload flag 0 18.45f

.control
set num_threads=1
* klu rather than sparse 1.3: the stack nodes inside the logic's cells are held by leakage alone, and sparse
* 1.3 pivots round them with heavy fill-in; at ss_cold it took 250 s for the operating point against 29 s with
* klu, and at tt, even with the configuration's rshunt, its gmin and source stepping failed
option klu
save flag ready refgood sp_src sn_src i(vdd) i(vsp) i(vsn) xlogic.gated_clk
let half = supply / 2

* dc current of each sense pin at codes 15 and 0; an extra ohm on one kelvin trace shifts the sensed voltage
* by that pin's current, so the larger current is the error per ohm of trace mismatch; a dc point with the
* bias at its zero-current state voids the run
foreach point 15 0
  let code = $point
.include $ROOT/benches/harness/set_code.ctl
  op
  let sensep_ua = -i(vsp) * 1e6
  let sensen_ua = -i(vsn) * 1e6
  let trace_uv = (abs(sensep_ua) + abs(sensen_ua) + abs(abs(sensep_ua) - abs(sensen_ua))) / 2
  echo "sensep_code{$point}_ua = $&sensep_ua"
  echo "sensen_code{$point}_ua = $&sensen_ua"
  echo "trace_code{$point}_uv_per_ohm = $&trace_uv"
  if v(refgood) lt half
    echo "Error: power: the bias rested at zero current in the dc point at code $point"
  end
end

* code 8 (60 mV); the shunt alternates between 50 and 70 mV between clock edges
let code = 8
.include $ROOT/benches/harness/set_code.ctl
let sp_lo = rail + 25e-3
let sp_hi = rail + 35e-3
let sn_lo = rail - 25e-3
let sn_hi = rail - 35e-3
alter @vsp[pulse] = [ $&sp_lo $&sp_hi 2.5n 100p 100p 3.9n 8n ]
alter @vsn[pulse] = [ $&sn_lo $&sn_hi 2.5n 100p 100p 3.9n 8n ]
tran 20p 12.5n
let first_edge = 0.45n
let clock_period = 4n
.include $ROOT/benches/harness/clock_edges.ctl

* one whole shunt period after the first edge
let p_vdd = -supply * i(vdd)
let p_sensep = -v(sp_src) * i(vsp)
let p_sensen = -v(sn_src) * i(vsn)
meas tran vdd_w avg p_vdd from=4.5n to=12.5n > /dev/null
meas tran sensep_w avg p_sensep from=4.5n to=12.5n > /dev/null
meas tran sensen_w avg p_sensen from=4.5n to=12.5n > /dev/null
meas tran vdd_a avg i(vdd) from=4.5n to=12.5n > /dev/null
meas tran sensep_a avg i(vsp) from=4.5n to=12.5n > /dev/null
meas tran sensen_a avg i(vsn) from=4.5n to=12.5n > /dev/null

* the flag must toggle at every edge of the window: a missed rise or fall voids the run
meas tran flag_rise when v(flag)=$&half rise=1 td=4.5n > /dev/null
meas tran flag_fall when v(flag)=$&half fall=1 td=4.5n > /dev/null

* idle logic: ready high and the gated clock parked for the whole run, or the run is void
meas tran ready_min min v(ready) > /dev/null
meas tran gated_max max v(xlogic.gated_clk) > /dev/null
let idle = ready_min gt half and gated_max lt half
if idle
  let vdd_uw = vdd_w * 1e6
  let sensep_uw = sensep_w * 1e6
  let sensen_uw = sensen_w * 1e6
  let rail_uw = sensep_uw + sensen_uw
  let power_uw = vdd_uw + rail_uw
  let vdd_ua = -vdd_a * 1e6
  let sensep_ua = -sensep_a * 1e6
  let sensen_ua = -sensen_a * 1e6
  echo "vdd_uw = $&vdd_uw"
  echo "sensep_uw = $&sensep_uw"
  echo "sensen_uw = $&sensen_uw"
  echo "rail_uw = $&rail_uw"
  echo "power_uw = $&power_uw"
  echo "vdd_ua = $&vdd_ua"
  echo "sensep_ua = $&sensep_ua"
  echo "sensen_ua = $&sensen_ua"
else
  echo "Error: power: the logic left its idle state (ready $&ready_min V, gated clock up to $&gated_max V)"
end
.endc
.end
