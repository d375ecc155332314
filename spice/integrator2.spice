* ============================================================================
* integrator2.spice  second integrator
* ============================================================================
.subckt integrator2 X1P X1N VREFP VREFN VCMI VCMO OUTP OUTN CMC VBP VBPC VBNC VBN
+ PH1 PH1B PH2 PH2B PH1S PH1SB PH1E PH2E REFP REFPB REFN REFNB RST2 RST2B VDD VSS

* switches and capacitors
xsc X1P X1N VREFP VREFN VCMI VCMO otap otan OUTP OUTN PH1 PH1B PH2 PH2B PH1S PH1SB PH1E PH2E
+ REFP REFPB REFN REFNB RST2 RST2B VDD VSS sc_int2

* OTA
xota otap otan OUTP OUTN VCMO CMC VBP VBPC VBNC VBN PH1 PH1B PH2 PH2B VDD VSS ota_fc_quarter

* wiring between blocks
cw_otap otap VSS 10f
cw_otan otan VSS 10f
cw_outp OUTP VSS 10f
cw_outn OUTN VSS 10f
.ends
