comparator decision time, errors and power at 256 kHz
* ============================================================================
* comparator.sp  clocked decision, error and power testbench
* ============================================================================

.param period = 3.906u
.param edge   = 5n
.param vstep  = 1m
.param rsrc   = 50k
.param csrc   = 0.5p
.option klu method=gear chgtol=1e-16 trtol=1

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
VDUT     vdd_dut    0  {vdd}
VLOGIC   vdd_logic  0  {vdd}

* ----------------------------------------------------------------------------
* clock through a kit buffer
* ----------------------------------------------------------------------------
VCLK     clk_source 0  pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
XCLKBUF  clk clk_source vdd_logic 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* inputs through the mux resistance
* ----------------------------------------------------------------------------
* The sign flips a quarter period (39 source time constants) before each rising
* edge, so +1 mV is decided at the odd edges and -1 mV at the even ones.
VDIFF    diff       0  pulse({-vstep} {vstep} {period/4} {edge} {edge} {period-edge} {2*period})
VCM      cm         0  {vdd/2}
EP       src_p      cm diff 0  0.5
EN       src_n      cm diff 0 -0.5
RP       src_p      inp {rsrc}
RN       src_n      inn {rsrc}
CP       inp        0   {csrc}
CN       inn        0   {csrc}

* ----------------------------------------------------------------------------
* comparator and its loads
* ----------------------------------------------------------------------------
XDUT     inp inn clk q qb vdd_dut 0 comparator
XFLOP    flop_q flop_qn 0 q vdd_logic vdd_logic 0 sg13g2_dfrbp_1
XNAND    nand_y q vdd_logic vdd_logic 0 sg13g2_nand2_1
XINVQ    inv_q  q  vdd_logic 0 sg13g2_inv_1
XINVQB   inv_qb qb vdd_logic 0 sg13g2_inv_1

.ic v(q)=0 v(qb)={vdd}

.control
save v(clk) v(q) v(qb) v(inp) v(inn) v(src_p) v(src_n) v(vdd_dut) i(vdut)
tran 1n 25.39u 0 50n

let period = 3.906u
let half   = v(vdd_dut)[0]/2
let worst  = 0
let errors = 0
let kick   = 0
let vkick  = abs(v(inp) - v(inn) - v(src_p) + v(src_n))

* ---------------------------------------------------------------- cycles
let edge = 1
while edge <= 6
  let tclk = 1
  meas tran tclk when v(clk)=$&half rise=$&edge
  let tq  = 1
  let tqb = 1
  let qs  = -1
  let qbs = -1
  if edge % 2 = 1
    meas tran tq  when v(q)=$&half  rise=1 td=$&tclk
    meas tran tqb when v(qb)=$&half fall=1 td=$&tclk
  else
    meas tran tq  when v(q)=$&half  fall=1 td=$&tclk
    meas tran tqb when v(qb)=$&half rise=1 td=$&tclk
  end
  let delay = tq - tclk
  if tqb - tclk > delay
    let delay = tqb - tclk
  end
  if delay > worst
    let worst = delay
  end

  let tsample = tclk + period/2 - 20n
  meas tran qs  find v(q)  at=$&tsample
  meas tran qbs find v(qb) at=$&tsample
  if edge % 2 = 1
    if qs < half or qbs > half
      let errors = errors + 1
    end
  else
    if qs > half or qbs < half
      let errors = errors + 1
    end
  end

  let kfrom = tclk - 10n
  let kto   = tclk + 0.7*period
  let kmax  = 1
  meas tran kmax max vkick from=$&kfrom to=$&kto
  if kmax > kick
    let kick = kmax
  end
  let edge = edge + 1
end

* ---------------------------------------------------------------- power
let pfrom = period
let pto   = 6*period
let iavg  = 1
meas tran iavg avg i(vdut) from=$&pfrom to=$&pto

let decision_ns = worst*1e9
let power_uw    = -iavg*v(vdd_dut)[0]*1e6
let kickback_mv = kick*1e3
echo "decision_ns = $&decision_ns"
echo "errors = $&errors"
echo "power_uw = $&power_uw"
echo "kickback_mv = $&kickback_mv"
.endc

.end
