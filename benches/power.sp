* power.sp  supply power of each block of the analog core
* input and stop_time are set by benches/power.py, which also writes brelta_core_power.

* input step at the release, held through the trim and the conversion clocks
vinp inp_src 0 pwl(0 0 1u 0 11u {vdd/2} {rst_release} {vdd/2} {rst_release + 1u} {vdd/2 + input/2})
vinn inn_src 0 pwl(0 0 1u 0 11u {vdd/2} {rst_release} {vdd/2} {rst_release + 1u} {vdd/2 - input/2})

* analog core with an ammeter in the supply of each block
xcore inp inn vrefp vrefn ibias clk clkn d cal eq intrst
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd vss brelta_core_power

* controller gate netlist in Icarus, bridged through kit-cell buffers
abits [clkn rst_n d] [clock_bit reset_bit compare_bit] to_bits
.model to_bits adc_bridge in_low={vdd/2} in_high={vdd/2}
actrl [clock_bit reset_bit compare_bit] [bs_bit cal_bit eq_bit rst_bit done_bit
+ c9_bit c8_bit c7_bit c6_bit c5_bit c4_bit c3_bit c2_bit c1_bit c0_bit] controller
.model controller d_cosim simulation="ivlng" sim_args=["./cal_ctrl.vvp"]
alevels [bs_bit cal_bit eq_bit rst_bit done_bit c9_bit c8_bit c7_bit c6_bit c5_bit c4_bit c3_bit c2_bit c1_bit c0_bit]
+ [bs_v cal_v eq_v rst_v done_v c9_v c8_v c7_v c6_v c5_v c4_v c3_v c2_v c1_v c0_v] to_levels
.model to_levels dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* The bridge buffers stand in for the controller's own output cells, so their supply is kept apart from the
* clock and reset drivers of the bench.
vam_bridges vdd vdd_bridges 0
xbbs bs bs_v vdd_bridges vss sg13g2_buf_1
xbcal cal cal_v vdd_bridges vss sg13g2_buf_1
xbeq eq eq_v vdd_bridges vss sg13g2_buf_1
xbrst intrst rst_v vdd_bridges vss sg13g2_buf_1
xbdone cal_done done_v vdd_bridges vss sg13g2_buf_1
xbc9 code9 c9_v vdd_bridges vss sg13g2_buf_1
xbc8 code8 c8_v vdd_bridges vss sg13g2_buf_1
xbc7 code7 c7_v vdd_bridges vss sg13g2_buf_1
xbc6 code6 c6_v vdd_bridges vss sg13g2_buf_1
xbc5 code5 c5_v vdd_bridges vss sg13g2_buf_1
xbc4 code4 c4_v vdd_bridges vss sg13g2_buf_1
xbc3 code3 c3_v vdd_bridges vss sg13g2_buf_1
xbc2 code2 c2_v vdd_bridges vss sg13g2_buf_1
xbc1 code1 c1_v vdd_bridges vss sg13g2_buf_1
xbc0 code0 c0_v vdd_bridges vss sg13g2_buf_1
cw_clkn clkn vss 10f
cw_d d vss 10f

.tran 100n {stop_time} 0 100n
.control
save v(clk) v(rst_n) v(bs) v(cal_done)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vdd) i(vvdd) v(vrefp_src) i(vrefp) v(vrefn_src) i(vrefn) v(vdd_bias) i(vbias_top) i(vam_bridges)
+ i(v.xcore.vam_bias_mirror) i(v.xcore.vam_ota_fc) i(v.xcore.vam_ota_fc_quarter) i(v.xcore.vam_comparator)
+ i(v.xcore.vam_cal_dac) i(v.xcore.vam_phase_gen) i(v.xcore.vam_sc_int1) i(v.xcore.vam_sc_int2)
+ i(v.xcore.vam_cmp_mux)
run
wrdata power.txt v(clk) v(rst_n) v(bs) v(cal_done)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vdd) i(vvdd) v(vrefp_src) i(vrefp) v(vrefn_src) i(vrefn) v(vdd_bias) i(vbias_top) i(vam_bridges)
+ i(v.xcore.vam_bias_mirror) i(v.xcore.vam_ota_fc) i(v.xcore.vam_ota_fc_quarter) i(v.xcore.vam_comparator)
+ i(v.xcore.vam_cal_dac) i(v.xcore.vam_phase_gen) i(v.xcore.vam_sc_int1) i(v.xcore.vam_sc_int2)
+ i(v.xcore.vam_cmp_mux)
.endc
