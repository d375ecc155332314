* ============================================================================
* ota_fc.spice  first-integrator folded-cascode OTA with SC-CMFB
* ============================================================================
* inputs: INP INN VCMO VBP VBPC VBNC VBN PH1 PH1B PH2 PH2B
* outputs: OUTP OUTN
.subckt ota_fc INP INN OUTP OUTN VCMO CMC INJP INJN VBP VBPC VBNC VBN PH1 PH1B PH2 PH2B VDD VSS

* ----------------------------------------------------------------------------
* input pair and tail
* ----------------------------------------------------------------------------
XMtail tail  VBP  VDD  VDD  sg13_lv_pmos w=150u l=12u  ng=40 ; IF 2, 40 pMOS units (5 uA)
XM1    INJN  INP  tail tail sg13_lv_pmos w=216u l=1.2u ng=24 ; IF 0.07, weak inversion for gm, area near the flicker and gate-leakage noise optimum
XM2    INJP  INN  tail tail sg13_lv_pmos w=216u l=1.2u ng=24 ; IF 0.07, matched to XM1

* ----------------------------------------------------------------------------
* folded branches
* ----------------------------------------------------------------------------
XMtopP topp  VBP  VDD  VDD  sg13_lv_pmos w=75u  l=12u  ng=20 ; IF 2, 20 pMOS units (2.5 uA), long for flicker
XMtopN topn  VBP  VDD  VDD  sg13_lv_pmos w=75u  l=12u  ng=20 ; IF 2, 20 pMOS units (2.5 uA), long for flicker
XMcpP  OUTP  VBPC topp VDD  sg13_lv_pmos w=16u  l=2u   ng=20 ; IF 1.6, 20 pMOS cascode units, Vdsat under 0.13 V
XMcpN  OUTN  VBPC topn VDD  sg13_lv_pmos w=16u  l=2u   ng=20 ; IF 1.6, 20 pMOS cascode units, Vdsat under 0.13 V
XMcnP  OUTP  VBNC INJP VSS  sg13_lv_nmos w=18.75u l=6u ng=20 ; IF 1, 20 nMOS cascode units, L traded between gm/gds and the folding pole
XMcnN  OUTN  VBNC INJN VSS  sg13_lv_nmos w=18.75u l=6u ng=20 ; IF 1, 20 nMOS cascode units, L traded between gm/gds and the folding pole
XMsP   INJP  VBN  degp VSS  sg13_lv_nmos w=77.5u l=16u ng=31 ; IF 1, 31 nMOS units, long for ro and flicker; the count puts CMC at VBN at tt
XMsN   INJN  VBN  degn VSS  sg13_lv_nmos w=77.5u l=16u ng=31 ; IF 1, 31 nMOS units, long for ro and flicker; the count puts CMC at VBN at tt
XMtP   INJP  CMC  degp VSS  sg13_lv_nmos w=40u   l=16u ng=16 ; IF 1, 16 nMOS units trimmed by the CMFB, with XMsP 5 uA and the 0.52 uA from the DAC
XMtN   INJN  CMC  degn VSS  sg13_lv_nmos w=40u   l=16u ng=16 ; IF 1, 16 nMOS units trimmed by the CMFB, with XMsN 5 uA and the 0.52 uA from the DAC
XRdP   degp  VSS  VSS  rppd w=1u l=50.4u b=0 ; 13 kOhm, 70 mV, more than doubles the sink output resistance
XRdN   degn  VSS  VSS  rppd w=1u l=50.4u b=0 ; 13 kOhm, matched to XRdP

* ----------------------------------------------------------------------------
* switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
* CMC reaches only capacitors, switches and the gates of XMtP and XMtN, so it has no DC operating point.
XCcP   CMC   OUTP cap_cmim w=25.82u l=25.82u ; 1 pF sense capacitor, a third of the 7.7 pF of sink gates on CMC
XCcN   CMC   OUTN cap_cmim w=25.82u l=25.82u ; 1 pF sense capacitor
XCsP   cstp  csbp cap_cmim w=20u    l=20u    ; 600 fF refresh capacitor, 0.375 of the error a clock
XCsN   cstn  csbn cap_cmim w=20u    l=20u    ; 600 fF refresh capacitor
XS1nP  OUTP  PH1  cstp VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch, minimum length
XS1pP  OUTP  PH1B cstp VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 ; switch, minimum length
XS2nP  VCMO  PH2  cstp VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch, minimum length
XS2pP  VCMO  PH2B cstp VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 ; switch, minimum length
XS3P   CMC   PH1  csbp VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch near 0.3 V, nMOS only
XS4P   VBN   PH2  csbp VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch near 0.3 V, nMOS only
XS1nN  OUTN  PH1  cstn VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch, minimum length
XS1pN  OUTN  PH1B cstn VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 ; switch, minimum length
XS2nN  VCMO  PH2  cstn VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch, minimum length
XS2pN  VCMO  PH2B cstn VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 ; switch, minimum length
XS3N   CMC   PH1  csbn VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch near 0.3 V, nMOS only
XS4N   VBN   PH2  csbn VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch near 0.3 V, nMOS only
.ends ota_fc
