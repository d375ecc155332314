* ============================================================================
* phase_gen.spice  non-overlapping phases and switch drivers
* ============================================================================
* inputs: CLK CAL EQ INTRST D DB
* outputs: PH1 PH1B PH2 PH2B PH1E PH2E PH1S PH1SB REFP REFPB REFN REFNB CKC CLKN CALD CALB EQD EQB RSTS RSTSB RST1 RST1B
.subckt phase_gen CLK CAL EQ INTRST D DB PH1 PH1B PH2 PH2B PH1E PH2E PH1S PH1SB REFP REFPB REFN REFNB CKC CLKN
+ CALD CALB EQD EQB RSTS RSTSB RST1 RST1B VDD VSS

* clock input
Xclkb clkb CLK VDD VSS sg13g2_inv_1
Xclkn CLKN clkb VDD VSS sg13g2_buf_1 ; controller clock, rising when CLK falls

* phase 1 latch half
* The gap delay acts on the rising edge of the early phase alone, and the lead delay on the falling edge of
* the late phase alone, so that each clock edge runs through one delay chain of each kind.
Xnor1 n1 clkb PH2 VDD VSS sg13g2_nor2_1 ; high only after phase 2 has fully opened
Xg1a g1a n1 VDD VSS sg13g2_dlygate4sd3_1 ; four delay cells set the non-overlap gap
Xg1b g1b g1a VDD VSS sg13g2_dlygate4sd3_1
Xg1c g1c g1b VDD VSS sg13g2_dlygate4sd3_1
Xg1d g1d g1c VDD VSS sg13g2_dlygate4sd1_1 ; trims the gap to 1 ns at ff, -40 C
Xe1 PH1E n1 g1d VDD VSS sg13g2_and2_2 ; summing-node switches, opened first
Xl1a l1a PH1E VDD VSS sg13g2_dlygate4sd3_1 ; two delay cells set the early-phase lead
Xl1b l1b l1a VDD VSS sg13g2_dlygate4sd3_1
Xp1 PH1 PH1E l1b VDD VSS sg13g2_or2_2
Xp1b PH1B PH1E l1b VDD VSS sg13g2_nor2_2

* phase 2 latch half
Xnor2 n2 CLK PH1 VDD VSS sg13g2_nor2_1
Xg2a g2a n2 VDD VSS sg13g2_dlygate4sd3_1
Xg2b g2b g2a VDD VSS sg13g2_dlygate4sd3_1
Xg2c g2c g2b VDD VSS sg13g2_dlygate4sd3_1
Xg2d g2d g2c VDD VSS sg13g2_dlygate4sd1_1
Xe2 PH2E n2 g2d VDD VSS sg13g2_and2_2
Xl2a l2a PH2E VDD VSS sg13g2_dlygate4sd3_1
Xl2b l2b l2a VDD VSS sg13g2_dlygate4sd3_1
Xp2 PH2 PH2E l2b VDD VSS sg13g2_or2_2
Xp2b PH2B PH2E l2b VDD VSS sg13g2_nor2_2

* comparator clock
Xckc CKC PH1E VDD VSS sg13g2_buf_1 ; fires at the start of phase 1

* sampling phase, held open in calibration
Xs1 PH1S PH1B CALD VDD VSS sg13g2_nor2_2
Xs1b PH1SB PH1S VDD VSS sg13g2_inv_2

* reference selection in phase 2
Xrpb REFPB PH2 D VDD VSS sg13g2_nand2_2
Xrp REFP REFPB VDD VSS sg13g2_inv_2
Xrnb REFNB PH2 DB VDD VSS sg13g2_nand2_2
Xrn REFN REFNB VDD VSS sg13g2_inv_2

* calibration and equaliser drivers
Xcalb CALB CAL VDD VSS sg13g2_inv_1
Xcald CALD CALB VDD VSS sg13g2_inv_1
Xeqb EQB EQ VDD VSS sg13g2_inv_1
Xeqd EQD EQB VDD VSS sg13g2_inv_1

* integrator reset, moved to the start of phase 1
* The controller changes INTRST just after CLK falls, where it would race phase 2. Retiming it on the rising edge
* lets the first phase 2 after the release integrate a clean sample.
Xrst rsts_q rsts_qn CLK INTRST VDD VDD VSS sg13g2_dfrbp_1
Xrsts RSTS rsts_q VDD VSS sg13g2_buf_1
Xrstsb RSTSB rsts_q VDD VSS sg13g2_inv_1
Xrst1 RST1 CALD rsts_q VDD VSS sg13g2_nor2b_1 ; output clamp of the first integrator, free in calibration
Xrst1b RST1B RST1 VDD VSS sg13g2_inv_1
.ends
