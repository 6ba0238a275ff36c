* DUBRA lock detector testbench
* ============================================================================
* lockdet.sp  Phase window, win on strobe and load on the PFD
* ============================================================================
.include cells/pfd.sp
.include cells/cp.sp
.include cells/lockdet.sp

* clean sets fb's lag in clean comparisons, miss the lead of the one that
* must miss, edge 1 of the second crystal cycle, 3.1 ns ahead of strobe.
.param period=6.25n ref_high=1.5n edge=1n clean=100p miss=700p

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd       vdd       0         {vdd}
Vpfd      vdd_pfd   0         {vdd}
Vpfd_bare vdd_pfd_bare 0      {vdd}
Vlock     vdd_lock  0         {vdd}
Vstart    vdd_start 0         pwl(0 0 2n {vdd})

* ib comes from vref_q across 140 kOhm of res_high_po, as in the pump's deck.
Vref      vref      0         1.40
XRref     vref      ref_sense 0     sky130_fd_pr__res_high_po   w=0.35  l=139.9
Vsense    ref_sense 0         0
Fib       vdd       ib        Vsense   1
Fib_bare  vdd       ib_bare   Vsense   1

* ----------------------------------------------------------------------------
* Clock drivers with real edges
* ----------------------------------------------------------------------------
Vref_src  ref_ideal 0         pulse(0 {vdd} {edge} 50p 50p {ref_high} {period})
XMra      ref_mid   ref_ideal vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMrb      ref_mid   ref_ideal 0   0   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMrc      ref       ref_mid   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMrd      ref       ref_mid   0   0   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* fb is a periodic train plus a single pulse that moves one edge.
Vfb_src   fb_sum    0         pulse(0 {vdd} {edge+clean} 50p 50p {period/2} {period})
Vfb_move  fb_ideal  fb_sum    pulse(0 {vdd} {edge+4*period-miss} 50p 50p {clean+miss-50p} 1u)
XMfa      fb_mid    fb_ideal  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMfb      fb_mid    fb_ideal  0   0   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMfc      fb        fb_mid    vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMfd      fb        fb_mid    0   0   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* strobe, midway between reference edges 1 and 2, through the bbpd's output stage
Vst_src   st_ideal  0         pulse(0 {vdd} {edge+period/2} 50p 50p {2*period} {4*period})
XMsa      st_mid    st_ideal  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsb      st_mid    st_ideal  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsc      strobe    st_mid    vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMsd      strobe    st_mid    0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Cw_ref    ref       0         5f
Cw_fb     fb        0         5f
Cw_strobe strobe    0         10f

* ----------------------------------------------------------------------------
* Detector into the pump and lockdet, vctrl held mid window, code 5
* ----------------------------------------------------------------------------
X1        ref fb up upb dn dnb vdd_pfd 0 pfd
Cw_up     up        0         3f
Cw_upb    upb       0         3f
Cw_dn     dn        0         3f
Cw_dnb    dnb       0         3f
X2        up upb dn dnb vdd 0 vdd 0 vdd 0 0 0 vctrl ib vdd 0 cp
Xlock     up dn strobe win vdd_lock 0 lockdet
Cw_win    win       0         5f
Vhold     vctrl     0         1.15

* ----------------------------------------------------------------------------
* The same detector and pump without lockdet, for the load's effect
* ----------------------------------------------------------------------------
* Own drivers, held still except in the run that compares the two detectors.
Vref_bare ref_bare_ideal 0    pulse(0 0 {edge} 50p 50p {ref_high} {period})
XMra_bare ref_bare_mid ref_bare_ideal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrb_bare ref_bare_mid ref_bare_ideal 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrc_bare ref_bare     ref_bare_mid   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrd_bare ref_bare     ref_bare_mid   0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vfb_bare  fb_bare_ideal 0     pulse(0 0 {edge} 50p 50p {period/2} {period})
XMfa_bare fb_bare_mid  fb_bare_ideal  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfb_bare fb_bare_mid  fb_bare_ideal  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfc_bare fb_bare      fb_bare_mid    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfd_bare fb_bare      fb_bare_mid    0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_ref_bare ref_bare  0       5f
Cw_fb_bare  fb_bare   0       5f
X3        ref_bare fb_bare up_bare upb_bare dn_bare dnb_bare vdd_pfd_bare 0 pfd
Cw_up_bare  up_bare   0       3f
Cw_upb_bare upb_bare  0       3f
Cw_dn_bare  dn_bare   0       3f
Cw_dnb_bare dnb_bare  0       3f
X4        up_bare upb_bare dn_bare dnb_bare vdd 0 vdd 0 vdd 0 0 0 vctrl ib_bare vdd 0 cp

