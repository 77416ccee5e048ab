  let grid_tflag[grid_k] = tflag
  let grid_k = grid_k + 1
end

* worst grid point after the first, and the bracket that ends at it
let grid_worst = 1
let grid_k = 2
while grid_k lt grid_n
  if grid_tflag[grid_k] - grid_k * grid_step gt grid_tflag[grid_worst] - grid_worst * grid_step
    let grid_worst = grid_k
  end
  let grid_k = grid_k + 1
end
let x_hi = grid_start + grid_worst * grid_step
let x_lo = x_hi - grid_step
let tflag_lo = grid_tflag[grid_worst - 1]
let tflag_hit = grid_tflag[grid_worst]
