* shunt from shunt_lo to shunt_hi at shunt_at, about the rail common mode
let sp_lo = rail + shunt_lo / 2
let sp_hi = rail + shunt_hi / 2
let sn_lo = rail - shunt_lo / 2
let sn_hi = rail - shunt_hi / 2
alter @vsp[pulse] = [ $&sp_lo $&sp_hi $&shunt_at 100p 100p 1 2 ]
alter @vsn[pulse] = [ $&sn_lo $&sn_hi $&shunt_at 100p 100p 1 2 ]
