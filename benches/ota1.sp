ota1 testbench
* ============================================================================
* ota1.sp  open-loop gain and input noise of ota_fc in ph2
* ============================================================================

.include nodesets.inc

* ----------------------------------------------------------------------------
* OTA1 with its bias, trim DAC, load and servos
* ----------------------------------------------------------------------------
* swing is the differential output that the servo holds. Each swing has a copy
* of its own, because every operating point starts from the nodesets, and the
* one after a change of the servo's target found no solution from outputs at
* rest at ss, 1.08 V, -40 C.
.subckt held_ota drvp inp outp outn vdd swing=0
xbias    ibias vbp vbpc vbnc vbn iref vcmo vcmi vdd 0 bias_mirror
xdac     dlo dlo dlo dlo dlo dlo dlo dlo dlo dhi iref injp injn vdd 0 cal_dac
xota     inp inn outp outn vcmo cmc injp injn vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd 0 ota_fc

* IBIAS comes from a kit pMOS mirror, which cannot drive the pin above VDD
* while the bias is still off during gmin or source stepping.
ibref    bdiode 0      1u
xmbd     bdiode bdiode vdd vdd sg13_lv_pmos w=4u l=8u
xmbo     ibias  bdiode vdd vdd sg13_lv_pmos w=4u l=8u

* trim DAC at mid-range, pushing its common-mode current into the folding nodes
rdlo     dlo    0      1k  noisy=0
rdhi     dhi    vdd    1k  noisy=0

* ph2 (integration) held high, ph1 low
rph1     ph1    0      1k  noisy=0
rph1b    ph1b   vdd    1k  noisy=0
rph2     ph2    vdd    1k  noisy=0
rph2b    ph2b   0      1k  noisy=0

* Each output carries Ci1 in series with Cs1, as in ph2, and its wiring.
xci1p    outp   midp   cap_cmim w=126.5u l=126.5u
xcs1p    midp   0      cap_cmim w=44.72u l=44.72u
xci1n    outn   midn   cap_cmim w=126.5u l=126.5u
xcs1n    midn   0      cap_cmim w=44.72u l=44.72u
rmidp    midp   0      1e12 noisy=0
rmidn    midn   0      1e12 noisy=0
cwirep   outp   0      0.2p
cwiren   outn   0      0.2p
vinn     drvn   inn    0

* DC-only servos
* Each servo integrates its error with a time constant of 1e6 s, so it sets
* the operating point and has no part in .ac and .noise from 0.1 Hz up. Its
* drive is bounded by tanh and CMC is written from VBN, so that Newton's
* iterates keep the gates near their range. CMC is fed through 1e9 H, which
* carries its gate leakage (up to 0.3 nA) at DC and leaves it to the sense
* capacitors above 2 Hz. With CMC held, the common-mode error of an output
* held off balance turned into a differential one and moved the gain there.
bdiff    0      ndiff  i = 1e-6*(v(outn) - v(outp) + {swing})
cdiff    ndiff  0      1
rdiff    ndiff  0      1e10
bdrvp    drvp   0      v = v(vcmi) + 0.025*tanh(v(ndiff)/0.05)
bdrvn    drvn   0      v = v(vcmi) - 0.025*tanh(v(ndiff)/0.05)
bcmo     0      ncmo   i = 1e-6*((v(outp) + v(outn))/2 - v(vcmo))
ccmo     ncmo   0      1
rcmo     ncmo   0      1e10
bdrvc    drvc   0      v = v(vbn) + 0.5*tanh(v(ncmo)/0.5)
lsrvc    drvc   cmc    1e9

