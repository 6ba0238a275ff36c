* DUBRA charge pump testbench
* ============================================================================
* cp.sp  Pump current, match, preset settling and leakage
* ============================================================================
.include cells/cp.sp
.include cells/lpf.sp

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd       vdd       0         {vdd}
Vpump     vdd_pump  0         {vdd}

* ib comes from vref_q across 140 kOhm of res_high_po, copied into each pump, until the bias cell exists.
Vref      vref      0         1.40
XRref     vref      ref_sense 0     sky130_fd_pr__res_high_po   w=0.35  l=139.9
Vsense    ref_sense 0         0
Fib1      vdd       ib1       Vsense   1
Fib2      vdd       ib2       Vsense   1
Fib3      vdd       ib3       Vsense   1

* ----------------------------------------------------------------------------
* Pump under static test
* ----------------------------------------------------------------------------
Vup       up        0         0
Vupb      upb       0         {vdd}
Vdn       dn        0         0
Vdnb      dnb       0         {vdd}
Vicp0     icp0      0         {vdd}
Vicp1     icp1      0         0
Vicp2     icp2      0         {vdd}
Vicp3     icp3      0         0
Ven       en        0         {vdd}
Vpreset   preset    0         0
Vhold     vctrl     0         1.15

X1        up upb dn dnb icp0 icp1 icp2 icp3 en preset 0 0 vctrl ib1 vdd_pump 0 cp

* ----------------------------------------------------------------------------
* Preset into the filter, standby, from 0 V and from vdd
* ----------------------------------------------------------------------------
* lvl holds 00 for the operating points; in the transient it steps as band search does,
* from vmid to vmid - 0.1 V at 1.5 us and to vmid + 0.1 V at 3 us.
Vlvl0     lvl0      0         dc 0 pwl(0 0 1.5u 0 1.501u {vdd} 3u {vdd} 3.001u 0)
Vlvl1     lvl1      0         dc 0 pwl(0 0 3u 0 3.001u {vdd})
X2        0 vdd 0 vdd 0 0 0 0 0 vdd lvl0 lvl1 vctrl_low ib2 vdd 0 cp
XF2       vctrl_low 0 lpf
X3        0 vdd 0 vdd 0 0 0 0 0 vdd 0 0 vctrl_high ib3 vdd 0 cp
XF3       vctrl_high 0 lpf

* Same filter from an ideal step gives R C1 at this corner.
Vstep     step      0         pwl(0 0 1n 1.15)
XF4       step 0 lpf

.ic v(vctrl_low)=0 v(xf2.plate)=0 v(vctrl_high)={vdd} v(xf3.plate)={vdd}

.control
op
let vs = v(vdd)
set vsup = "$&vs"
let ib_ua = i(Vsense) * 1e6
let vmid_v = v(x1.level_mid)
let power_uw = -i(Vpump) * v(vdd) * 1e6
echo "ib_ua = $&ib_ua"
echo "vmid_v = $&vmid_v"
echo "power_uw = $&power_uw"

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

* ---- current per code at mid window ----
set worst_mis = 0
set worst_lin = 0
foreach b3 0 1
foreach b2 0 1
foreach b1 0 1
foreach b0 0 1
  let x0 = $b0 * $vsup
  let x1 = $b1 * $vsup
  let x2 = $b2 * $vsup
  let x3 = $b3 * $vsup
  alter Vicp0 dc = $&x0
  alter Vicp1 dc = $&x1
  alter Vicp2 dc = $&x2
  alter Vicp3 dc = $&x3
  alter Vup dc = $vsup
  alter Vupb dc = 0
  op
  let iup = i(Vhold)
  set iup_v = "$&iup"
  alter Vup dc = 0
  alter Vupb dc = $vsup
  alter Vdn dc = $vsup
  alter Vdnb dc = 0
  op
  alter Vdn dc = 0
  alter Vdnb dc = $vsup
  let code = 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
  let idn = -i(Vhold)
  let icp = ($iup_v + idn) / 2 * 1e6
  let mis = abs($iup_v - idn) / (icp * 1e-6) * 100
  echo "icp_ua_code$&code = $&icp"
  if code = 0
    set icp0_v = "$&icp"
  end
  let lin = abs(icp / ($icp0_v * (code + 1)) - 1) * 100
  if mis > $worst_mis
    set worst_mis = "$&mis"
  end
  if lin > $worst_lin
    set worst_lin = "$&lin"
  end
end
end
end
end
echo "icp_step_error_pct = $worst_lin"

* ---- match and leakage over the control window ----
set worst_leak = 0
foreach code 0 5 15
  let x0 = floor($code / 1 - 2 * floor($code / 2)) * $vsup
  let x1 = floor($code / 2 - 2 * floor($code / 4)) * $vsup
  let x2 = floor($code / 4 - 2 * floor($code / 8)) * $vsup
  let x3 = floor($code / 8) * $vsup
  alter Vicp0 dc = $&x0
  alter Vicp1 dc = $&x1
  alter Vicp2 dc = $&x2
  alter Vicp3 dc = $&x3
  foreach level 0.75 1.15 1.35
    alter Vhold dc = $level
    op
    let leak = abs(i(Vhold)) * 1e9
    set leak_v = "$&leak"
    alter Vup dc = $vsup
    alter Vupb dc = 0
    op
    let iup = i(Vhold)
    set iup_v = "$&iup"
    alter Vup dc = 0
    alter Vupb dc = $vsup
    alter Vdn dc = $vsup
    alter Vdnb dc = 0
    op
    alter Vdn dc = 0
    alter Vdnb dc = $vsup
    let idn = -i(Vhold)
    let mis = abs($iup_v - idn) / (($iup_v + idn) / 2) * 100
    echo "match at code $code, vctrl $level: up $iup_v, down $&idn, $&mis %"
    if mis > $worst_mis
      set worst_mis = "$&mis"
    end
    if $leak_v > $worst_leak
      set worst_leak = "$leak_v"
    end
  end
end
echo "mismatch_pct = $worst_mis"
echo "leak_na = $worst_leak"

* ---- standby: en low, each switch held on in turn ----
alter Ven dc = 0
alter Vup dc = $vsup
alter Vupb dc = 0
op
let standby_up = abs(i(Vhold)) * 1e9
set standby_up_v = "$&standby_up"
alter Vup dc = 0
alter Vupb dc = $vsup
alter Vdn dc = $vsup
alter Vdnb dc = 0
op
let standby_na = abs(i(Vhold)) * 1e9
if $standby_up_v > standby_na
  let standby_na = $standby_up_v
end
echo "standby_na = $&standby_na"

* ---- preset drive: vctrl held 0.25 V either side of vmid ----
alter Vdn dc = 0
alter Vdnb dc = $vsup
alter Vpreset dc = $vsup
let below = v(x1.level_mid) - 0.25
let above = v(x1.level_mid) + 0.25
set above_v = "$&above"
alter Vhold dc = $&below
op
let preset_source_ma = i(Vhold) * 1e3
set source_v = "$&preset_source_ma"
alter Vhold dc = $above_v
op
let preset_sink_ma = -i(Vhold) * 1e3
echo "preset_source_ma = $source_v"
echo "preset_sink_ma = $&preset_sink_ma"

* ---- preset settling ----
tran 2n 4.5u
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
