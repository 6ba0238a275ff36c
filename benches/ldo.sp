* ldo testbench: loop, bandwidth, supply rejection and reach at both temperature ends
* ============================================================================
* ldo.sp  Testbench of the regulator copies
* ============================================================================

.include cells/bias.sp
.include cells/ldo.sp

* ----------------------------------------------------------------------------
* Bench parts
* ----------------------------------------------------------------------------
* Loads are resistors at the regulated voltage over the load current, with
* 1 pF for the ring's rail. The unused bias outputs feed receiver diodes.
.param vmid = 1.15
.param vtop = 1.35
.param vbottom = 0.75
.param vquad = 1.40
.param cring = 1p

.option method=trap

.subckt receivers a b c vss
XDa a a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDb b b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDc c c vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends receivers

* ----------------------------------------------------------------------------
* Loop tests on a quiet rail
* ----------------------------------------------------------------------------
* The loop closes inside the cell, so T comes from the follower response as
* H / (1 - H). Both inputs drive the same pair, so this holds to the mirror
* pole.
Vquiet quiet 0 {vdd}

* ring copy at vmid, 0.2 mA and 2 mA
Xbias1 quiet cp1 ib_light ib_heavy dly1 dcc1 vq1 quiet 0 bias
Xrx1 cp1 dly1 dcc1 0 receivers
Vlight ref_light 0 {vmid} ac 1
Vheavy ref_heavy 0 {vmid} ac 1
Xlight quiet ref_light out_light ib_light quiet 0 ldo
Xheavy quiet ref_heavy out_heavy ib_heavy quiet 0 ldo
Rlight out_light 0 {vmid/0.2m}
Rheavy out_heavy 0 {vmid/2m}
Clight out_light 0 {cring}
Cheavy out_heavy 0 {cring}

* ring copy at the window's ends
Xbias2 quiet cp2 ib_bottom ib_top dly2 dcc2 vq2 quiet 0 bias
Xrx2 cp2 dly2 dcc2 0 receivers
Vbottom ref_bottom 0 {vbottom} ac 1
Vtop ref_top 0 {vtop} ac 1
Xbottom quiet ref_bottom out_bottom ib_bottom quiet 0 ldo
Xtop quiet ref_top out_top ib_top quiet 0 ldo
Rbottom out_bottom 0 {vbottom/0.2m}
Rtop out_top 0 {vtop/2m}
Cbottom out_bottom 0 {cring}
Ctop out_top 0 {cring}

* quadrupler copy on vref_q, 0.3 mA and 1 mA
Xbias3 quiet cp3 ib_qheavy ib_qlight dly3 dcc3 vq3 quiet 0 bias
Xrx3 cp3 dly3 dcc3 0 receivers
Vqlight ref_qlight vq3 0 ac 1
Vqheavy ref_qheavy vq3 0 ac 1
Xqlight quiet ref_qlight out_qlight ib_qlight quiet 0 ldo
Xqheavy quiet ref_qheavy out_qheavy ib_qheavy quiet 0 ldo
Rqlight out_qlight 0 {vquad/0.3m}
Rqheavy out_qheavy 0 {vquad/1m}

* ----------------------------------------------------------------------------
* Supply rejection on a rippled rail
* ----------------------------------------------------------------------------
* Bias and regulators share the rail, so vref_q's own ripple reaches the
* quadrupler copies as it will on chip. The ring copy here sits at the top of
* the window with 2 mA; at its lock points it is judged in place by
* benches/ldo_inplace.py.
Vnoisy noisy 0 {vdd} ac 1
Xbias4 noisy cp4 ib_ring ib_quad dly4 dcc4 vq4 noisy 0 bias
Xrx4 cp4 dly4 dcc4 0 receivers
Vring_ref ring_ref 0 {vtop}
Vring_sense noisy ring_vdd 0
Xring noisy ring_ref out_ring ib_ring ring_vdd 0 ldo
Vring_load out_ring ring_load 0
Rring ring_load 0 {vtop/2m}
Cring out_ring 0 {cring}
Xquad noisy vq4 out_quad ib_quad noisy 0 ldo
Rquad out_quad 0 {vquad/1m}

Xbias6 noisy cp6 ib_spare6 ib_qlow dly6 dcc6 vq6 noisy 0 bias
Xrx6 cp6 dly6 dcc6 0 receivers
XDspare6 ib_spare6 ib_spare6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqlow noisy vq6 out_qlow ib_qlow noisy 0 ldo
Rqlow out_qlow 0 {vquad/0.3m}

* quadrupler copy from a reference on the quiet rail, which leaves the copy's
* own rejection with its kickback onto vref_q
Xbias9 quiet cp9 ib_spare9 ib_qown dly9 dcc9 vq9 quiet 0 bias
Xrx9 cp9 dly9 dcc9 0 receivers
XDspare9 ib_spare9 ib_spare9 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqown noisy vq9 out_qown ib_qown noisy 0 ldo
Rqown out_qown 0 {vquad/1m}

