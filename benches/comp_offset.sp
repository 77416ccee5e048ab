comp_offset: comparator input offset from a coarse and a fine input staircase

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

* pass 0: 1.5 mV a period across +-11 mV; pass 1: 0.085 mV a period across the coarse crossing
let start = vector(2)
let step = vector(2)
let edges = vector(2)
let start[0] = -0.01275
let step[0] = 0.0015
let edges[0] = 16
let step[1] = 0.000085
let edges[1] = 32
let low = 0
let nodes = vector(17)
let applied = vector(17)
let pass = 0
while pass lt 2
  let value = start[pass]
  alter vstart dc = $&value
  let value = step[pass]
  alter vstep dc = $&value
  let stop = edges[pass]*4n + 2.6n
  tran 100p $&stop
  echo "# pass $&pass" >> record.txt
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
      let low = x
    end
    echo "$&x $&d" >> record.txt
    if pass eq 0
      let nodes[edge] = x
      let applied[edge] = source
    end
    let edge = edge + 1
  end
  destroy all
  * kickback scales the node difference against the source one, and the ramp lags at the nodes:
  * place the fine pass by the node value, converted back through the ramp's own gain
  let gain = (nodes[15] - nodes[4])/(applied[15] - applied[4])
  let start[1] = (low - 0.0004)/gain + 0.0001
  let pass = pass + 1
end
.endc
.end
