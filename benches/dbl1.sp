* dbl1 testbench: delay trim range, step and start-up
* ============================================================================
* dbl1.sp  Doubler 1 delay trim and start-up testbench
* ============================================================================
.include cells/dbl1.sp
.include cells/dbl2.sp
.include cells/ldo.sp

.option method=trap reltol=1e-4
.param coarse = 1
.param fine   = 128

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
Va   a0   0    pulse(0 1.4 5n    40p 40p 12.45n 25n)
Vab  ab0  0    pulse(0 1.4 17.5n 40p 40p 12.45n 25n)
XNa1 a1   a0   0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa1 a1   a0   vq   vq   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNa2 a    a1   0    0    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPa2 a    a1   vq   vq   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNb1 ab1  ab0  0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPb1 ab1  ab0  vq   vq   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNb2 ab   ab1  0    0    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPb2 ab   ab1  vq   vq   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15

* ---- reset and trim code ---------------------------------------------------
* The sweep releases rstb before the first edge of a. The start-up run
* releases it while a is high and the ramp has already tripped.
.param release = 2n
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

* ---- doublers and load -----------------------------------------------------
Vmd  vq   vqd  0
Xd1  a ab rstb dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 g ib vqd 0 dbl1
Xd2  g y vq 0 dbl2
XNy  yl   y    0    0    sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPy  yl   y    vq   vq   sky130_fd_pr__pfet_01v8 w=2 l=0.15
Cy   yl   0    10f

* ---- measurements ----------------------------------------------------------
* Each setting is measured on the second edge of a after reset. Every coarse
* setting is run at the ends of the fine range and on both sides of each
* carry, which bounds the step and shows monotonicity of a binary trim. A
* delay past 12.3 ns would let a fall first. It is counted as missequenced
* and its measures are skipped, so that none of them can fail.
.control
set codes = ( 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 )

* Results that outlive a run are made here, before the first analysis, so
* that they sit in the constant plot and later plots see them.
let missequenced = 0
let reversals = 0
let chosen = -1
let chosen_min_ns = 0
let chosen_max_ns = 0
let step_at_target_ps = 0
let dmin = 1
let dmax = 0
let step_max = 0
let step_min = 1
let previous = 0
let last = -1
let local = 0
let base = 0
foreach cs 0 1 2 3
  let dmin = 1
  let dmax = 0
  let step_max = 0
  let step_min = 1
  let previous = 0
  let last = -1
  let local = 0
  foreach code $codes
    alterparam coarse = $cs
    alterparam fine = $code
    reset
    tran 2p 43n 0 10p
    meas tran high find v(g) at=42.3n
    if high > 0.7
      let missequenced = missequenced + 1
      echo dt1_c{$cs}_k{$code}_ns = 99
      continue
    end
    meas tran rise1 when v(g)=0.7 rise=1 from=29n
    meas tran fall1 when v(g)=0.7 fall=1 from=29n
    let dt1 = fall1 - rise1
    let dt1_ns = dt1 * 1e9
    echo dt1_c{$cs}_k{$code}_ns = $&dt1_ns
    if dt1 < dmin
      let dmin = dt1
    end
    if dt1 > dmax
      let dmax = dt1
    end
    if last >= 0
      if dt1 <= previous
        let reversals = reversals + 1
      end
      if $code - last = 1
        let step = dt1 - previous
        if step > step_max
          let step_max = step
        end
        if step < step_min
          let step_min = step
        end
      end
      if previous < 6.25n & dt1 >= 6.25n
        let local = (dt1 - previous) / ($code - last)
      end
    end
    let previous = dt1
    let last = $code
  end
  let dmin_ns = dmin * 1e9
  let dmax_ns = dmax * 1e9
  let step_avg_ps = (dmax - dmin) / 255 * 1e12
  let step_max_ps = step_max * 1e12
  let step_min_ps = step_min * 1e12
  echo dt1_min_c{$cs}_ns = $&dmin_ns
  echo dt1_max_c{$cs}_ns = $&dmax_ns
  echo step_avg_c{$cs}_ps = $&step_avg_ps
  echo step_max_c{$cs}_ps = $&step_max_ps
  echo step_min_c{$cs}_ps = $&step_min_ps
  if chosen < 0 & dmax >= 6.25n
    let chosen = $cs
    let chosen_min_ns = dmin_ns
    let chosen_max_ns = dmax_ns
    let step_at_target_ps = local * 1e12
  end
end
echo missequenced = $&missequenced
echo reversals = $&reversals
echo coarse_chosen = $&chosen
echo chosen_min_ns = $&chosen_min_ns
echo chosen_max_ns = $&chosen_max_ns
echo step_at_target_ps = $&step_at_target_ps

* both halves and the supply sensitivity, in steady state at the middle code
alterparam coarse = 1
alterparam fine = 128
reset
tran 2p 56n 0 10p
meas tran rise1 when v(g)=0.7 rise=1 from=29n
meas tran fall1 when v(g)=0.7 fall=1 from=29n
meas tran rise2 when v(g)=0.7 rise=1 from=41n
meas tran fall2 when v(g)=0.7 fall=1 from=41n
meas tran idbl1 avg i(Vmd) from=$&rise1 to=$&rise2
let base = fall1 - rise1
let half_mismatch_ps = (fall2 - rise2 - base) * 1e12
let power_uw = idbl1 * 1.4 * 1e6
echo half_mismatch_ps = $&half_mismatch_ps
echo power_uw = $&power_uw
alter Vref dc = 1.41
tran 2p 43n 0 10p
meas tran rise1 when v(g)=0.7 rise=1 from=29n
meas tran fall1 when v(g)=0.7 fall=1 from=29n
let dt1_vq_ps_per_mv = (fall1 - rise1 - base) * 1e12 / 10
echo dt1_vq_ps_per_mv = $&dt1_vq_ps_per_mv
alter Vref dc = 1.40

* start-up with rstb released at 14 ns, after the ramp has tripped
alterparam release = 14n
reset
tran 2p 56n 0 10p
meas tran start_rise when v(g)=0.7 rise=1 from=14.5n
meas tran start_fall when v(g)=0.7 fall=1 from=$&start_rise
meas tran next_rise when v(g)=0.7 rise=2 from=14.5n
meas tran next_fall when v(g)=0.7 fall=1 from=$&next_rise
meas tran last_rise when v(g)=0.7 rise=3 from=14.5n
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
