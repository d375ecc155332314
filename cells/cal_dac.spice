* ============================================================================
* cal_dac.spice  offset trim DAC, sub-binary pseudo-MOS ladder
* ============================================================================
* inputs: D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
* outputs: OUTP OUTN
.subckt cal_dac D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 IREF OUTP OUTN VDD VSS

* ----------------------------------------------------------------------------
* reference and bias
* ----------------------------------------------------------------------------
XMR   IREF  IREF  VDD   VDD  sg13_lv_pmos w=4u  l=4u  ng=2  ; IF 1, 0.2 uA diode, its gate also biases XMCP and XMCN
XMRC  nbias IREF  VDD   VDD  sg13_lv_pmos w=2u  l=4u  ng=1  ; IF 1, half of XMR, feeds the nMOS diode
XMND  nbias nbias VSS   VSS  sg13_lv_nmos w=10u l=16u ng=5  ; IF 0.2, 20 nA a finger, long against DIBL in the sinks
XMNL  n9    nbias VSS   VSS  sg13_lv_nmos w=38u l=16u ng=19 ; IF 0.2, 19 fingers of XMND, 0.45 uA with DIBL at n9

* ----------------------------------------------------------------------------
* collectors and output mirrors
* ----------------------------------------------------------------------------
* Each collector is a flipped voltage follower that holds sump and sumn near
* VDD - 0.1 V at every code. The top units need their drains that high to
* saturate, and a diode-connected mirror would leave them about 0.25 V lower.
* XCCP and XCCN let a code step pull the mirror gate directly, because the
* 27 nA follower bias alone would slew it for microseconds.
XMCP  gatep IREF  sump  VDD  sg13_lv_pmos w=20u l=4u  ng=4  ; IF 0.03, 1/40 of XMR's density sets VDD - sump
XMCN  gaten IREF  sumn  VDD  sg13_lv_pmos w=20u l=4u  ng=4  ; IF 0.03, 1/40 of XMR's density sets VDD - sumn
XMBP  gatep nbias VSS   VSS  sg13_lv_nmos w=2u  l=16u ng=1  ; IF 0.2, one XMND finger, follower bias
XMBN  gaten nbias VSS   VSS  sg13_lv_nmos w=2u  l=16u ng=1  ; IF 0.2, one XMND finger, follower bias
XM1P  sump  gatep VDD   VDD  sg13_lv_pmos w=12u l=2u  ng=2  ; IF 0.4 at full scale, weak inversion at 0.1 V, small gate
XM1N  sumn  gaten VDD   VDD  sg13_lv_pmos w=12u l=2u  ng=2  ; IF 0.4 at full scale, weak inversion at 0.1 V, small gate
XM2P  OUTP  gatep VDD   VDD  sg13_lv_pmos w=24u l=2u  ng=4  ; IF 0.4 at full scale, twice XM1P into the folding node
XM2N  OUTN  gaten VDD   VDD  sg13_lv_pmos w=24u l=2u  ng=4  ; IF 0.4 at full scale, twice XM1N into the folding node
XCCP  sump  gatep cap_cmim w=26u l=26u ; 1 pF from the collector to the mirror gate
XCCN  sumn  gaten cap_cmim w=26u l=26u ; 1 pF from the collector to the mirror gate

