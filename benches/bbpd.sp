* DUBRA bang-bang detector testbench
* ============================================================================
* bbpd.sp  Detector offset, trim, strobe timing and word order
* ============================================================================
.include cells/bbpd.sp
.include cells/pfd.sp

* tfb moves fb's edge against reference edge 1, and lead2 to lead4 against
* edges 2 to 4 (negative is a lead). shift2 moves edge 2, and fast doubles
* the fb rate.
.param code=64 tfb=-0.3n shift2=0
.param lead2=0.3n lead3=-0.3n lead4=0.3n fast=0
.param period=25n ref_high=1.5n fb_high={3.125n/(1+fast)} edge=50p

* ============================================================================
* Supplies
* ============================================================================
Vdd       vdd       0         {vdd}
Vdut      vdd_dut   0         {vdd}
Vpfd      vdd_pfd   0         {vdd}

* ============================================================================
* Reference edges, one pulse train per index
* ============================================================================
Vr0       ref_src   ref_a     {vdd}
Vr1       ref_a     ref_b     pulse(0 {-vdd} 1n                  {edge} {edge} {ref_high} {period})
Vr2       ref_b     ref_c     pulse(0 {-vdd} {7.25n+shift2}      {edge} {edge} {ref_high} {period})
Vr3       ref_c     ref_d     pulse(0 {-vdd} 13.5n               {edge} {edge} {ref_high} {period})
Vr4       ref_d     0         pulse(0 {-vdd} 19.75n              {edge} {edge} {ref_high} {period})
XMrn      ref       ref_src   0         0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMrp      ref       ref_src   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Cref      ref       0         3f

* clk40 rises 0.45 ns ahead of edge 1. Through dbl1, dbl2 and lsref the
* quadrupler's edge 1 trails clk40 by 0.47 to 0.80 ns over the corners (dbl1
* deck), so the least lead keeps strobe's time after edge 1 on the late side.
Vc        clk_src   0         pulse({vdd} 0 0.55n {edge} {edge} 12.5n {period})
XMcn      clk40     clk_src   0         0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMcp      clk40     clk_src   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ============================================================================
* Complementary fb, one pulse train per reference edge
* ============================================================================
Vf0       fb_src    fb_a      {vdd}
Vf1       fb_a      fb_b      pulse(0 {-vdd} {1n+tfb}              {edge} {edge} {fb_high} {period})
Vf2       fb_b      fb_c      pulse(0 {-vdd} {7.25n+shift2+lead2}  {edge} {edge} {fb_high} {period})
Vf3       fb_c      fb_d      pulse(0 {-vdd} {13.5n+lead3}         {edge} {edge} {fb_high} {period})
Vf4       fb_d      fb_e      pulse(0 {-vdd} {19.75n+lead4}        {edge} {edge} {fb_high} {period})
Vf5       fb_e      fb_f      pulse(0 {-vdd*fast} {4.125n+tfb}     {edge} {edge} {fb_high} {period})
Vf6       fb_f      fb_g      pulse(0 {-vdd*fast} {10.375n+lead2}  {edge} {edge} {fb_high} {period})
Vf7       fb_g      fb_h      pulse(0 {-vdd*fast} {16.625n+lead3}  {edge} {edge} {fb_high} {period})
Vf8       fb_h      0         pulse(0 {-vdd*fast} {22.875n+lead4}  {edge} {edge} {fb_high} {period})
Vg1       fbb_src   fbb_b     pulse(0 {vdd} {1n+tfb}               {edge} {edge} {fb_high} {period})
Vg2       fbb_b     fbb_c     pulse(0 {vdd} {7.25n+shift2+lead2}   {edge} {edge} {fb_high} {period})
Vg3       fbb_c     fbb_d     pulse(0 {vdd} {13.5n+lead3}          {edge} {edge} {fb_high} {period})
Vg4       fbb_d     fbb_e     pulse(0 {vdd} {19.75n+lead4}         {edge} {edge} {fb_high} {period})
Vg5       fbb_e     fbb_f     pulse(0 {vdd*fast} {4.125n+tfb}      {edge} {edge} {fb_high} {period})
Vg6       fbb_f     fbb_g     pulse(0 {vdd*fast} {10.375n+lead2}   {edge} {edge} {fb_high} {period})
Vg7       fbb_g     fbb_h     pulse(0 {vdd*fast} {16.625n+lead3}   {edge} {edge} {fb_high} {period})
Vg8       fbb_h     0         pulse(0 {vdd*fast} {22.875n+lead4}   {edge} {edge} {fb_high} {period})
XMfn      fb        fb_src    0         0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMfp      fb        fb_src    vdd       vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMgn      fbb       fbb_src   0         0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMgp      fbb       fbb_src   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
Cfb       fb        0         3f
Cfbb      fbb       0         3f

