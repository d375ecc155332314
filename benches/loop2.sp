* loop2.sp  second integrator's loop gains in phase 2
* ============================================================================
* loop2.sp  differential and common-mode loop gain of integrator 2 in phase 2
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
* No DAC injects into this OTA. IREF_DAC is loaded by a copy of the DAC's input
* diode, because an open sink output has no operating point to start from.
xirefa   iref_a iref_a vdd vdd sg13_lv_pmos w=4u l=4u ng=2
xirefr   iref_r iref_r vdd vdd sg13_lv_pmos w=4u l=4u ng=2
vrefp    refp_s 0      {vdd/2 + 0.3}
rrefp    refp_s vrefp  100 noisy=0
vrefn    refn_s 0      {vdd/2 - 0.3}
rrefn    refn_s vrefn  100 noisy=0

* ----------------------------------------------------------------------------
* switch controls held in phase 2 with D high
* ----------------------------------------------------------------------------
rhi1 ph2 vdd 1k
rhi2 ph1b vdd 1k
rhi3 ph1sb vdd 1k
rhi4 ph2e vdd 1k
rhi5 refp vdd 1k
rhi6 refnb vdd 1k
rhi7 calb vdd 1k
rhi8 eqb vdd 1k
rhi9 rst2b vdd 1k
rlo1 ph1 0 1k
rlo2 ph2b 0 1k
rlo3 ph1s 0 1k
rlo4 ph1e 0 1k
rlo5 refpb 0 1k
rlo6 refn 0 1k
rlo7 cald 0 1k
rlo8 eqd 0 1k
rlo9 rst2 0 1k

* ----------------------------------------------------------------------------
* A: loop broken at the OTA inputs, the summing side loaded by replica R
* ----------------------------------------------------------------------------
vx1      x1_s   0      {vdd/2}
rx1p     x1_s   x1p    10k noisy=0
rx1n     x1_s   x1n    10k noisy=0
xsc_a    x1p x1n vrefp vrefn vcmi vcmo ret_p ret_n aoutp aoutn ph1 ph1b ph2 ph2b ph1s ph1sb ph1e ph2e
+        refp refpb refn refnb rst2 rst2b vdd 0 sc_int2
xota_a   ainp ainn aoutp aoutn vcmo acmc vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd 0 ota_fc_quarter
xmux     x1p x1n aoutp aoutn cald calb cmpp cmpn vdd 0 cmp_mux
xcmp     cmpp cmpn ph1 q qb vdd 0 comparator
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
xota_r   ret_p ret_n routp routn vcmo_r rcmc vbp_r vbpc_r vbnc_r vbn_r ph1 ph1b ph2 ph2b vdd 0 ota_fc_quarter
crp      routp  0      1p
crn      routn  0      1p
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
xota_a_start aoutp aoutn acmc xota_a.foldp xota_a.foldn
+           xota_a.tail xota_a.topp xota_a.topn xota_a.degp xota_a.degn xota_a.cstp xota_a.cstn xota_a.csbp xota_a.csbn ota_start
xota_r_start routp routn rcmc xota_r.foldp xota_r.foldn
+           xota_r.tail xota_r.topp xota_r.topn xota_r.degp xota_r.degn xota_r.cstp xota_r.cstn xota_r.csbp xota_r.csbn ota_start
xcmp_start q qb
+           xcmp.latch_p xcmp.latch_n xcmp.dp xcmp.dn xcmp.set xcmp.reset xcmp.set_b xcmp.reset_b xcmp.qx xcmp.qbx comparator_start
.nodeset v(nacm)=0.02 v(nrcc)=0.02 v(nrcm)=0 v(bdiode)={vdd-0.6}
.nodeset v(ret_p)={vdd/4} v(ret_n)={vdd/4} v(ainp)={vdd/4} v(ainn)={vdd/4}
.nodeset v(xsc_a.ap)={vdd/2} v(xsc_a.an)={vdd/2} v(xsc_a.bp)={vdd/2+0.3} v(xsc_a.bn)={vdd/2-0.3} v(xsc_a.rp)={vdd/4} v(xsc_a.rn)={vdd/4}
.nodeset v(cmpp)={vdd/2} v(cmpn)={vdd/2}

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
