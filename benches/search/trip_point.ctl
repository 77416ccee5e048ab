* trip point of one key, as an offset from threshold, in windows of six levels (trip_probe.ctl) at
* 1.6, 0.4 and 0.1 mV spacing: a fine window about prior first, then the next finer window about a
* crossing, or the next coarser one about the same centre; the coarse window spans 4 mV either side of
* the threshold. a first fine window that misses is followed by the fine window 0.4 mV to the side of
* the crossing, about the centre that the medium window would have found, before the search widens.
* each window starts from an operating point at its centre, so the divider's compensation error (4 % of
* a shunt step at ss_cold) stays under 0.01 mV over a fine window. fine windows go to record.txt under
* key, and prior ends at the trip point found
let spacings = vector(3)
let spacings[0] = 1.6e-3
let spacings[1] = 0.4e-3
let spacings[2] = 0.1e-3
let levels = 6
let stage = 2
let center = prior
let windows = 0
let slid = 0
let searching = 1
while searching
  let spacing = spacings[stage]
.include $ROOT/benches/harness/trip_probe.ctl
  let windows = windows + 1

  * levels under the crossing
  let zeros = 0
  let k = 0
  while k lt levels
    let zeros = zeros + 1 - decision[k]
    if stage eq 2
      let x = level[k]
      let hit = decision[k]
      echo "$&key $&x $&hit" >> record.txt
    end
    let k = k + 1
  end

  if zeros gt 0 and zeros lt levels
    let center = (level[zeros - 1] + level[zeros]) / 2
    if stage eq 2
      let searching = 0
    else
      let stage = stage + 1
    end
  else
    if stage eq 2 and slid eq 0
      let slid = 1
      if zeros eq 0
        let center = center - spacings[1]
      else
        let center = center + spacings[1]
      end
    else
      if stage eq 0 or windows ge 7
        echo "Error: trip search at key $&key: no change of decision in the windows, up to 4 mV either side of the threshold"
        if stage lt 2
          let k = 0
          while k lt levels
            let x = level[k]
            let hit = decision[k]
            echo "$&key $&x $&hit" >> record.txt
            let k = k + 1
          end
        end
        let searching = 0
      else
        let stage = stage - 1
        if stage eq 0
          let center = 0
        end
      end
    end
  end
end
let prior = center
