* loop1.sp  first integrator's loop gains in phase 2
* ============================================================================
* loop1.sp  differential and common-mode loop gain of integrator 1 in phase 2
* ============================================================================

* ----------------------------------------------------------------------------
* supply, bias and references
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
vbtop    vbtop  0      {vdd}
xbias_a  iba vbp vbpc vbnc vbn iref_a vcmo vcmi vdd 0 bias_mirror
xbias_r  ibr vbp_r vbpc_r vbnc_r vbn_r iref_r vcmo_r vcmi_r vdd 0 bias_mirror
* IBIAS comes from kit pMOS mirrors on their own supply, which cannot drive the
* pins above VDD while the bias is still off during gmin or source stepping.
ibref    bdiode 0      2u
xmbd1    bdiode bdiode vbtop vbtop sg13_lv_pmos w=4u l=8u
xmbd2    bdiode bdiode vbtop vbtop sg13_lv_pmos w=4u l=8u
xmbo_a   iba    bdiode vbtop vbtop sg13_lv_pmos w=4u l=8u
xmbo_r   ibr    bdiode vbtop vbtop sg13_lv_pmos w=4u l=8u
vrefp    refp_s 0      {vdd/2 + 0.3}
rrefp    refp_s vrefp  100 noisy=0
vrefn    refn_s 0      {vdd/2 - 0.3}
rrefn    refn_s vrefn  100 noisy=0
vin      in_s   0      {vdd/2}
rinp     in_s   inp    1k noisy=0
rinn     in_s   inn    1k noisy=0

* ----------------------------------------------------------------------------
* switch controls held in phase 2 with D high
* ----------------------------------------------------------------------------
rhi1 ph2 vdd 1k
rhi2 ph1b vdd 1k
rhi3 ph1sb vdd 1k
rhi4 ph2e1 vdd 1k
rhi5 refp vdd 1k
rhi6 refnb vdd 1k
rhi7 calb vdd 1k
rhi8 eqb vdd 1k
rhi9 rst1b vdd 1k
rhi10 dhi vdd 1k
rlo1 ph1 0 1k
rlo2 ph2b 0 1k
rlo3 ph1s 0 1k
rlo4 ph1e 0 1k
rlo5 refpb 0 1k
rlo6 refn 0 1k
rlo7 cald 0 1k
rlo8 eqd 0 1k
rlo9 rsts 0 1k
rlo10 rst1 0 1k
rlo11 dlo 0 1k

* ----------------------------------------------------------------------------
* A: loop broken at the OTA inputs, the summing side loaded by replica R
* ----------------------------------------------------------------------------
xsc_a    inp inn vrefp vrefn vcmi ret_p ret_n aoutp aoutn ph1s ph1sb ph1e ph2e1 refp refpb refn refnb
+        cald calb eqd eqb rsts rst1 rst1b vdd 0 sc_int1
xota_a   ainp ainn aoutp aoutn vcmo acmc ainjp ainjn vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd 0 ota_fc
xdac_a   dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi iref_a ainjp ainjn vdd 0 cal_dac
cx1_ap   aoutp  0      1.1p
cx1_an   aoutn  0      1.1p
vinjp    adp    ainp   dc 0 ac 0.5
vinjn    adn    ainn   dc 0 ac 0.5 180
iocm_p   0      aoutp  dc 0 ac 1n
iocm_n   0      aoutn  dc 0 ac 1n
icmc     0      acmc   dc 0 ac 0

* DC-only servos of A: differential output and common mode
* Their drives are bounded by tanh and CMC is written from VBN.
badf     0      nadf   i = 1e-6*(v(aoutn) - v(aoutp))
cadf     nadf   0      1
radf     nadf   0      1e9 noisy=0
badp     adp    0      v = v(vcmi) + 0.025*tanh(v(nadf)/0.05)
badn     adn    0      v = v(vcmi) - 0.025*tanh(v(nadf)/0.05)
bacm     0      nacm   i = 1e-6*((v(aoutp) + v(aoutn))/2 - v(vcmo))
cacm     nacm   0      1
racm     nacm   0      1e12 noisy=0
bacd     acd    0      v = v(vbn) + 0.5*tanh(v(nacm)/0.5)
racd     acd    acmc   1e9 noisy=0

