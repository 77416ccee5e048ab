Gibrel divided node: time constant of a one-code DAC step, for the sequencer's waits
.include $ROOT/ip/core.sp
.include $ROOT/ip/gibrel.sp
.include $ROOT/benches/harness/front_end.sp

.control
set num_threads=1
save xdut.inp xdut.inn

* the clock is held low: with it running, the time constant at ss_cold came out 32.16 ns against
* 32.27 ns held, at six times the cpu
alter @vclk[pulse] = [ 0 0 1 100p 100p 1.9n 4n ]

* code 9 to 8 at 20 ns, one bit of the code pins
let code = 9
.include $ROOT/benches/harness/set_code.ctl
alter vc0 pwl = [ 0 $&supply 20n $&supply 20.1n 0 ]
tran 100p 420n 0 1n

* the residual of the node difference 40 and 100 ns after the step
let difference = v(xdut.inp) - v(xdut.inn)
let final = difference[length(difference) - 1]
meas tran early find difference at=60n > /dev/null
meas tran late find difference at=120n > /dev/null
meas tran before find difference at=20n > /dev/null
let step_mv = (final - before) * 1000
let tau_ns = 60 / ln((early - final) / (late - final))
echo "one-code step of $&step_mv mV at the divided nodes"
echo "tau_ns = $&tau_ns"
.endc
.end
