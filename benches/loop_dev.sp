* loop_dev.sp  development loop, behavioural blocks swapped for transistors one by one
* ============================================================================
* loop_dev.sp  Development loop, behavioural and transistor blocks
* ============================================================================
* Behavioural stand-ins (marked BEHAVIOURAL) serve only this development deck.

* ---- loop values ------------------------------------------------------------
.param fref=160e6 ratio=6 fnom=960e6 kring=3.0 vlock=1.15
.param icp=24e-6 rz=3.8e3 c1=48e-12 c2=0.75e-12
.param fldo=75e6 step=1e-9 tstop=1.5e-6

* ---- reference, 160 MHz with a 1 ns phase step at the start ------------------
Vref ref 0 pulse(0 {vdd} {1/fref/2} 50p 50p 1.5n {1/fref})

* ---- PFD, BEHAVIOURAL ----------------------------------------------------------
Aref [ref fb] [refd fbd] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Aup one refd zero rst up_d upb_d flop
Adn one fbd zero rst dn_d dnb_d flop
Arst [up_d dn_d] rst gate_and
Aone one hi
Azero zero lo
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0)
.model gate_and d_and(rise_delay=200p fall_delay=30p)
.model hi d_pullup
.model lo d_pulldown
Aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)

* ---- pump, BEHAVIOURAL -------------------------------------------------------
Bcp 0 vctrl I = {icp} * ((v(up) > vdd/2) - (v(dn) > vdd/2))

* ---- filter, BEHAVIOURAL -------------------------------------------------------
Rz vctrl vz {rz}
Cz vz 0 {c1}
Cp vctrl 0 {c2}
.ic v(vctrl)={vlock} v(vz)={vlock}

* ---- regulator and ring, BEHAVIOURAL ---------------------------------------
Ereg vr 0 vctrl 0 1
Rreg vr vreg 1k
Creg vreg 0 {1/(6.2831853*fldo*1k)}
.ic v(vreg)={vlock}
Bphase 0 dphase I = {fnom} * (exp({kring} * (v(vreg) - {vlock})) - 1)
Cphase dphase 0 1
.ic v(dphase)={-step*fnom}

* ---- divider, BEHAVIOURAL --------------------------------------------------------
Bfb fb 0 V = {vdd}/2 * (1 + tanh(20 * sin(6.2831853*({fnom}*time + v(dphase)) / {ratio} - 1e-3)))

.options method=trap
.control
tran 10p 1.5u 0 10p
meas tran vctrl_end avg v(vctrl) from=1.3u to=1.5u
let err = v(dphase) / 960e6 * 1e12
meas tran phase_end_ps avg err from=1.4u to=1.5u
wrdata waves.txt v(ref) v(fb) v(vctrl)
.endc