* replica R: its inputs load the summing side exactly as OTA A's would
xota_r   ret_p ret_n routp routn vcmo_r rcmc rinjp rinjn vbp_r vbpc_r vbnc_r vbn_r ph1 ph1b ph2 ph2b vdd 0 ota_fc
xdac_r   dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi iref_r rinjp rinjn vdd 0 cal_dac
crp      routp  0      2.6p
crn      routn  0      2.6p
brdf     0      nrdf   i = 1e-6*(v(routn) - v(routp))
crdf     nrdf   0      1
rrdf     nrdf   0      1e9 noisy=0
brcm     0      nrcm   i = 1e-6*(v(vcmi) - (v(ret_p) + v(ret_n))/2)
crcm     nrcm   0      1
rrcm     nrcm   0      1e9 noisy=0
brdp     rdp    0      v = v(vcmi) + 0.5*tanh(v(nrcm)/0.5) + 0.025*tanh(v(nrdf)/0.05)
brdn     rdn    0      v = v(vcmi) + 0.5*tanh(v(nrcm)/0.5) - 0.025*tanh(v(nrdf)/0.05)
rrsp     rdp    ret_p  1e9 noisy=0
rrsn     rdn    ret_n  1e9 noisy=0
brcc     0      nrcc   i = 1e-6*((v(routp) + v(routn))/2 - v(vcmo_r))
crcc     nrcc   0      1
rrcc     nrcc   0      1e12 noisy=0
brcd     rcd    0      v = v(vbn_r) + 0.5*tanh(v(nrcc)/0.5)
rrcd     rcd    rcmc   1e9 noisy=0

* ----------------------------------------------------------------------------
* starting values
* ----------------------------------------------------------------------------
.include nodesets.inc
xbias_a_start iba vbp vbpc vbnc vbn iref_a vcmo vcmi
+           xbias_a.x xbias_a.f0 xbias_a.d0 xbias_a.f1 xbias_a.d1 xbias_a.y1 xbias_a.y2 xbias_a.f3 xbias_a.d3 xbias_a.f4 xbias_a.d4 xbias_a.s3 bias_start
xbias_r_start ibr vbp_r vbpc_r vbnc_r vbn_r iref_r vcmo_r vcmi_r
+           xbias_r.x xbias_r.f0 xbias_r.d0 xbias_r.f1 xbias_r.d1 xbias_r.y1 xbias_r.y2 xbias_r.f3 xbias_r.d3 xbias_r.f4 xbias_r.d4 xbias_r.s3 bias_start
xota_a_start aoutp aoutn acmc ainjp ainjn
+           xota_a.tail xota_a.topp xota_a.topn xota_a.degp xota_a.degn xota_a.cstp xota_a.cstn xota_a.csbp xota_a.csbn ota_start
xota_r_start routp routn rcmc rinjp rinjn
+           xota_r.tail xota_r.topp xota_r.topn xota_r.degp xota_r.degn xota_r.cstp xota_r.cstn xota_r.csbp xota_r.csbn ota_start
xdac_a_start xdac_a.n0 xdac_a.n1 xdac_a.n2 xdac_a.n3 xdac_a.n4 xdac_a.n5 xdac_a.n6 xdac_a.n7 xdac_a.n8 xdac_a.n9
+           xdac_a.s1 xdac_a.s2 xdac_a.s3 xdac_a.s4 xdac_a.s5 xdac_a.s6 xdac_a.s7 xdac_a.s8 xdac_a.s9
+           xdac_a.t1 xdac_a.t2 xdac_a.t3 xdac_a.t4 xdac_a.sump xdac_a.sumn xdac_a.gatep xdac_a.gaten xdac_a.nbias
+           xdac_a.b9_1 xdac_a.b9_2 xdac_a.b9_3 xdac_a.b9_4 xdac_a.b9_5 xdac_a.b8_1 xdac_a.b8_2 xdac_a.b8_3 xdac_a.b8_4 xdac_a.b8_5
+           xdac_a.b7_1 xdac_a.b7_2 xdac_a.b7_3 xdac_a.b7_4 xdac_a.b7_5 xdac_a.b6_1 xdac_a.b6_2 xdac_a.b6_3 xdac_a.b6_4 xdac_a.b6_5
+           xdac_a.b5_1 xdac_a.b5_2 xdac_a.b5_3 xdac_a.b5_4 xdac_a.b5_5 xdac_a.b4_1 xdac_a.b4_2 xdac_a.b4_3 xdac_a.b4_4 xdac_a.b4_5
+           xdac_a.b3_1 xdac_a.b3_2 xdac_a.b3_3 xdac_a.b3_4 xdac_a.b3_5 xdac_a.b2_1 xdac_a.b2_2 xdac_a.b2_3 xdac_a.b2_4 xdac_a.b2_5
+           xdac_a.b1_1 xdac_a.b1_2 xdac_a.b1_3 xdac_a.b1_4 xdac_a.b1_5 xdac_a.b0_1 xdac_a.b0_2 xdac_a.b0_3 xdac_a.b0_4 xdac_a.b0_5 dac_start
xdac_r_start xdac_r.n0 xdac_r.n1 xdac_r.n2 xdac_r.n3 xdac_r.n4 xdac_r.n5 xdac_r.n6 xdac_r.n7 xdac_r.n8 xdac_r.n9
+           xdac_r.s1 xdac_r.s2 xdac_r.s3 xdac_r.s4 xdac_r.s5 xdac_r.s6 xdac_r.s7 xdac_r.s8 xdac_r.s9
+           xdac_r.t1 xdac_r.t2 xdac_r.t3 xdac_r.t4 xdac_r.sump xdac_r.sumn xdac_r.gatep xdac_r.gaten xdac_r.nbias
+           xdac_r.b9_1 xdac_r.b9_2 xdac_r.b9_3 xdac_r.b9_4 xdac_r.b9_5 xdac_r.b8_1 xdac_r.b8_2 xdac_r.b8_3 xdac_r.b8_4 xdac_r.b8_5
+           xdac_r.b7_1 xdac_r.b7_2 xdac_r.b7_3 xdac_r.b7_4 xdac_r.b7_5 xdac_r.b6_1 xdac_r.b6_2 xdac_r.b6_3 xdac_r.b6_4 xdac_r.b6_5
+           xdac_r.b5_1 xdac_r.b5_2 xdac_r.b5_3 xdac_r.b5_4 xdac_r.b5_5 xdac_r.b4_1 xdac_r.b4_2 xdac_r.b4_3 xdac_r.b4_4 xdac_r.b4_5
+           xdac_r.b3_1 xdac_r.b3_2 xdac_r.b3_3 xdac_r.b3_4 xdac_r.b3_5 xdac_r.b2_1 xdac_r.b2_2 xdac_r.b2_3 xdac_r.b2_4 xdac_r.b2_5
+           xdac_r.b1_1 xdac_r.b1_2 xdac_r.b1_3 xdac_r.b1_4 xdac_r.b1_5 xdac_r.b0_1 xdac_r.b0_2 xdac_r.b0_3 xdac_r.b0_4 xdac_r.b0_5 dac_start
.nodeset v(nacm)=0.1 v(nrcc)=0.1 v(nrcm)=0 v(bdiode)={vdd-0.6}
.nodeset v(ret_p)={vdd/4} v(ret_n)={vdd/4} v(ainp)={vdd/4} v(ainn)={vdd/4}
.nodeset v(xsc_a.lp)={vdd/2+0.3} v(xsc_a.ln)={vdd/2-0.3} v(xsc_a.rp)={vdd/4} v(xsc_a.rn)={vdd/4} v(xsc_a.sp)={vdd/4} v(xsc_a.sn)={vdd/4}

