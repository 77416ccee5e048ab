* one window of a trip search, from an operating point with the shunt at threshold + center: the
* first clock edge (0.5 ns) does not count, and each later edge sees one level,
* level[k] = center + (k - (levels - 1) / 2) * spacing, set in the clock's low phase 2.9 ns after the
* edge before; decision[k] is the flag 2.8 ns after its edge, held by the sr latch
let shunt_lo = threshold
let shunt_hi = threshold
let shunt_at = 1
.include $ROOT/benches/harness/set_shunt.ctl

* staircase of (time, offset) pairs
let level = vector(levels)
let decision = vector(levels)
let wave = vector(4 * levels + 2)
let wave[1] = center
let k = 0
while k lt levels
  let level[k] = center + (k - (levels - 1) / 2) * spacing
  let wave[4 * k + 2] = 3.4e-9 + 4e-9 * k
  let wave[4 * k + 3] = wave[4 * k + 1]
  let wave[4 * k + 4] = 3.5e-9 + 4e-9 * k
  let wave[4 * k + 5] = level[k]
  let k = k + 1
end
alter @vshunt[pwl] = wave

let stop = 7.4e-9 + 4e-9 * (levels - 1)
tran 20p $&stop
let k = 0
while k lt levels
  let read_at = 7.3e-9 + 4e-9 * k
  meas tran flag_level find v(flag) at=$&read_at > /dev/null
  let const.decision[k] = flag_level gt supply / 2
  let k = k + 1
end
let first_edge = 0.45n
let clock_period = 4n
.include $ROOT/benches/harness/clock_edges.ctl
destroy all
alter @vshunt[pwl] = [ 0 0 1 0 ]
