* phase_gen.sp  non-overlap and early-phase lead of the phase generator
.option klu method=gear chgtol=1e-16 trtol=1

* ----------------------------------------------------------------------------
* supplies and clock
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n {0.5/256k-5n} {1/256k})
rclk clk_src clk_r 1k
xclkbuf clk clk_r vdd 0 sg13g2_buf_2
vcal cal 0 0
veq eq 0 0
vrst rst 0 0
xd d dsrc vdd 0 sg13g2_buf_1
xdb db dsrc vdd 0 sg13g2_inv_1
vd dsrc 0 {vdd}
xdinv dsrc_b dsrc vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* phase generator with the switch gates it drives
* ----------------------------------------------------------------------------
xdut clk cal eq rst d db ph1 ph1b ph2 ph2b ph1e ph2e ph1s ph1sb refp refpb refn refnb ckc clkn
+ cald calb eqd eqb rsts rstsb rst1 rst1b vdd 0 phase_gen

* Estimated gate loads of the transmission gates and nMOS switches on each line
cl1 ph1 0 60f
cl1b ph1b 0 60f
cl2 ph2 0 60f
cl2b ph2b 0 60f
cl1e ph1e 0 80f
cl2e ph2e 0 80f
cl1s ph1s 0 80f
cl1sb ph1sb 0 80f
clrp refp 0 60f
clrpb refpb 0 60f
clrn refn 0 60f
clrnb refnb 0 60f
clck ckc 0 10f
clclkn clkn 0 200f

.tran 20n 12u 0 20n

* ----------------------------------------------------------------------------
* figures, from the second clock on
* ----------------------------------------------------------------------------
.meas tran gap21 trig v(ph2) val={vdd/2} fall=2 targ v(ph1e) val={vdd/2} rise=2
.meas tran gap12 trig v(ph1) val={vdd/2} fall=2 targ v(ph2e) val={vdd/2} rise=2
.meas tran lead1 trig v(ph1e) val={vdd/2} fall=2 targ v(ph1) val={vdd/2} fall=2
.meas tran lead2 trig v(ph2e) val={vdd/2} fall=2 targ v(ph2) val={vdd/2} fall=2
.meas tran clk_to_ph1 trig v(clk) val={vdd/2} rise=2 targ v(ph1) val={vdd/2} rise=2
.meas tran nonoverlap_ns param='min(gap21, gap12) * 1e9'
.meas tran lead_ns param='min(lead1, lead2) * 1e9'
.meas tran delay_ns param='clk_to_ph1 * 1e9'
.end