* ============================================================================
* Trim code
* ============================================================================
Vo0       ofs0      0         {vdd*(floor(code/1)-2*floor(code/2))}
Vo1       ofs1      0         {vdd*(floor(code/2)-2*floor(code/4))}
Vo2       ofs2      0         {vdd*(floor(code/4)-2*floor(code/8))}
Vo3       ofs3      0         {vdd*(floor(code/8)-2*floor(code/16))}
Vo4       ofs4      0         {vdd*(floor(code/16)-2*floor(code/32))}
Vo5       ofs5      0         {vdd*(floor(code/32)-2*floor(code/64))}
Vo6       ofs6      0         {vdd*(floor(code/64)-2*floor(code/128))}

* ============================================================================
* Detector and the logic's pins
* ============================================================================
Xdut      ref fb fbb clk40 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 s1 s2 s3 s4 c0 c1 c2 c3
+         strobe vdd_dut 0 bbpd
Cs1       s1        0         5f
Cs2       s2        0         5f
Cs3       s3        0         5f
Cs4       s4        0         5f
Cc0       c0        0         5f
Cc1       c1        0         5f
Cc2       c2        0         5f
Cc3       c3        0         5f
Cstrobe   strobe    0         5f

* The PFD shares ref and fb, as in the loop, and gives the lock point.
Xpfd      ref fb up upb dn dnb vdd_pfd 0 pfd
Cup       up        0         5f
Cupb      upb       0         5f
Cdn       dn        0         5f
Cdnb      dnb       0         5f

.options method=trap
.save v(up) v(dn) v(ref) v(fb) v(clk40) v(strobe) v(s1) v(s2) v(s3) v(s4) v(c0) v(c1) v(c2) v(c3) i(Vdut) v(vdd)

.control
* The 1 ps print step is deliberate. With 2 ps, ngspice-45 stops with
* "timestep too small" where pulse breakpoints of several sources meet.
* Results live in the constant plot, so every one is declared before the
* first analysis.
let half = 0
let codes = vector(5)
let offsets = vector(5)
let index = 0
let code_now = 0
let lo = 0
let hi = 0
let mid = 0
let steps = 0
let step = 0
let ones = 0
let zeros = 0
let sample = 0
let shift_pin = 0
let brackets = 0
let word_a = 0
let word_b = 0
let margin_early_ns = 0
let margin_late_ns = 0
let margin_mid_ns = 0
let strobe_delay_ns = 0
let strobe_after_edge1_ns = 0
let word_delay_ns = 0
let power_uw = 0
let word_from = 0
let gray = vector(4)
let count = vector(4)
let bit = vector(4)
let k = 0
let pulse_gap = vector(2)
let pin_gap = vector(2)
let pfd_lock_ps = 0
let offset_pfd_ps = 0

op
let half = v(vdd)/2
destroy all

