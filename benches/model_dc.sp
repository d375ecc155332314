* model_dc.sp  DC gains, swings, trim steps and input noise of both OTAs
* The model's fit appends copies of the integrators' capacitor units read from the netlist.

* ----------------------------------------------------------------------------
* supply and bias
* ----------------------------------------------------------------------------
vdd      vdd    0      {vdd}
vbtop    vbtop  0      {vdd}
ibias    vbtop  ibias  1u
rbleak   vbtop  ibias  100meg noisy=0
xbias    ibias vbp vbpc vbnc vbn iref vcmo vcmi vdd 0 bias_mirror

* CMFB phases held in the integrating phase
rph1     ph1    0      1k  noisy=0
rph1b    ph1b   vdd    1k  noisy=0
rph2     ph2    vdd    1k  noisy=0
rph2b    ph2b   0      1k  noisy=0

* ----------------------------------------------------------------------------
* OTA1 with the trim DAC and its phase-2 load
* ----------------------------------------------------------------------------
xota1    inp1 inn1 o1p o1n vcmo cmc1 injp injn vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd 0 ota_fc
xdac     d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 iref injp injn vdd 0 cal_dac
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
rd0      d0s    d0     1k  noisy=0
rd1      d1s    d1     1k  noisy=0
rd2      d2s    d2     1k  noisy=0
rd3      d3s    d3     1k  noisy=0
rd4      d4s    d4     1k  noisy=0
rd5      d5s    d5     1k  noisy=0
rd6      d6s    d6     1k  noisy=0
rd7      d7s    d7     1k  noisy=0
rd8      d8s    d8     1k  noisy=0
rd9      d9s    d9     1k  noisy=0

* Ci1 in series with Cs1 on each output, and wiring
xci1p    o1p    m1p    cap_cmim w=126.5u l=126.5u
xcs1p    m1p    0      cap_cmim w=44.72u l=44.72u
xci1n    o1n    m1n    cap_cmim w=126.5u l=126.5u
xcs1n    m1n    0      cap_cmim w=44.72u l=44.72u
rm1p     m1p    0      1e12 noisy=0
rm1n     m1n    0      1e12 noisy=0
cw1p     o1p    0      0.2p
cw1n     o1n    0      0.2p

* The test source is in series with INP, so the noise referred to it is OTA1's input noise.
vtest1   drv1p  inp1   dc 0 ac 1
vinn1    drv1n  inn1   0

* ----------------------------------------------------------------------------
* OTA2 with its phase-2 load
* ----------------------------------------------------------------------------
xota2    inp2 inn2 o2p o2n vcmo cmc2 vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b vdd 0 ota_fc_quarter
cl2p     o2p    0      0.6p
cl2n     o2n    0      0.6p
vtest2   drv2p  inp2   dc 0 ac 1
vinn2    drv2n  inn2   0

* ----------------------------------------------------------------------------
* DC-only servos
* ----------------------------------------------------------------------------
* Each servo integrates its error with a time constant of 1e6 s: it sets the operating point, where it
* holds the differential output at vtarget, and is off in .ac and .noise. The input drive is limited to
* +-50 mV, so that a target that an OTA cannot reach leaves a DC solution.
vtarget1 target1 0     0
bdf1     0      ndf1   i = 1e-6*(v(target1) - v(o1p) + v(o1n))
cdf1     ndf1   0      1
rdf1     ndf1   0      1e10 noisy=0
bdr1p    drv1p  0      v = v(vcmi) + 0.05*tanh(v(ndf1)/0.1)
bdr1n    drv1n  0      v = v(vcmi) - 0.05*tanh(v(ndf1)/0.1)
bcm1     0      ncm1   i = 1e-6*((v(o1p) + v(o1n))/2 - v(vcmo))
ccm1     ncm1   0      1
rcm1     ncm1   0      1e10 noisy=0
bdc1     dc1    0      v = v(ncm1)
rdc1     dc1    cmc1   1e9  noisy=0

vtarget2 target2 0     0
bdf2     0      ndf2   i = 1e-6*(v(target2) - v(o2p) + v(o2n))
cdf2     ndf2   0      1
rdf2     ndf2   0      1e10 noisy=0
bdr2p    drv2p  0      v = v(vcmi) + 0.05*tanh(v(ndf2)/0.1)
bdr2n    drv2n  0      v = v(vcmi) - 0.05*tanh(v(ndf2)/0.1)
bcm2     0      ncm2   i = 1e-6*((v(o2p) + v(o2n))/2 - v(vcmo))
ccm2     ncm2   0      1
rcm2     ncm2   0      1e10 noisy=0
bdc2     dc2    0      v = v(ncm2)
rdc2     dc2    cmc2   1e9  noisy=0

