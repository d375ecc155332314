* cal_dac DC bench
* ============================================================================
* cal_dac.sp  DC weights and headroom of the trim DAC
* ============================================================================

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0 b9=0
.param iref=0.2u ifold=2.5u vfold=0.3

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
vcell  vddc 0 {vdd}
vbench vdd  0 {vdd}

* ----------------------------------------------------------------------------
* code bits, driven through 1k
* ----------------------------------------------------------------------------
vd0 d0s 0 {b0*vdd}
vd1 d1s 0 {b1*vdd}
vd2 d2s 0 {b2*vdd}
vd3 d3s 0 {b3*vdd}
vd4 d4s 0 {b4*vdd}
vd5 d5s 0 {b5*vdd}
vd6 d6s 0 {b6*vdd}
vd7 d7s 0 {b7*vdd}
vd8 d8s 0 {b8*vdd}
vd9 d9s 0 {b9*vdd}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rd6 d6s d6 1k
rd7 d7s d7 1k
rd8 d8s d8 1k
rd9 d9s d9 1k

* ----------------------------------------------------------------------------
* IREF sink, cascoded like the bias mirror's
* ----------------------------------------------------------------------------
isg  vdd sg {iref}
isc  vdd sc {iref}
xsg  sg   sg 0  0 sg13_lv_nmos w=4u   l=10u ng=2
xsc  sc   sc 0  0 sg13_lv_nmos w=0.5u l=40u ng=1
xsb  sm   sg 0  0 sg13_lv_nmos w=4u   l=10u ng=2
xst  si   sc sm 0 sg13_lv_nmos w=4u   l=10u ng=2
vmi  iref si 0

* ----------------------------------------------------------------------------
* folding-node stand-ins
* ----------------------------------------------------------------------------
* Each node has an nMOS sink and a common-gate nMOS to a 0.6 V source, with
* the cascode gate from a replica whose source sits at vfold. The pin currents
* are read with 0 V sources, because the sink's output conductance would blur
* nA steps in the 0.6 V source's current.
ifg  vdd fg {ifold}
xfg  fg  fg 0  0 sg13_lv_nmos w=4u l=2u ng=2
xfp  fp  fg 0  0 sg13_lv_nmos w=4u l=2u ng=2
xfn  fn  fg 0  0 sg13_lv_nmos w=4u l=2u ng=2
icg  vdd cg {ifold*0.8}
xcg  cg  cg cr 0 sg13_lv_nmos w=4u l=1u ng=2
vcr  cr  0  {vfold}
xcp  dp  cg fp 0 sg13_lv_nmos w=4u l=1u ng=2
xcn  dn  cg fn 0 sg13_lv_nmos w=4u l=1u ng=2
vdp  dp  0  0.6
vdn  dn  0  0.6
vmp  outp fp 0
vmn  outn fn 0

* ----------------------------------------------------------------------------
* device under test
* ----------------------------------------------------------------------------
x1 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 iref outp outn vddc 0 cal_dac

* ----------------------------------------------------------------------------
* starting values
* ----------------------------------------------------------------------------
.include nodesets.inc
x1_start x1.n0 x1.n1 x1.n2 x1.n3 x1.n4 x1.n5 x1.n6 x1.n7 x1.n8 x1.n9
+           x1.s1 x1.s2 x1.s3 x1.s4 x1.s5 x1.s6 x1.s7 x1.s8 x1.s9
+           x1.t1 x1.t2 x1.t3 x1.t4 x1.sump x1.sumn x1.gatep x1.gaten x1.nbias
+           x1.b9_1 x1.b9_2 x1.b9_3 x1.b9_4 x1.b9_5 x1.b8_1 x1.b8_2 x1.b8_3 x1.b8_4 x1.b8_5
+           x1.b7_1 x1.b7_2 x1.b7_3 x1.b7_4 x1.b7_5 x1.b6_1 x1.b6_2 x1.b6_3 x1.b6_4 x1.b6_5
+           x1.b5_1 x1.b5_2 x1.b5_3 x1.b5_4 x1.b5_5 x1.b4_1 x1.b4_2 x1.b4_3 x1.b4_4 x1.b4_5
+           x1.b3_1 x1.b3_2 x1.b3_3 x1.b3_4 x1.b3_5 x1.b2_1 x1.b2_2 x1.b2_3 x1.b2_4 x1.b2_5
+           x1.b1_1 x1.b1_2 x1.b1_3 x1.b1_4 x1.b1_5 x1.b0_1 x1.b0_2 x1.b0_3 x1.b0_4 x1.b0_5 dac_start
.nodeset v(iref)={vdd-0.456} v(sg)=0.55 v(sc)=0.75 v(sm)=0.2 v(si)=0.4 v(outp)=0.2 v(outn)=0.2
.nodeset v(fg)=0.45 v(cg)=0.75 v(dp)=0.6 v(dn)=0.6

