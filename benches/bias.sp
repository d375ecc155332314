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
ibias    0      ibsrc  1u
rbsrc    ibsrc  0      100meg
rbias    ibsrc  ibin   10k
vibias   ibin   ibias  0
xbias    ibias vbp vbpc vbnc vbn iref vcmo vcmi vddb 0 bias_mirror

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
cload1p  o1p   0     2.6p
cload1n  o1n   0     2.6p
cload2p  o2p   0     0.6p
cload2n  o2n   0     0.6p

* DC-only servos hold each OTA at its operating point (time constants of 1e6 s).
bcm1     0      ncm1   i = 1e-6*((v(o1p) + v(o1n))/2 - v(vcmo))
ccm1     ncm1   0      1
rcm1     ncm1   0      1e10
bdrc1    drc1   0      v = v(ncm1)
rsrc1    drc1   cmc1   1e9
bcm2     0      ncm2   i = 1e-6*((v(o2p) + v(o2n))/2 - v(vcmo))
ccm2     ncm2   0      1
rcm2     ncm2   0      1e10
bdrc2    drc2   0      v = v(ncm2)
rsrc2    drc2   cmc2   1e9
bdf1     0      ndf1   i = 1e-6*(v(o1n) - v(o1p))
cdf1     ndf1   0      1
rdf1     ndf1   0      1e10
bdr1p    in1p   0      v = v(vcmi) + v(ndf1)
bdr1n    in1n   0      v = v(vcmi) - v(ndf1)
bdf2     0      ndf2   i = 1e-6*(v(o2n) - v(o2p))
cdf2     ndf2   0      1
rdf2     ndf2   0      1e10
bdr2p    in2p   0      v = v(vcmi) + v(ndf2)
bdr2n    in2n   0      v = v(vcmi) - v(ndf2)

* Start values near the bias point are needed, because ss_cold does not converge from zero.
.nodeset v(ncm1)=0.34 v(cmc1)=0.34 v(ncm2)=0.34 v(cmc2)=0.34
+ v(o1p)={vdd/2} v(o1n)={vdd/2} v(o2p)={vdd/2} v(o2n)={vdd/2}
+ v(vbp)={vdd-0.455} v(vbpc)={vdd-0.62} v(vbnc)=0.52 v(vbn)=0.34 v(injp)=0.2 v(injn)=0.2 v(xbias.x)=0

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
set iref_nominal = "$&iref_dac_ua"
dc vdac 1.32 0.4 -0.01
let iref_sweep_ua = 1e6*i(viref)
let iref_0v3_ua = 0
meas dc iref_0v3_ua find iref_sweep_ua when v(iref)=0.3
let iref_droop_pct = 100*abs(1 - iref_0v3_ua/$iref_nominal)
echo "iref_0v3_ua = $&iref_0v3_ua"
echo "iref_droop_pct = $&iref_droop_pct"
.endc
.end
