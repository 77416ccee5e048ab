* coarse grid of x over grid_n points from grid_start by grid_step; the probe between
* this file and grid_close.ctl reads x and sets tflag, the time the flag rose
let grid_k = 0
let grid_tflag = vector(grid_n)
while grid_k lt grid_n
  let x = grid_start + grid_k * grid_step