* starting values
xbias_start ibias vbp vbpc vbnc vbn iref vcmo vcmi
+           xbias.x xbias.f0 xbias.d0 xbias.f1 xbias.d1 xbias.y1 xbias.y2 xbias.f3 xbias.d3 xbias.f4 xbias.d4 xbias.s3 bias_start
xota_start outp outn cmc injp injn
+           xota.tail xota.topp xota.topn xota.degp xota.degn xota.cstp xota.cstn xota.csbp xota.csbn ota_start swing={swing}
xdac_start xdac.n0 xdac.n1 xdac.n2 xdac.n3 xdac.n4 xdac.n5 xdac.n6 xdac.n7 xdac.n8 xdac.n9
+           xdac.s1 xdac.s2 xdac.s3 xdac.s4 xdac.s5 xdac.s6 xdac.s7 xdac.s8 xdac.s9
+           xdac.t1 xdac.t2 xdac.t3 xdac.t4 xdac.sump xdac.sumn xdac.gatep xdac.gaten xdac.nbias
+           xdac.b9_1 xdac.b9_2 xdac.b9_3 xdac.b9_4 xdac.b9_5 xdac.b8_1 xdac.b8_2 xdac.b8_3 xdac.b8_4 xdac.b8_5
+           xdac.b7_1 xdac.b7_2 xdac.b7_3 xdac.b7_4 xdac.b7_5 xdac.b6_1 xdac.b6_2 xdac.b6_3 xdac.b6_4 xdac.b6_5
+           xdac.b5_1 xdac.b5_2 xdac.b5_3 xdac.b5_4 xdac.b5_5 xdac.b4_1 xdac.b4_2 xdac.b4_3 xdac.b4_4 xdac.b4_5
+           xdac.b3_1 xdac.b3_2 xdac.b3_3 xdac.b3_4 xdac.b3_5 xdac.b2_1 xdac.b2_2 xdac.b2_3 xdac.b2_4 xdac.b2_5
+           xdac.b1_1 xdac.b1_2 xdac.b1_3 xdac.b1_4 xdac.b1_5 xdac.b0_1 xdac.b0_2 xdac.b0_3 xdac.b0_4 xdac.b0_5 dac_start
.nodeset v(ncmo)=0.01 v(bdiode)={vdd-0.6} v(inp)={vdd/4} v(inn)={vdd/4}
.ends held_ota

* ----------------------------------------------------------------------------
* copies and their test sources
* ----------------------------------------------------------------------------
* Each copy is named by the swing a side. x1 reaches +-0.12 V a side at a
* 0.7 FS input, so xp120 and xn120 give the figure and the others the curve.
* Each test source sits in series with INP, so the noise referred to it is the
* OTA's input noise.
vdd      vdd    0      {vdd}
xrest    drv0   in0    out0p  out0n  vdd held_ota swing=0
xp060    drv1   in1    out1p  out1n  vdd held_ota swing=0.12
xp120    drv2   in2    out2p  out2n  vdd held_ota swing=0.24
xn120    drv3   in3    out3p  out3n  vdd held_ota swing=-0.24
xp180    drv4   in4    out4p  out4n  vdd held_ota swing=0.36
xp240    drv5   in5    out5p  out5n  vdd held_ota swing=0.48
vtest    drv0   in0    dc 0 ac 1
vtest1   drv1   in1    dc 0 ac 1
vtest2   drv2   in2    dc 0 ac 1
vtest3   drv3   in3    dc 0 ac 1
vtest4   drv4   in4    dc 0 ac 1
vtest5   drv5   in5    dc 0 ac 1

.control
* Without the transient fallback a failed operating point stops ngspice with
* an error, so the run fails instead of passing on a state that is not a DC
* solution.
set strict_errorhandling
optran 1 1 1 0 10u 0
option itl1=500

