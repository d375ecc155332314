bias testbench
* ============================================================================
* bias.sp  DC operating point of bias_mirror with its real loads
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and bias current
* ----------------------------------------------------------------------------
vddb     vddb   0      {vdd}
vdd1     vdd1   0      {vdd}
vdd2     vdd2   0      {vdd}
vddd     vddd   0      {vdd}
vdac     vdac   0      {vdd}
vibias   ibin   ibias  0
xbias    ibias vbp vbpc vbnc vbn iref vcmo vcmi vddb 0 bias_mirror

* IBIAS comes from a kit pMOS mirror on its own supply, which cannot drive the
* pin above VDD while the bias is still off during gmin or source stepping.
vbtop    vbtop  0      {vdd}
ibref    bdiode 0      1u
xmbd     bdiode bdiode vbtop vbtop sg13_lv_pmos w=4u l=8u
xmbo     ibin   bdiode vbtop vbtop sg13_lv_pmos w=4u l=8u

* ph2 (integration) is held high, ph1 low
rph1     ph1    0      1k
rph1b    ph1b   vddd   1k
rph2     ph2    vddd   1k
rph2b    ph2b   0      1k

* ----------------------------------------------------------------------------
* DAC reference and output mirrors
* ----------------------------------------------------------------------------
* trim DAC at mid-range; viref measures the bias mirror's sink current
viref    irefd  iref   0
xdac     dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi irefd injp injn vdac 0 cal_dac
rdlo     dlo    0      1k
rdhi     dhi    vdac   1k

* ----------------------------------------------------------------------------
* ota_fc and ota_fc_quarter
* ----------------------------------------------------------------------------
xota1    in1p  in1n  o1p o1n vcmo cmc1 injp injn vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd1 0 ota_fc
xota2    in2p  in2n  o2p o2n vcmo cmc2 vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd2 0 ota_fc_quarter
cload1p  o1p   0     2.9p
cload1n  o1n   0     2.9p
cload2p  o2p   0     0.6p
cload2n  o2n   0     0.6p

* DC-only servos hold each OTA at its operating point (time constants of 1e6 s).
* Their drives are bounded by tanh, and CMC is written from VBN.
bcm1     0      ncm1   i = 1e-6*((v(o1p) + v(o1n))/2 - v(vcmo))
ccm1     ncm1   0      1
rcm1     ncm1   0      1e10
bdrc1    drc1   0      v = v(vbn) + 0.5*tanh(v(ncm1)/0.5)
rsrc1    drc1   cmc1   1e9
bcm2     0      ncm2   i = 1e-6*((v(o2p) + v(o2n))/2 - v(vcmo))
ccm2     ncm2   0      1
rcm2     ncm2   0      1e10
bdrc2    drc2   0      v = v(vbn) + 0.5*tanh(v(ncm2)/0.5)
rsrc2    drc2   cmc2   1e9
bdf1     0      ndf1   i = 1e-6*(v(o1n) - v(o1p))
cdf1     ndf1   0      1
rdf1     ndf1   0      1e10
bdr1p    in1p   0      v = v(vcmi) + 0.025*tanh(v(ndf1)/0.05)
bdr1n    in1n   0      v = v(vcmi) - 0.025*tanh(v(ndf1)/0.05)
bdf2     0      ndf2   i = 1e-6*(v(o2n) - v(o2p))
cdf2     ndf2   0      1
rdf2     ndf2   0      1e10
bdr2p    in2p   0      v = v(vcmi) + 0.025*tanh(v(ndf2)/0.05)
bdr2n    in2n   0      v = v(vcmi) - 0.025*tanh(v(ndf2)/0.05)

* ----------------------------------------------------------------------------
* starting values
* ----------------------------------------------------------------------------
.include nodesets.inc
xbias_start ibias vbp vbpc vbnc vbn iref vcmo vcmi
+           xbias.x xbias.f0 xbias.d0 xbias.f1 xbias.d1 xbias.y1 xbias.y2 xbias.f3 xbias.d3 xbias.f4 xbias.d4 xbias.s3 bias_start
xota1_start o1p o1n cmc1 injp injn
+           xota1.tail xota1.topp xota1.topn xota1.degp xota1.degn xota1.cstp xota1.cstn xota1.csbp xota1.csbn ota_start
xota2_start o2p o2n cmc2 xota2.foldp xota2.foldn
+           xota2.tail xota2.topp xota2.topn xota2.degp xota2.degn xota2.cstp xota2.cstn xota2.csbp xota2.csbn ota_start
xdac_start xdac.n0 xdac.n1 xdac.n2 xdac.n3 xdac.n4 xdac.n5 xdac.n6 xdac.n7 xdac.n8 xdac.n9
+           xdac.s1 xdac.s2 xdac.s3 xdac.s4 xdac.s5 xdac.s6 xdac.s7 xdac.s8 xdac.s9
+           xdac.t1 xdac.t2 xdac.t3 xdac.t4 xdac.sump xdac.sumn xdac.gatep xdac.gaten xdac.nbias
+           xdac.b9_1 xdac.b9_2 xdac.b9_3 xdac.b9_4 xdac.b9_5 xdac.b8_1 xdac.b8_2 xdac.b8_3 xdac.b8_4 xdac.b8_5
+           xdac.b7_1 xdac.b7_2 xdac.b7_3 xdac.b7_4 xdac.b7_5 xdac.b6_1 xdac.b6_2 xdac.b6_3 xdac.b6_4 xdac.b6_5
+           xdac.b5_1 xdac.b5_2 xdac.b5_3 xdac.b5_4 xdac.b5_5 xdac.b4_1 xdac.b4_2 xdac.b4_3 xdac.b4_4 xdac.b4_5
+           xdac.b3_1 xdac.b3_2 xdac.b3_3 xdac.b3_4 xdac.b3_5 xdac.b2_1 xdac.b2_2 xdac.b2_3 xdac.b2_4 xdac.b2_5
+           xdac.b1_1 xdac.b1_2 xdac.b1_3 xdac.b1_4 xdac.b1_5 xdac.b0_1 xdac.b0_2 xdac.b0_3 xdac.b0_4 xdac.b0_5 dac_start
.nodeset v(ncm1)=0.1 v(ncm2)=0.02 v(bdiode)={vdd-0.6}

