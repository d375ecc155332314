* supplies.sp  supplies, reference, bias, clock and reset of the whole-circuit benches
* {vdd}, rst_release and stop_time are set by the bench script.

* ----------------------------------------------------------------------------
* supplies, which all ramp together so that no pin powers the chip through a junction
* ----------------------------------------------------------------------------
vvdd vdd_src 0 pwl(0 0 1u 0 11u {vdd})
* A supply resistance of 1 ohm, with or without decoupling, stopped ngspice with a time step too small on
* this node at a clock edge during power-up; 10 mOhm does not.
rvdd vdd_src vdd 0.01
vvss vss 0 0
vrefp vrefp_src 0 pwl(0 0 1u 0 11u {vdd/2 + 0.3})
rrefp vrefp_src vrefp 100
vrefn vrefn_src 0 pwl(0 0 1u 0 11u {vdd/2 - 0.3})
rrefn vrefn_src vrefn 100
vbias_top vdd_bias 0 pwl(0 0 1u 0 11u {vdd})
* IBIAS comes from a kit pMOS mirror on the bias supply, because an ideal source would drive the pin far above
* any supply while the bias is still off.
ibias_ref bias_diode 0 pwl(0 0 1u 0 11u 1u)
xmbias_d bias_diode bias_diode vdd_bias vdd_bias sg13_lv_pmos w=4u l=8u
xmbias_o ibias bias_diode vdd_bias vdd_bias sg13_lv_pmos w=4u l=8u

* ----------------------------------------------------------------------------
* clock and reset through kit-cell drivers
* ----------------------------------------------------------------------------
vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n {0.5/256k - 5n} {1/256k})
rclk clk_src clk_r 1k
xclkdrv clk clk_r vdd vss sg13g2_buf_2
vrst rst_src 0 pwl(0 0 {rst_release} 0 {rst_release + 5n} {vdd})
rrst rst_src rst_r 1k
xrstdrv rst_n rst_r vdd vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* bridge input through its source resistance
* ----------------------------------------------------------------------------
rinp inp_src inp 1k
rinn inn_src inn 1k

* ----------------------------------------------------------------------------
* output loads
* ----------------------------------------------------------------------------
xbsload bs_load bs vdd vss sg13g2_inv_1
xdoneload done_load cal_done vdd vss sg13g2_inv_1
ccode9 code9 0 20f
ccode8 code8 0 20f
ccode7 code7 0 20f
ccode6 code6 0 20f
ccode5 code5 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
