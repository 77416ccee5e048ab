trip search on a synthetic comparator
.include $ROOT/tests/cases/synthetic_front_end.sp

.control
set num_threads=1
save flag

* trip offsets from the threshold at keys 0 to 2
let offsets = vector(3)
let offsets[0] = 0.123e-3
let offsets[1] = -2.71e-3
let offsets[2] = 3.3e-3

let prior = 0
let code = 0
while code lt 3
.include $ROOT/benches/harness/set_code.ctl
  let key = code
  let threshold = 20e-3 + 5e-3 * code
  let trip = threshold + offsets[code]
  alter vtrip dc = $&trip
.include $ROOT/benches/search/trip_point.ctl
  let code = code + 1
end
.endc
.end