* ============================================================================
* Offset at mid code, then around the middle and at the ends
* ============================================================================
* Each probe is one edge from rest, and s1 is read after the first strobe.
* fb leading by more than the offset reads as 1.
let codes[0] = 64
let codes[1] = 63
let codes[2] = 65
let codes[3] = 0
let codes[4] = 127
while index lt 5
  let code_now = codes[index]
  if index eq 0
    let lo = -0.8e-9
    let hi = 0.8e-9
    let steps = 12
  else
    if index lt 3
      let lo = offsets[0] - 40e-12
      let hi = offsets[0] + 40e-12
      let steps = 9
    else
      let lo = offsets[0] - 0.7e-9
      let hi = offsets[0] + 0.7e-9
      let steps = 12
    end
  end
  alterparam code = $&code_now
  let ones = 0
  let zeros = 0
  let step = 0
  while step lt steps
    let step = step + 1
    let mid = (lo + hi)/2
    alterparam tfb = $&mid
    reset
    tran 1p 6n 0 10p
    let sample = v(s1)[length(v(s1))-1]
    if sample gt half
      let lo = mid
      let ones = ones + 1
    else
      let hi = mid
      let zeros = zeros + 1
    end
    meas tran ref_at when v(ref)=$&half rise=1
    meas tran fb_at when v(fb)=$&half rise=1
    let shift_pin = fb_at - ref_at - mid
    destroy all
  end
  if ones gt 0
    if zeros gt 0
      let brackets = brackets + 1
    end
  end
  let offsets[index] = (lo + hi)/2 + shift_pin
  let index = index + 1
end

* ============================================================================
* Word order and strobe margin with edge 2 early and late
* ============================================================================
* Run a leads at edges 1 and 3 with edge 2 early, run b at edges 1 and 2 with
* edge 2 late. The word read in cycle 2 holds edge 1 of cycle 2 and edges 2
* to 4 of cycle 1.
alterparam code = 64
alterparam tfb = -0.3n
alterparam lead2 = 0.3n
alterparam lead3 = -0.3n
alterparam lead4 = 0.3n
alterparam shift2 = -1n
reset
tran 1p 34n 0 10p
let word_a = 8*(v(s1)[length(v(s1))-1] gt half) + 4*(v(s2)[length(v(s2))-1] gt half)
let word_a = word_a + 2*(v(s3)[length(v(s3))-1] gt half) + (v(s4)[length(v(s4))-1] gt half)
meas tran strobe_at when v(strobe)=$&half rise=2
meas tran edge1_at when v(ref)=$&half rise=5
meas tran edge2_at when v(ref)=$&half rise=6
let margin_early_ns = 1e9*(strobe_at - edge1_at)
if edge2_at - strobe_at lt strobe_at - edge1_at
  let margin_early_ns = 1e9*(edge2_at - strobe_at)
end
destroy all

alterparam lead2 = -0.3n
alterparam lead3 = 0.3n
alterparam shift2 = 1n
reset
tran 1p 34n 0 10p
let word_b = 8*(v(s1)[length(v(s1))-1] gt half) + 4*(v(s2)[length(v(s2))-1] gt half)
let word_b = word_b + 2*(v(s3)[length(v(s3))-1] gt half) + (v(s4)[length(v(s4))-1] gt half)
meas tran strobe_at when v(strobe)=$&half rise=2
meas tran edge1_at when v(ref)=$&half rise=5
meas tran edge2_at when v(ref)=$&half rise=6
let margin_late_ns = 1e9*(strobe_at - edge1_at)
if edge2_at - strobe_at lt strobe_at - edge1_at
  let margin_late_ns = 1e9*(edge2_at - strobe_at)
end
destroy all

