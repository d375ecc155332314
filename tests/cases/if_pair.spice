* ============================================================================
* if_pair.spice  small cell for the inversion-factor tests
* ============================================================================
.subckt if_pair INP INN OUT VB VDD VSS
XMtail tail VB   VDD  VDD  sg13_lv_pmos w=10u l=2u ng=2 ; IF 2, tail
XM1    OUT  INP  tail tail sg13_lv_pmos w=20u
+ l=1u ng=4 ; IF 0.1, continued on the next line
XM2    OUT  INN  tail tail sg13_lv_pmos w=20u l=1u ng=4 ; IF 0.1, reads four times high
XMs    OUT  VB   VSS  VSS  sg13_lv_nmos w=4u  l=4u ; IF 1 at full scale, held at another code
XMc    OUT  VB   VSS  VSS  sg13_lv_nmos w=8u  l=2u ; IF 2, reads four times low
XSw    OUT  INN  VSS  VSS  sg13_lv_nmos w=1u  l=0.13u ; switch, minimum length
XR1    OUT  VSS  VSS  rppd w=1u l=10u b=0 ; 10 kOhm
.ends if_pair
