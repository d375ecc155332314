* track.sp  modulator on transistors with its controller co-simulated
* step_time2, step_time3 and the input levels are set by benches/track.py.

* input steps after the release
vinp inp_src 0 pwl(0 0 1u 0 11u {vdd/2} {rst_release} {vdd/2} {rst_release + 1u} {vdd/2 + input1/2}
+ {step_time2} {vdd/2 + input1/2} {step_time2 + 1u} {vdd/2 + input2/2}
+ {step_time3} {vdd/2 + input2/2} {step_time3 + 1u} {vdd/2 + input3/2})
vinn inn_src 0 pwl(0 0 1u 0 11u {vdd/2} {rst_release} {vdd/2} {rst_release + 1u} {vdd/2 - input1/2}
+ {step_time2} {vdd/2 - input1/2} {step_time2 + 1u} {vdd/2 - input2/2}
+ {step_time3} {vdd/2 - input2/2} {step_time3 + 1u} {vdd/2 - input3/2})

* analog core on transistors
xcore inp inn vrefp vrefn ibias clk clkn d cal eq intrst
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd vss brelta_core

* controller gate netlist in Icarus, bridged through kit-cell buffers
abits [clkn rst_n d] [clock_bit reset_bit compare_bit] to_bits
.model to_bits adc_bridge in_low={vdd/2} in_high={vdd/2}
actrl [clock_bit reset_bit compare_bit] [bs_bit cal_bit eq_bit rst_bit done_bit
+ c9_bit c8_bit c7_bit c6_bit c5_bit c4_bit c3_bit c2_bit c1_bit c0_bit] controller
.model controller d_cosim simulation="ivlng" sim_args=["./cal_ctrl.vvp"]
alevels [bs_bit cal_bit eq_bit rst_bit done_bit c9_bit c8_bit c7_bit c6_bit c5_bit c4_bit c3_bit c2_bit c1_bit c0_bit]
+ [bs_v cal_v eq_v rst_v done_v c9_v c8_v c7_v c6_v c5_v c4_v c3_v c2_v c1_v c0_v] to_levels
.model to_levels dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xbbs bs bs_v vdd vss sg13g2_buf_1
xbcal cal cal_v vdd vss sg13g2_buf_1
xbeq eq eq_v vdd vss sg13g2_buf_1
xbrst intrst rst_v vdd vss sg13g2_buf_1
xbdone cal_done done_v vdd vss sg13g2_buf_1
xbc9 code9 c9_v vdd vss sg13g2_buf_1
xbc8 code8 c8_v vdd vss sg13g2_buf_1
xbc7 code7 c7_v vdd vss sg13g2_buf_1
xbc6 code6 c6_v vdd vss sg13g2_buf_1
xbc5 code5 c5_v vdd vss sg13g2_buf_1
xbc4 code4 c4_v vdd vss sg13g2_buf_1
xbc3 code3 c3_v vdd vss sg13g2_buf_1
xbc2 code2 c2_v vdd vss sg13g2_buf_1
xbc1 code1 c1_v vdd vss sg13g2_buf_1
xbc0 code0 c0_v vdd vss sg13g2_buf_1
cw_clkn clkn vss 10f
cw_d d vss 10f

.tran 100n {stop_time} 0 100n
.control
save v(clk) v(rst_n) v(bs) v(cal_done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xcore.x1p) v(xcore.x1n) v(xcore.xint1.xsc.sp) v(xcore.xint1.xsc.sn) v(xcore.vcmo) v(xcore.vcmi)
run
wrdata track.txt v(clk) v(rst_n) v(bs) v(cal_done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xcore.x1p) v(xcore.x1n) v(xcore.xint1.xsc.sp) v(xcore.xint1.xsc.sn) v(xcore.vcmo) v(xcore.vcmi)
.endc