* ----------------------------------------------------------------------------
* ladder, M/2.5M of 1.3u/50u units with gates at VDD
* ----------------------------------------------------------------------------
* bit 9
XB9A  b9_1  VDD  n9    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 48, unit: W/L sets n9, area sets match
XB9B  b9_2  VDD  b9_1  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 38, unit: W/L sets n9, area sets match
XB9C  b9_3  VDD  b9_2  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 29, unit: W/L sets n9, area sets match
XB9D  b9_4  VDD  b9_3  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 19, unit: W/L sets n9, area sets match
XB9E  b9_5  VDD  b9_4  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 9.6, unit: W/L sets n9, area sets match
XP9   sump  D9   b9_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.062, adds 0.1 % to the branch, small gate charge
XN9   sumn  db9  b9_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.062, adds 0.1 % to the branch, small gate charge
XS9A  s9    VDD  n9    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 48, unit: W/L sets n9, area sets match
XS9B  n8    VDD  s9    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 37, unit: W/L sets n9, area sets match
* bit 8
XB8A  b8_1  VDD  n8    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 26, unit: W/L sets n9, area sets match
XB8B  b8_2  VDD  b8_1  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 21, unit: W/L sets n9, area sets match
XB8C  b8_3  VDD  b8_2  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 15, unit: W/L sets n9, area sets match
XB8D  b8_4  VDD  b8_3  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 10, unit: W/L sets n9, area sets match
XB8E  b8_5  VDD  b8_4  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 5.2, unit: W/L sets n9, area sets match
XP8   sump  D8   b8_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.033, adds 0.1 % to the branch, small gate charge
XN8   sumn  db8  b8_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.033, adds 0.1 % to the branch, small gate charge
XS8A  s8    VDD  n8    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 26, unit: W/L sets n9, area sets match
XS8B  n7    VDD  s8    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 20, unit: W/L sets n9, area sets match
* bit 7
XB7A  b7_1  VDD  n7    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 14, unit: W/L sets n9, area sets match
XB7B  b7_2  VDD  b7_1  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 11, unit: W/L sets n9, area sets match
XB7C  b7_3  VDD  b7_2  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 8.3, unit: W/L sets n9, area sets match
XB7D  b7_4  VDD  b7_3  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 5.5, unit: W/L sets n9, area sets match
XB7E  b7_5  VDD  b7_4  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 2.8, unit: W/L sets n9, area sets match
XP7   sump  D7   b7_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.018, adds 0.1 % to the branch, small gate charge
XN7   sumn  db7  b7_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.018, adds 0.1 % to the branch, small gate charge
XS7A  s7    VDD  n7    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 14, unit: W/L sets n9, area sets match
XS7B  n6    VDD  s7    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 11, unit: W/L sets n9, area sets match
* bit 6
XB6A  b6_1  VDD  n6    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 7.4, unit: W/L sets n9, area sets match
XB6B  b6_2  VDD  b6_1  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 5.9, unit: W/L sets n9, area sets match
XB6C  b6_3  VDD  b6_2  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 4.5, unit: W/L sets n9, area sets match
XB6D  b6_4  VDD  b6_3  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 3, unit: W/L sets n9, area sets match
XB6E  b6_5  VDD  b6_4  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 1.5, unit: W/L sets n9, area sets match
XP6   sump  D6   b6_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.0096, adds 0.1 % to the branch, small gate charge
XN6   sumn  db6  b6_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.0096, adds 0.1 % to the branch, small gate charge
XS6A  s6    VDD  n6    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 7.4, unit: W/L sets n9, area sets match
XS6B  n5    VDD  s6    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 5.7, unit: W/L sets n9, area sets match
* bit 5
XB5A  b5_1  VDD  n5    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 4, unit: W/L sets n9, area sets match
XB5B  b5_2  VDD  b5_1  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 3.2, unit: W/L sets n9, area sets match
XB5C  b5_3  VDD  b5_2  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 2.4, unit: W/L sets n9, area sets match
XB5D  b5_4  VDD  b5_3  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 1.6, unit: W/L sets n9, area sets match
XB5E  b5_5  VDD  b5_4  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.8, unit: W/L sets n9, area sets match
XP5   sump  D5   b5_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.0052, adds 0.1 % to the branch, small gate charge
XN5   sumn  db5  b5_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.0052, adds 0.1 % to the branch, small gate charge
XS5A  s5    VDD  n5    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 4, unit: W/L sets n9, area sets match
XS5B  n4    VDD  s5    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 3.1, unit: W/L sets n9, area sets match
* bit 4
XB4A  b4_1  VDD  n4    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 2.1, unit: W/L sets n9, area sets match
XB4B  b4_2  VDD  b4_1  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 1.7, unit: W/L sets n9, area sets match
XB4C  b4_3  VDD  b4_2  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 1.3, unit: W/L sets n9, area sets match
XB4D  b4_4  VDD  b4_3  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.85, unit: W/L sets n9, area sets match
XB4E  b4_5  VDD  b4_4  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.43, unit: W/L sets n9, area sets match
XP4   sump  D4   b4_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.0028, adds 0.1 % to the branch, small gate charge
XN4   sumn  db4  b4_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.0028, adds 0.1 % to the branch, small gate charge
XS4A  s4    VDD  n4    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 2.1, unit: W/L sets n9, area sets match
XS4B  n3    VDD  s4    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 1.6, unit: W/L sets n9, area sets match
* bit 3
XB3A  b3_1  VDD  n3    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 1.1, unit: W/L sets n9, area sets match
XB3B  b3_2  VDD  b3_1  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.92, unit: W/L sets n9, area sets match
XB3C  b3_3  VDD  b3_2  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.69, unit: W/L sets n9, area sets match
XB3D  b3_4  VDD  b3_3  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.46, unit: W/L sets n9, area sets match
XB3E  b3_5  VDD  b3_4  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.23, unit: W/L sets n9, area sets match
XP3   sump  D3   b3_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.0015, adds 0.1 % to the branch, small gate charge
XN3   sumn  db3  b3_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.0015, adds 0.1 % to the branch, small gate charge
XS3A  s3    VDD  n3    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 1.1, unit: W/L sets n9, area sets match
XS3B  n2    VDD  s3    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.88, unit: W/L sets n9, area sets match
* bit 2
XB2A  b2_1  VDD  n2    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.62, unit: W/L sets n9, area sets match
XB2B  b2_2  VDD  b2_1  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.49, unit: W/L sets n9, area sets match
XB2C  b2_3  VDD  b2_2  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.37, unit: W/L sets n9, area sets match
XB2D  b2_4  VDD  b2_3  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.25, unit: W/L sets n9, area sets match
XB2E  b2_5  VDD  b2_4  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.12, unit: W/L sets n9, area sets match
XP2   sump  D2   b2_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.0008, adds 0.1 % to the branch, small gate charge
XN2   sumn  db2  b2_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.0008, adds 0.1 % to the branch, small gate charge
XS2A  s2    VDD  n2    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.62, unit: W/L sets n9, area sets match
XS2B  n1    VDD  s2    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.47, unit: W/L sets n9, area sets match
* bit 1
XB1A  b1_1  VDD  n1    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.33, unit: W/L sets n9, area sets match
XB1B  b1_2  VDD  b1_1  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.27, unit: W/L sets n9, area sets match
XB1C  b1_3  VDD  b1_2  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.2, unit: W/L sets n9, area sets match
XB1D  b1_4  VDD  b1_3  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.13, unit: W/L sets n9, area sets match
XB1E  b1_5  VDD  b1_4  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.066, unit: W/L sets n9, area sets match
XP1   sump  D1   b1_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.00043, adds 0.1 % to the branch, small gate charge
XN1   sumn  db1  b1_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.00043, adds 0.1 % to the branch, small gate charge
XS1A  s1    VDD  n1    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.33, unit: W/L sets n9, area sets match
XS1B  n0    VDD  s1    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.26, unit: W/L sets n9, area sets match
* bit 0
XB0A  b0_1  VDD  n0    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.18, unit: W/L sets n9, area sets match
XB0B  b0_2  VDD  b0_1  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.14, unit: W/L sets n9, area sets match
XB0C  b0_3  VDD  b0_2  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.11, unit: W/L sets n9, area sets match
XB0D  b0_4  VDD  b0_3  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.072, unit: W/L sets n9, area sets match
XB0E  b0_5  VDD  b0_4  VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.036, unit: W/L sets n9, area sets match
XP0   sump  D0   b0_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.00023, adds 0.1 % to the branch, small gate charge
XN0   sumn  db0  b0_5  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 ; IF 0.00023, adds 0.1 % to the branch, small gate charge
* termination, 4.5 units with its top split between the collectors
XT1   t1    VDD  n0    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.18, unit, sized with the ladder
XT2   t2    VDD  t1    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.14, unit, sized with the ladder
XT3   t3    VDD  t2    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.1, unit, sized with the ladder
XT4   t4    VDD  t3    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.06, unit, sized with the ladder
XTP   sump  VDD  t4    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.02, unit, half of the top
XTN   sumn  VDD  t4    VSS sg13_lv_nmos w=1.3u l=50u ng=1 ; IF 0.02, unit, half of the top