* reach at the bottom of the window with 2 mA
Xbias8 noisy cp8 ib_floor ib_spare8 dly8 dcc8 vq8 noisy 0 bias
Xrx8 cp8 dly8 dcc8 0 receivers
XDspare8 ib_spare8 ib_spare8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vfloor_ref floor_ref 0 {vbottom}
Xfloor noisy floor_ref out_floor ib_floor noisy 0 ldo
Rfloor out_floor 0 {vbottom/2m}

* ----------------------------------------------------------------------------
* Start from standby
* ----------------------------------------------------------------------------
* en rises at 100 ns with the bias already running, 2 mA at vmid.
Vwake wake 0 {vdd}
Xbias7 wake cp7 ib_wake ib_spare7 dly7 dcc7 vq7 wake 0 bias
Xrx7 cp7 dly7 dcc7 0 receivers
XDspare7 ib_spare7 ib_spare7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vwake_en wake_en 0 pwl(0 0 100n 0 101n {vdd})
Vwake_ref wake_ref 0 {vmid}
Xwake wake_en wake_ref out_wake ib_wake wake 0 ldo
Rwake out_wake 0 {vmid/2m}
Cwake out_wake 0 {cring}

* ----------------------------------------------------------------------------
* Disabled copy
* ----------------------------------------------------------------------------
Vdead dead 0 {vdd}
Xbias5 dead cp5 ib_dead ib_spare dly5 dcc5 vq5 dead 0 bias
Xrx5 cp5 dly5 dcc5 0 receivers
XDspare ib_spare ib_spare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vdead_sense dead dead_vdd 0
Xdead 0 vq5 out_dead ib_dead dead_vdd 0 ldo
Rdead out_dead 0 {vtop/2m}

.control
* ---- start and the disabled copy, at the corner's own temperature ----------
op
let off_vout_mv     = v(out_dead)*1e3
let off_current_ua  = i(Vdead_sense)*1e6
let quiescent_uw    = (i(Vring_sense) - i(Vring_load))*v(noisy)*1e6
print off_vout_mv off_current_ua quiescent_uw

tran 1n 2u
let wave = v(out_wake)
let final = wave[length(wave) - 1]
let outside = abs(wave - final) gt 0.02*final
let ldo_start_ns = (vecmax(time*outside) - 101n)*1e9
meas tran ldo_start_peak_v max v(out_wake)
print ldo_start_ns

* ---- every other figure at both ends of the temperature range --------------
* Each figure carries its end in its name, so a failed measure can never
* leave the value of the other end behind.
foreach celsius -40 125
  option temp=$celsius
  if $celsius < 0
    set end = cold
  else
    set end = hot
  end
  op
  let reach_v_$end            = v(out_ring)
  let reach_error_mv_$end     = (v(out_ring) - v(ring_ref))*1e3
  let floor_error_mv_$end     = (v(out_floor) - v(floor_ref))*1e3
  let vreg_q_v_$end           = v(out_quad)
  let vref_q_v_$end           = v(vq4)
  let quiescent_uw_$end       = (i(Vring_sense) - i(Vring_load))*v(noisy)*1e6
  print reach_v_$end reach_error_mv_$end floor_error_mv_$end vreg_q_v_$end vref_q_v_$end quiescent_uw_$end

  ac dec 40 1k 3g

  * loop figures: DC gain, crossover, margin, bandwidth, peaking and the
  * closed-loop phase at the PLL's 7 MHz crossover
  foreach case light heavy bottom top qlight qheavy
    let h = v(out_$case)/v(ref_$case)
    let hdb = db(h)
    let hph = 180/pi*cph(h)
    let t = h/(1 - h)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac loop_gain_db_{$case}_$end find tdb at=1e3
    meas ac ugf_hz_{$case}_$end when tdb=0 fall=1
    meas ac loop_phase_deg_{$case}_$end find tph at=ugf_hz_{$case}_$end
    meas ac bw_hz_{$case}_$end when hdb=-3 fall=1
    meas ac peak_db_{$case}_$end max hdb
    meas ac phase_7mhz_deg_{$case}_$end find hph at=7e6
    let ugf_mhz_{$case}_$end = ugf_hz_{$case}_$end/1e6
    let pm_deg_{$case}_$end = 180 + loop_phase_deg_{$case}_$end
    let bw_mhz_{$case}_$end = bw_hz_{$case}_$end/1e6
    print ugf_mhz_{$case}_$end pm_deg_{$case}_$end bw_mhz_{$case}_$end
  end

  * supply rejection at 20 MHz, vdd to vout
  let ring_rej = db(v(out_ring))
  let quad_rej = db(v(out_quad))
  let qlow_rej = db(v(out_qlow))
  let qown_rej = db(v(out_qown))
  let vref_q_rej = db(v(vq4))
  meas ac psrr_20mhz_db_$end find ring_rej at=20e6
  meas ac psrr_quad_20mhz_db_$end find quad_rej at=20e6
  meas ac psrr_quad_light_20mhz_db_$end find qlow_rej at=20e6
  meas ac psrr_quad_own_20mhz_db_$end find qown_rej at=20e6
  meas ac vref_q_rej_20mhz_db_$end find vref_q_rej at=20e6
end
.endc
