* offset.sp  first OTA and trim DAC at DC, as the trim search sees them
* The script fills in the corner's supply, the comparator's offset and the search.

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
vbias_top vdd_bias 0 {vdd}
ibias vdd_bias ibias 1u
rbias_leak vdd_bias ibias 100meg
xbias ibias vbp vbpc vbnc vbn iref vcmo vcmi vdd 0 bias_mirror

* ----------------------------------------------------------------------------
* OTA1 in calibration, inputs at VCMI
* ----------------------------------------------------------------------------
* The input servo acts at DC alone (1e9 s), so the operating point nulls the output while .ac sees the OTA open.
einp inp_dc vcmi servo 0 0.5
einn inn_dc vcmi servo 0 -0.5
vacp inp inp_dc dc 0 ac 0.5
vacn inn inn_dc dc 0 ac -0.5
xota inp inn outp outn vcmo cmc injp injn vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd 0 ota_fc
eservo servo_drive 0 outp outn -1
rservo servo_drive servo 1e9
cservo servo 0 1

* common-mode servo on CMC, DC alone
* An integrating servo, or a gain of 500, let some seeds settle on a false operating point or none, so this servo
* is proportional with a gain of 20. It leaves the output common mode about 6 mV from VCMO (see offset_bias_point).
ecm cmc_drive vbn cm_error 0 20
ecmsense cm_error 0 value={(v(outp) + v(outn)) / 2 - v(vcmo)}
rcm cmc_drive cmc 1e9
ccm cmc 0 1

* CMFB phases frozen in the integrating phase
rph1 ph1 0 1k
rph1b ph1b vdd 1k
rph2 ph2 vdd 1k
rph2b ph2b 0 1k

* load in calibration: the mux and the equaliser
cload_p outp 0 0.3p
cload_n outn 0 0.3p

* ----------------------------------------------------------------------------
* trim DAC with its code drivers
* ----------------------------------------------------------------------------
xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 iref injp injn vdd 0 cal_dac
vd0 d0_src 0 0
vd1 d1_src 0 0
vd2 d2_src 0 0
vd3 d3_src 0 0
vd4 d4_src 0 0
vd5 d5_src 0 0
vd6 d6_src 0 0
vd7 d7_src 0 0
vd8 d8_src 0 0
vd9 d9_src 0 0
rd0 d0_src d0 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rd4 d4_src d4 1k
rd5 d5_src d5 1k
rd6 d6_src d6 1k
rd7 d7_src d7 1k
rd8 d8_src d8 1k
rd9 d9_src d9 1k

* starting point of every operating point, from the typical corner
.nodeset v(vbp)={vdd-0.455} v(vbpc)={vdd-0.62} v(vbnc)=0.52 v(vbn)=0.34 v(injp)=0.2 v(injn)=0.2 v(xbias.x)=0
+ v(outp)={vdd/2} v(outn)={vdd/2} v(cmc)=0.34 v(inp)={vdd/4} v(inn)={vdd/4}
+ v(iref)={vdd-0.42} v(xdac.sump)={vdd-0.1} v(xdac.sumn)={vdd-0.1} v(xdac.gatep)={vdd-0.4} v(xdac.gaten)={vdd-0.4} v(xdac.n9)=0.44
