ota1_extracted testbench
* ============================================================================
* ota1_extracted.sp  open-loop DC gain of the drawn ota_fc in ph2
* ============================================================================

* ----------------------------------------------------------------------------
* supply, bias and phases
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
ibias    0      ibsrc  1u
rbsrc    ibsrc  0      100meg
rbias    ibsrc  ibias  10k
xbias    ibias vbp vbpc vbnc vbn iref vcmo vcmi vdd 0 bias_mirror

* trim DAC at mid-range, pushing its common-mode current into the folding nodes
xdac     dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi iref injp injn vdd 0 cal_dac
rdlo     dlo    0      1k  noisy=0
rdhi     dhi    vdd    1k  noisy=0

* ph2 (integration) is held high, ph1 low
rph1     ph1    0      1k  noisy=0
rph1b    ph1b   vdd    1k  noisy=0
rph2     ph2    vdd    1k  noisy=0
rph2b    ph2b   0      1k  noisy=0

* ----------------------------------------------------------------------------
* OTA and integrating-phase load
* ----------------------------------------------------------------------------
xota     inp inn outp outn vcmo cmc injp injn vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd 0 ota_fc

* Each output carries Ci1 in series with Cs1, as in ph2. Wiring comes from the extraction.
xci1p    outp   midp   cap_cmim w=126.5u l=126.5u
xcs1p    midp   0      cap_cmim w=44.72u l=44.72u
xci1n    outn   midn   cap_cmim w=126.5u l=126.5u
xcs1n    midn   0      cap_cmim w=44.72u l=44.72u
rmidp    midp   0      1e12 noisy=0
rmidn    midn   0      1e12 noisy=0

vtest    drvp   inp    dc 0 ac 1
vinn     drvn   inn    0

* ----------------------------------------------------------------------------
* DC-only servos
* ----------------------------------------------------------------------------
* Each servo integrates its error with a time constant of 1e6 s, so it sets
* the operating point and has no part in .ac from 0.1 Hz up. Both drives are
* bounded by tanh, and CMC is driven from VBN, to keep Newton's first
* iterates near the solution at ss, 1.08 V, -40 C.
bdiff    0      ndiff  i = 1e-6*(v(outn) - v(outp))
cdiff    ndiff  0      1
rdiff    ndiff  0      1e10
bdrvp    drvp   0      v = v(vcmi) + 0.025*tanh(v(ndiff)/0.05)
bdrvn    drvn   0      v = v(vcmi) - 0.025*tanh(v(ndiff)/0.05)

bcmo     0      ncmo   i = 1e-6*((v(outp) + v(outn))/2 - v(vcmo))
ccmo     ncmo   0      1
rcmo     ncmo   0      1e10
bdrvc    drvc   0      v = v(vbn) + 0.2*tanh(v(ncmo)/0.2)
rsrvc    drvc   cmc    1e7  noisy=0

