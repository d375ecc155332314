* ============================================================================
* phase_gen.spice  non-overlapping phases and switch drivers
* ============================================================================
* inputs: CLK CAL EQ INTRST D DB
* outputs: PH1 PH1B PH2 PH2B PH1E PH2E PH2E1 PH1S PH1SB REFP REFPB REFN REFNB CKC CLKN CALD CALB EQD EQB
*          RSTS RST1 RST1B RST2 RST2B
.subckt phase_gen CLK CAL EQ INTRST D DB PH1 PH1B PH2 PH2B PH1E PH2E PH2E1 PH1S PH1SB REFP REFPB REFN REFNB CKC
+ CLKN CALD CALB EQD EQB RSTS RST1 RST1B RST2 RST2B VDD VSS

* clock input
Xclkb clkb CLK VDD VSS sg13g2_inv_1
Xclkn CLKN clkb VDD VSS sg13g2_buf_1 ; controller clock, rising when CLK falls

* phase 1 latch half
* The gap stage is a kit inverter loaded by a MIM capacitor and squared by the next inverter, so that no
* slow edge reaches a gate with stacked inputs. Both delays run from the latch output at once,
* so that a clock edge passes through one lead and one gap with nothing trailing: the transient cost of this cell
* is set by how long some stage is switching after each edge.
Xnor1 n1 clkb PH2 VDD VSS sg13g2_nor2_1 ; high only after phase 2 has fully opened
Xd1a d1a n1 VDD VSS sg13g2_inv_1
Xd1b d1b d1a VDD VSS sg13g2_inv_1 ; lead tap, two bare inverters and the late gate
Xd1c d1c d1b VDD VSS sg13g2_inv_1
XCd1c d1c VSS cap_cmim w=17u l=17u ; 430 fF, most of the gap
Xd1d d1d d1c VDD VSS sg13g2_inv_1 ; gap tap, 1 ns at ff, -40 C, squared before the gates
Xe1 PH1E n1 d1d VDD VSS sg13g2_and2_2 ; rises after the gap, falls at once
Xp1b PH1B PH1E d1b d1d VDD VSS sg13g2_o21ai_1 ; late phase, falls one lead after the early one
Xp1 PH1 PH1B VDD VSS sg13g2_inv_2

* phase 2 latch half
Xnor2 n2 CLK PH1 VDD VSS sg13g2_nor2_1
Xd2a d2a n2 VDD VSS sg13g2_inv_1
Xd2b d2b d2a VDD VSS sg13g2_inv_1
Xd2c d2c d2b VDD VSS sg13g2_inv_1
XCd2c d2c VSS cap_cmim w=17u l=17u
Xd2d d2d d2c VDD VSS sg13g2_inv_1
Xe2 PH2E n2 d2d VDD VSS sg13g2_and2_2
Xe2c PH2E1 n2 d2d CALB VDD VSS sg13g2_and3_2 ; first integrator's summing switch, open through the trim
Xp2b PH2B PH2E d2b d2d VDD VSS sg13g2_o21ai_1
Xp2 PH2 PH2B VDD VSS sg13g2_inv_2

* comparator clock
* The comparator fires as phase 2 starts to open, when x2 has long settled, so that its regeneration overlaps
* the phase chain.
Xckc CKC n2 VDD VSS sg13g2_inv_1

* sampling phase, held open in calibration
Xs1 PH1S PH1B CALD VDD VSS sg13g2_nor2_2
Xs1b PH1SB PH1S VDD VSS sg13g2_inv_2

* reference selection in phase 2, none through the trim
Xrpb REFPB PH2 D CALB VDD VSS sg13g2_nand3_1
Xrp REFP REFPB VDD VSS sg13g2_inv_2
Xrnb REFNB PH2 DB CALB VDD VSS sg13g2_nand3_1
Xrn REFN REFNB VDD VSS sg13g2_inv_2

* calibration and equaliser drivers
Xcalb CALB CAL VDD VSS sg13g2_inv_1
Xcald CALD CALB VDD VSS sg13g2_inv_1
Xeqb EQB EQ VDD VSS sg13g2_inv_1
Xeqd EQD EQB VDD VSS sg13g2_inv_1

* integrator reset, moved to the start of phase 1
* The controller changes INTRST just after CLK falls, where it would race phase 2. Retiming it on the rising edge
* lets the first phase 2 after the release integrate a clean sample. INTRST is low through the trim's decisions,
* so the first integrator's summing nodes float there and Ci1 keeps its charge off OTA1's outputs.
Xrst rsts_q rsts_qn CLK INTRST VDD VDD VSS sg13g2_dfrbp_1
Xrsts RSTS rsts_q VDD VSS sg13g2_buf_1 ; first integrator's summing-node clamp
Xrst1 RST1 CALD rsts_q VDD VSS sg13g2_nor2b_1 ; output short of the first integrator, free in calibration
Xrst1b RST1B RST1 VDD VSS sg13g2_inv_1
Xrst2 RST2 rsts_q CALD VDD VSS sg13g2_or2_1 ; second integrator held shorted through the whole trim
Xrst2b RST2B RST2 VDD VSS sg13g2_inv_1
.ends
