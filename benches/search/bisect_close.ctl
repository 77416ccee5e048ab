  if hit gt 0.5
    let bisect_hi = x
  else
    let bisect_lo = x
  end
end
