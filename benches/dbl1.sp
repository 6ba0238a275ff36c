* dbl1 testbench: delay trim range, steps, carries and start-up
* ============================================================================
* dbl1.sp  Doubler 1 delay trim and start-up testbench
* ============================================================================
.include cells/dbl1.sp
.include cells/dbl2.sp
.include cells/ldo.sp
.include cells/lsref.sp

.option method=trap reltol=1e-4
.param coarse = 0
.param fine   = 0

* ---- supplies --------------------------------------------------------------
* vq comes from the quadrupler's regulator. Ideal sources stand in for the
* bias, with vref_q split in two so that vq can be moved alone. Rq draws
* the 0.3 mA of the rest of the quadrupler, so that the regulator sits at
* its working point.
Vdd  vdd  0    {vdd}
Vref vref 0    1.40
Ildo vdd  ibq  10u
Xldo vdd  vref vq   ibq  vdd  0    ldo
Rq   vq   0    4.7k

* ---- delay current ---------------------------------------------------------
* ib copies vref_q across 140 kOhm of res_high_po, as the bias does.
Vrib vrib 0    1.40
XRib vrib ibs  0    sky130_fd_pr__res_high_po w=0.35 l=139.5
Vibs ibs  0    0
Fib  vdd  ib   Vibs 1

* ---- 40 MHz pair -----------------------------------------------------------
Va   a0   0    pulse(0 1.4 1.5n  40p 40p 12.45n 25n)
Vab  ab0  0    pulse(0 1.4 14n   40p 40p 12.45n 25n)
XNa1 a1   a0   0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPa1 a1   a0   vq   vq   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNa2 a    a1   0    0    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPa2 a    a1   vq   vq   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNb1 ab1  ab0  0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb1 ab1  ab0  vq   vq   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNb2 ab   ab1  0    0    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPb2 ab   ab1  vq   vq   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ---- reset and trim code ---------------------------------------------------
* The trim runs release rstb before the first edge of a. The start-up run
* releases it in the middle of a's high phase, with the ramp held at vq.
.param release = 1n
Vrst rst0 0    pwl(0 0 {release} 0 {release+0.2n} {vdd})
Rrst rst0 rstb 1k
.param b0 = {floor(fine/1)   - 2*floor(fine/2)}
.param b1 = {floor(fine/2)   - 2*floor(fine/4)}
.param b2 = {floor(fine/4)   - 2*floor(fine/8)}
.param b3 = {floor(fine/8)   - 2*floor(fine/16)}
.param b4 = {floor(fine/16)  - 2*floor(fine/32)}
.param b5 = {floor(fine/32)  - 2*floor(fine/64)}
.param b6 = {floor(fine/64)  - 2*floor(fine/128)}
.param b7 = {floor(fine/128) - 2*floor(fine/256)}
.param b8 = {floor(coarse/1) - 2*floor(coarse/2)}
.param b9 = {floor(coarse/2) - 2*floor(coarse/4)}
Vd0  dly0 0    {vdd*b0}
Vd1  dly1 0    {vdd*b1}
Vd2  dly2 0    {vdd*b2}
Vd3  dly3 0    {vdd*b3}
Vd4  dly4 0    {vdd*b4}
Vd5  dly5 0    {vdd*b5}
Vd6  dly6 0    {vdd*b6}
Vd7  dly7 0    {vdd*b7}
Vd8  dly8 0    {vdd*b8}
Vd9  dly9 0    {vdd*b9}

* ---- doublers and next stages ----------------------------------------------
* y and a reach the vdd domain through their own lsref copies, as in the
* quadrupler, so the deck sees how far reference edge 1 trails clk40. Cref
* stands for the inputs of pfd and bbpd and their wire, Cclk for strobe's
* first inverter.
Vmd  vq   vqd  0
Xd1  a ab rstb dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 g ib vqd 0 dbl1
Xd2  g y vq 0 dbl2
Xlsy y ref vq vdd 0 lsref
Xlsa a clk40 vq vdd 0 lsref
Cref ref 0 15f
Cclk clk40 0 3f