* ============================================================================
* Count, strobe delay and power in lock, then at twice the fb rate
* ============================================================================
* Words are read late in strobe cycles 2 to 4, since bit 1 of the count is
* only right from the fourth fb edge on. Gray to binary uses a xor b =
* a + b - 2ab.
alterparam shift2 = 0
reset
tran 1p 82n 0 10p
meas tran g0 find v(c0) at=52n
meas tran g1 find v(c1) at=52n
meas tran g2 find v(c2) at=52n
meas tran g3 find v(c3) at=52n
let bit[3] = g3 gt half
let bit[2] = bit[3] + (g2 gt half) - 2*bit[3]*(g2 gt half)
let bit[1] = bit[2] + (g1 gt half) - 2*bit[2]*(g1 gt half)
let bit[0] = bit[1] + (g0 gt half) - 2*bit[1]*(g0 gt half)
let count[0] = 8*bit[3] + 4*bit[2] + 2*bit[1] + bit[0]
meas tran g0 find v(c0) at=77n
meas tran g1 find v(c1) at=77n
meas tran g2 find v(c2) at=77n
meas tran g3 find v(c3) at=77n
let bit[3] = g3 gt half
let bit[2] = bit[3] + (g2 gt half) - 2*bit[3]*(g2 gt half)
let bit[1] = bit[2] + (g1 gt half) - 2*bit[2]*(g1 gt half)
let bit[0] = bit[1] + (g0 gt half) - 2*bit[1]*(g0 gt half)
let count[1] = 8*bit[3] + 4*bit[2] + 2*bit[1] + bit[0]
meas tran g0 find v(c0) at=81.5n
meas tran g1 find v(c1) at=81.5n
meas tran g2 find v(c2) at=81.5n
meas tran g3 find v(c3) at=81.5n
let bit[3] = g3 gt half
let bit[2] = bit[3] + (g2 gt half) - 2*bit[3]*(g2 gt half)
let bit[1] = bit[2] + (g1 gt half) - 2*bit[2]*(g1 gt half)
let bit[0] = bit[1] + (g0 gt half) - 2*bit[1]*(g0 gt half)
let count[2] = 8*bit[3] + 4*bit[2] + 2*bit[1] + bit[0]
meas tran clock_at when v(clk40)=$&half rise=2
meas tran strobe_at when v(strobe)=$&half rise=2
meas tran edge1_at when v(ref)=$&half rise=5
meas tran edge2_at when v(ref)=$&half rise=6
meas tran current avg i(Vdut) from=26n to=51n
let strobe_delay_ns = 1e9*(strobe_at - clock_at)
let strobe_after_edge1_ns = 1e9*(strobe_at - edge1_at)
let margin_mid_ns = 1e9*(strobe_at - edge1_at)
if edge2_at - strobe_at lt strobe_at - edge1_at
  let margin_mid_ns = 1e9*(edge2_at - strobe_at)
end
let word_from = strobe_at + 20e-9
meas tran word_at when v(c1)=$&half cross=1 td=$&word_from
let word_delay_ns = 1e9*(word_at - 25e-9 - strobe_at)
let power_uw = -current*2*half*1e6
destroy all

alterparam fast = 1
reset
tran 1p 57n 0 10p
meas tran g0 find v(c0) at=56.5n
meas tran g1 find v(c1) at=56.5n
meas tran g2 find v(c2) at=56.5n
meas tran g3 find v(c3) at=56.5n
let bit[3] = g3 gt half
let bit[2] = bit[3] + (g2 gt half) - 2*bit[3]*(g2 gt half)
let bit[1] = bit[2] + (g1 gt half) - 2*bit[2]*(g1 gt half)
let bit[0] = bit[1] + (g0 gt half) - 2*bit[1]*(g0 gt half)
let count[3] = 8*bit[3] + 4*bit[2] + 2*bit[1] + bit[0]
meas tran g0 find v(c0) at=52n
meas tran g1 find v(c1) at=52n
meas tran g2 find v(c2) at=52n
meas tran g3 find v(c3) at=52n
let bit[3] = g3 gt half
let bit[2] = bit[3] + (g2 gt half) - 2*bit[3]*(g2 gt half)
let bit[1] = bit[2] + (g1 gt half) - 2*bit[2]*(g1 gt half)
let bit[0] = bit[1] + (g0 gt half) - 2*bit[1]*(g0 gt half)
let gray[0] = 8*bit[3] + 4*bit[2] + 2*bit[1] + bit[0]
destroy all