* ----------------------------------------------------------------------------
* A lockdet that powers up with the idle PFD, on the same strobe
* ----------------------------------------------------------------------------
Xstart    0 0 strobe win_start vdd_start 0 lockdet
Cw_win_s  win_start 0         5f

* Both detectors start with no pulse pending, and the measured lockdet with
* its flag clear. The powering-up copy gets no initial condition.
.ic v(x1.state_up)={vdd} v(x1.state_dn)={vdd} v(x1.armed_up)={vdd} v(x1.armed_dn)={vdd} v(x1.q_up)=0 v(x1.q_dn)=0
.ic v(x3.state_up)={vdd} v(x3.state_dn)={vdd} v(x3.armed_up)={vdd} v(x3.armed_dn)={vdd} v(x3.q_up)=0 v(x3.q_dn)=0
.ic v(xlock.ramp)={vdd} v(xlock.late)=0

.control
op
let supply = v(vdd)
let half = supply / 2
set vsup = "$&supply"
set half_v = "$&half"

* ---- win over a clean start, a cycle with one miss and a clean cycle ----
* The clean power is taken over the cycle from 2 ns after the second strobe,
* once the clear of the miss is over, and the power after a miss from the
* second strobe.
tran 2p 56.5n 0 20p
meas tran t_strobe1 when v(strobe)=$half_v rise=1
meas tran t_strobe2 when v(strobe)=$half_v rise=2
meas tran t_strobe3 when v(strobe)=$half_v rise=3
let read_start = t_strobe1 + 1e-9
let read_before = t_strobe2 - 1e-9
let read_miss = t_strobe3 - 1e-9
let read_clean = t_strobe3 + 1e-9
let clean_from = t_strobe2 + 2e-9
let clean_to = t_strobe3 + 2e-9
meas tran win_start_v find v(win_start) at=$&read_start
meas tran win_before_v find v(win) at=$&read_before
meas tran win_miss_v find v(win) at=$&read_miss
meas tran win_clean_v find v(win) at=$&read_clean
meas tran i_clean avg i(Vlock) from=$&clean_from to=$&clean_to
meas tran i_after avg i(Vlock) from=$&t_strobe2 to=$&t_strobe3
meas tran t_win_fall when v(win)=$half_v fall=1 td=$&t_strobe2
meas tran t_clean_rise when v(xlock.clean)=$half_v rise=1 td=$&t_strobe2
let win_first_strobe = win_start_v / $vsup
let win_before_miss = win_before_v / $vsup
let win_after_miss = win_miss_v / $vsup
let win_after_clean = win_clean_v / $vsup
let lockdet_power_uw = -i_clean * $vsup * 1e6
let lockdet_power_after_miss_uw = -i_after * $vsup * 1e6
let win_delay_ps = (t_win_fall - t_strobe2) * 1e12
let hold_margin_ps = (t_clean_rise - t_strobe2) * 1e12
echo "win_first_strobe = $&win_first_strobe"
echo "win_before_miss = $&win_before_miss"
echo "win_after_miss = $&win_after_miss"
echo "win_after_clean = $&win_after_clean"
echo "lockdet_power_uw = $&lockdet_power_uw"
echo "lockdet_power_after_miss_uw = $&lockdet_power_after_miss_uw"
echo "win_delay_ps = $&win_delay_ps"
echo "hold_margin_ps = $&hold_margin_ps"

