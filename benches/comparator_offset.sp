comparator input-referred offset from two clocked ramps
* ============================================================================
* comparator_offset.sp  offset from two successively finer ramps
* ============================================================================

.param period      = 3.90625u
.param edge        = 5n
.param rsrc        = 50k
.param csrc        = 0.5p
.param clock_start = {period/2}

* ramp, set from the control block
.param ramp_start  = 0
.param ramp_step   = 0
.param ramp_edges  = 1

* Every node is tied to ground through 1 TOhm, because the comparator's tail
* floats while its clock is low, where Newton needed many iterations a point.
.include step_cap.inc
.option rshunt=1e12

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
VDUT     vdd_dut    0  {vdd}
VLOGIC   vdd_logic  0  {vdd}

* ----------------------------------------------------------------------------
* clock through a kit buffer
* ----------------------------------------------------------------------------
* The clock buffer and then the comparator are the first instances of every
* deck of the trim search, so that each deck draws the same mismatch for them
* at one seed. With the comparator ahead of its clock buffer, the transient
* crept on at steps of 0.1 ns from its start.
XCLKBUF  clk clk_source vdd_logic 0 sg13g2_buf_1
VCLK     clk_source 0  pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* ----------------------------------------------------------------------------
* comparator and its loads
* ----------------------------------------------------------------------------
xcmp     inp inn clk q qb vdd_dut 0 comparator
XFLOP    flop_q flop_qn 0 q vdd_logic vdd_logic 0 sg13g2_dfrbp_1
XNAND    nand_y q vdd_logic vdd_logic 0 sg13g2_nand2_1
XINVQ    inv_q  q  vdd_logic 0 sg13g2_inv_1
XINVQB   inv_qb qb vdd_logic 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* ramp through the mux resistance
* ----------------------------------------------------------------------------
* Rising edge k sees ramp_start + k*ramp_step. The comparator sees the ramp one
* RC time constant late, 26 uV at the first slope and 0.1 uV at the last.
VDIFF    diff       0  pwl(0 {ramp_start-ramp_step/2} {(ramp_edges+0.5)*period} {ramp_start+ramp_edges*ramp_step})
VCM      cm         0  {vdd/2}
EP       src_p      cm diff 0  0.5
EN       src_n      cm diff 0 -0.5
RP       src_p      inp {rsrc}
RN       src_n      inn {rsrc}
CP       inp        0   {csrc}
CN       inn        0   {csrc}

.ic v(q)=0 v(qb)={vdd}

.control
save v(clk) v(q) v(diff) v(vdd_dut)
let period = 3.90625u
let ramp   = 0
set start = -38m
set found = 1
set trip  = 1

* ---------------------------------------------------------------- ramps
* Each ramp climbs, so Q rises once, at the first edge past the trip point,
* which lies within one step below the ramp at that edge. The coarse ramp
* spans -38 to +42 mV in 10 edges. The fine ramp is 8 times finer, starts
* two of its steps below that bracket and has 12 edges. Its half step,
* 0.5 mV, is under 1.5 uV at OTA1's input.
foreach step 8m 1m
  if $found = 1
    let edges = 10 + 2*ramp
    let tstop = edges*period
    alterparam ramp_edges = $&edges
    alterparam ramp_start = $start
    alterparam ramp_step  = $step
    reset
    tran 1n $&tstop 0 200n
    let half  = v(vdd_dut)[0]/2
    let tfrom = period/4
    let tflip = 0
    let vflip = 1
    meas tran tflip when v(q)=$&half rise=1 td=$&tfrom
    meas tran vflip find v(diff) at=$&tflip
    let first = $start + $step/2
    if tflip > 0 and vflip > first
      let trip  = vflip - $step/2
      let next  = vflip - 1.25*$step
      set trip  = "$&trip"
      set start = "$&next"
    else
      set trip  = 1
      set found = 0
    end
  end
  let ramp = ramp + 1
end

let offset_signed_mv = $trip*1e3
let offset_mv        = abs(offset_signed_mv)
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "ramps_found = $found"
let input_delvto_mv = 1e3*(@n.xcmp.xinp.nsg13_lv_nmos[delvto] - @n.xcmp.xinn.nsg13_lv_nmos[delvto])
echo "input_delvto_mv = $&input_delvto_mv"
.endc

.end
