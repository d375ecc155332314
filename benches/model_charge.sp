* model_charge.sp  clocked charge transfer of both integrators, trim and conversion
* The model's fit adds the step cap, the first clock edge and the control, code and input waveforms.

* ----------------------------------------------------------------------------
* supplies, reference and bias, ramped from zero
* ----------------------------------------------------------------------------
* The run starts from a power-up, as the whole-circuit benches do, because no operating point of the
* clocked core with its kit cells was found from starting values.
vvdd vdd_src 0 pwl(0 0 1u 0 11u {vdd})
rvdd vdd_src vdd 0.01
vvss vss 0 0
vrefp vrefp_src 0 pwl(0 0 1u 0 11u {vdd/2 + 0.3})
rrefp vrefp_src vrefp 100
vrefn vrefn_src 0 pwl(0 0 1u 0 11u {vdd/2 - 0.3})
rrefn vrefn_src vrefn 100
vbias_top vdd_bias 0 pwl(0 0 1u 0 11u {vdd})
ibias_ref bias_diode 0 pwl(0 0 1u 0 11u 1u)
xmbias_d bias_diode bias_diode vdd_bias vdd_bias sg13_lv_pmos w=4u l=8u
xmbias_o ibias bias_diode vdd_bias vdd_bias sg13_lv_pmos w=4u l=8u

* ----------------------------------------------------------------------------
* clock and controller outputs through kit-cell drivers
* ----------------------------------------------------------------------------
vclk clk_src 0 pulse(0 {vdd} {clock_start} 5n 5n {0.5/256k - 5n} {1/256k})
rclk clk_src clk_r 1k
xclkdrv clk clk_r vdd vss sg13g2_buf_2
rcal cal_src cal_r 1k
xcaldrv cal cal_r vdd vss sg13g2_buf_1
req eq_src eq_r 1k
xeqdrv eq eq_r vdd vss sg13g2_buf_1
rrst rst_src rst_r 1k
xrstdrv intrst rst_r vdd vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* bridge input through its source resistance
* ----------------------------------------------------------------------------
rinp inp_src inp 1k
rinn inn_src inn 1k

* ----------------------------------------------------------------------------
* analog core, with the controller's loads on its outputs
* ----------------------------------------------------------------------------
xcore inp inn vrefp vrefn ibias clk clkn d cal eq intrst
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd vss brelta_core
cclkn clkn vss 200f
cd d vss 20f