* ----------------------------------------------------------------------------
* unit replicas at both ends of the ladder
* ----------------------------------------------------------------------------
* Eight units have their sources held at n0 and eight at n9 by buffers that
* draw nothing from the ladder. Their spread is the unit match at the weak
* and the strong end.
elo ulo 0 x1.n0 0 1
ehi uhi 0 x1.n9 0 1
vl0 sl0 ulo 0
vl1 sl1 ulo 0
vl2 sl2 ulo 0
vl3 sl3 ulo 0
vl4 sl4 ulo 0
vl5 sl5 ulo 0
vl6 sl6 ulo 0
vl7 sl7 ulo 0
vh0 sh0 uhi 0
vh1 sh1 uhi 0
vh2 sh2 uhi 0
vh3 sh3 uhi 0
vh4 sh4 uhi 0
vh5 sh5 uhi 0
vh6 sh6 uhi 0
vh7 sh7 uhi 0
xl0 vdd vdd sl0 0 sg13_lv_nmos w=1.3u l=50u ng=1
xl1 vdd vdd sl1 0 sg13_lv_nmos w=1.3u l=50u ng=1
xl2 vdd vdd sl2 0 sg13_lv_nmos w=1.3u l=50u ng=1
xl3 vdd vdd sl3 0 sg13_lv_nmos w=1.3u l=50u ng=1
xl4 vdd vdd sl4 0 sg13_lv_nmos w=1.3u l=50u ng=1
xl5 vdd vdd sl5 0 sg13_lv_nmos w=1.3u l=50u ng=1
xl6 vdd vdd sl6 0 sg13_lv_nmos w=1.3u l=50u ng=1
xl7 vdd vdd sl7 0 sg13_lv_nmos w=1.3u l=50u ng=1
xh0 vdd vdd sh0 0 sg13_lv_nmos w=1.3u l=50u ng=1
xh1 vdd vdd sh1 0 sg13_lv_nmos w=1.3u l=50u ng=1
xh2 vdd vdd sh2 0 sg13_lv_nmos w=1.3u l=50u ng=1
xh3 vdd vdd sh3 0 sg13_lv_nmos w=1.3u l=50u ng=1
xh4 vdd vdd sh4 0 sg13_lv_nmos w=1.3u l=50u ng=1
xh5 vdd vdd sh5 0 sg13_lv_nmos w=1.3u l=50u ng=1
xh6 vdd vdd sh6 0 sg13_lv_nmos w=1.3u l=50u ng=1
xh7 vdd vdd sh7 0 sg13_lv_nmos w=1.3u l=50u ng=1

.control

* ----------------------------------------------------------------------------
* code steps
* ----------------------------------------------------------------------------
* Plots op1 (all zeros), op2 to op11 (bit 0 to bit 9 alone), op12 (bits 0 to
* 8, the major carry) and op13 (all ones).
op
foreach bit b0 b1 b2 b3 b4 b5 b6 b7 b8 b9
  alterparam $bit = 1
  reset
  op
  alterparam $bit = 0
