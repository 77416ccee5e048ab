* read sdo a half period after each edge from the start bit on (start, trip, code3 .. code0), once the run
* has stopped at done
let half = supply / 2
let sdo = v(sdo)
let done = v(done)
let finished = done[length(done) - 1] gt half
if finished
  meas tran start when v(sdo)=$&half rise=1 > /dev/null
  let bits = vector(6)
  let j = 0
  while j lt 6
    let at = start + (j + 0.5) * 4n
    meas tran level find v(sdo) at=$&at > /dev/null
    let bits[j] = level gt half
    let j = j + 1
  end
  let code = 8 * bits[2] + 4 * bits[3] + 2 * bits[4] + bits[5]
  let trip = bits[1]
  let start_bit = bits[0]
  let done_ns = time[length(time) - 1] * 1e9
  echo "read-out: start bit $&start_bit, trip bit $&trip, done at $&done_ns ns"
  if start_bit
    echo "code = $&code"
  else
    echo "Error: read-out: no start bit"
  end
else
  echo "Error: read-out: done did not rise"
end