* ============================================================================
* Measurements
* ============================================================================
* Each code is one run, measured on the pulse that ab starts 12.5 ns after
* the first edge of a. A code whose g is still high at 24 ns is counted as
* missequenced, and one whose edges are not found as unmeasured.
*
* The ramp current is n = 960 + 150 (3 - coarse) + 255 - fine units. Runs 0
* to 11 visit both sides of every carry: up from (c, 255) to (c+1, 105) and
* down from (c+1, 0) to (c, 150), which land on the same n. The fine step at
* a landing is the mean of the secants over the 105 or 150 codes on either
* side of it. Runs 12 to 18 take the ends and the fine steps at the longest
* coarse setting that are largest with mismatch: the last, the one into
* segment 7 (31 units swapped for 32) and the one where bit 4 carries.
.control
let cs    = vector(19)
let ks    = vector(19)
let dt    = vector(19)
let cs[0]  = 0
let ks[0]  = 255
let cs[1]  = 1
let ks[1]  = 105
let cs[2]  = 1
let ks[2]  = 0
let cs[3]  = 0
let ks[3]  = 150
let cs[4]  = 1
let ks[4]  = 255
let cs[5]  = 2
let ks[5]  = 105
let cs[6]  = 2
let ks[6]  = 0
let cs[7]  = 1
let ks[7]  = 150
let cs[8]  = 2
let ks[8]  = 255
let cs[9]  = 3
let ks[9]  = 105
let cs[10] = 3
let ks[10] = 0
let cs[11] = 2
let ks[11] = 150
let cs[12] = 0
let ks[12] = 0
let cs[13] = 3
let ks[13] = 255
let cs[14] = 3
let ks[14] = 254
let cs[15] = 3
let ks[15] = 223
let cs[16] = 3
let ks[16] = 224
let cs[17] = 3
let ks[17] = 239
let cs[18] = 3
let ks[18] = 240

* Results that outlive a run are made here, before the first analysis, so
* that they sit in the constant plot and later plots see them.
let missequenced = 0
let unmeasured = 0
let index = 0
let code_c = 0
let code_k = 0
let late = 0
let rise_at = 0
let fall_at = 0
let carry = 0
let below = 0
let above = 0
let slope = 0
let codes_sum = 0
let codes_min = 1e3
let codes_max = -1e3
let error_max = 0
let error = 0
let k_up = 0
let k_down = 0
let step_top = 0
let step_segment = 0
let step_bit4 = 0
let range_min = 1
let step_max = 0
let overlap_min = 1
let reversals = 0
let base = 0

while index lt 19
  let code_c = cs[index]
  let code_k = ks[index]
  alterparam coarse = $&code_c
  alterparam fine = $&code_k
  reset
  tran 2p 24n 0 20p
  meas tran late find v(g) at=23.9n
  if late gt 0.7
    let missequenced = missequenced + 1
    let dt[index] = 0
  else
    let rise_at = 0
    let fall_at = 0
    meas tran rise_at when v(g)=0.7 rise=1 from=13n
    meas tran fall_at when v(g)=0.7 fall=1 from=13n
    if rise_at gt 0 and fall_at gt rise_at
      let dt[index] = fall_at - rise_at
    else
      let unmeasured = unmeasured + 1
    end
  end
  let index = index + 1
end

* ---- carries, from the fine secants on either side of each landing ---------
let carry = 0
while carry lt 3
  let below = (dt[4*carry] - dt[4*carry+3]) / 105
  let above = (dt[4*carry+4] - dt[4*carry+1]) / 150
  if carry eq 2
    let above = (dt[13] - dt[9]) / 150
  end
  let slope = (below + above) / 2
  let k_up = 150 + (dt[4*carry+1] - dt[4*carry]) / slope
  let below = (dt[4*carry+3] - dt[12]) / 150
  if carry gt 0
    let below = (dt[4*carry+3] - dt[4*carry-2]) / 150
  end
  let above = (dt[4*carry+1] - dt[4*carry+2]) / 105
  let slope = (below + above) / 2
  let k_down = 150 + (dt[4*carry+2] - dt[4*carry+3]) / slope
  let codes_sum = codes_sum + k_up + k_down
  if k_up lt codes_min
    let codes_min = k_up
  end
  if k_down lt codes_min
    let codes_min = k_down
  end
  if k_up gt codes_max
    let codes_max = k_up
  end
  if k_down gt codes_max
    let codes_max = k_down
  end
  let error = abs(k_up - 150)
  if error gt error_max
    let error_max = error
  end
  let error = abs(k_down - 150)
  if error gt error_max
    let error_max = error
  end
  let carry = carry + 1
  let value = (k_up + k_down) / 2
  echo coarse_step{$&carry}_codes = $&value
end
let coarse_step_codes = codes_sum / 6
let coarse_step_codes_spread = codes_max - codes_min
let carry_error_steps = error_max
echo coarse_step_codes = $&coarse_step_codes
echo coarse_step_codes_spread = $&coarse_step_codes_spread
echo carry_error_steps = $&carry_error_steps

