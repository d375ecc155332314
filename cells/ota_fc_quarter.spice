* ============================================================================
* ota_fc_quarter.spice  second-integrator OTA, quarter-scale copy of ota_fc
* ============================================================================
* inputs: INP INN VCMO VBP VBPC VBNC VBN PH1 PH1B PH2 PH2B
* outputs: OUTP OUTN
.subckt ota_fc_quarter INP INN OUTP OUTN VCMO CMC VBP VBPC VBNC VBN PH1 PH1B PH2 PH2B VDD VSS

* ----------------------------------------------------------------------------
* input pair and tail
* ----------------------------------------------------------------------------
XMtail tail  VBP  VDD  VDD  sg13_lv_pmos w=37.5u  l=12u  ng=10 ; IF 2, 10 pMOS units (1.25 uA)
XM1    foldn INP  tail tail sg13_lv_pmos w=54u    l=1.2u ng=6  ; IF 0.07, quarter of the ota_fc pair
XM2    foldp INN  tail tail sg13_lv_pmos w=54u    l=1.2u ng=6  ; IF 0.07, matched to XM1

* ----------------------------------------------------------------------------
* folded branches
* ----------------------------------------------------------------------------
XMtopP topp  VBP  VDD   VDD sg13_lv_pmos w=18.75u l=12u  ng=5  ; IF 2, 5 pMOS units (0.625 uA)
XMtopN topn  VBP  VDD   VDD sg13_lv_pmos w=18.75u l=12u  ng=5  ; IF 2, 5 pMOS units (0.625 uA)
XMcpP  OUTP  VBPC topp  VDD sg13_lv_pmos w=4u     l=2u   ng=5  ; IF 1.6, 5 pMOS cascode units
XMcpN  OUTN  VBPC topn  VDD sg13_lv_pmos w=4u     l=2u   ng=5  ; IF 1.6, 5 pMOS cascode units
XMcnP  OUTP  VBNC foldp VSS sg13_lv_nmos w=4.69u  l=6u   ng=5  ; IF 1, 5 nMOS cascode units
XMcnN  OUTN  VBNC foldn VSS sg13_lv_nmos w=4.69u  l=6u   ng=5  ; IF 1, 5 nMOS cascode units
XMsP   foldp VBN  degp  VSS sg13_lv_nmos w=20.48u l=16u  ng=8  ; IF 1, 8 nMOS units (1 uA), 2.4 % wide so that CMC sits at VBN
XMsN   foldn VBN  degn  VSS sg13_lv_nmos w=20.48u l=16u  ng=8  ; IF 1, 8 nMOS units (1 uA), 2.4 % wide so that CMC sits at VBN
XMtP   foldp CMC  degp  VSS sg13_lv_nmos w=5u     l=16u  ng=2  ; IF 1, 2 nMOS units (0.25 uA), the share that the CMFB trims
XMtN   foldn CMC  degn  VSS sg13_lv_nmos w=5u     l=16u  ng=2  ; IF 1, 2 nMOS units (0.25 uA), the share that the CMFB trims
XRdP   degp  VSS  VSS   rppd w=0.5u l=109u b=0 ; 56 kOhm, 70 mV as in ota_fc
XRdN   degn  VSS  VSS   rppd w=0.5u l=109u b=0 ; 56 kOhm, matched to XRdP

* ----------------------------------------------------------------------------
* switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
XCcP   CMC   OUTP cap_cmim w=7.07u l=7.07u ; 75 fF sense capacitor
XCcN   CMC   OUTN cap_cmim w=7.07u l=7.07u ; 75 fF sense capacitor
XCsP   cstp  csbp cap_cmim w=5.77u l=5.77u ; 50 fF refresh capacitor
XCsN   cstn  csbn cap_cmim w=5.77u l=5.77u ; 50 fF refresh capacitor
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
.ends ota_fc_quarter
