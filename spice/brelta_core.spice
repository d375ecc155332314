* ============================================================================
* brelta_core.spice  modulator without its controller
* ============================================================================
* The controller sits outside this level, so that the whole-circuit bench can run its kit cells and the
* tracking bench its co-simulated gate netlist on the same analog circuit.
.subckt brelta_core INP INN VREFP VREFN IBIAS CLK CLKN D CAL EQ INTRST
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS

* bias
xbias IBIAS vbp vbpc vbnc vbn iref vcmo vcmi VDD VSS bias_mirror

* phases and switch drivers
xphase CLK CAL EQ INTRST D db ph1 ph1b ph2 ph2b ph1e ph2e ph2e1 ph1s ph1sb refp refpb refn refnb ckc CLKN
+ cald calb eqd eqb rsts rst1 rst1b rst2 rst2b VDD VSS phase_gen

* first integrator
xint1 INP INN VREFP VREFN vcmi vcmo x1p x1n cmc1 vbp vbpc vbnc vbn iref
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 ph1 ph1b ph2 ph2b ph1s ph1sb ph1e ph2e1
+ refp refpb refn refnb cald calb eqd eqb rsts rst1 rst1b VDD VSS integrator1

* second integrator
xint2 x1p x1n VREFP VREFN vcmi vcmo x2p x2n cmc2 vbp vbpc vbnc vbn
+ ph1 ph1b ph2 ph2b ph1s ph1sb ph1e ph2e refp refpb refn refnb rst2 rst2b VDD VSS integrator2

* quantiser
xmux x1p x1n x2p x2n cald calb cmpp cmpn VDD VSS cmp_mux
xcmp cmpp cmpn ckc D db VDD VSS comparator

* wiring between blocks
cw_vbp vbp VSS 10f
cw_vbpc vbpc VSS 10f
cw_vbnc vbnc VSS 10f
cw_vbn vbn VSS 10f
cw_iref iref VSS 10f
cw_vcmo vcmo VSS 10f
cw_vcmi vcmi VSS 10f
cw_x1p x1p VSS 10f
cw_x1n x1n VSS 10f
cw_x2p x2p VSS 10f
cw_x2n x2n VSS 10f
cw_cmpp cmpp VSS 10f
cw_cmpn cmpn VSS 10f
cw_d D VSS 10f
cw_db db VSS 10f
cw_ckc ckc VSS 10f
cw_ph1 ph1 VSS 10f
cw_ph1b ph1b VSS 10f
cw_ph2 ph2 VSS 10f
cw_ph2b ph2b VSS 10f
cw_ph1s ph1s VSS 10f
cw_ph1sb ph1sb VSS 10f
cw_ph1e ph1e VSS 10f
cw_ph2e ph2e VSS 10f
cw_refp refp VSS 10f
cw_refpb refpb VSS 10f
cw_refn refn VSS 10f
cw_refnb refnb VSS 10f
cw_cald cald VSS 10f
cw_calb calb VSS 10f
cw_eqd eqd VSS 10f
cw_eqb eqb VSS 10f
cw_rsts rsts VSS 10f
cw_ph2e1 ph2e1 VSS 10f
cw_rst2 rst2 VSS 10f
cw_rst2b rst2b VSS 10f
cw_rst1 rst1 VSS 10f
cw_rst1b rst1b VSS 10f
.ends