* ---- ranges, coarse steps and overlap --------------------------------------
* Fine code 0 and 255 of each coarse setting, as run index pairs.
let low  = vector(4)
let high = vector(4)
let low[0]  = dt[12]
let high[0] = dt[0]
let low[1]  = dt[2]
let high[1] = dt[4]
let low[2]  = dt[6]
let high[2] = dt[8]
let low[3]  = dt[10]
let high[3] = dt[13]
let coarse_now = 0
let coarse_step_max = 0
while coarse_now lt 4
  let value = (high[coarse_now] - low[coarse_now]) * 1e9
  echo dly_fine_range{$&coarse_now}_ns = $&value
  if value lt range_min
    let range_min = value
  end
  if coarse_now gt 0
    let value = (low[coarse_now] - low[coarse_now-1]) * 1e9
    echo dly_coarse_step{$&coarse_now}_ns = $&value
    if value gt coarse_step_max
      let coarse_step_max = value
    end
    let value = (high[coarse_now-1] - low[coarse_now]) * 1e9
    if value lt overlap_min
      let overlap_min = value
    end
    if high[coarse_now] le high[coarse_now-1]
      let reversals = reversals + 1
    end
  end
  if high[coarse_now] le low[coarse_now]
    let reversals = reversals + 1
  end
  let coarse_now = coarse_now + 1
end
let dly_fine_range_ns = range_min
let dly_coarse_step_ns = coarse_step_max
let dly_overlap_ns = overlap_min
echo dly_fine_range_ns = $&dly_fine_range_ns
echo dly_coarse_step_ns = $&dly_coarse_step_ns
echo dly_overlap_ns = $&dly_overlap_ns

* ---- fine steps at the longest coarse setting ------------------------------
let step_top = (dt[13] - dt[14]) * 1e12
let step_segment = (dt[16] - dt[15]) * 1e12
let step_bit4 = (dt[18] - dt[17]) * 1e12
let step_max = step_top
if step_segment gt step_max
  let step_max = step_segment
end
if step_bit4 gt step_max
  let step_max = step_bit4
end
if step_top le 0
  let reversals = reversals + 1
end
if step_segment le 0
  let reversals = reversals + 1
end
if step_bit4 le 0
  let reversals = reversals + 1
end
let dly_fine_step_ps = step_max
let dt1_min_ns = dt[12] * 1e9
let dt1_max_ns = dt[13] * 1e9
echo dly_step_top_ps = $&step_top
echo dly_step_segment_ps = $&step_segment
echo dly_step_bit4_ps = $&step_bit4
echo dly_fine_step_ps = $&dly_fine_step_ps
echo dt1_min_ns = $&dt1_min_ns
echo dt1_max_ns = $&dt1_max_ns
echo missequenced = $&missequenced
echo unmeasured = $&unmeasured
echo reversals = $&reversals

* ---- both halves, power, edge 1 against clk40, supply ----------------------
alterparam coarse = 1
alterparam fine = 128
reset
tran 2p 37n 0 20p
meas tran rise1 when v(g)=0.7 rise=1 from=13n
meas tran fall1 when v(g)=0.7 fall=1 from=13n
meas tran rise2 when v(g)=0.7 rise=1 from=26n
meas tran fall2 when v(g)=0.7 fall=1 from=26n
meas tran idbl1 avg i(Vmd) from=$&rise1 to=$&rise2
let half = v(vdd)[0] / 2
meas tran clock_at when v(clk40)=$&half rise=1 from=26n
meas tran edge1_at when v(ref)=$&half rise=1 from=26n
let base = fall1 - rise1
let half_mismatch_ps = (fall2 - rise2 - base) * 1e12
let power_uw = idbl1 * 1.4 * 1e6
let edge1_after_clk40_ns = (edge1_at - clock_at) * 1e9
echo half_mismatch_ps = $&half_mismatch_ps
echo power_uw = $&power_uw
echo edge1_after_clk40_ns = $&edge1_after_clk40_ns
alter Vref dc = 1.41
tran 2p 24n 0 20p
meas tran rise1 when v(g)=0.7 rise=1 from=13n
meas tran fall1 when v(g)=0.7 fall=1 from=13n
let dt1_vq_ps_per_mv = (fall1 - rise1 - base) * 1e12 / 10
echo dt1_vq_ps_per_mv = $&dt1_vq_ps_per_mv
alter Vref dc = 1.40

* ---- start-up with rstb released at 5 ns, while a is high -----------------
alterparam release = 5n
reset
tran 2p 40n 0 20p
meas tran start_rise when v(g)=0.7 rise=1 from=5.5n
meas tran start_fall when v(g)=0.7 fall=1 from=$&start_rise
meas tran next_rise when v(g)=0.7 rise=2 from=5.5n
meas tran next_fall when v(g)=0.7 fall=1 from=$&next_rise
meas tran last_rise when v(g)=0.7 rise=3 from=5.5n
let start_first_rise_ns = start_rise * 1e9
let start_period_ns = (next_rise - start_rise) * 1e9
let start_dt1_ns = (start_fall - start_rise) * 1e9
let next_dt1_ns = (next_fall - next_rise) * 1e9
let next_period_ns = (last_rise - next_rise) * 1e9
echo start_first_rise_ns = $&start_first_rise_ns
echo start_period_ns = $&start_period_ns
echo start_dt1_ns = $&start_dt1_ns
echo next_dt1_ns = $&next_dt1_ns
echo next_period_ns = $&next_period_ns
.endc
