ota1 testbench
* ============================================================================
* ota1.sp  open-loop gain and input noise of ota_fc in ph2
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

* Each output carries Ci1 in series with Cs1, as in ph2, and its wiring.
xci1p    outp   midp   cap_cmim w=89.44u l=89.44u
xcs1p    midp   0      cap_cmim w=44.72u l=44.72u
xci1n    outn   midn   cap_cmim w=89.44u l=89.44u
xcs1n    midn   0      cap_cmim w=44.72u l=44.72u
rmidp    midp   0      1e12 noisy=0
rmidn    midn   0      1e12 noisy=0
cwirep   outp   0      0.2p
cwiren   outn   0      0.2p

* The test source sits in series with INP, so the noise referred to it is the OTA's input noise.
vtest    drvp   inp    dc 0 ac 1
vinn     drvn   inn    0

* ----------------------------------------------------------------------------
* DC-only servos
* ----------------------------------------------------------------------------
* Each servo integrates its error with a time constant of 1e6 s, so it sets the
* operating point and has no part in .ac and .noise from 0.1 Hz up.
bdiff    0      ndiff  i = 1e-6*(v(outn) - v(outp))
cdiff    ndiff  0      1
rdiff    ndiff  0      1e10
bdrvp    drvp   0      v = v(vcmi) + v(ndiff)/2
bdrvn    drvn   0      v = v(vcmi) - v(ndiff)/2

bcmo     0      ncmo   i = 1e-6*((v(outp) + v(outn))/2 - v(vcmo))
ccmo     ncmo   0      1
rcmo     ncmo   0      1e10
bdrvc    drvc   0      v = v(ncmo)
rsrvc    drvc   cmc    1e9  noisy=0

* Start values near the bias point are needed, because ss_cold does not converge from zero.
.nodeset v(ncmo)=0.34 v(cmc)=0.34 v(outp)={vdd/2} v(outn)={vdd/2}
+ v(vbp)={vdd-0.455} v(vbpc)={vdd-0.62} v(vbnc)=0.52 v(vbn)=0.34 v(injp)=0.2 v(injn)=0.2 v(xbias.x)=0
+ v(iref)={vdd-0.42} v(xdac.sump)={vdd-0.1} v(xdac.sumn)={vdd-0.1} v(xdac.gatep)={vdd-0.4} v(xdac.gaten)={vdd-0.4} v(xdac.n9)=0.44

.control
* Without the transient fallback a failed operating point stops ngspice with an error,
* so the run fails instead of passing on a state that is not a DC solution.
set strict_errorhandling
optran 1 1 1 0 10u 0
option itl1=500

* ----------------------------------------------------------------------------
* operating point
* ----------------------------------------------------------------------------
op
let cm_error_mv = 1e3*abs((v(outp) + v(outn))/2 - v(vcmo))
let diff_error_mv = 1e3*abs(v(outp) - v(outn))
print v(vcmo) v(vcmi) v(cmc) v(vbn) v(injp) v(injn) v(inp) v(inn) diff_error_mv
echo "cm_error_mv = $&cm_error_mv"

* ----------------------------------------------------------------------------
* open-loop gain
* ----------------------------------------------------------------------------
ac dec 20 0.1 1g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_mag_db = db(gain)
let gain_ph_deg = 180/pi*cph(gain)

* Failing values stand until a measure overwrites them.
let gain_db = 0
let ugf_hz = 0
let ugf_ph_deg = 0
meas ac gain_db find gain_mag_db at=10
meas ac ugf_hz when gain_mag_db=0 fall=1
meas ac ugf_ph_deg find gain_ph_deg when gain_mag_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
print ugf_ph_deg

* ----------------------------------------------------------------------------
* input-referred noise
* ----------------------------------------------------------------------------
noise v(outp, outn) vtest dec 10 1 1meg
setplot noise1
wrdata ota1_noise.txt inoise_spectrum
let noise_1k_nv = 1e6
if abs(frequency[30] - 1000) < 1e-6
  let noise_1k_nv = 1e9*inoise_spectrum[30]
end
echo "noise_1k_nv = $&noise_1k_nv"
.endc
.end