* ----------------------------------------------------------------------------
* operating point
* ----------------------------------------------------------------------------
op
let held = vector(6)
let target = vector(6)
let cm = vector(6)
let target[0] = 0
let target[1] = 120
let target[2] = 240
let target[3] = -240
let target[4] = 360
let target[5] = 480
let held[0] = 1e3*(v(out0p) - v(out0n))
let held[1] = 1e3*(v(out1p) - v(out1n))
let held[2] = 1e3*(v(out2p) - v(out2n))
let held[3] = 1e3*(v(out3p) - v(out3n))
let held[4] = 1e3*(v(out4p) - v(out4n))
let held[5] = 1e3*(v(out5p) - v(out5n))
let cm[0] = 1e3*abs((v(out0p) + v(out0n))/2 - v(xrest.vcmo))
let cm[1] = 1e3*abs((v(out1p) + v(out1n))/2 - v(xp060.vcmo))
let cm[2] = 1e3*abs((v(out2p) + v(out2n))/2 - v(xp120.vcmo))
let cm[3] = 1e3*abs((v(out3p) + v(out3n))/2 - v(xn120.vcmo))
let cm[4] = 1e3*abs((v(out4p) + v(out4n))/2 - v(xp180.vcmo))
let cm[5] = 1e3*abs((v(out5p) + v(out5n))/2 - v(xp240.vcmo))
let cm_error_mv = vecmax(cm)
let held_error_mv = vecmax(abs(held - target))
let cmc_leak_pa = 1e12*i(l.xrest.lsrvc)
print v(xrest.vcmo) v(xrest.vcmi) v(xrest.cmc) v(xrest.vbn) v(xrest.injp) v(xrest.injn) v(in0) v(xrest.inn)
print held cm cmc_leak_pa
echo "cm_error_mv = $&cm_error_mv"
echo "held_error_mv = $&held_error_mv"
set held_error = "$&held_error_mv"

* ----------------------------------------------------------------------------
* open-loop gain at rest and with the output held off balance
* ----------------------------------------------------------------------------
ac dec 20 0.1 1g
let gain = (v(out0p) - v(out0n))/(v(in0) - v(xrest.inn))
let gain_mag_db = db(gain)
let gain_ph_deg = 180/pi*cph(gain)
let gain_060 = db((v(out1p) - v(out1n))/(v(in1) - v(xp060.inn)))
let gain_120p = db((v(out2p) - v(out2n))/(v(in2) - v(xp120.inn)))
let gain_120n = db((v(out3p) - v(out3n))/(v(in3) - v(xn120.inn)))
let gain_180 = db((v(out4p) - v(out4n))/(v(in4) - v(xp180.inn)))
let gain_240 = db((v(out5p) - v(out5n))/(v(in5) - v(xp240.inn)))

* Failing values stand until a measure overwrites them.
let gain_db = 0
let ugf_hz = 0
let ugf_ph_deg = 0
let gain_60mv_db = 0
let gain_120mv_high_db = 0
let gain_120mv_low_db = 0
let gain_180mv_db = 0
let gain_240mv_db = 0
meas ac gain_db find gain_mag_db at=10
meas ac gain_60mv_db find gain_060 at=10
meas ac gain_120mv_high_db find gain_120p at=10
meas ac gain_120mv_low_db find gain_120n at=10
meas ac gain_180mv_db find gain_180 at=10
meas ac gain_240mv_db find gain_240 at=10
meas ac ugf_hz when gain_mag_db=0 fall=1
meas ac ugf_ph_deg find gain_ph_deg when gain_mag_db=0 fall=1
let ugf_mhz = ugf_hz/1e6

* The swing figure is the worse sign at the peak, and fails if a servo missed
* its target.
let gain_swing_db = gain_120mv_high_db
if gain_120mv_low_db < gain_swing_db
  let gain_swing_db = gain_120mv_low_db
end
if $held_error > 1
  let gain_swing_db = 0
end
let gain_120mv_db = gain_swing_db
echo "gain_db = $&gain_db"
echo "gain_swing_db = $&gain_swing_db"
echo "gain_60mv_db = $&gain_60mv_db"
echo "gain_120mv_db = $&gain_120mv_db"
echo "gain_180mv_db = $&gain_180mv_db"
echo "gain_240mv_db = $&gain_240mv_db"
echo "ugf_mhz = $&ugf_mhz"
print ugf_ph_deg

* ----------------------------------------------------------------------------
* input-referred noise
* ----------------------------------------------------------------------------
noise v(out0p, out0n) vtest dec 10 1 1meg
setplot noise1
wrdata ota1_noise.txt inoise_spectrum
let noise_1k_nv = 1e6
if abs(frequency[30] - 1000) < 1e-6
  let noise_1k_nv = 1e9*inoise_spectrum[30]
end
echo "noise_1k_nv = $&noise_1k_nv"
.endc
.end
