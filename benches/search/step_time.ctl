* worst step time of a latency search: the latency peaks for a step just too late for the second
* clock edge, which the third edge then takes a period later. the step time where the second edge
* stops taking the step is bisected over 4.0 to 6.56 ns to 10 ps (eight probes, step_probe.ctl), and
* latency_ns runs from the latest step time taken to the flag's rise after a step just past it.
* the probes run one clock period apart in one transient from one operating point at shunt_lo: the
* transient stops at each probe's reading, and the next probe's step joins the shunt's waveform before
* it resumes. the residual that the earlier probes leave on the compensated divider moves the latency by
* under 10 ps
let shunt_at = 1
.include $ROOT/benches/harness/set_shunt.ctl
let period = 4e-9
let search_end = 11.2e-9 + period * 8

* what the probes change while the transient is paused is created before it starts, or destroy all
* would take it with the transient's plot; the shunt's waveform holds the start, four corners a probe
* and two for the last
let bisect_lo = 4.0e-9
let bisect_hi = 6.56e-9
let probes = 0
let wave = 0 * vector(70)
let corners = 1
let shunt_wave = 0
let offset = 0
let x = 0
let caught = 0
let tflag = 0

* a stop at each probe's reading
let k = 0
while k lt 9
  let read_at = 7.2e-9 + period * k
  stop when time = $&read_at
  let k = k + 1
end

* bisection, then the last probe at bisect_hi
while probes lt 9
  if probes lt 8
    let x = (bisect_lo + bisect_hi) / 2
  else
    let x = bisect_hi
  end
.include $ROOT/benches/harness/step_probe.ctl
  if probes lt 8
    if caught
      let bisect_lo = x
    else
      let bisect_hi = x
    end
  end
  let probes = probes + 1
end

* the last probe holds its step through the third edge
resume
let half = supply / 2
let step_at = x + period * 8
meas tran flag_rise when v(flag)=$&half rise=1 td=$&step_at > /dev/null
let tflag = flag_rise - period * 8
let first_edge = 0.45n
let clock_period = 4n
.include $ROOT/benches/harness/clock_edges.ctl
destroy all
alter @vshunt[pwl] = [ 0 0 1 0 ]

if bisect_lo eq 4.0e-9 or bisect_hi eq 6.56e-9
  echo "Error: latency search: the second edge takes every step from 4.0 to 6.56 ns, or none"
end
if caught or tflag le x
  echo "Error: latency search: no flag a period after a step at $&x s"
end
let latency_ns = (tflag - bisect_lo) * 1e9
let step_ns = bisect_lo * 1e9