* ----------------------------------------------------------------------------
* bit complements
* ----------------------------------------------------------------------------
XI0 db0 D0 VDD VSS sg13g2_inv_1 ; kit cell, its high level is VDD like the other gates
XI1 db1 D1 VDD VSS sg13g2_inv_1 ; kit cell, its high level is VDD like the other gates
XI2 db2 D2 VDD VSS sg13g2_inv_1 ; kit cell, its high level is VDD like the other gates
XI3 db3 D3 VDD VSS sg13g2_inv_1 ; kit cell, its high level is VDD like the other gates
XI4 db4 D4 VDD VSS sg13g2_inv_1 ; kit cell, its high level is VDD like the other gates
XI5 db5 D5 VDD VSS sg13g2_inv_1 ; kit cell, its high level is VDD like the other gates
XI6 db6 D6 VDD VSS sg13g2_inv_1 ; kit cell, its high level is VDD like the other gates
XI7 db7 D7 VDD VSS sg13g2_inv_1 ; kit cell, its high level is VDD like the other gates
XI8 db8 D8 VDD VSS sg13g2_inv_1 ; kit cell, its high level is VDD like the other gates
XI9 db9 D9 VDD VSS sg13g2_inv_1 ; kit cell, its high level is VDD like the other gates
.ends cal_dac
