* the logic's reset and ready count on the 1 ghz bench clock (logic_cosim.sp) until forward_end, which the bench
* sets, while the ip's clock of clock_period stays low. rst_n rises at 10 ns, and the two reset and two refgood
* synchroniser edges and the 128 edges of the count end by 143 ns on the fast clock. the ip's clock then starts
* in the fast clock's low phase, which forward_end must fall in (0.77 to 1.25 ns past a whole nanosecond)
let forward_top = forward_end + 1p
alter @vforward[pwl] = [ 0 1 $&forward_end 1 $&forward_top 0 ]
let fast_edges = floor(forward_end / 1n) + 1
alter @vfastclock[pulse] = [ 0 $&supply 0.25n 20p 20p 0.48n 1n $&fast_edges ]
let clock_delay = forward_end + 0.4n
let clock_high = clock_period / 2 - 0.1n
alter @vclk[pulse] = [ 0 $&supply $&clock_delay 100p 100p $&clock_high $&clock_period ]
