* one probe of a trip search: the shunt held at threshold + x from an operating point
* through two clock edges; hit is the flag after the second, appended to record.txt under key
let shunt_lo = threshold + x
let shunt_hi = shunt_lo
let shunt_at = 1
.include $ROOT/benches/harness/set_shunt.ctl
tran 20p 8n
meas tran flag_end find v(flag) at=7.9n > /dev/null
set probe_flag = "$&flag_end"
destroy all
let hit = $probe_flag gt (supply / 2)
echo "$&key $&x $&hit" >> record.txt
