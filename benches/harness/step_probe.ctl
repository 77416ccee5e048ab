* one probe of a latency search, in its own clock period of the search's transient, probes * 4 ns
* on: the shunt steps from shunt_lo to shunt_hi at x and, but in the last probe, returns at 6.7 ns,
* after the step range and before the next edge. caught is 1 when the probe's second edge (4.5 ns)
* took the step, read from the flag at 7.2 ns, where the transient stops
let offset = period * probes
let wave[2 * corners] = x + offset
let wave[2 * corners + 1] = 0
let wave[2 * corners + 2] = x + offset + 100e-12
let wave[2 * corners + 3] = shunt_hi - shunt_lo
let corners = corners + 2
if probes lt 8
  let wave[2 * corners] = 6.7e-9 + offset
  let wave[2 * corners + 1] = shunt_hi - shunt_lo
  let wave[2 * corners + 2] = 6.8e-9 + offset
  let wave[2 * corners + 3] = 0
  let corners = corners + 2
end
let shunt_wave = wave[0, 2 * corners - 1]
alter @vshunt[pwl] = shunt_wave
if probes eq 0
  tran 20p $&search_end
else
  resume
end
let caught = v(flag)[length(time) - 1] gt supply / 2
