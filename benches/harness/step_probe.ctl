* one probe of a latency search: the shunt steps at x, and tflag is the time the flag
* rose after it
let shunt_at = x
.include $ROOT/benches/harness/set_shunt.ctl
let stop = x + 2.5 * period
tran 20p $&stop
meas tran flag_rise when v(flag)=$&half rise=1 td=$&x > /dev/null
set probe_rise = "$&flag_rise"
destroy all
let tflag = $probe_rise
