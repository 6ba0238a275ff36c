* DUBRA charge pump preset testbench
* ============================================================================
* cp_preset.sp  Preset levels, settling into the filter and level steps
* ============================================================================
.include cells/bias.sp
.include cells/cp.sp
.include cells/lpf.sp
.include cells/ldo.sp

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd       vdd       0         {vdd}
Ven       en        0         {vdd}

* Each pump takes ib from its own bias cell, as in the IP, so the levels carry the spread
* of vref_q and of the V-to-I copy.
Xbias2    en ib2 ib_ldor2 ib_ldoq2 ib_dly2 ib_dcc2 vref_q2 vdd 0 bias
Xbias3    en ib3 ib_ldor3 ib_ldoq3 ib_dly3 ib_dcc3 vref_q3 vdd 0 bias

* unused bias outputs
XMload2a  ib_ldoq2  ib_ldoq2  0  0  sky130_fd_pr__nfet_01v8  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMload2b  ib_dly2   ib_dly2   0  0  sky130_fd_pr__nfet_01v8  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMload2c  ib_dcc2   ib_dcc2   0  0  sky130_fd_pr__nfet_01v8  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMload3a  ib_ldoq3  ib_ldoq3  0  0  sky130_fd_pr__nfet_01v8  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMload3b  ib_dly3   ib_dly3   0  0  sky130_fd_pr__nfet_01v8  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMload3c  ib_dcc3   ib_dcc3   0  0  sky130_fd_pr__nfet_01v8  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Preset into the filter, standby, from 0 V and from vdd
* ----------------------------------------------------------------------------
* lvl holds 00 for the operating points; in the transient it steps as band search does,
* from vmid to vmid - 0.1 V at 1.5 us and to vmid + 0.1 V at 3 us.
Vlvl0     lvl0      0         dc 0 pwl(0 0 1.5u 0 1.501u {vdd} 3u {vdd} 3.001u 0)
Vlvl1     lvl1      0         dc 0 pwl(0 0 3u 0 3.001u {vdd})
X2        0 vdd 0 vdd 0 0 0 0 0 vdd lvl0 lvl1 vctrl_low ib2 vdd 0 cp
XF2       vctrl_low 0 lpf
Xldo2     en vctrl_low vreg2 ib_ldor2 vdd 0 ldo
X3        0 vdd 0 vdd 0 0 0 0 0 vdd 0 0 vctrl_high ib3 vdd 0 cp
XF3       vctrl_high 0 lpf
Xldo3     en vctrl_high vreg3 ib_ldor3 vdd 0 ldo

* Same filter from an ideal step gives R C1 at this corner.
Vstep     step      0         pwl(0 0 1n 1.15)
XF4       step 0 lpf

.ic v(vctrl_low)=0 v(xf2.plate)=0 v(vctrl_high)={vdd} v(xf3.plate)={vdd}

.control
op
let vs = v(vdd)
set vsup = "$&vs"

* ---- preset levels into the filter, lvl1 lvl0 = 00, 01, 10, 11 ----
set levels = ( $&v(vctrl_low) )
alter Vlvl0 dc = $vsup
op
set levels = ( $levels $&v(vctrl_low) )
alter Vlvl0 dc = 0
alter Vlvl1 dc = $vsup
op
set levels = ( $levels $&v(vctrl_low) )
alter Vlvl0 dc = $vsup
op
set levels = ( $levels $&v(vctrl_low) )
alter Vlvl0 dc = 0
alter Vlvl1 dc = 0
let preset_vmid_v = $levels[1]
let preset_low_v = $levels[2]
let preset_high_v = $levels[3]
let preset_unused_v = $levels[4]
let preset_vmid_error_mv = abs(preset_vmid_v - 1.15) * 1e3
let preset_low_error_mv = abs(preset_low_v - 1.05) * 1e3
let preset_high_error_mv = abs(preset_high_v - 1.25) * 1e3
let preset_unused_error_mv = abs(preset_unused_v - 1.15) * 1e3
echo "preset_vmid_v = $&preset_vmid_v"
echo "preset_low_v = $&preset_low_v"
echo "preset_high_v = $&preset_high_v"
echo "preset_unused_v = $&preset_unused_v"
echo "preset_vmid_error_mv = $&preset_vmid_error_mv"
echo "preset_low_error_mv = $&preset_low_error_mv"
echo "preset_high_error_mv = $&preset_high_error_mv"
echo "preset_unused_error_mv = $&preset_unused_error_mv"

