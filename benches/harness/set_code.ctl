* code bits from code
let code_rest = code
let code_bit = supply * (code_rest - 2 * floor(code_rest / 2))
alter vc0 dc = $&code_bit
let code_rest = floor(code_rest / 2)
let code_bit = supply * (code_rest - 2 * floor(code_rest / 2))
alter vc1 dc = $&code_bit
let code_rest = floor(code_rest / 2)
let code_bit = supply * (code_rest - 2 * floor(code_rest / 2))
alter vc2 dc = $&code_bit
let code_rest = floor(code_rest / 2)
let code_bit = supply * (code_rest - 2 * floor(code_rest / 2))
alter vc3 dc = $&code_bit