.control
* A failed operating point must stop the run, not fall back to a transient one.
set strict_errorhandling
optran 1 1 1 0 10u 0
option itl1=500
op
let cm_error_mv = 1e3*abs((v(aoutp) + v(aoutn))/2 - v(vcmo))
echo "cm_error_mv = $&cm_error_mv"
ac dec 20 10 1g

* differential: returned over injected at the OTA inputs
let tdm = -(v(ret_p) - v(ret_n))/(v(ainp) - v(ainn))

* common mode, feedback: the capacitive return from the outputs to CMC
let beta_cm = v(acmc)/((v(aoutp) + v(aoutn))/2)

* common mode, forward: the outputs over CMC with a current into CMC alone
* Each node is then driven only through the other, so the two ratios multiply to the return ratio at the
* gates of the trimmed sinks with their real loading.
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iocm_p[acmag] = 0
alter @iocm_n[acmag] = 0
alter @icmc[acmag] = 1n
ac dec 20 10 1g
let acm = ((v(aoutp) + v(aoutn))/2)/v(acmc)
let tcm = -acm*ac1.beta_cm
let tdm = ac1.tdm
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let pm_deg = -1000
let cm_pm_deg = -1000
meas ac dm_low find tdm_db at=100
meas ac dm_fc when tdm_db=0 fall=1
meas ac dm_ph find tdm_ph when tdm_db=0 fall=1
meas ac cm_low find tcm_db at=100
meas ac cm_fc when tcm_db=0 fall=1
meas ac cm_ph find tcm_ph when tcm_db=0 fall=1
let pm_deg = 180 + dm_ph
let cm_pm_deg = 180 + cm_ph
let fc_mhz = dm_fc/1e6
let cm_fc_mhz = cm_fc/1e6
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "fc_mhz = $&fc_mhz"
echo "cm_fc_mhz = $&cm_fc_mhz"
.endc
.end
