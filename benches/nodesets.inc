* ============================================================================
* nodesets.inc  starting values of every block's nodes
* ============================================================================
* Each subcircuit holds only .nodeset lines. An instance ties its ports to a
* cell's nodes by path (xdac.n0), so one table serves every deck and instance.
* PSP103 has no voltage limiting, and Newton's first step from 0 V threw the
* unset nodes of the bias, OTA and DAC to -100 V at ss, 1.08 V, -40 C, where
* no operating point was then found. Every value lies midway between the
* operating points at tt and at ss, 1.08 V, -40 C. Nodes that follow the
* supply are written from vdd down, the others in volts above VSS.

* ----------------------------------------------------------------------------
* bias_mirror: pins, cascode nodes, degeneration, start-up detector
* ----------------------------------------------------------------------------
.subckt bias_start ibias vbp vbpc vbnc vbn iref vcmo vcmi x f0 d0 f1 d1 y1 y2 f3 d3 f4 d4 s3
.nodeset v(ibias)=0.384 v(vbp)={vdd-0.492} v(vbpc)={vdd-0.645} v(vbnc)=0.547 v(vbn)=0.384
.nodeset v(iref)={vdd-0.456} v(vcmo)={vdd/2} v(vcmi)={vdd/4} v(s3)={3*vdd/4} v(x)=0.010
.nodeset v(f0)=0.192 v(f1)=0.196 v(f3)=0.193 v(f4)=0.195
.nodeset v(d0)=0.075 v(d1)=0.075 v(d3)=0.075 v(d4)=0.073
.nodeset v(y1)={vdd-0.145} v(y2)={vdd-0.145}
.ends bias_start

* ----------------------------------------------------------------------------
* ota_fc and ota_fc_quarter: outputs, CMC, folding nodes and branches
* ----------------------------------------------------------------------------
* swing is the differential output that a bench servo holds.
.subckt ota_start outp outn cmc foldp foldn tail topp topn degp degn cstp cstn csbp csbn swing=0
.nodeset v(outp)={vdd/2+swing/2} v(outn)={vdd/2-swing/2} v(cmc)=0.392 v(foldp)=0.195 v(foldn)=0.195
.nodeset v(tail)=0.653 v(topp)={vdd-0.145} v(topn)={vdd-0.145} v(degp)=0.078 v(degn)=0.078
.nodeset v(cstp)={vdd/2+swing/2} v(cstn)={vdd/2-swing/2} v(csbp)=0.384 v(csbn)=0.384
.ends ota_start

* ----------------------------------------------------------------------------
* cal_dac: ladder, branches, collectors and sink bias
* ----------------------------------------------------------------------------
.subckt dac_start n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 s1 s2 s3 s4 s5 s6 s7 s8 s9 t1 t2 t3 t4
+ sump sumn gatep gaten nbias
+ b9_1 b9_2 b9_3 b9_4 b9_5 b8_1 b8_2 b8_3 b8_4 b8_5 b7_1 b7_2 b7_3 b7_4 b7_5
+ b6_1 b6_2 b6_3 b6_4 b6_5 b5_1 b5_2 b5_3 b5_4 b5_5 b4_1 b4_2 b4_3 b4_4 b4_5
+ b3_1 b3_2 b3_3 b3_4 b3_5 b2_1 b2_2 b2_3 b2_4 b2_5 b1_1 b1_2 b1_3 b1_4 b1_5
+ b0_1 b0_2 b0_3 b0_4 b0_5
.nodeset v(n0)={vdd-0.323} v(n1)={vdd-0.340} v(n2)={vdd-0.358} v(n3)={vdd-0.379} v(n4)={vdd-0.404}
.nodeset v(n5)={vdd-0.436} v(n6)={vdd-0.475} v(n7)={vdd-0.526} v(n8)={vdd-0.592} v(n9)={vdd-0.680}
.nodeset v(s1)={vdd-0.332} v(s2)={vdd-0.350} v(s3)={vdd-0.369} v(s4)={vdd-0.393} v(s5)={vdd-0.422}
.nodeset v(s6)={vdd-0.457} v(s7)={vdd-0.503} v(s8)={vdd-0.562} v(s9)={vdd-0.640}
.nodeset v(t1)={vdd-0.317} v(t2)={vdd-0.308} v(t3)={vdd-0.296} v(t4)={vdd-0.270}
.nodeset v(sump)={vdd-0.091} v(sumn)={vdd-0.091} v(gatep)={vdd-0.404} v(gaten)={vdd-0.409} v(nbias)=0.244
.nodeset v(b9_1)={vdd-0.647} v(b9_2)={vdd-0.608} v(b9_3)={vdd-0.563} v(b9_4)={vdd-0.504} v(b9_5)={vdd-0.399}
.nodeset v(b8_1)={vdd-0.567} v(b8_2)={vdd-0.539} v(b8_3)={vdd-0.505} v(b8_4)={vdd-0.461} v(b8_5)={vdd-0.385}
.nodeset v(b7_1)={vdd-0.507} v(b7_2)={vdd-0.486} v(b7_3)={vdd-0.460} v(b7_4)={vdd-0.427} v(b7_5)={vdd-0.372}
.nodeset v(b6_1)={vdd-0.461} v(b6_2)={vdd-0.444} v(b6_3)={vdd-0.425} v(b6_4)={vdd-0.399} v(b6_5)={vdd-0.359}
.nodeset v(b5_1)={vdd-0.425} v(b5_2)={vdd-0.412} v(b5_3)={vdd-0.396} v(b5_4)={vdd-0.377} v(b5_5)={vdd-0.346}
.nodeset v(b4_1)={vdd-0.396} v(b4_2)={vdd-0.385} v(b4_3)={vdd-0.373} v(b4_4)={vdd-0.357} v(b4_5)={vdd-0.333}
.nodeset v(b3_1)={vdd-0.372} v(b3_2)={vdd-0.363} v(b3_3)={vdd-0.353} v(b3_4)={vdd-0.341} v(b3_5)={vdd-0.321}
.nodeset v(b2_1)={vdd-0.352} v(b2_2)={vdd-0.345} v(b2_3)={vdd-0.336} v(b2_4)={vdd-0.325} v(b2_5)={vdd-0.309}
.nodeset v(b1_1)={vdd-0.334} v(b1_2)={vdd-0.328} v(b1_3)={vdd-0.321} v(b1_4)={vdd-0.311} v(b1_5)={vdd-0.297}
.nodeset v(b0_1)={vdd-0.319} v(b0_2)={vdd-0.313} v(b0_3)={vdd-0.307} v(b0_4)={vdd-0.298} v(b0_5)={vdd-0.284}
.ends dac_start

* ----------------------------------------------------------------------------
* comparator in reset (CLK low)
* ----------------------------------------------------------------------------
* Both NAND inputs are then high and the SR latch holds either state, so it
* is started with Q low.
.subckt comparator_start q qb latch_p latch_n dp dn set reset set_b reset_b qx qbx
.nodeset v(q)=0 v(qb)={vdd} v(latch_p)={vdd} v(latch_n)={vdd} v(dp)={vdd} v(dn)={vdd}
.nodeset v(set)=0 v(reset)=0 v(set_b)={vdd} v(reset_b)={vdd} v(qx)=0 v(qbx)=0
.ends comparator_start
