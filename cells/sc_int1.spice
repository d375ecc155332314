* ============================================================================
* sc_int1.spice  first integrator switches and capacitors
* ============================================================================
* inputs: INP INN VREFP VREFN VCMI PH1S PH1SB PH1E PH2E1 REFP REFPB REFN REFNB CALD CALB EQD EQB RSTS RST1 RST1B
* Cs1 is 2 and Ci1 16 units of 1.5 pF, so the input and reference gain is 0.125 by ratio of equal units. Every bottom
* plate (MINUS) is on the driven side, away from the summing node.
.subckt sc_int1 INP INN VREFP VREFN VCMI OTAP OTAN OUTP OUTN PH1S PH1SB PH1E PH2E1 REFP REFPB REFN REFNB
+ CALD CALB EQD EQB RSTS RST1 RST1B VDD VSS

* input sampling, positive side
XMinp_n lp PH1S INP VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; switch, IC 8 at mid-rail on, 60 kOhm gate at ss -40 C
XMinp_p lp PH1SB INP VDD sg13_lv_pmos w=8u l=0.13u ng=4 ; switch, IC 10 on, twice the n width for equal Ron
XMrpp_n lp REFP VREFP VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; reference switch, same gate as the input
XMrpp_p lp REFPB VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=4 ; reference switch
XMrpn_n lp REFN VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; reference switch
XMrpn_p lp REFNB VREFN VDD sg13_lv_pmos w=8u l=0.13u ng=4 ; reference switch

* input sampling, negative side
XMinn_n ln PH1S INN VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; switch, as the positive side
XMinn_p ln PH1SB INN VDD sg13_lv_pmos w=8u l=0.13u ng=4 ; switch
XMrnp_n ln REFP VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; reference switch, crossed
XMrnp_p ln REFPB VREFN VDD sg13_lv_pmos w=8u l=0.13u ng=4 ; reference switch, crossed
XMrnn_n ln REFN VREFP VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; reference switch, crossed
XMrnn_p ln REFNB VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=4 ; reference switch, crossed

* sampling capacitors
XCsp1 rp lp cap_cmim w=31.6u l=31.6u ; Cs1 unit, 1.5 pF
XCsp2 rp lp cap_cmim w=31.6u l=31.6u ; Cs1 unit
XCsn1 rn ln cap_cmim w=31.6u l=31.6u ; Cs1 unit
XCsn2 rn ln cap_cmim w=31.6u l=31.6u ; Cs1 unit

* bottom-plate switches on the early phases
XMcmp rp PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ; switch at 0.3 V, IC 60 on, Ron near 3 kOhm
XMcmn rn PH1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ; switch at 0.3 V
XMsump rp PH2E1 sp VSS sg13_lv_nmos w=2u l=0.13u ; switch at 0.3 V, to the summing node
XMsumn rn PH2E1 sn VSS sg13_lv_nmos w=2u l=0.13u ; switch at 0.3 V

* integrating capacitors
XCip1 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit, 1.5 pF
XCip2 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip3 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip4 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip5 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip6 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip7 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip8 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip9 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip10 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip11 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip12 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip13 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip14 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip15 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCip16 sp OUTP cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin1 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin2 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin3 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin4 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin5 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin6 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin7 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin8 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin9 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin10 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin11 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin12 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin13 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin14 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin15 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit
XCin16 sn OUTN cap_cmim w=31.6u l=31.6u ; Ci1 unit

* summing nodes to the OTA, cut in calibration
XMcutp sp CALB OTAN VSS sg13_lv_nmos w=2u l=0.13u ; switch at 0.3 V, in the loop, Ron under 5 kOhm
XMcutn sn CALB OTAP VSS sg13_lv_nmos w=2u l=0.13u ; switch at 0.3 V
XMtiep OTAN CALD VCMI VSS sg13_lv_nmos w=1u l=0.13u ; shorts the OTA inputs to VCMI in calibration
XMtien OTAP CALD VCMI VSS sg13_lv_nmos w=1u l=0.13u ; input tie

* integrator reset
* No switch is placed across Ci1. The summing nodes are held at VCMI and the outputs are shorted together, so the
* OTA's own common-mode feedback puts them at VCMO and Ci1 starts with the charge that it holds in operation.
* A clamp of the outputs to VCMO would instead drag the high-impedance VCMO line with the OTA's current.
XMrstp sp RSTS VCMI VSS sg13_lv_nmos w=1u l=0.13u ; summing node clamp
XMrstn sn RSTS VCMI VSS sg13_lv_nmos w=1u l=0.13u ; summing node clamp
XMrq_n OUTP RST1 OUTN VSS sg13_lv_nmos w=1u l=0.13u ; output short, IC 8 at mid-rail
XMrq_p OUTP RST1B OUTN VDD sg13_lv_pmos w=2u l=0.13u ; output short

* output equaliser for the trim search
XMeq_n OUTP EQD OUTN VSS sg13_lv_nmos w=1u l=0.13u ; equaliser, IC 8 at mid-rail, small to keep OTA1's load light
XMeq_p OUTP EQB OUTN VDD sg13_lv_pmos w=2u l=0.13u ; equaliser
.ends
