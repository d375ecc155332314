trim decision in the calibration configuration
* ============================================================================
* offset_decision.sp  decision gain of the trim, clocked transient
* ============================================================================
* One decision step as the controller runs it: the input steps by step_in as
* the trial bit is set with the equaliser high, the equaliser is released one
* clock later, and the comparator fires 4.5 clocks after the release, at the
* rising edge whose result the controller samples half a clock later. The
* script sets period, clock_start (the start of the first rising clock edge),
* step_in, step_at and release (both just after falling edges) and stop_time.

* ----------------------------------------------------------------------------
* blocks
* ----------------------------------------------------------------------------
* The comparator's clock buffer and the next four blocks come first and in
* this order in every deck of the search, so that each deck draws the same
* mismatch for them at one seed.
* sc_int1 is in calibration: its summing nodes float once RSTS falls, and
* OTAP and OTAN, which its tie switches hold at VCMI, are left to the input
* servo's source, which carries the null and the step.
xbckc    ckc    ckc_s  vdd 0 sg13g2_buf_1
xcmp     cmpp cmpn ckc q qb vdd 0 comparator
xbias    ibias vbp vbpc vbnc vbn iref vcmo vcmi vdd 0 bias_mirror
xota     inp inn outp outn vcmo cmc injp injn vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd 0 ota_fc
xdac     dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi iref injp injn vdd 0 cal_dac
xsc      in in vrefp vrefn vcmi tiep tien outp outn ph1s ph1sb ph1 ph2e1 refp refpb refn refnb
+        cald calb eqd eqb rsts rst1 rst1b vdd 0 sc_int1
xmux     outp outn x2 x2 cald calb cmpp cmpn vdd 0 cmp_mux

* wiring between blocks, as in the levels above, with the drains of sc_int2's
* open x1 switches on the outputs
cw_outp  outp   0      25f
cw_outn  outn   0      25f
cw_cmpp  cmpp   0      10f
cw_cmpn  cmpn   0      10f
cw_injp  injp   0      10f
cw_injn  injn   0      10f
cw_tiep  tiep   0      10f
cw_tien  tien   0      10f

* ----------------------------------------------------------------------------
* supply, bias current, references and idle inputs
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
ibref    bdiode 0      1u
xmbd     bdiode bdiode vdd vdd sg13_lv_pmos w=4u l=8u
xmbo     ibias  bdiode vdd vdd sg13_lv_pmos w=4u l=8u
vrefp    refp_s 0      {vdd/2 + 0.3}
rrefp    refp_s vrefp  100
vrefn    refn_s 0      {vdd/2 - 0.3}
rrefn    refn_s vrefn  100
vbridge  in_s   0      {vdd/2}
rbridge  in_s   in     1k
vx2      x2_s   0      {vdd/2}
rx2      x2_s   x2     10k
rdlo     dlo    0      1k
rdhi     dhi    vdd    1k

* ----------------------------------------------------------------------------
* calibration controls held
* ----------------------------------------------------------------------------
rcald    cald   vdd    1k
rcalb    calb   0      1k
rph1s    ph1s   0      1k
rph1sb   ph1sb  vdd    1k
rph2e1   ph2e1  0      1k
rrefpd   refp   0      1k
rrefpb   refpb  vdd    1k
rrefnd   refn   0      1k
rrefnb   refnb  vdd    1k
rrst1    rst1   0      1k
rrst1b   rst1b  vdd    1k

