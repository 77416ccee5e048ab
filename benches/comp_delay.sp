comp_delay: clock to comparator output at 1, 2, 5 and 10 mV beyond the trip point

.include $ROOT/benches/harness/core_fixture.sp

* differential source, stepped by the search below
vdiff diff 0 0

xflop q qn clk flag vdd vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
save v(clk) v(xdut.outp) v(xdut.outn)
let half = supply/2
let first_edge = 1.025n
let clock_period = 4n

* trip point by bisection on the third clock edge, decision read 1.5 ns after it at the end of the run
let low = -0.01
let high = 0.01
let step = 0
while step lt 9
  let middle = (low + high)/2
  alter vdiff dc = $&middle
  tran 20p 10.5n
.include $ROOT/benches/harness/clock_edges.ctl
  let last = length(time) - 1
  if v(xdut.outp)[last] gt v(xdut.outn)[last]
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let trip = (low + high)/2

* delay on the third edge, each side of the trip point, to the output that rises
let overdrive = vector(8)
let overdrive[0] = 0.002
let overdrive[1] = -0.002
let overdrive[2] = 0.001
let overdrive[3] = -0.001
let overdrive[4] = 0.005
let overdrive[5] = -0.005
let overdrive[6] = 0.01
let overdrive[7] = -0.01
let delay = vector(8)
let index = 0
while index lt 8
  let input = trip + overdrive[index]
  alter vdiff dc = $&input
  tran 20p 10.5n
.include $ROOT/benches/harness/clock_edges.ctl
  let clockedge = 0
  meas tran clockedge when v(clk)=$&half rise=3 > /dev/null
  let crossing = 0
  if overdrive[index] gt 0
    meas tran crossing when v(xdut.outp)=$&half rise=1 td=$&clockedge > /dev/null
  else
    meas tran crossing when v(xdut.outn)=$&half rise=1 td=$&clockedge > /dev/null
  end
  if crossing gt clockedge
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
if delay[0] gt 0 and delay[1] gt 0
  let worst = max(delay[0], delay[1])
  echo "delay_ns = $&worst"
end
if delay[2] gt 0 and delay[3] gt 0
  let worst = max(delay[2], delay[3])
  echo "delay_1mv_ns = $&worst"
end
if delay[4] gt 0 and delay[5] gt 0
  let worst = max(delay[4], delay[5])
  echo "delay_5mv_ns = $&worst"
end
if delay[6] gt 0 and delay[7] gt 0
  let worst = max(delay[6], delay[7])
  echo "delay_10mv_ns = $&worst"
end
.endc
.end
