  * the step was caught by the later edge when the flag rose more than half a period
  * after it did at the low end of the bracket
  let hit = tflag gt (tflag_lo + period / 2)
  if hit gt 0.5
    let tflag_hit = tflag
  end