* ----------------------------------------------------------------------------
* clocked controls through kit cells
* ----------------------------------------------------------------------------
* The comparator clock rises and ph2 falls at each rising clock edge, and ph1
* rises 1 ns after ph2 has fallen. ph1 falls and ph2 rises likewise at each
* falling edge. The controller's outputs change 1 ns after an edge, so every
* edge lies in the step cap's fine grid. The early phase that opens Cs1's
* bottom plate is taken from ph1, since Cs1 is cut from the summing node in
* calibration.
* Every node is tied to ground through 1 TOhm (a picoampere at 1 V). The
* comparator's tail floats while its clock is low, and without the tie Newton
* took 27 iterations a point there at ss, 1.08 V, 85 C.
.include step_cap.inc
.option rshunt=1e12
vckc     ckc_s  0      pulse(0 {vdd} {clock_start} 5n 5n {period/2-5n} {period})
vph1     ph1_s  0      pulse(0 {vdd} {clock_start+6n} 5n 5n {period/2-11n} {period})
vph2     ph2_s  0      pulse({vdd} 0 {clock_start} 5n 5n {period/2+1n} {period})
veq      eq_s   0      pwl(0 {vdd} {release+1n} {vdd} {release+6n} 0)
vrsts    rsts_s 0      pwl(0 {vdd} {step_at+period/2+1n} {vdd} {step_at+period/2+6n} 0)
xbph1    ph1    ph1_s  vdd 0 sg13g2_buf_1
xbph2    ph2    ph2_s  vdd 0 sg13g2_buf_1
xiph1    ph1b   ph1    vdd 0 sg13g2_inv_1
xiph2    ph2b   ph2    vdd 0 sg13g2_inv_1
xieqb    eqb    eq_s   vdd 0 sg13g2_inv_1
xieqd    eqd    eqb    vdd 0 sg13g2_inv_1
xbrsts   rsts   rsts_s vdd 0 sg13g2_buf_1
xiq      q_load q      vdd 0 sg13g2_inv_1
xiqb     qb_load qb    vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* DC-only servos and the input step
* ----------------------------------------------------------------------------
* The input servo nulls the output at the operating point, with the
* equaliser closed, and stays frozen through the transient (1e6 s). The
* common-mode servo sets CMC where the SC-CMFB holds it in steady state, with
* the refresh capacitors' voltage (output less CMC) equal to VCMO less VBN,
* so that the transient starts settled. CMC is fed through 1e9 H, which
* carries its gate leakage.
bnull    0      nnull  i = 1e-6*(v(outn) - v(outp))
cnull    nnull  0      1
rnull    nnull  0      1e10
bvin     vin    0      v = 0.1*tanh(v(nnull)/0.1)
vstep    step   0      pwl(0 0 {step_at+1n} 0 {step_at+6n} {step_in})
binp     inp_s  0      v = v(vcmi) + (v(vin) + v(step))/2
binn     inn_s  0      v = v(vcmi) - (v(vin) + v(step))/2
rinp     inp_s  inp    1k
rinn     inn_s  inn    1k

bcm      0      ncm    i = 1e-6*((v(outp) + v(outn))/2 - v(cmc) - v(vcmo) + v(vbn))
ccm      ncm    0      1
rcm      ncm    0      1e10
bcmc     cmc_s  0      v = v(vbn) + 0.5*tanh(v(ncm)/0.5)
lcmc     cmc_s  cmc    1e9

* ----------------------------------------------------------------------------
* starting values
* ----------------------------------------------------------------------------
.include nodesets.inc
xcmp_start  q qb
+           xcmp.latch_p xcmp.latch_n xcmp.dp xcmp.dn xcmp.set xcmp.reset xcmp.set_b xcmp.reset_b xcmp.qx xcmp.qbx comparator_start
xbias_start ibias vbp vbpc vbnc vbn iref vcmo vcmi
+           xbias.x xbias.f0 xbias.d0 xbias.f1 xbias.d1 xbias.y1 xbias.y2 xbias.f3 xbias.d3 xbias.f4 xbias.d4 xbias.s3 bias_start
xota_start  outp outn cmc injp injn
+           xota.tail xota.topp xota.topn xota.degp xota.degn xota.cstp xota.cstn xota.csbp xota.csbn ota_start
xdac_start  xdac.n0 xdac.n1 xdac.n2 xdac.n3 xdac.n4 xdac.n5 xdac.n6 xdac.n7 xdac.n8 xdac.n9
+           xdac.s1 xdac.s2 xdac.s3 xdac.s4 xdac.s5 xdac.s6 xdac.s7 xdac.s8 xdac.s9
+           xdac.t1 xdac.t2 xdac.t3 xdac.t4 xdac.sump xdac.sumn xdac.gatep xdac.gaten xdac.nbias
+           xdac.b9_1 xdac.b9_2 xdac.b9_3 xdac.b9_4 xdac.b9_5 xdac.b8_1 xdac.b8_2 xdac.b8_3 xdac.b8_4 xdac.b8_5
+           xdac.b7_1 xdac.b7_2 xdac.b7_3 xdac.b7_4 xdac.b7_5 xdac.b6_1 xdac.b6_2 xdac.b6_3 xdac.b6_4 xdac.b6_5
+           xdac.b5_1 xdac.b5_2 xdac.b5_3 xdac.b5_4 xdac.b5_5 xdac.b4_1 xdac.b4_2 xdac.b4_3 xdac.b4_4 xdac.b4_5
+           xdac.b3_1 xdac.b3_2 xdac.b3_3 xdac.b3_4 xdac.b3_5 xdac.b2_1 xdac.b2_2 xdac.b2_3 xdac.b2_4 xdac.b2_5
+           xdac.b1_1 xdac.b1_2 xdac.b1_3 xdac.b1_4 xdac.b1_5 xdac.b0_1 xdac.b0_2 xdac.b0_3 xdac.b0_4 xdac.b0_5 dac_start
.nodeset v(ncm)=0.01 v(bdiode)={vdd-0.6} v(inp)={vdd/4} v(inn)={vdd/4} v(cmpp)={vdd/2} v(cmpn)={vdd/2}
.nodeset v(xsc.sp)={vdd/4} v(xsc.sn)={vdd/4} v(xsc.rp)={vdd/4} v(xsc.rn)={vdd/4} v(tiep)={vdd/4} v(tien)={vdd/4}
