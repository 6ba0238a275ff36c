* bias testbench: reference, output currents and start-up
* ============================================================================
* bias.sp  Testbench of the bias block
* ============================================================================

.include cells/bias.sp

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Xop vdd cp ldor ldoq dly dcc vref vdd 0 bias

* receivers: a 0 V sense source into a diode-connected NMOS
Vcp   cp   cp_d   0
Vldor ldor ldor_d 0
Vldoq ldoq ldoq_d 0
Vdly  dly  dly_d  0
Vdcc  dcc  dcc_d  0
XDcp   cp_d   cp_d   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDldor ldor_d ldor_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDldoq ldoq_d ldoq_d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDdly  dly_d  dly_d  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDdcc  dcc_d  dcc_d  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ccp   cp   0 20f
Cldor ldor 0 20f
Cldoq ldoq 0 20f
Cdly  dly  0 20f
Cdcc  dcc  0 20f
Cref  vref 0 0.5p

* the 140 kohm at this corner, to check that ib_cp is vref_q / R
Vrr rr 0 1
XRr rr 0 0 sky130_fd_pr__res_high_po w=0.35 l=139.89

* ----------------------------------------------------------------------------
* Disabled copy
* ----------------------------------------------------------------------------
Vdd_off vdd_off 0 {vdd}
Xoff 0 off_cp off_ldor off_ldoq off_dly off_dcc off_vref vdd_off 0 bias
XFcp   off_cp   off_cp   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFldor off_ldor off_ldor 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFldoq off_ldoq off_ldoq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFdly  off_dly  off_dly  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFdcc  off_dcc  off_dcc  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Supply ramp and enable step
* ----------------------------------------------------------------------------
* In the ramp copy en is tied to the rail, as when the enable pin follows the
* supply. The step copy is enabled 1 us after its rail is up. Currents are
* read across 1 kohm because trap leaves ringing on the current of a 0 V source.
Vramp vramp 0 pwl(0 0 10u {vdd})
Xramp vramp r_cp r_ldor r_ldoq r_dly r_dcc r_vref vramp 0 bias
Vstep vstep 0 {vdd}
Ven_step en_step 0 pwl(0 0 1u 0 1.01u {vdd})
Xstep en_step s_cp s_ldor s_ldoq s_dly s_dcc s_vref vstep 0 bias

.subckt sensed_receiver out vss
Rsense out gate 1k
XD gate gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire out vss 20f
.ends sensed_receiver

XRcp   r_cp   0 sensed_receiver
XRldor r_ldor 0 sensed_receiver
XRldoq r_ldoq 0 sensed_receiver
XRdly  r_dly  0 sensed_receiver
XRdcc  r_dcc  0 sensed_receiver
Crref  r_vref 0 0.5p
XScp   s_cp   0 sensed_receiver
XSldor s_ldor 0 sensed_receiver
XSldoq s_ldoq 0 sensed_receiver
XSdly  s_dly  0 sensed_receiver
XSdcc  s_dcc  0 sensed_receiver
Csref  s_vref 0 0.5p

.option method=trap

.control
op
let vref_q_v      = v(vref)
let ib_cp_ua      = i(Vcp)*1e6
let ib_ldor_ua    = i(Vldor)*1e6
let ib_ldoq_ua    = i(Vldoq)*1e6
let ib_dly_ua     = i(Vdly)*1e6
let ib_dcc_ua     = i(Vdcc)*1e6
let r_kohm        = -1/i(Vrr)/1e3
let cp_track_pct  = 100*(i(Vcp)*r_kohm*1e3/v(vref) - 1)
let dly_track_pct = 100*(i(Vdly)*r_kohm*1e3/v(vref) - 1)
let dcc_track_pct = 100*(i(Vdcc)*r_kohm*1e3/v(vref) - 1)
let bias_power_uw = -i(Vdd)*v(vdd)*1e6
let off_current_na = -i(Vdd_off)*1e9
print vref_q_v ib_cp_ua ib_ldor_ua ib_ldoq_ua ib_dly_ua ib_dcc_ua r_kohm
print cp_track_pct dly_track_pct dcc_track_pct bias_power_uw off_current_na

* Start-up is the last time any watched signal lies outside 2 % of its value
* at the end of the run. The ramp starts at 0 and the enable step at 1 us.
tran 5n 25u
let last = length(time) - 1
foreach copy r s
  let wave = v({$copy}_vref)
  let outside = abs(wave - wave[last]) gt 0.02*abs(wave[last])
  let latest = vecmax(time*outside)
  foreach out cp ldor ldoq dly dcc
    let wave = v({$copy}_{$out}) - v(x{$copy}{$out}.gate)
    let outside = abs(wave - wave[last]) gt 0.02*abs(wave[last])
    let late = vecmax(time*outside)
    if late > latest
      let latest = late
    end
  end
  let start_{$copy} = latest
end
let bias_start_us = start_r*1e6
let bias_settle_us = bias_start_us - 10
let bias_enable_us = (start_s - 1u)*1e6
print bias_start_us bias_settle_us bias_enable_us
.endc