* ---- one comparison at zero error in both detectors ----
alter @Vref_src[pulse] = [ 0 $vsup 0.3e-9 50e-12 50e-12 1.5e-9 6.25e-9 ]
alter @Vfb_src[pulse] = [ 0 $vsup 0.3e-9 50e-12 50e-12 3.125e-9 6.25e-9 ]
alter @Vfb_move[pulse] = [ 0 0 1e-9 50e-12 50e-12 50e-12 1e-6 ]
alter @Vref_bare[pulse] = [ 0 $vsup 0.3e-9 50e-12 50e-12 1.5e-9 6.25e-9 ]
alter @Vfb_bare[pulse] = [ 0 $vsup 0.3e-9 50e-12 50e-12 3.125e-9 6.25e-9 ]
tran 1p 1.3n 0 3p
meas tran t_ref when v(ref)=$half_v rise=1
meas tran t_fb when v(fb)=$half_v rise=1
meas tran t_up when v(up)=$half_v rise=1
meas tran t_up_fall when v(up)=$half_v fall=1
meas tran t_dn when v(dn)=$half_v rise=1
meas tran t_dn_fall when v(dn)=$half_v fall=1
meas tran t_ref_bare when v(ref_bare)=$half_v rise=1
meas tran t_fb_bare when v(fb_bare)=$half_v rise=1
meas tran t_up_bare when v(up_bare)=$half_v rise=1
meas tran t_up_fall_bare when v(up_bare)=$half_v fall=1
meas tran t_dn_bare when v(dn_bare)=$half_v rise=1
meas tran t_dn_fall_bare when v(dn_bare)=$half_v fall=1
meas tran q_pfd integ i(Vpfd) from=0.2n to=1.3n
meas tran q_pfd_bare integ i(Vpfd_bare) from=0.2n to=1.3n
let reset_width_up_ps = (t_up_fall - t_up) * 1e12
let reset_width_dn_ps = (t_dn_fall - t_dn) * 1e12
let delay_up_ps = (t_up - t_ref) * 1e12
let delay_dn_ps = (t_dn - t_fb) * 1e12
let load_delay_up_ps = delay_up_ps - (t_up_bare - t_ref_bare) * 1e12
let load_delay_dn_ps = delay_dn_ps - (t_dn_bare - t_fb_bare) * 1e12
let load_fall_up_ps = (t_up_fall - t_ref - t_up_fall_bare + t_ref_bare) * 1e12
let load_fall_dn_ps = (t_dn_fall - t_fb - t_dn_fall_bare + t_fb_bare) * 1e12
let load_pfd_power_uw = (q_pfd_bare - q_pfd) * $vsup / 6.25e-9 * 1e6
echo "reset_width_up_ps = $&reset_width_up_ps"
echo "reset_width_dn_ps = $&reset_width_dn_ps"
echo "delay_up_ps = $&delay_up_ps"
echo "delay_dn_ps = $&delay_dn_ps"
echo "load_delay_up_ps = $&load_delay_up_ps"
echo "load_delay_dn_ps = $&load_delay_dn_ps"
echo "load_fall_up_ps = $&load_fall_up_ps"
echo "load_fall_dn_ps = $&load_fall_dn_ps"
echo "load_pfd_power_uw = $&load_pfd_power_uw"
alter @Vref_bare[pulse] = [ 0 0 1e-9 50e-12 50e-12 1.5e-9 6.25e-9 ]
alter @Vfb_bare[pulse] = [ 0 0 1e-9 50e-12 50e-12 3.125e-9 6.25e-9 ]

* ---- window on each side by successive approximation ----
* Each step is one comparison, read from the flag, with the earlier edge at
* 0.3 ns. The search spans 150 to 550 ps, and a window outside it reads
* within 3 ps of that end.
foreach side 1 -1
  set low = 150e-12
  set high = 550e-12
  repeat 7
    let middle = ($low + $high) / 2
    let ref_at = 0.3e-9 + (1 - $side) / 2 * middle
    let fb_at = 0.3e-9 + (1 + $side) / 2 * middle
    let stop = 0.3e-9 + middle + 1e-9
    let read = stop - 50e-12
    set middle_v = "$&middle"
    set stop_v = "$&stop"
    set read_v = "$&read"
    alter @Vref_src[pulse] = [ 0 $vsup $&ref_at 50e-12 50e-12 1.5e-9 6.25e-9 ]
    alter @Vfb_src[pulse] = [ 0 $vsup $&fb_at 50e-12 50e-12 3.125e-9 6.25e-9 ]
    tran 2p $stop_v 0 10p
    meas tran flag find v(xlock.late) at=$read_v
    if flag > $half_v
      set high = "$middle_v"
    else
      set low = "$middle_v"
    end
  end
  let window_ps = ($low + $high) / 2 * 1e12
  if $side > 0
    echo "window_lag_ps = $&window_ps"
  else
    echo "window_lead_ps = $&window_ps"
  end
end
.endc
