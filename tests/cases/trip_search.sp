trip search on a synthetic threshold
* the decision changes at 47.3 mV for code 5 and at -1.2 mV for code 0
v1 a 0 1
r1 a 0 1k
.control
let x_tol = 0.05e-3
let code = 0
while code lt 2
  let threshold = -1.2e-3 + code * 48.5e-3
  let x_lo = threshold - 7e-3
  let x_hi = threshold + 5e-3
  if code gt 0.5
    let x_lo = 40e-3
    let x_hi = 52e-3
  end
.include $ROOT/benches/search/bisect_open.ctl
  let hit = x gt threshold
  echo "$&code $&x $&hit" >> record.txt
.include $ROOT/benches/search/bisect_close.ctl
  let code = code + 1
end
.endc
.end