end
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam b4 = 1
alterparam b5 = 1
alterparam b6 = 1
alterparam b7 = 1
alterparam b8 = 1
reset
op
alterparam b9 = 1
reset
op

* ----------------------------------------------------------------------------
* weights and redundancy
* ----------------------------------------------------------------------------
let zero = op1.vmp#branch - op1.vmn#branch
let full = op13.vmp#branch - op13.vmn#branch
let carry = op12.vmp#branch - op12.vmn#branch
let w = vector(10)
let w[0] = op2.vmp#branch - op2.vmn#branch - zero
let w[1] = op3.vmp#branch - op3.vmn#branch - zero
let w[2] = op4.vmp#branch - op4.vmn#branch - zero
let w[3] = op5.vmp#branch - op5.vmn#branch - zero
let w[4] = op6.vmp#branch - op6.vmn#branch - zero
let w[5] = op7.vmp#branch - op7.vmn#branch - zero
let w[6] = op8.vmp#branch - op8.vmn#branch - zero
let w[7] = op9.vmp#branch - op9.vmn#branch - zero
let w[8] = op10.vmp#branch - op10.vmn#branch - zero
let w[9] = op11.vmp#branch - op11.vmn#branch - zero
let lsb = vecmin(w)

let radix = w[1,9] / w[0,8]
let lower = w[0]
let redundancy = 1e9
let k = 1
while k < 10
  let margin = (lower + lsb - w[k]) / lsb
  if margin < redundancy
    let redundancy = margin
  end
  let lower = lower + w[k]
  let k = k + 1
