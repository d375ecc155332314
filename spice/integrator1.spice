* ============================================================================
* integrator1.spice  first integrator with its offset trim
* ============================================================================
.subckt integrator1 INP INN VREFP VREFN VCMI VCMO OUTP OUTN CMC VBP VBPC VBNC VBN IREF
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 PH1 PH1B PH2 PH2B PH1S PH1SB PH1E PH2E1 REFP REFPB REFN REFNB
+ CALD CALB EQD EQB RSTS RST1 RST1B VDD VSS

* switches and capacitors
xsc INP INN VREFP VREFN VCMI otap otan OUTP OUTN PH1S PH1SB PH1E PH2E1 REFP REFPB REFN REFNB
+ CALD CALB EQD EQB RSTS RST1 RST1B VDD VSS sc_int1

* OTA
xota otap otan OUTP OUTN VCMO CMC injp injn VBP VBPC VBNC VBN PH1 PH1B PH2 PH2B VDD VSS ota_fc

* trim DAC into the folding nodes
xdac D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 IREF injp injn VDD VSS cal_dac

* wiring between blocks
cw_otap otap VSS 10f
cw_otan otan VSS 10f
cw_injp injp VSS 10f
cw_injn injn VSS 10f
cw_outp OUTP VSS 10f
cw_outn OUTN VSS 10f
.ends
