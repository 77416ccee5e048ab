* the whole front end with its logic in icarus through d_cosim; bridge and cosimulation delays are set
.include $ROOT/benches/harness/fixture.sp
.include $ROOT/benches/harness/code_pins.sp

* tester pins: rst_n rises at 10 ns, test stays low until a bench raises it
vrst_n rst_n 0 pwl(0 0 10n 0 10.1n {vdd})
vtest test 0 pwl(0 0 1 0)

xdut vdd 0 sensep sensen vref clk dac_code3 dac_code2 dac_code1 dac_code0 flag_latch refgood gibrel

* the logic's cells on flag_latch, as loads: the flag gate and the first synchroniser stage
xflaggate flag_load flag_latch vdd vdd 0 sg13g2_and2_1
xsync sync_q sync_qn 0 flag_latch vdd vdd 0 sg13g2_dfrbp_1

* the logic's clock: clk, or a 1 ghz bench clock while forward is high, which runs the logic's reset and ready
* count in few steps while a bench holds the ip's clock low. the fast clock gives one pulse unless a bench sets
* its count: each edge of a pulse source is a breakpoint, and a free-running one cut every step of a long run
vforward forward 0 pwl(0 0 1 0)
vfastclock fastclock 0 pulse(0 {vdd} 0.25n 20p 20p 0.48n 1n 1)
bclock_logic clock_logic 0 v = v(forward) > 0.5 ? v(fastclock) : v(clk)

* each list runs from the top bit of the cosimulated vector down to bit 0
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gibrel_logic.vvp"] delay=10p
alogic_in [code3 code2 code1 code0 flag_latch refgood test rst_n clock_logic]
+ [d_code3 d_code2 d_code1 d_code0 d_flag_latch d_refgood d_test d_rst_n d_clk] logic_in
alogic [d_code3 d_code2 d_code1 d_code0 d_flag_latch d_refgood d_test d_rst_n d_clk]
+ [d_done d_sdo d_ready d_flag d_dac3 d_dac2 d_dac1 d_dac0] logic
alogic_out [d_done d_sdo d_ready d_flag d_dac3 d_dac2 d_dac1 d_dac0]
+ [done sdo ready flag dac3_src dac2_src dac1_src dac0_src] logic_out

* the logic drives the dac through kit buffers
xdac0 dac_code0 dac0_src vdd 0 sg13g2_buf_1
xdac1 dac_code1 dac1_src vdd 0 sg13g2_buf_1
xdac2 dac_code2 dac2_src vdd 0 sg13g2_buf_1
xdac3 dac_code3 dac3_src vdd 0 sg13g2_buf_1
