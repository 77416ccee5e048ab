comp_offset: comparator input offset from a coarse and a fine input staircase

.csparam supply={vdd}
.param common={2/3*vcm - 0.03}

vdd vdd 0 {vdd}
vss vss 0 0

* clock through a kit buffer, rising edges at 1 ns + k * 4 ns
vclock clocksource 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xclockbuffer clk clocksource vdd vss sg13g2_buf_2

* differential input = start + step * ramp, ramp rising by 1 a period
vstart startlevel 0 0
vstep steplevel 0 0
vramp ramp 0 pwl(0 0 1n 0 161n 40)
bdiff diff 0 v = v(startlevel) + v(steplevel)*v(ramp)

* divider thevenin: 6.67 kohm and the node cmim on each input
vcommon common 0 {common}
ep sourcep common diff 0 0.5
en sourcen common diff 0 -0.5
xrp sourcep inp vss rppd w=2u l=51.3u
xrn sourcen inn vss rppd w=2u l=51.3u
xcp inp vss cap_cmim w=18u l=18u
xcn inn vss cap_cmim w=18u l=18u

.include $ROOT/ip/core.sp
xdut vdd vss clk inp inn flag core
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
while pass < 2
  let value = start[pass]
  alter vstart dc = $&value
  let value = step[pass]
  alter vstep dc = $&value
  let stop = edges[pass]*4n + 2.6n
  tran 100p $&stop
  echo "# pass $&pass" >> record.txt
  let edge = 1
  while edge <= edges[pass]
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
    if sp > sn
      let d = 1
    else
      let low = x
    end
    echo "$&x $&d" >> record.txt
    if pass = 0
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
