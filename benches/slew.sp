* slew.sp  first integrator's largest charge step, +0.7 FS against -VREF
.include ../spice/integrator1.spice
.param clock_start=2u
.include step_cap.inc
.include ramp_cap.inc

* ----------------------------------------------------------------------------
* supplies, bias and reference
* ----------------------------------------------------------------------------
vdd vdd_src 0 pwl(0 0 1u {vdd})
rvdd vdd_src vdd 0.01
vbias_top vdd_bias 0 pwl(0 0 1u {vdd})
* IBIAS comes from a kit pMOS mirror on the bias supply, because an ideal source would drive the pin far above
* any supply while the bias is still off.
ibias_ref bias_diode 0 pwl(0 0 1u 1u)
xmbias_d bias_diode bias_diode vdd_bias vdd_bias sg13_lv_pmos w=4u l=8u
xmbias_o ibias bias_diode vdd_bias vdd_bias sg13_lv_pmos w=4u l=8u
xbias ibias vbp vbpc vbnc vbn iref vcmo vcmi vdd 0 bias_mirror
vrefp vrefp_src 0 {vdd/2 + 0.3}
rrefp vrefp_src vrefp 100
vrefn vrefn_src 0 {vdd/2 - 0.3}
rrefn vrefn_src vrefn 100

* ----------------------------------------------------------------------------
* +0.7 FS through the bridge resistance
* ----------------------------------------------------------------------------
vinp inp_src 0 {vdd/2 + 0.21}
rinp inp_src inp 1k
vinn inn_src 0 {vdd/2 - 0.21}
rinn inn_src inn 1k

* ----------------------------------------------------------------------------
* phases, with D held low so that every phase 2 feeds back -VREF
* ----------------------------------------------------------------------------
vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n {0.5/256k - 5n} {1/256k})
rclk clk_src clk_r 1k
xclkdrv clk clk_r vdd 0 sg13g2_buf_2
xlow low vdd 0 sg13g2_tielo
xhigh high vdd 0 sg13g2_tiehi
vrst rst_src 0 pwl(0 {vdd} 111u {vdd} 111.005u 0)
rrst rst_src rst_r 1k
xrstdrv intrst rst_r vdd 0 sg13g2_buf_1
xphase clk low low intrst low high ph1 ph1b ph2 ph2b ph1e ph2e ph2e1 ph1s ph1sb refp refpb refn refnb ckc clkn
+ cald calb eqd eqb rsts rst1 rst1b rst2 rst2b vdd 0 phase_gen
cclkn clkn 0 200f

* ----------------------------------------------------------------------------
* first integrator, code at mid-range, loaded by the second integrator's sampling switch and the mux
* ----------------------------------------------------------------------------
xint1 inp inn vrefp vrefn vcmi vcmo x1p x1n cmc vbp vbpc vbnc vbn iref
+ low low low low low low low low low high ph1 ph1b ph2 ph2b ph1s ph1sb ph1e ph2e1
+ refp refpb refn refnb cald calb eqd eqb rsts rst1 rst1b vdd 0 integrator1
cx1p x1p 0 1.1p
cx1n x1n 0 1.1p

* The reset is released 110 us after the supply, as the controller would, and retimed to the CLK edge at
* 111.4 us. The phase 2 that follows moves x1 by 0.125 x 1.7 VREF, 1.53 pC a side.
.tran 50n 116u 0 50n
.meas tran sum_p find v(xint1.xsc.sp) when v(ph2e1)={vdd/2} fall=1 td=114u
.meas tran sum_n find v(xint1.xsc.sn) when v(ph2e1)={vdd/2} fall=1 td=114u
.meas tran x1p_end find v(x1p) when v(ph2e1)={vdd/2} fall=1 td=114u
.meas tran x1n_end find v(x1n) when v(ph2e1)={vdd/2} fall=1 td=114u
.meas tran x1_step param='x1p_end - x1n_end' 
.meas tran slew_error_mv param='abs(sum_p - sum_n) * 1e3'
.end