* ---- worst preset level ----
let level_errors = vector(4)
let level_errors[0] = preset_vmid_error_mv
let level_errors[1] = preset_low_error_mv
let level_errors[2] = preset_high_error_mv
let level_errors[3] = preset_unused_error_mv
let preset_level_error_mv = vecmax(level_errors)
echo "preset_level_error_mv = $&preset_level_error_mv"

* ---- preset settling ----
tran 5n 4.5u
meas tran vmid_final find v(x2.level) at=1.45u
meas tran vmid_high_final find v(x3.level) at=4.4u
meas tran vctrl_final find v(vctrl_low) at=1.45u
meas tran c1_63 when v(xf4.plate)=0.727 cross=1
let error_low = abs(v(xf2.plate) - vmid_final) * (time lt 1.5e-6)
let error_high = abs(v(xf3.plate) - vmid_high_final)
let last = length(error_low) - 1

* A run that never gets within 10 mV reports the whole window, 1.5 us or 4.5 us.
let preset_settle_ns = 1500
let preset_high_settle_ns = 4500
meas tran settle_low when error_low=0.01 fall=last to=1.499u
if settle_low < 1.49e-6
  let preset_settle_ns = settle_low * 1e9
end
if error_high[last] < 0.01
  meas tran settle_high when error_high=0.01 cross=last
  let preset_high_settle_ns = settle_high * 1e9
end
let preset_limit_ns = 5 * c1_63 * 1e9
let preset_settle_ratio = preset_settle_ns / preset_limit_ns
echo "preset_settle_ns = $&preset_settle_ns"
echo "preset_high_settle_ns = $&preset_high_settle_ns"
echo "preset_limit_ns = $&preset_limit_ns"
echo "preset_settle_ratio = $&preset_settle_ratio"
let preset_offset_mv = abs(vctrl_final - vmid_final) * 1e3
echo "preset_offset_mv = $&preset_offset_mv"

* ---- level steps during band search: settled within 1 % of each step ----
meas tran search_mid find v(xf2.plate) at=1.5u
meas tran search_low find v(xf2.plate) at=3u
meas tran search_high find v(xf2.plate) at=4.5u
let drop = abs(search_mid - search_low)
let rise = abs(search_high - search_low)
let error_drop = abs(v(xf2.plate) - search_low)
let error_rise = abs(v(xf2.plate) - search_high)
let lvl_settle_ns = 1500
meas tran settle_drop when error_drop=0.01*drop fall=last from=1.5u to=3u
meas tran settle_rise when error_rise=0.01*rise fall=last from=3u to=4.5u
let drop_ns = (settle_drop - 1.5e-6) * 1e9
let rise_ns = (settle_rise - 3e-6) * 1e9
let lvl_settle_ns = drop_ns
if rise_ns > drop_ns
  let lvl_settle_ns = rise_ns
end
let lvl_settle_ratio = lvl_settle_ns / preset_limit_ns
let lvl_step_low_mv = drop * 1e3
let lvl_step_high_mv = rise * 1e3
echo "lvl_step_low_mv = $&lvl_step_low_mv"
echo "lvl_step_high_mv = $&lvl_step_high_mv"
echo "lvl_settle_drop_ns = $&drop_ns"
echo "lvl_settle_rise_ns = $&rise_ns"
echo "lvl_settle_ratio = $&lvl_settle_ratio"
.endc
