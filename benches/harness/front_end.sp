* the whole front end in normal mode, ready high: rail, shunt, reference, clock, code and flag load
.include $ROOT/benches/harness/fixture.sp
.include $ROOT/benches/harness/code_pins.sp

* the code pins drive the dac directly, as the logic's combinational path does in normal mode
xdut vdd 0 sensep sensen vref clk code3 code2 code1 code0 flag_latch refgood gibrel

* the logic's cells on the flag path with ready high: the flag gate and the first synchroniser stage,
* whose clock is parked low by the clock gate
xflaggate flag flag_latch vdd vdd 0 sg13g2_and2_1
xsync sync_q sync_qn 0 flag_latch vdd vdd 0 sg13g2_dfrbp_1

* flag drives 20 fF: a kit flip-flop input, 1.55 fF in the kit's typical liberty, and the rest as a capacitor
xload flag_q flag_qn clk flag vddb vddb 0 sg13g2_dfrbp_1
cload flag 0 18.45f
