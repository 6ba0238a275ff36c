* dbl2 testbench: pulse width and edge delays
* ============================================================================
* dbl2.sp  Doubler 2 pulse width and edge delay testbench
* ============================================================================
.include cells/dbl2.sp
.include cells/lsref.sp
.include cells/ldo.sp

.option method=trap reltol=1e-4
.param high = 6.25n

* ---- supplies --------------------------------------------------------------
* vq comes from the quadrupler's regulator, with ideal sources for the bias.
* Rq draws the 0.3 mA of the rest of the quadrupler, so that the regulator
* sits at its working point.
Vdd  vdd  0    {vdd}
Vref vref 0    1.40
Ildo vdd  ibq  10u
Xldo vdd  vref vq   ibq  vdd  0    ldo
Rq   vq   0    4.7k

* ---- g at 80 MHz -----------------------------------------------------------
* The last inverter matches the output stage of dbl1, one stack of the split
* NAND pulling down and one PMOS pulling up.
Vg   g0   0    pulse(0 1.4 5n 40p 40p {high-40p} 12.5n)
XNg1 g1   g0   0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPg1 g1   g0   vq   vq   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNg2 g    g1   0    0    sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPg2 g    g1   vq   vq   sky130_fd_pr__pfet_01v8 w=2 l=0.15
XNgl gl   g    0    0    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XPgl gl   g    vq   vq   sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cgl  gl   0    2f

* ---- doubler and its load --------------------------------------------------
Vmd  vq   vqd  0
Xd2  g y vqd 0 dbl2
Xls  y ref vq vdd 0 lsref
XNr  refl ref  0    0    sky130_fd_pr__nfet_01v8 w=2 l=0.15
XPr  refl ref  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
Cref ref  0    20f

* ---- measurements ----------------------------------------------------------
* Delays are taken from g at vq/2 to y at vq/2 on the third cycle, once g
* and the pulse delay have settled. The run is repeated at the ends of the
* range of dbl1's delay.
.control
let width_min = 100
let width_max = 0
let skew_max = 0
foreach h 6.25n 3.5n 9n
  alterparam high = $h
  reset
  tran 2p 45n 0 10p
  meas tran grise when v(g)=0.7 rise=1 from=29n
  meas tran gfall when v(g)=0.7 fall=1 from=$&grise
  meas tran yrise1 when v(y)=0.7 rise=1 from=$&grise
  meas tran yfall1 when v(y)=0.7 fall=1 from=$&yrise1
  meas tran yrise2 when v(y)=0.7 rise=1 from=$&gfall
  meas tran yfall2 when v(y)=0.7 fall=1 from=$&yrise2
  let delay_rise_ps = (yrise1 - grise) * 1e12
  let delay_fall_ps = (yrise2 - gfall) * 1e12
  let skew_ps = delay_fall_ps - delay_rise_ps
  let width_rise_ns = (yfall1 - yrise1) * 1e9
  let width_fall_ns = (yfall2 - yrise2) * 1e9
  if $h = 6.25n
    echo delay_rise_ps = $&delay_rise_ps
    echo delay_fall_ps = $&delay_fall_ps
    echo skew_ps = $&skew_ps
    echo width_rise_ns = $&width_rise_ns
    echo width_fall_ns = $&width_fall_ns
    meas tran iq avg i(Vmd) from=29n to=41.5n
    let power_uw = iq * 1.4 * 1e6
    echo power_uw = $&power_uw
  end
  if width_rise_ns < width_min
    let width_min = width_rise_ns
  end
  if width_fall_ns < width_min
    let width_min = width_fall_ns
  end
  if width_rise_ns > width_max
    let width_max = width_rise_ns
  end
  if width_fall_ns > width_max
    let width_max = width_fall_ns
  end
  if abs(skew_ps) > skew_max
    let skew_max = abs(skew_ps)
  end
end
echo width_min_ns = $&width_min
echo width_max_ns = $&width_max
echo skew_max_ps = $&skew_max
.endc