end
let steps = (full - zero) / lsb
let redundancy_mid = (carry + lsb - (op11.vmp#branch - op11.vmn#branch)) / lsb
let iref_out = op1.vmi#branch

let supply = vector(13)
let supply[0] = op1.vcell#branch
let supply[1] = op2.vcell#branch
let supply[2] = op3.vcell#branch
let supply[3] = op4.vcell#branch
let supply[4] = op5.vcell#branch
let supply[5] = op6.vcell#branch
let supply[6] = op7.vcell#branch
let supply[7] = op8.vcell#branch
let supply[8] = op9.vcell#branch
let supply[9] = op10.vcell#branch
let supply[10] = op11.vcell#branch
let supply[11] = op12.vcell#branch
let supply[12] = op13.vcell#branch
let supply_max = vecmax(abs(supply))

* ----------------------------------------------------------------------------
* unit match
* ----------------------------------------------------------------------------
let ulo = vector(8)
let ulo[0] = op1.vl0#branch
let ulo[1] = op1.vl1#branch
let ulo[2] = op1.vl2#branch
let ulo[3] = op1.vl3#branch
let ulo[4] = op1.vl4#branch
let ulo[5] = op1.vl5#branch
let ulo[6] = op1.vl6#branch
let ulo[7] = op1.vl7#branch
let uhi = vector(8)
let uhi[0] = op1.vh0#branch
let uhi[1] = op1.vh1#branch
let uhi[2] = op1.vh2#branch
let uhi[3] = op1.vh3#branch
let uhi[4] = op1.vh4#branch
let uhi[5] = op1.vh5#branch
let uhi[6] = op1.vh6#branch
let uhi[7] = op1.vh7#branch
let sigma_lo = 100 * sqrt(mean((ulo - mean(ulo))^2) * 8 / 7) / mean(ulo)
let sigma_hi = 100 * sqrt(mean((uhi - mean(uhi))^2) * 8 / 7) / mean(uhi)

* The worse end is the unit sigma, held against the 7.3 % that a radix of
* 1.863 tolerates: bit 1 stays below bit 0 plus one step by (2 - r)/r of its
* own weight, the least spare of any bit. The weak end (IF 0.2) sets it.
let unit_sigma = sigma_lo
if sigma_hi > sigma_lo
  let unit_sigma = sigma_hi
end

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
let lsb_na = 1e9 * lsb
let full_scale_na = 1e9 * full
let zero_scale_na = 1e9 * zero
let radix_min = vecmin(radix)
let radix_max = vecmax(radix)
let redundancy_lsb = redundancy
let redundancy_mid_lsb = redundancy_mid
let steps_lsb = steps
let supply_ua = 1e6 * supply_max
let iref_ua = 1e6 * iref_out
let unit_sigma_lo_pct = sigma_lo
let unit_sigma_hi_pct = sigma_hi
let wn = 1e9 * w
echo "lsb_na = $&lsb_na"
echo "full_scale_na = $&full_scale_na"
echo "zero_scale_na = $&zero_scale_na"
echo "radix_min = $&radix_min"
echo "radix_max = $&radix_max"
echo "redundancy_lsb = $&redundancy_lsb"
echo "redundancy_mid_lsb = $&redundancy_mid_lsb"
echo "steps_lsb = $&steps_lsb"
echo "supply_ua = $&supply_ua"
echo "iref_ua = $&iref_ua"
echo "unit_sigma_lo_pct = $&unit_sigma_lo_pct"
echo "unit_sigma_hi_pct = $&unit_sigma_hi_pct"
let unit_sigma_pct = unit_sigma
let unit_sigma_share = unit_sigma / 7.3
echo "unit_sigma_pct = $&unit_sigma_pct"
echo "unit_sigma_share = $&unit_sigma_share"
let weight_0_na = wn[0]
let weight_1_na = wn[1]
let weight_2_na = wn[2]
let weight_3_na = wn[3]
let weight_4_na = wn[4]
let weight_5_na = wn[5]
let weight_6_na = wn[6]
let weight_7_na = wn[7]
let weight_8_na = wn[8]
let weight_9_na = wn[9]
echo "weight_0_na = $&weight_0_na"
echo "weight_1_na = $&weight_1_na"
echo "weight_2_na = $&weight_2_na"
echo "weight_3_na = $&weight_3_na"
echo "weight_4_na = $&weight_4_na"
echo "weight_5_na = $&weight_5_na"
echo "weight_6_na = $&weight_6_na"
echo "weight_7_na = $&weight_7_na"
echo "weight_8_na = $&weight_8_na"
echo "weight_9_na = $&weight_9_na"

* ----------------------------------------------------------------------------
* node voltages, all zeros and all ones
* ----------------------------------------------------------------------------
let v_iref_zero = op1.v(iref)
let v_iref_ones = op13.v(iref)
let v_sump_zero = op1.v(x1.sump)
let v_sump_ones = op13.v(x1.sump)
let v_sumn_zero = op1.v(x1.sumn)
let v_sumn_ones = op13.v(x1.sumn)
let v_gatep_zero = op1.v(x1.gatep)
let v_gatep_ones = op13.v(x1.gatep)
let v_gaten_zero = op1.v(x1.gaten)
let v_gaten_ones = op13.v(x1.gaten)
let v_n9 = op1.v(x1.n9)
let v_n0 = op1.v(x1.n0)
let v_nbias = op1.v(x1.nbias)
let v_fold_p_ones = op13.v(fp)
let v_fold_n_ones = op13.v(fn)
let v_sink_mid = op1.v(sm)
echo "v_iref_zero = $&v_iref_zero"
echo "v_iref_ones = $&v_iref_ones"
echo "v_sump_zero = $&v_sump_zero"
echo "v_sump_ones = $&v_sump_ones"
echo "v_sumn_zero = $&v_sumn_zero"
echo "v_sumn_ones = $&v_sumn_ones"
echo "v_gatep_zero = $&v_gatep_zero"
echo "v_gatep_ones = $&v_gatep_ones"
echo "v_gaten_zero = $&v_gaten_zero"
echo "v_gaten_ones = $&v_gaten_ones"
echo "v_n9 = $&v_n9"
echo "v_n0 = $&v_n0"
echo "v_nbias = $&v_nbias"
echo "v_fold_p_ones = $&v_fold_p_ones"
echo "v_fold_n_ones = $&v_fold_n_ones"
echo "v_sink_mid = $&v_sink_mid"
.endc

.end
