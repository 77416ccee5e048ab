* bisection of x over [x_lo, x_hi] down to x_tol; the probe between this file and
* bisect_close.ctl reads x and sets hit (0 below the change, 1 above it)
let bisect_lo = x_lo
let bisect_hi = x_hi
while bisect_hi - bisect_lo gt x_tol
  let x = (bisect_lo + bisect_hi) / 2