* ============================================================================
* PFD lock point
* ============================================================================
* Up and dn widths are compared on the second edge, clear of the PFD's
* power-up state. Their difference is linear in the fb delay, so two runs
* give the point where they are equal.
alterparam fast = 0
alterparam tfb = -50p
alterparam lead2 = -50p
reset
tran 1p 10n 0 10p
meas tran up_on when v(up)=$&half rise=1 td=6.5n
meas tran up_off when v(up)=$&half fall=1 td=6.5n
meas tran dn_on when v(dn)=$&half rise=1 td=6.5n
meas tran dn_off when v(dn)=$&half fall=1 td=6.5n
meas tran ref_at when v(ref)=$&half rise=1 td=6.5n
meas tran fb_at when v(fb)=$&half rise=1 td=6.5n
let pulse_gap[0] = (up_off - up_on) - (dn_off - dn_on)
let pin_gap[0] = fb_at - ref_at
destroy all

alterparam tfb = 50p
alterparam lead2 = 50p
reset
tran 1p 10n 0 10p
meas tran up_on when v(up)=$&half rise=1 td=6.5n
meas tran up_off when v(up)=$&half fall=1 td=6.5n
meas tran dn_on when v(dn)=$&half rise=1 td=6.5n
meas tran dn_off when v(dn)=$&half fall=1 td=6.5n
meas tran ref_at when v(ref)=$&half rise=1 td=6.5n
meas tran fb_at when v(fb)=$&half rise=1 td=6.5n
let pulse_gap[1] = (up_off - up_on) - (dn_off - dn_on)
let pin_gap[1] = fb_at - ref_at
destroy all
let pfd_lock_ps = 1e12*(pin_gap[0] - pulse_gap[0]*(pin_gap[1] - pin_gap[0])/(pulse_gap[1] - pulse_gap[0]))

* ============================================================================
* Figures
* ============================================================================
let offset_ps          = offsets[0]*1e12
let offset_code0_ps    = offsets[3]*1e12
let offset_code63_ps   = offsets[1]*1e12
let offset_code65_ps   = offsets[2]*1e12
let offset_code127_ps  = offsets[4]*1e12
let ofs_range_low_ps   = (offsets[3] - offsets[0])*1e12
let ofs_range_high_ps  = (offsets[0] - offsets[4])*1e12
let ofs_step_mean_ps   = (offsets[3] - offsets[4])*1e12/127
let ofs_step_63_ps     = (offsets[1] - offsets[0])*1e12
let ofs_step_64_ps     = (offsets[0] - offsets[2])*1e12
let ofs_brackets       = brackets
let count_step_lock    = count[1] - count[0] - 16*floor((count[1] - count[0])/16)
let count_step_next    = count[2] - count[1] - 16*floor((count[2] - count[1])/16)
let count_step_fast    = count[3] - gray[0] - 16*floor((count[3] - gray[0])/16)
let order_ok           = (word_a eq 10) and (word_b eq 12)
let offset_pfd_ps      = offset_ps - pfd_lock_ps
print offset_ps
print offset_code0_ps
print offset_code63_ps
print offset_code65_ps
print offset_code127_ps
print ofs_range_low_ps
print ofs_range_high_ps
print ofs_step_mean_ps
print ofs_step_63_ps
print ofs_step_64_ps
print ofs_brackets
print strobe_delay_ns
print strobe_after_edge1_ns
print margin_mid_ns
print margin_early_ns
print margin_late_ns
print word_delay_ns
print word_a
print word_b
print order_ok
print count_step_lock
print count_step_next
print count_step_fast
print power_uw
print pfd_lock_ps
print offset_pfd_ps
.endc
