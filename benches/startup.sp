* startup.sp  power-up with the clock running and the controller in reset
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/brelta_core.spice
.param clock_start=2u
.include step_cap.inc
.include ramp_cap.inc

* ----------------------------------------------------------------------------
* supplies ramp from zero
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
vinp inp_src 0 pwl(0 0 1u 0 11u {vdd/2})
rinp inp_src inp 1k
vinn inn_src 0 pwl(0 0 1u 0 11u {vdd/2})
rinn inn_src inn 1k

* ----------------------------------------------------------------------------
* clock, and the controller's reset state from tie cells
* ----------------------------------------------------------------------------
vclk clk_src 0 pulse(0 {vdd} 2u 5n 5n {0.5/256k - 5n} {1/256k})
rclk clk_src clk_r 1k
xclkdrv clk clk_r vdd vss sg13g2_buf_2
xhigh high vdd vss sg13g2_tiehi
xlow low vdd vss sg13g2_tielo

xcore inp inn vrefp vrefn ibias clk clkn d high high high
+ low low low low low low low low low low vdd vss brelta_core
cclkn clkn 0 200f
cd d 0 20f

.tran 100n 130u 0 100n
.control
save v(vdd) i(vvdd) v(clk) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n) v(xcore.vcmo) v(xcore.vbn) v(xcore.vbp)
run
wrdata startup.txt v(vdd) i(vvdd) v(clk) v(xcore.x1p) v(xcore.x1n) v(xcore.x2p) v(xcore.x2n) v(xcore.vcmo) v(xcore.vbn) v(xcore.vbp)
.endc
.end
