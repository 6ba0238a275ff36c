* DUBRA charge pump testbench
* ============================================================================
* cp.sp  Pump current per code, match, leakage and preset drive
* ============================================================================
.include cells/cp.sp

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd       vdd       0         {vdd}
Vpump     vdd_pump  0         {vdd}

* ib comes from vref_q across 140 kOhm of res_high_po until the bias cell exists.
Vref      vref      0         1.40
XRref     vref      ref_sense 0     sky130_fd_pr__res_high_po   w=0.35  l=139.9
Vsense    ref_sense 0         0
Fib1      vdd       ib1       Vsense   1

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

.endc
