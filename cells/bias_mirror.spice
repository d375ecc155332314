* ============================================================================
* bias_mirror.spice  cascoded bias mirror and common-mode reference string
* ============================================================================
* inputs: IBIAS
* outputs: VBP VBPC VBNC VBN IREF_DAC VCMO VCMI
.subckt bias_mirror IBIAS VBP VBPC VBNC VBN IREF_DAC VCMO VCMI VDD VSS

* ----------------------------------------------------------------------------
* reference branch (IBIAS, 8 nMOS units)
* ----------------------------------------------------------------------------
XMnc0  IBIAS VBNC f0   VSS sg13_lv_nmos w=7.5u l=6u  ng=8 ; IF 1, 8 nMOS cascode units
XMn0   f0    VBN  d0   VSS sg13_lv_nmos w=20u  l=16u ng=8 ; IF 1, 8 nMOS units, sets VBN
XR0    d0    VSS  VSS  rppd w=0.5u l=136.2u b=0         ; 70 kOhm, unit degeneration for 1 uA
XRf    IBIAS VBN  VSS  rppd w=0.5u l=100u   b=0         ; 52 kOhm, filters VBN with the sink gates that it drives

* ----------------------------------------------------------------------------
* VBP branch (4 nMOS units into 4 pMOS units)
* ----------------------------------------------------------------------------
XMn1   f1    VBN  d1   VSS sg13_lv_nmos w=10u  l=16u ng=4 ; IF 1, 4 nMOS units (0.5 uA)
XR1    d1    VSS  VSS  rppd w=0.5u l=272.5u b=0         ; 140 kOhm, unit degeneration
XMnc1  VBP   VBNC f1   VSS sg13_lv_nmos w=3.75u l=6u ng=4 ; IF 1, 4 nMOS cascode units
XMpc1  VBP   VBPC y1   VDD sg13_lv_pmos w=3.2u l=2u  ng=4 ; IF 1.6, 4 pMOS cascode units
XMp1   y1    VBP  VDD  VDD sg13_lv_pmos w=15u  l=12u ng=4 ; IF 2, 4 pMOS units, sets VBP

* ----------------------------------------------------------------------------
* VBNC branch (2 pMOS units into a long diode)
* ----------------------------------------------------------------------------
XMp2   y2    VBP  VDD  VDD sg13_lv_pmos w=7.5u l=12u ng=2 ; IF 2, 2 pMOS units (0.25 uA)
XMpc2  VBNC  VBPC y2   VDD sg13_lv_pmos w=1.6u l=2u  ng=2 ; IF 1.6, 2 pMOS cascode units
XMd2   VBNC  VBNC VSS  VSS sg13_lv_nmos w=0.3u l=21u ng=1 ; IF 21, puts the folding nodes near 0.23 V

* ----------------------------------------------------------------------------
* VBPC branch (2 nMOS units out of a long diode)
* ----------------------------------------------------------------------------
XMn3   f3    VBN  d3   VSS sg13_lv_nmos w=5u   l=16u ng=2 ; IF 1, 2 nMOS units (0.25 uA)
XR3    d3    VSS  VSS  rppd w=0.5u l=545u   b=0         ; 280 kOhm, unit degeneration
XMnc3  VBPC  VBNC f3   VSS sg13_lv_nmos w=1.88u l=6u ng=2 ; IF 1, 2 nMOS cascode units
XMd3   VBPC  VBPC VDD  VDD sg13_lv_pmos w=0.3u l=4u  ng=1 ; IF 17, puts the pMOS sources 0.16 V below VDD

* ----------------------------------------------------------------------------
* DAC reference sink (0.2 uA)
* ----------------------------------------------------------------------------
XMn4   f4    VBN  d4   VSS sg13_lv_nmos w=4u l=16u ng=2 ; IF 1, 1.6 nMOS units (0.2 uA) by width, the DAC's reference
XR4    d4    VSS  VSS  rppd w=0.5u l=681u b=0            ; 350 kOhm, degeneration scaled to 1.6 units
XMnc4  IREF_DAC VBNC f4 VSS sg13_lv_nmos w=1.5u l=6u ng=2 ; IF 1, 1.6 nMOS cascode units

* ----------------------------------------------------------------------------
* start-up
* ----------------------------------------------------------------------------
* XMsd holds x low once VBNC has risen, so the pull-downs only act while the cascode gates are unbiased.
XMsp   x     VCMO VDD  VDD sg13_lv_pmos w=0.3u l=40u ng=1 ; IF 15, long for a pull-up of about 25 nA
XMsd   x     VBNC VSS  VSS sg13_lv_nmos w=0.3u l=60u ng=1 ; triode in operation, long so that it trips near VBNC = 0.35 V
XMs1   VBP   x    VSS  VSS sg13_lv_nmos w=0.3u l=1u   ng=1 ; off in operation, turns on the pMOS mirrors at power-up
XMs2   VBPC  x    VSS  VSS sg13_lv_nmos w=0.3u l=1u   ng=1 ; off in operation, turns on the pMOS cascodes at power-up

* ----------------------------------------------------------------------------
* common-mode string
* ----------------------------------------------------------------------------
* The switched capacitors and the CMFB refresh pump charge into VCMO and VCMI while the OTA outputs are
* still at a rail after power-up. With 600 kOhm taps that charge held both lines high and the OTAs never
* found their common mode, so the string runs at 5 uA.
XRs3   VDD   s3   VSS  rhigh w=0.5u l=20u b=0           ; 60 kOhm, string of four for 5 uA
XRs2   s3    VCMO VSS  rhigh w=0.5u l=20u b=0           ; 60 kOhm
XRs1   VCMO  VCMI VSS  rhigh w=0.5u l=20u b=0           ; 60 kOhm
XRs0   VCMI  VSS  VSS  rhigh w=0.5u l=20u b=0           ; 60 kOhm
XCo    VCMO  VSS  cap_cmim w=44.72u l=44.72u            ; 3 pF decoupling
XCi    VCMI  VSS  cap_cmim w=44.72u l=44.72u            ; 3 pF decoupling
.ends bias_mirror
