* DUBRA phase-frequency detector testbench
* ============================================================================
* pfd.sp  PFD delays, reset width and pump charge near lock
* ============================================================================
.include cells/pfd.sp
.include cells/cp.sp

.param period=6.25n ref_high=1.5n edge=1n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd       vdd       0         {vdd}
Vpfd      vdd_pfd   0         {vdd}
Vpump     vdd_pump  0         {vdd}

* ib comes from vref_q across 140 kOhm of res_high_po until the bias cell exists.
Vref      vref      0         1.40
XRref     vref      ref_sense 0     sky130_fd_pr__res_high_po   w=0.35  l=139.9
Vsense    ref_sense 0         0
Fib       vdd       ib        Vsense   1

* ----------------------------------------------------------------------------
* Clock sources with real edges
* ----------------------------------------------------------------------------
Vref_src  ref_ideal 0         pulse(0 {vdd} {edge} 50p 50p {ref_high} {period})
XMra      ref_mid   ref_ideal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrb      ref_mid   ref_ideal 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrc      ref       ref_mid   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrd      ref       ref_mid   0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Vfb_src   fb_ideal  0         pulse(0 {vdd} {edge} 50p 50p {period/2} {period})
XMfa      fb_mid    fb_ideal  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfb      fb_mid    fb_ideal  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfc      fb        fb_mid    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfd      fb        fb_mid    0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cw_ref    ref       0         5f
Cw_fb     fb        0         5f

* ----------------------------------------------------------------------------
* Detector into the pump, vctrl held mid window, code 5
* ----------------------------------------------------------------------------
X1        ref fb up upb dn dnb vdd_pfd 0 pfd
Cw_up     up        0         3f
Cw_upb    upb       0         3f
Cw_dn     dn        0         3f
Cw_dnb    dnb       0         3f
X2        up upb dn dnb vdd 0 vdd 0 vdd 0 vctrl ib vdd_pump 0 cp
Vhold     vctrl     0         1.15

* Start the detector with no pulse pending. A metastable first edge kicks the pump's bias lines,
* which take longer than this run to recover at ss and -40 C.
.ic v(x1.state_up)={vdd} v(x1.state_dn)={vdd} v(x1.armed_up)={vdd} v(x1.armed_dn)={vdd} v(x1.q_up)=0 v(x1.q_dn)=0

.control
option reltol=1e-5 abstol=1e-13 chgtol=1e-16
op
let vs = v(vdd)
set vsup = "$&vs"
let stop = 3 * 6.25e-9 + 0.5e-9
let window_start = 2 * 6.25e-9 + 0.2e-9
let window_end = 3 * 6.25e-9 + 0.2e-9
set start_v = "$&window_start"
set end_v = "$&window_end"
set stop_v = "$&stop"

* ---- zero phase error: delays, reset width, power ----
tran 1p $stop_v 0 2p
let half = $vsup / 2
meas tran t_ref when v(ref)=half rise=1 td=$start_v
meas tran t_fb when v(fb)=half rise=1 td=$start_v
meas tran t_up when v(up)=half rise=1 td=$start_v
meas tran t_up_fall when v(up)=half fall=1 td=$start_v
meas tran t_upb when v(upb)=half fall=1 td=$start_v
meas tran t_dn when v(dn)=half rise=1 td=$start_v
meas tran t_dn_fall when v(dn)=half fall=1 td=$start_v
meas tran t_dnb when v(dnb)=half fall=1 td=$start_v
meas tran i_pfd avg i(Vpfd) from=$start_v to=$end_v
meas tran i_pump avg i(Vpump) from=$start_v to=$end_v
let delay_up_ps = (t_up - t_ref) * 1e12
let delay_dn_ps = (t_dn - t_fb) * 1e12
let delay_upb_ps = (t_upb - t_ref) * 1e12
let delay_dnb_ps = (t_dnb - t_fb) * 1e12
let path_skew_ps = abs(delay_up_ps - delay_dn_ps)
let switch_skew_ps = abs(delay_upb_ps - delay_dn_ps)
let reset_width_up_ps = (t_up_fall - t_up) * 1e12
let reset_width_dn_ps = (t_dn_fall - t_dn) * 1e12
let pfd_power_uw = -i_pfd * $vsup * 1e6
let pump_power_uw = -i_pump * $vsup * 1e6
echo "delay_up_ps = $&delay_up_ps"
echo "delay_dn_ps = $&delay_dn_ps"
echo "delay_upb_ps = $&delay_upb_ps"
echo "delay_dnb_ps = $&delay_dnb_ps"
echo "path_skew_ps = $&path_skew_ps"
echo "switch_skew_ps = $&switch_skew_ps"
echo "reset_width_up_ps = $&reset_width_up_ps"
echo "reset_width_dn_ps = $&reset_width_dn_ps"
echo "pfd_power_uw = $&pfd_power_uw"
echo "pump_power_uw = $&pump_power_uw"

* ---- pump charge per cycle against phase error ----
* A positive error means fb lags. Charge is into vctrl, in fC.
set charges = ( )
foreach error -20 -5 0 5 20 400 800
  let delay = 1e-9 + $error * 1e-12
  let fb_pulse = vector(7)
  let fb_pulse[0] = 0
  let fb_pulse[1] = $vsup
  let fb_pulse[2] = delay
  let fb_pulse[3] = 50e-12
  let fb_pulse[4] = 50e-12
  let fb_pulse[5] = 3.125e-9
  let fb_pulse[6] = 6.25e-9
  alter @Vfb_src[pulse] = fb_pulse
  tran 1p $stop_v 0 2p
  meas tran charge integ i(Vhold) from=$start_v to=$end_v
  let charge_fc = charge * 1e15
  echo "charge at $error ps: $&charge_fc fC"
  set charges = ( $charges $&charge_fc )
end
let slope_near_ua = ($charges[4] - $charges[2]) / 10 * 1e3
let slope_wide_ua = ($charges[5] - $charges[1]) / 40 * 1e3
let slope_large_ua = ($charges[7] - $charges[6]) / 400 * 1e3
let dead_zone_ratio = slope_near_ua / slope_wide_ua
let gain_ratio = slope_near_ua / slope_large_ua
let charge_zero_fc = $charges[3]
let charge_offset_ps = abs(charge_zero_fc / slope_near_ua * 1e3)
echo "charge_zero_fc = $&charge_zero_fc"
echo "slope_near_ua = $&slope_near_ua"
echo "slope_wide_ua = $&slope_wide_ua"
echo "slope_large_ua = $&slope_large_ua"
echo "dead_zone_ratio = $&dead_zone_ratio"
echo "gain_ratio = $&gain_ratio"
echo "charge_offset_ps = $&charge_offset_ps"
.endc