* ----------------------------------------------------------------------------
* starting values
* ----------------------------------------------------------------------------
.include nodesets.inc
xbias_start ibias vbp vbpc vbnc vbn iref vcmo vcmi
+          xbias.x xbias.f0 xbias.d0 xbias.f1 xbias.d1 xbias.y1 xbias.y2 xbias.f3 xbias.d3 xbias.f4 xbias.d4 xbias.s3 bias_start
xota1_start o1p o1n cmc1 injp injn
+          xota1.tail xota1.topp xota1.topn xota1.degp xota1.degn xota1.cstp xota1.cstn xota1.csbp xota1.csbn ota_start
xota2_start o2p o2n cmc2 xota2.foldp xota2.foldn
+          xota2.tail xota2.topp xota2.topn xota2.degp xota2.degn xota2.cstp xota2.cstn xota2.csbp xota2.csbn ota_start
xdac_start xdac.n0 xdac.n1 xdac.n2 xdac.n3 xdac.n4 xdac.n5 xdac.n6 xdac.n7 xdac.n8 xdac.n9
+          xdac.s1 xdac.s2 xdac.s3 xdac.s4 xdac.s5 xdac.s6 xdac.s7 xdac.s8 xdac.s9 xdac.t1
+          xdac.t2 xdac.t3 xdac.t4 xdac.sump xdac.sumn xdac.gatep xdac.gaten xdac.nbias xdac.b9_1 xdac.b9_2
+          xdac.b9_3 xdac.b9_4 xdac.b9_5 xdac.b8_1 xdac.b8_2 xdac.b8_3 xdac.b8_4 xdac.b8_5 xdac.b7_1 xdac.b7_2
+          xdac.b7_3 xdac.b7_4 xdac.b7_5 xdac.b6_1 xdac.b6_2 xdac.b6_3 xdac.b6_4 xdac.b6_5 xdac.b5_1 xdac.b5_2
+          xdac.b5_3 xdac.b5_4 xdac.b5_5 xdac.b4_1 xdac.b4_2 xdac.b4_3 xdac.b4_4 xdac.b4_5 xdac.b3_1 xdac.b3_2
+          xdac.b3_3 xdac.b3_4 xdac.b3_5 xdac.b2_1 xdac.b2_2 xdac.b2_3 xdac.b2_4 xdac.b2_5 xdac.b1_1 xdac.b1_2
+          xdac.b1_3 xdac.b1_4 xdac.b1_5 xdac.b0_1 xdac.b0_2 xdac.b0_3 xdac.b0_4 xdac.b0_5 dac_start
.nodeset v(ncm1)=0.392 v(ncm2)=0.392

.control
* A failed operating point stops the run, with no fallback to a transient one.
set strict_errorhandling
optran 1 1 1 0 10u 0
option itl1=500

* ----------------------------------------------------------------------------
* trim steps: all bits low, bit 9 alone, each lower bit added to it, all bits high
* ----------------------------------------------------------------------------
op
let supply_now = v(vdd)
set supply = "$&supply_now"
let input_now = v(inp1) - v(inn1)
echo "trim zero $&input_now"
alter vd9 dc = $supply
op
let input_now = v(inp1) - v(inn1)
echo "trim base $&input_now"
foreach bit 0 1 2 3 4 5 6 7 8
  alter vd$bit dc = $supply
  op
  let input_now = v(inp1) - v(inn1)
  echo "trim bit$bit $&input_now"
  alter vd$bit dc = 0
end
foreach bit 0 1 2 3 4 5 6 7 8
  alter vd$bit dc = $supply
end
op
let input_now = v(inp1) - v(inn1)
echo "trim ones $&input_now"
foreach bit 0 1 2 3 4 5 6 7 8
  alter vd$bit dc = 0
end

* ----------------------------------------------------------------------------
* gain and input noise at rest, DAC at mid-range
* ----------------------------------------------------------------------------
op
let cm1_now = 1e3*abs((v(o1p) + v(o1n))/2 - v(vcmo))
let cm2_now = 1e3*abs((v(o2p) + v(o2n))/2 - v(vcmo))
echo "common mode $&cm1_now $&cm2_now"
ac lin 1 10 10
let gain1_now = abs((v(o1p) - v(o1n))/(v(inp1) - v(inn1)))
let gain2_now = abs((v(o2p) - v(o2n))/(v(inp2) - v(inn2)))
let cs1_now = abs(imag(i(vcs1)))/(2*pi*10)
let cs2_now = abs(imag(i(vcs2)))/(2*pi*10)
let ci2_now = abs(imag(i(vci2)))/(2*pi*10)
echo "gain $&gain1_now $&gain2_now"
echo "capacitors $&cs1_now $&cs2_now $&ci2_now"
noise v(o1p, o1n) vtest1 dec 20 1 1meg
setplot previous
wrdata model_noise1.txt inoise_spectrum
noise v(o2p, o2n) vtest2 dec 20 1 1meg
setplot previous
wrdata model_noise2.txt inoise_spectrum

* ----------------------------------------------------------------------------
* output swing, each OTA and polarity swept out from rest
* ----------------------------------------------------------------------------
dc vtarget1 0 0.6 0.025
let output = v(o1p) - v(o1n)
let input = v(inp1) - v(inn1)
wrdata model_swing1p.txt output input
dc vtarget1 0 -0.6 -0.025
let output = v(o1p) - v(o1n)
let input = v(inp1) - v(inn1)
wrdata model_swing1n.txt output input
dc vtarget2 0 0.8 0.025
let output = v(o2p) - v(o2n)
let input = v(inp2) - v(inn2)
wrdata model_swing2p.txt output input
dc vtarget2 0 -0.8 -0.025
let output = v(o2p) - v(o2n)
let input = v(inp2) - v(inn2)
wrdata model_swing2n.txt output input
echo "sweeps done"
.endc