* ----------------------------------------------------------------------------
* starting values
* ----------------------------------------------------------------------------
* Every node of the bias, the OTA and the DAC starts near its operating
* point. PSP103 has no voltage limiting, and with the OTA's inner nodes unset
* the operating point failed at tt and at ff, 1.32 V, -40 C.
.nodeset v(ncmo)=0.01 v(ndiff)=0 v(cmc)=0.392 v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(ibias)=0.384 v(vbp)={vdd-0.492} v(vbpc)={vdd-0.645} v(vbnc)=0.547 v(vbn)=0.384
.nodeset v(iref)={vdd-0.456} v(vcmo)={vdd/2} v(vcmi)={vdd/4} v(xbias.s3)={3*vdd/4} v(xbias.x)=0.010
.nodeset v(xbias.f0)=0.192 v(xbias.f1)=0.196 v(xbias.f3)=0.193 v(xbias.f4)=0.195
.nodeset v(xbias.d0)=0.075 v(xbias.d1)=0.075 v(xbias.d3)=0.075 v(xbias.d4)=0.073
.nodeset v(xbias.y1)={vdd-0.145} v(xbias.y2)={vdd-0.145}
.nodeset v(injp)=0.195 v(injn)=0.195 v(xota.tail)=0.653 v(xota.topp)={vdd-0.145} v(xota.topn)={vdd-0.145}
.nodeset v(xota.degp)=0.078 v(xota.degn)=0.078 v(xota.cstp)={vdd/2} v(xota.cstn)={vdd/2}
.nodeset v(xota.csbp)=0.384 v(xota.csbn)=0.384
.nodeset v(xdac.n0)={vdd-0.323} v(xdac.n1)={vdd-0.340} v(xdac.n2)={vdd-0.358} v(xdac.n3)={vdd-0.379}
.nodeset v(xdac.n4)={vdd-0.404} v(xdac.n5)={vdd-0.436} v(xdac.n6)={vdd-0.475} v(xdac.n7)={vdd-0.526}
.nodeset v(xdac.n8)={vdd-0.592} v(xdac.n9)={vdd-0.680}
.nodeset v(xdac.s1)={vdd-0.332} v(xdac.s2)={vdd-0.350} v(xdac.s3)={vdd-0.369} v(xdac.s4)={vdd-0.393}
.nodeset v(xdac.s5)={vdd-0.422} v(xdac.s6)={vdd-0.457} v(xdac.s7)={vdd-0.503} v(xdac.s8)={vdd-0.562}
.nodeset v(xdac.s9)={vdd-0.640}
.nodeset v(xdac.t1)={vdd-0.317} v(xdac.t2)={vdd-0.308} v(xdac.t3)={vdd-0.296} v(xdac.t4)={vdd-0.270}
.nodeset v(xdac.sump)={vdd-0.091} v(xdac.sumn)={vdd-0.091} v(xdac.gatep)={vdd-0.404}
.nodeset v(xdac.gaten)={vdd-0.409} v(xdac.nbias)=0.244
.nodeset v(xdac.b9_1)={vdd-0.647} v(xdac.b9_2)={vdd-0.608} v(xdac.b9_3)={vdd-0.563} v(xdac.b9_4)={vdd-0.504} v(xdac.b9_5)={vdd-0.399}
.nodeset v(xdac.b8_1)={vdd-0.567} v(xdac.b8_2)={vdd-0.539} v(xdac.b8_3)={vdd-0.505} v(xdac.b8_4)={vdd-0.461} v(xdac.b8_5)={vdd-0.385}
.nodeset v(xdac.b7_1)={vdd-0.507} v(xdac.b7_2)={vdd-0.486} v(xdac.b7_3)={vdd-0.460} v(xdac.b7_4)={vdd-0.427} v(xdac.b7_5)={vdd-0.372}
.nodeset v(xdac.b6_1)={vdd-0.461} v(xdac.b6_2)={vdd-0.444} v(xdac.b6_3)={vdd-0.425} v(xdac.b6_4)={vdd-0.399} v(xdac.b6_5)={vdd-0.359}
.nodeset v(xdac.b5_1)={vdd-0.425} v(xdac.b5_2)={vdd-0.412} v(xdac.b5_3)={vdd-0.396} v(xdac.b5_4)={vdd-0.377} v(xdac.b5_5)={vdd-0.346}
.nodeset v(xdac.b4_1)={vdd-0.396} v(xdac.b4_2)={vdd-0.385} v(xdac.b4_3)={vdd-0.373} v(xdac.b4_4)={vdd-0.357} v(xdac.b4_5)={vdd-0.333}
.nodeset v(xdac.b3_1)={vdd-0.372} v(xdac.b3_2)={vdd-0.363} v(xdac.b3_3)={vdd-0.353} v(xdac.b3_4)={vdd-0.341} v(xdac.b3_5)={vdd-0.321}
.nodeset v(xdac.b2_1)={vdd-0.352} v(xdac.b2_2)={vdd-0.345} v(xdac.b2_3)={vdd-0.336} v(xdac.b2_4)={vdd-0.325} v(xdac.b2_5)={vdd-0.309}
.nodeset v(xdac.b1_1)={vdd-0.334} v(xdac.b1_2)={vdd-0.328} v(xdac.b1_3)={vdd-0.321} v(xdac.b1_4)={vdd-0.311} v(xdac.b1_5)={vdd-0.297}
.nodeset v(xdac.b0_1)={vdd-0.319} v(xdac.b0_2)={vdd-0.313} v(xdac.b0_3)={vdd-0.307} v(xdac.b0_4)={vdd-0.298} v(xdac.b0_5)={vdd-0.284}

.control
* Without the transient fallback a failed operating point stops ngspice with
* an error, so the run fails instead of passing on a state that is no DC
* solution.
set strict_errorhandling
optran 1 1 1 0 10u 0
option itl1=500

* ----------------------------------------------------------------------------
* operating point
* ----------------------------------------------------------------------------
op
let cm_error_mv = 1e3*abs((v(outp) + v(outn))/2 - v(vcmo))
let diff_error_mv = 1e3*abs(v(outp) - v(outn))
print v(vcmo) v(vcmi) v(cmc) v(vbn) v(injp) v(injn) v(outp) v(outn) diff_error_mv
echo "cm_error_mv = $&cm_error_mv"

* ----------------------------------------------------------------------------
* open-loop gain
* ----------------------------------------------------------------------------
ac dec 20 0.1 1g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_mag_db = db(gain)

* meas prints gain_db itself. ugf_mhz reads 0 where the gain never falls
* through 0 dB.
let ugf_hz = 0
meas ac gain_db find gain_mag_db at=10
meas ac ugf_hz when gain_mag_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
