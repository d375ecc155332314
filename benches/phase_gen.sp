* phase_gen.sp  non-overlap and early-phase lead of the phase generator
* ============================================================================
* phase_gen.sp  phase timing, strict and with the long benches' settings
* ============================================================================
.param clock_start=0.5u
.include step_cap.inc

* ----------------------------------------------------------------------------
* supplies and clock
* ----------------------------------------------------------------------------
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {clock_start} 5n 5n {0.5/256k-5n} {1/256k})
rclk clk_src clk_r 1k
xclkbuf clk clk_r vdd 0 sg13g2_buf_2
vcal cal 0 0
veq eq 0 0
vrst rst 0 0
xd d dsrc vdd 0 sg13g2_buf_1
xdb db dsrc vdd 0 sg13g2_inv_1
vd dsrc 0 {vdd}
xdinv dsrc_b dsrc vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* phase generator with the switch gates it drives
* ----------------------------------------------------------------------------
xdut clk cal eq rst d db ph1 ph1b ph2 ph2b ph1e ph2e ph2e1 ph1s ph1sb refp refpb refn refnb ckc clkn
+ cald calb eqd eqb rsts rst1 rst1b rst2 rst2b vdd 0 phase_gen

* Estimated gate loads of the transmission gates and nMOS switches on each line
cl1 ph1 0 60f
cl1b ph1b 0 60f
cl2 ph2 0 60f
cl2b ph2b 0 60f
cl1e ph1e 0 80f
cl2e ph2e 0 40f
cl2e1 ph2e1 0 40f
cl1s ph1s 0 80f
cl1sb ph1sb 0 80f
clrp refp 0 60f
clrpb refpb 0 60f
clrn refn 0 60f
clrnb refnb 0 60f
clck ckc 0 10f
clclkn clkn 0 200f

.control
* ----------------------------------------------------------------------------
* timing, from the second clock on
* ----------------------------------------------------------------------------
* Delays are signed off at reltol 1e-3, chgtol 1e-16 and trtol 0.15 (plot tran1). The second run (tran2)
* repeats them at the settings of whole and the decision decks, the third (tran3) at those of track, and
* delay_error_pct and delay_error_track_pct are their largest departures.
option reltol=1e-3 chgtol=1e-16 trtol=0.15
tran 20n 12u 0 20n
let half_vdd = v(vdd)[0] / 2
set half = "$&half_vdd"
foreach pass 1 2 3
  if $pass = 2
    option reltol=2e-3 chgtol=1e-15 trtol=4
    reset
    tran 20n 12u 0 20n
  end
  if $pass = 3
    option reltol=2e-3 chgtol=1e-14 trtol=7
    reset
    tran 20n 12u 0 20n
  end
  meas tran gap21 trig v(ph2) val=$half fall=2 targ v(ph1e) val=$half rise=2
  meas tran gap12 trig v(ph1) val=$half fall=2 targ v(ph2e) val=$half rise=2
  meas tran gap12_int1 trig v(ph1) val=$half fall=2 targ v(ph2e1) val=$half rise=2
  meas tran lead1 trig v(ph1e) val=$half fall=2 targ v(ph1) val=$half fall=2
  meas tran lead2 trig v(ph2e) val=$half fall=2 targ v(ph2) val=$half fall=2
  meas tran lead2_int1 trig v(ph2e1) val=$half fall=2 targ v(ph2) val=$half fall=2
  meas tran clk_to_ph1 trig v(clk) val=$half rise=2 targ v(ph1) val=$half rise=2
  let times = vector(7)
  let times[0] = gap21
  let times[1] = gap12
  let times[2] = gap12_int1
  let times[3] = lead1
  let times[4] = lead2
  let times[5] = lead2_int1
  let times[6] = clk_to_ph1
end

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
let nonoverlap_ns = 1e9 * vecmin(tran1.times[0,2])
let lead_ns = 1e9 * vecmin(tran1.times[3,5])
let delay_ns = 1e9 * tran1.times[6]
let delay_error_pct = 100 * vecmax(abs(tran2.times / tran1.times - 1))
let delay_error_track_pct = 100 * vecmax(abs(tran3.times / tran1.times - 1))
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "lead_ns = $&lead_ns"
echo "delay_ns = $&delay_ns"
echo "delay_error_pct = $&delay_error_pct"
echo "delay_error_track_pct = $&delay_error_track_pct"
.endc
.end
