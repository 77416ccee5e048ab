* worst step time of a latency search: the latency peaks for a step just too late for the second
* clock edge, which the third edge then takes a period later. the step time where the second edge
* stops taking the step is bisected over 4.0 to 6.56 ns to 10 ps (eight probes, step_probe.ctl), and
* latency_ns runs from the latest step time taken to the flag's rise after a step just past it
let bisect_lo = 4.0e-9
let bisect_hi = 6.56e-9
let probe_end = 7.3e-9
let probes = 0
while probes lt 8
  let x = (bisect_lo + bisect_hi) / 2
.include $ROOT/benches/harness/step_probe.ctl
  if caught
    let bisect_lo = x
  else
    let bisect_hi = x
  end
  let probes = probes + 1
end

let x = bisect_hi
let probe_end = 11.2e-9
.include $ROOT/benches/harness/step_probe.ctl
if bisect_lo eq 4.0e-9 or bisect_hi eq 6.56e-9
  echo "Error: latency search: the second edge takes every step from 4.0 to 6.56 ns, or none"
end
if caught or tflag le x
  echo "Error: latency search: no flag a period after a step at $&x s"
end
let latency_ns = (tflag - bisect_lo) * 1e9
let step_ns = bisect_lo * 1e9
