* ============================================================================
* sc_int2.spice  second integrator switches and capacitors
* ============================================================================
* inputs: X1P X1N VREFP VREFN VCMI VCMO PH1 PH1B PH2 PH2B PH1S PH1SB PH1E PH2E REFP REFPB REFN REFNB RST2 RST2B
* Units of 0.25 pF: Cs2a is 4, Cs2b 1 and Ci2 4 units, so x1 enters with gain 1 and the reference with 0.25.
* Cs2b rests at VCMO in phase 1, so each side swings half the reference.
.subckt sc_int2 X1P X1N VREFP VREFN VCMI VCMO OTAP OTAN OUTP OUTN PH1 PH1B PH2 PH2B PH1S PH1SB PH1E PH2E
+ REFP REFPB REFN REFNB RST2 RST2B VDD VSS

* x1 sampling
XMxp_n ap PH1S X1P VSS sg13_lv_nmos w=1u l=0.13u ; switch, IC 8 at mid-rail, 1 pF settles in under 100 ns
XMxp_p ap PH1SB X1P VDD sg13_lv_pmos w=2u l=0.13u ; switch
XMxn_n an PH1S X1N VSS sg13_lv_nmos w=1u l=0.13u ; switch
XMxn_p an PH1SB X1N VDD sg13_lv_pmos w=2u l=0.13u ; switch
XMap_n ap PH2 VCMO VSS sg13_lv_nmos w=1u l=0.13u ; switch to the common mode in phase 2
XMap_p ap PH2B VCMO VDD sg13_lv_pmos w=2u l=0.13u ; switch
XMan_n an PH2 VCMO VSS sg13_lv_nmos w=1u l=0.13u ; switch
XMan_p an PH2B VCMO VDD sg13_lv_pmos w=2u l=0.13u ; switch

* reference branch
XMbp_n bp PH1 VCMO VSS sg13_lv_nmos w=1u l=0.13u ; rest at the common mode
XMbp_p bp PH1B VCMO VDD sg13_lv_pmos w=2u l=0.13u ; switch
XMbn_n bn PH1 VCMO VSS sg13_lv_nmos w=1u l=0.13u ; switch
XMbn_p bn PH1B VCMO VDD sg13_lv_pmos w=2u l=0.13u ; switch
XMrpp_n bp REFP VREFP VSS sg13_lv_nmos w=1u l=0.13u ; reference switch
XMrpp_p bp REFPB VREFP VDD sg13_lv_pmos w=2u l=0.13u ; reference switch
XMrpn_n bp REFN VREFN VSS sg13_lv_nmos w=1u l=0.13u ; reference switch
XMrpn_p bp REFNB VREFN VDD sg13_lv_pmos w=2u l=0.13u ; reference switch
XMrnp_n bn REFP VREFN VSS sg13_lv_nmos w=1u l=0.13u ; reference switch, crossed
XMrnp_p bn REFPB VREFN VDD sg13_lv_pmos w=2u l=0.13u ; reference switch, crossed
XMrnn_n bn REFN VREFP VSS sg13_lv_nmos w=1u l=0.13u ; reference switch, crossed
XMrnn_p bn REFNB VREFP VDD sg13_lv_pmos w=2u l=0.13u ; reference switch, crossed

* sampling capacitors on a shared right plate
XCap1 rp ap cap_cmim w=12.9u l=12.9u ; Cs2a unit, 0.25 pF
XCap2 rp ap cap_cmim w=12.9u l=12.9u ; Cs2a unit
XCap3 rp ap cap_cmim w=12.9u l=12.9u ; Cs2a unit
XCap4 rp ap cap_cmim w=12.9u l=12.9u ; Cs2a unit
XCan1 rn an cap_cmim w=12.9u l=12.9u ; Cs2a unit
XCan2 rn an cap_cmim w=12.9u l=12.9u ; Cs2a unit
XCan3 rn an cap_cmim w=12.9u l=12.9u ; Cs2a unit
XCan4 rn an cap_cmim w=12.9u l=12.9u ; Cs2a unit
XCbp rp bp cap_cmim w=12.9u l=12.9u ; Cs2b unit
XCbn rn bn cap_cmim w=12.9u l=12.9u ; Cs2b unit

* bottom-plate switches on the early phases
XMcmp rp PH1E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ; switch at 0.3 V, IC 60 on
XMcmn rn PH1E VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ; switch at 0.3 V
XMsump rp PH2E OTAN VSS sg13_lv_nmos w=0.5u l=0.13u ; switch at 0.3 V, to the summing node
XMsumn rn PH2E OTAP VSS sg13_lv_nmos w=0.5u l=0.13u ; switch at 0.3 V

* integrating capacitors
XCip1 OTAN OUTP cap_cmim w=12.9u l=12.9u ; Ci2 unit, 0.25 pF
XCip2 OTAN OUTP cap_cmim w=12.9u l=12.9u ; Ci2 unit
XCip3 OTAN OUTP cap_cmim w=12.9u l=12.9u ; Ci2 unit
XCip4 OTAN OUTP cap_cmim w=12.9u l=12.9u ; Ci2 unit
XCin1 OTAP OUTN cap_cmim w=12.9u l=12.9u ; Ci2 unit
XCin2 OTAP OUTN cap_cmim w=12.9u l=12.9u ; Ci2 unit
XCin3 OTAP OUTN cap_cmim w=12.9u l=12.9u ; Ci2 unit
XCin4 OTAP OUTN cap_cmim w=12.9u l=12.9u ; Ci2 unit

* integrator reset, held through calibration
XMrstp OTAN RST2 VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ; summing node clamp
XMrstn OTAP RST2 VCMI VSS sg13_lv_nmos w=0.5u l=0.13u ; summing node clamp
XMrq_n OUTP RST2 OUTN VSS sg13_lv_nmos w=1u l=0.13u ; output short, the OTA's CMFB holds VCMO
XMrq_p OUTP RST2B OUTN VDD sg13_lv_pmos w=2u l=0.13u ; output short
.ends
