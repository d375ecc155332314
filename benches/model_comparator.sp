* model_comparator.sp  comparator trip point from one clocked staircase
* The model's fit adds the step cap, the first clock edge and the staircase.

* ----------------------------------------------------------------------------
* supplies and clock through a kit buffer
* ----------------------------------------------------------------------------
vdut     vdd_dut    0  {vdd}
vlogic   vdd_logic  0  {vdd}
vclk     clk_source 0  pulse(0 {vdd} {clock_start} 5n 5n {0.5/256k - 5n} {1/256k})
xclkbuf  clk clk_source vdd_logic 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* staircase through the mux resistance, about VCMO
* ----------------------------------------------------------------------------
vcm      cm         0  {vdd/2}
ep       src_p      cm diff 0  0.5
en       src_n      cm diff 0 -0.5
rp       src_p      inp 50k
rn       src_n      inn 50k
cp       inp        0   0.5p
cn       inn        0   0.5p

* ----------------------------------------------------------------------------
* comparator with the gates it drives
* ----------------------------------------------------------------------------
xcmp     inp inn clk q qb vdd_dut 0 comparator
xflop    flop_q flop_qn 0 q vdd_logic vdd_logic 0 sg13g2_dfrbp_1
xnand    nand_y q vdd_logic vdd_logic 0 sg13g2_nand2_1
xinvq    inv_q  q  vdd_logic 0 sg13g2_inv_1
xinvqb   inv_qb qb vdd_logic 0 sg13g2_inv_1

* starting values, with the latch in its reset state
.include nodesets.inc
xcmp_start q qb
+          xcmp.latch_p xcmp.latch_n xcmp.dp xcmp.dn xcmp.set xcmp.reset xcmp.set_b xcmp.reset_b xcmp.qx xcmp.qbx comparator_start
