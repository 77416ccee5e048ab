model: comparator offset of the extracted core at two common modes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* the netlist's extracted core and divider come first, so the fixture's includes of their schematics are ignored
.include $ROOT/benches/harness/core_fixture.sp

.csparam rail={vcm}

* static differential source, set by the bisection below
vdiff diff 0 0

xflop q qn clk flag vdd vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
let first_edge = 1.025n
let clock_period = 4n
save v(inp) v(inn) v(xdut.outp) v(xdut.outn)
shell rm -f comparator.txt

* common modes: the trip of a mid code (57.5 mV), and 0.1 V toward the middle of the sense range
let common_v = vector(2)
let common_v[0] = 2/3*(rail - 0.02875)
let common_v[1] = common_v[0] - 0.1
if rail lt 1.1
  let common_v[1] = common_v[0] + 0.1
end

* each probe from an operating point: the third clock edge (9 ns) decides, read 1.5 ns after it,
* and the node difference is taken 50 ps before it; eleven halvings of +-5 mV leave 5 uV
let index = 0
while index lt 2
  let level = common_v[index]
  alter vcommon dc = $&level
  let low = -0.005
  let high = 0.005
  let step = 0
  while step lt 11
    let middle = (low + high)/2
    alter vdiff dc = $&middle
    tran 20p 10.5n
.include $ROOT/benches/harness/clock_edges.ctl
    meas tran node_p find v(inp) at=8.95n > /dev/null
    meas tran node_n find v(inn) at=8.95n > /dev/null
    let last = length(time) - 1
    let x = node_p - node_n
    let d = 0
    if v(xdut.outp)[last] gt v(xdut.outn)[last]
      let d = 1
      let high = middle
    else
      let low = middle
    end
    echo "$&index $&x $&d" >> comparator.txt
    destroy all
    let step = step + 1
  end
  let index = index + 1
end
let common_first_v = common_v[0]
let common_second_v = common_v[1]
print common_first_v common_second_v
.endc
.end
