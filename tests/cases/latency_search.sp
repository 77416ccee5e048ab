latency search on a synthetic sawtooth
* flag rises a delay after the first clock edge that follows the step by the aperture;
* the worst latency is period + delay + aperture = 5.0 ns, reached just after a step
* time of phase + n * period - aperture, which falls between the grid points
v1 a 0 1
r1 a 0 1k
.control
let period = 4e-9
let phase = 1.2345e-9
let aperture = 0.1e-9
let delay = 0.9e-9
let x_tol = 10e-12
let grid_n = 9
let grid_start = 0.2e-9
let grid_step = 0.5e-9
.include $ROOT/benches/search/grid_open.ctl
  let tflag = phase + period * ceil((x + aperture - phase) / period) + delay
.include $ROOT/benches/search/grid_close.ctl
let grid_latency = tflag_hit - x_hi
.include $ROOT/benches/search/bisect_open.ctl
  let tflag = phase + period * ceil((x + aperture - phase) / period) + delay
.include $ROOT/benches/search/step_edge.ctl
.include $ROOT/benches/search/bisect_close.ctl
let latency_ns = (tflag_hit - bisect_lo) * 1e9
let grid_ns = grid_latency * 1e9
echo "latency_ns = $&latency_ns"
echo "grid_ns = $&grid_ns"
.endc
.end
