comp_offset: comparator input offset from a coarse, a middle and a fine input ramp

.include $ROOT/benches/harness/core_fixture.sp

* differential input = start + step * ramp, ramp rising by 1 a period
vstart startlevel 0 0
vstep steplevel 0 0
vramp ramp 0 pwl(0 0 1n 0 161n 40)
bdiff diff 0 v = v(startlevel) + v(steplevel)*v(ramp)

* a kit gate input stands in for the flip-flop d pin: the flop adds 70 % to the run time
xload flagb flag vdd vss sg13g2_inv_1

.control
set num_threads=1
save v(diff) v(inp) v(inn) v(xdut.outp) v(xdut.outn)
shell rm -f record.txt
let first_edge = 1.025n
let clock_period = 4n

* pass 0: 3 mV a period across +-13.5 mV; passes 1 and 2: 0.5 and 0.085 mV a period, each from its
* margin under the last low decision of the pass before; only pass 2 goes to the record
let start = vector(3)
let step = vector(3)
let edges = vector(3)
let margin = vector(3)
let start[0] = -0.0165
let step[0] = 0.003
let edges[0] = 10
let step[1] = 0.0005
let edges[1] = 12
let margin[1] = 0.0005
let step[2] = 0.000085
let edges[2] = 16
let margin[2] = 0.0003
let below = 0
let pass = 0
while pass lt 3
  * each pass is placed by the source, since the divider's mismatch offsets the nodes from it. a ramp
  * crosses early by a quarter of its step or so, so each pass reaches 1.5 steps of the pass before
  * above that decision
  if pass gt 0
    let start[pass] = below - margin[pass] - step[pass]
  end
  let value = start[pass]
  alter vstart dc = $&value
  let value = step[pass]
  alter vstep dc = $&value
  let stop = edges[pass]*4n + 2.6n
  tran 100p $&stop
.include $ROOT/benches/harness/clock_edges.ctl
  let below = start[pass]
  let edge = 1
  while edge le edges[pass]
    let before = edge*4n + 0.95n
    let after = edge*4n + 2.5n
    let vp = 0
    let vn = 0
    let sp = 0
    let sn = 0
    let source = 0
    meas tran vp find v(inp) at=$&before > /dev/null
    meas tran vn find v(inn) at=$&before > /dev/null
    meas tran source find v(diff) at=$&before > /dev/null
    meas tran sp find v(xdut.outp) at=$&after > /dev/null
    meas tran sn find v(xdut.outn) at=$&after > /dev/null
    let x = vp - vn
    let d = 0
    if sp gt sn
      let d = 1
    else
      let below = source
    end
    if pass eq 2
      echo "$&x $&d" >> record.txt
    end
    let edge = edge + 1
  end
  echo "pass $&pass: last low decision at $&below V of source"
  destroy all
  let pass = pass + 1
end
.endc
.end
