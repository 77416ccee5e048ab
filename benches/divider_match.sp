divider_match: inp against inn at the corner's common mode and through a common-mode step of both sense pins

* both pins from one source through 2 ohm kelvin traces; the step crosses the whole 0.9 to 1.3 V range
* each way in 1 ns, and each level lasts over ten time constants of the divided nodes (27 ns)
vrail rail 0 dc {vcm} pwl(0 0.9 20n 0.9 21n 1.3 320n 1.3 321n 0.9 640n 0.9)
rsp rail sensep 2
rsn rail sensen 2
xdut sensep sensen inp inn 0 divider

.control
set num_threads=1
save v(inp) v(inn)
let static_uv = 0

* static ratio match at the corner's common mode
op
let const.static_uv = abs(v(inp) - v(inn))*1e6
destroy all

* largest difference from the first level through both edges to the end
tran 20p 640n 0 0.2n
let step = vecmax(abs(v(inp) - v(inn)))
let step_uv = step*1e6
let match_uv = step_uv
if static_uv gt step_uv
  let match_uv = static_uv
end
print static_uv step_uv match_uv
.endc
.end