.control
* Without the transient fallback a failed operating point stops ngspice with an error.
set strict_errorhandling
optran 1 1 1 0 10u 0
option itl1=500
op

* ----------------------------------------------------------------------------
* branch currents
* ----------------------------------------------------------------------------
let ibias_ua     = 1e6*i(vibias)
let i_vbn_ua     = 1e6*@n.xbias.xmn0.nsg13_lv_nmos[ids]
let i_vbp_ua     = 1e6*@n.xbias.xmn1.nsg13_lv_nmos[ids]
let i_vbnc_ua    = 1e6*@n.xbias.xmd2.nsg13_lv_nmos[ids]
let i_vbpc_ua    = 1e6*@n.xbias.xmn3.nsg13_lv_nmos[ids]
let iref_dac_ua  = 1e6*i(viref)
let supply_ua    = -1e6*i(vddb)
let string_ua    = supply_ua - 1e6*(@n.xbias.xmp1.nsg13_lv_pmos[ids] + @n.xbias.xmp2.nsg13_lv_pmos[ids] + @n.xbias.xmd3.nsg13_lv_pmos[ids])
let mirror_ua    = ibias_ua + supply_ua - string_ua
let ota1_tail_ua = 1e6*@n.xota1.xmtail.nsg13_lv_pmos[ids]
let ota1_sink_ua = 1e6*(@n.xota1.xmsp.nsg13_lv_nmos[ids] + @n.xota1.xmtp.nsg13_lv_nmos[ids])
let ota1_ua      = -1e6*i(vdd1)
let ota2_tail_ua = 1e6*@n.xota2.xmtail.nsg13_lv_pmos[ids]
let ota2_ua      = -1e6*i(vdd2)
let vcmo_error_mv = 1e3*abs(v(vcmo) - v(vddb)/2)
let vcmi_error_mv = 1e3*abs(v(vcmi) - v(vddb)/4)
print v(vbp) v(vbpc) v(vbnc) v(vbn) v(vcmo) v(vcmi) v(iref) v(injp) v(injn) v(cmc1) v(cmc2)

echo "ibias_ua = $&ibias_ua"
echo "i_vbn_ua = $&i_vbn_ua"
echo "i_vbp_ua = $&i_vbp_ua"
echo "i_vbnc_ua = $&i_vbnc_ua"
echo "i_vbpc_ua = $&i_vbpc_ua"
echo "iref_dac_ua = $&iref_dac_ua"
echo "string_ua = $&string_ua"
echo "mirror_ua = $&mirror_ua"
echo "supply_ua = $&supply_ua"
echo "ota1_tail_ua = $&ota1_tail_ua"
echo "ota1_sink_ua = $&ota1_sink_ua"
echo "ota1_ua = $&ota1_ua"
echo "ota2_tail_ua = $&ota2_tail_ua"
echo "ota2_ua = $&ota2_ua"
echo "vcmo_error_mv = $&vcmo_error_mv"
echo "vcmi_error_mv = $&vcmi_error_mv"

* ----------------------------------------------------------------------------
* IREF_DAC compliance
* ----------------------------------------------------------------------------
* Lowering the supply of the DAC stand-in walks the IREF_DAC pin down towards VSS.
* The sweep starts at the corner's supply, where the nodesets hold.
set iref_nominal = "$&iref_dac_ua"
let vstart = v(vddb)
dc vdac $&vstart 0.4 -0.01
let iref_sweep_ua = 1e6*i(viref)
let iref_0v3_ua = 0
meas dc iref_0v3_ua find iref_sweep_ua when v(iref)=0.3
let iref_droop_pct = 100*abs(1 - iref_0v3_ua/$iref_nominal)
echo "iref_0v3_ua = $&iref_0v3_ua"
echo "iref_droop_pct = $&iref_droop_pct"
.endc
.end
