* DUBRA phase-frequency detector testbench
* ============================================================================
* pfd.sp  PFD delays, reset width and charge against phase error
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
X2        up upb dn dnb vdd 0 vdd 0 vdd 0 0 0 vctrl ib vdd_pump 0 cp
Vhold     vctrl     0         1.15

* Start the detector with no pulse pending. A metastable first edge kicks the pump's bias lines,
* which take longer than this run to recover at ss and -40 C.
.ic v(x1.state_up)={vdd} v(x1.state_dn)={vdd} v(x1.armed_up)={vdd} v(x1.armed_dn)={vdd} v(x1.q_up)=0 v(x1.q_dn)=0 v(x1.chain1_up)=0 v(x1.chain1_dn)=0

.control
option reltol=1e-5 abstol=1e-13 chgtol=1e-16
op
let vs = v(vdd)
set vsup = "$&vs"
let stop = 2 * 6.25e-9 + 0.5e-9
let window_start = 6.25e-9 + 0.2e-9
let window_end = 2 * 6.25e-9 + 0.2e-9
set start_v = "$&window_start"
set end_v = "$&window_end"
set stop_v = "$&stop"

* ---- zero phase error: delays, reset width, power ----
* upb and dnb set when the pump steers; up and dn follow one inverter later.
tran 1p $stop_v 0 10p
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
let path_skew_ps = abs(delay_upb_ps - delay_dnb_ps)
let switch_skew_ps = abs(delay_up_ps - delay_dn_ps)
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

* ---- charge per comparison against phase error ----
* A positive error means fb lags. Charge is into vctrl, in fC.
set errors = ( -400 -100 -20 -5 5 20 100 400 )
set names = ( m400 m100 m20 m5 p5 p20 p100 p400 )
set charges = ( )
set index = 0
foreach error $errors
  let index = $index + 1
  set index = "$&index"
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
  tran 1p $stop_v 0 10p
  meas tran charge integ i(Vhold) from=$start_v to=$end_v
  let charge_fc = charge * 1e15
  echo "charge_$names[$index]_fc = $&charge_fc"
  set charges = ( $charges $&charge_fc )
end

* One line Q = S dt + Q0 through all eight points, fitted on the relative error: Q/dt against
* 1/dt is a straight line with intercept S and slope Q0.
let error_ps = vector(8)
let charge_fc = vector(8)
let index = 0
foreach value $charges
  let charge_fc[index] = $value
  let index = index + 1
end
let index = 0
foreach value $errors
  let error_ps[index] = $value
  let index = index + 1
end
let inverse = 1 / error_ps
let ratio = charge_fc / error_ps
let mean_x = mean(inverse)
let mean_y = mean(ratio)
let q0 = (mean(inverse * ratio) - mean_x * mean_y) / (mean(inverse * inverse) - mean_x * mean_x)
let s = mean_y - q0 * mean_x
let deviation = abs(s * error_ps - (charge_fc - q0)) / abs(charge_fc - q0) * 100
let pump_slope_ua = s * 1e3
let pump_offset_fc = q0
let pump_linearity_pct = vecmax(deviation)
let charge_offset_ps = abs(q0 / s)
echo "pump_slope_ua = $&pump_slope_ua"
echo "pump_offset_fc = $&pump_offset_fc"
echo "charge_offset_ps = $&charge_offset_ps"
echo "pump_linearity_pct = $&pump_linearity_pct"
.endc
