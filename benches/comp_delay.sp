comp_delay: clock to comparator output at 2 mV and 1 mV beyond the trip point

.csparam supply={vdd}
.param common={2/3*vcm - 0.03}

vdd vdd 0 {vdd}
vss vss 0 0

* clock through a kit buffer
vclock clocksource 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xclockbuffer clk clocksource vdd vss sg13g2_buf_2

* divider thevenin: 6.67 kohm and the node cmim on each input
vcommon common 0 {common}
vdiff diff 0 0
ep sourcep common diff 0 0.5
en sourcen common diff 0 -0.5
xrp sourcep inp vss rppd w=2u l=51.3u
xrn sourcen inn vss rppd w=2u l=51.3u
xcp inp vss cap_cmim w=18u l=18u
xcn inn vss cap_cmim w=18u l=18u

.include $ROOT/ip/core.sp
xdut vdd vss clk inp inn flag core
xflop q qn clk flag vdd vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
save v(clk) v(xdut.outp) v(xdut.outn)
let half = supply/2

* trip point by bisection on the third clock edge, decision read 1.5 ns after it at the end of the run
let low = -0.01
let high = 0.01
let step = 0
while step < 9
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 20p 10.5n
  let last = length(time) - 1
  if v(xdut.outp)[last] > v(xdut.outn)[last]
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let trip = (low + high)/2

* delay on the third edge, each side of the trip point, to the output that rises
let overdrive = vector(4)
let overdrive[0] = 0.002
let overdrive[1] = -0.002
let overdrive[2] = 0.001
let overdrive[3] = -0.001
let delay = vector(4)
let index = 0
while index < 4
  let input = trip + overdrive[index]
  alter vdiff dc = $&input
  tran 20p 10.5n
  let clockedge = 0
  meas tran clockedge when v(clk)=$&half rise=3 > /dev/null
  let crossing = 0
  if overdrive[index] > 0
    meas tran crossing when v(xdut.outp)=$&half rise=1 td=$&clockedge > /dev/null
  else
    meas tran crossing when v(xdut.outn)=$&half rise=1 td=$&clockedge > /dev/null
  end
  if crossing > clockedge
    let delay[index] = (crossing - clockedge)*1e9
  else
    let delay[index] = 0
  end
  destroy all
  let index = index + 1
end

* print only when every edge produced a decision
let tripmv = trip*1000
echo "trip point $&tripmv mV, delays $&delay ns"
if delay[0] > 0 and delay[1] > 0
  let worst = max(delay[0], delay[1])
  echo "delay_ns = $&worst"
end
if delay[2] > 0 and delay[3] > 0
  let worst = max(delay[2], delay[3])
  echo "delay_1mv_ns = $&worst"
end
.endc
.end
