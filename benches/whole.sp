* whole.sp  modulator with its controller's kit cells on transistors
* conv_input is set by benches/whole.py.

* input, zero until the release
vinp inp_src 0 pwl(0 0 1u 0 11u {vdd/2} {rst_release} {vdd/2} {rst_release + 1u} {vdd/2 + conv_input/2})
vinn inn_src 0 pwl(0 0 1u 0 11u {vdd/2} {rst_release} {vdd/2} {rst_release + 1u} {vdd/2 - conv_input/2})

xdut inp inn vrefp vrefn ibias clk rst_n bs cal_done
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd vss brelta

.tran 100n {stop_time} 0 100n
.control
save v(clk) v(rst_n) v(bs) v(cal_done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vdd) i(vvdd) v(vrefp_src) i(vrefp) v(vrefn_src) i(vrefn) v(vdd_bias) i(vbias_top)
+ v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.xint1.xsc.sp) v(xdut.xcore.xint1.xsc.sn) v(xdut.xcore.vcmo) v(xdut.xcore.vcmi)
run
wrdata whole.txt v(clk) v(rst_n) v(bs) v(cal_done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vdd) i(vvdd) v(vrefp_src) i(vrefp) v(vrefn_src) i(vrefn) v(vdd_bias) i(vbias_top)
+ v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.xint1.xsc.sp) v(xdut.xcore.xint1.xsc.sn) v(xdut.xcore.vcmo) v(xdut.xcore.vcmi)
.endc
