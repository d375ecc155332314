trim search at DC
* ============================================================================
* offset.sp  OTA1 and the trim DAC at DC, as the search sees them
* ============================================================================
* The script adds the control block: the search, the untrimmed offset and the
* drift readout.

* ----------------------------------------------------------------------------
* blocks
* ----------------------------------------------------------------------------
* The comparator's clock buffer and the blocks come first and in this order in
* every deck of the search, so that each deck draws the same mismatch for them
* at one seed. The comparator sits in reset on OTA1's outputs.
xbckc    ckc    ckc_s  vdd 0 sg13g2_buf_1
xcmp     outp outn ckc q qb vdd 0 comparator
xbias    ibias vbp vbpc vbnc vbn iref vcmo vcmi vdd 0 bias_mirror
xota     inp inn outp outn vcmo cmc injp injn vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd 0 ota_fc
xdac     d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 iref injp injn vdd 0 cal_dac

* ----------------------------------------------------------------------------
* supply, bias current and static controls
* ----------------------------------------------------------------------------
* IBIAS comes from a kit pMOS mirror, which cannot drive the pin above VDD
* while the bias is still off during gmin or source stepping.
vdd      vdd    0      {vdd}
ibref    bdiode 0      1u
xmbd     bdiode bdiode vdd vdd sg13_lv_pmos w=4u l=8u
xmbo     ibias  bdiode vdd vdd sg13_lv_pmos w=4u l=8u

* CMFB phases frozen in the integrating phase, comparator clock low
vckc     ckc_s  0      0
rph1     ph1    0      1k
rph1b    ph1b   vdd    1k
rph2     ph2    vdd    1k
rph2b    ph2b   0      1k

* ----------------------------------------------------------------------------
* trim code drivers
* ----------------------------------------------------------------------------
vd0      d0s    0      0
vd1      d1s    0      0
vd2      d2s    0      0
vd3      d3s    0      0
vd4      d4s    0      0
vd5      d5s    0      0
vd6      d6s    0      0
vd7      d7s    0      0
vd8      d8s    0      0
vd9      d9s    0      0
rd0      d0s    d0     1k
rd1      d1s    d1     1k
rd2      d2s    d2     1k
rd3      d3s    d3     1k
rd4      d4s    d4     1k
rd5      d5s    d5     1k
rd6      d6s    d6     1k
rd7      d7s    d7     1k
rd8      d8s    d8     1k
rd9      d9s    d9     1k

* ----------------------------------------------------------------------------
* DC-only servos
* ----------------------------------------------------------------------------
* The input servo integrates the differential output with a time constant of
* 1e6 s, so every operating point nulls the output and .ac sees OTA1 open. Its
* input, v(vin), is minus the offset. The common-mode servo holds the output
* common mode at VCMO. Both drives are bounded by tanh and CMC is written from
* VBN, so that Newton's iterates keep the gates near their range. CMC is fed
* through 1e9 H, which carries its gate leakage at DC.
bnull    0      nnull  i = 1e-6*(v(outn) - v(outp))
cnull    nnull  0      1
rnull    nnull  0      1e10
bvin     vin    0      v = 0.1*tanh(v(nnull)/0.1)
binp     inp_s  0      v = v(vcmi) + v(vin)/2
binn     inn_s  0      v = v(vcmi) - v(vin)/2
vtest    inp_s  inp_t  dc 0 ac 1
rinp     inp_t  inp    1k
rinn     inn_s  inn    1k

bcm      0      ncm    i = 1e-6*((v(outp) + v(outn))/2 - v(vcmo))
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
.nodeset v(ncm)=0.01 v(bdiode)={vdd-0.6} v(inp)={vdd/4} v(inn)={vdd/4}
