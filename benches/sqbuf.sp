* sqbuf testbench: duty error, edges and power-up settling of ck
* ============================================================================
* sqbuf.sp  Squaring buffer duty, edge rate and settling
* ============================================================================

.include cells/sqbuf.sp
.include cells/dcc.sp

.param freq     = 40e6
.param vq_level = 1.40
.param offset   = 0.9

* quadrupler supply, ramped at power-up
Vsupply  vq_ideal  0  PWL(0 0 50n {vq_level})
Rsup_s   vq_ideal  vq_s  1
Rsup_l   vq_ideal  vq_l  1

* crystal at both ends of its swing
Vx_s     src_s  0  SIN({offset} 0.2 {freq})
Rx_s     src_s  xin_s  200
Cx_s     xin_s  0  2p
Vx_l     src_l  0  SIN({offset} 0.6 {freq})
Rx_l     src_l  xin_l  200
Cx_l     xin_l  0  2p

Xsmall   xin_s  ck_s  vq_s  0  sqbuf
Xlarge   xin_l  ck_l  vq_l  0  sqbuf

* next stage: the duty corrector at mid code, bits at vdd levels
Vdd       vdd  0  {vdd}
Vsupply_d vq_dcc  0  PWL(0 0 50n {vq_level})
Rsup_ds   vq_dcc  vq_ds  1
Rsup_dl   vq_dcc  vq_dl  1
Vref      ref  0  {vq_level}
XRref     ref  rsense  0  sky130_fd_pr__res_high_po w=0.35 l=150
Vsense    rsense  0  0
Fib_s     0  ib_s  Vsense  1
Fib_l     0  ib_l  Vsense  1
Xdcc_s    ck_s  0 0 0 0 0 0 vdd  a_s  ab_s  ib_s  vq_ds  0  dcc
Xdcc_l    ck_l  0 0 0 0 0 0 vdd  a_l  ab_l  ib_l  vq_dl  0  dcc
Cw_s      ck_s  0  5f
Cw_l      ck_l  0  5f
Cl_as     a_s   0  20f
Cl_abs    ab_s  0  20f
Cl_al     a_l   0  20f
Cl_abl    ab_l  0  20f

.option method=trap
.control
tran 10p 1.56u 0 10p

* settled high time and edges, last cycles
meas tran rise_s when v(ck_s)=0.7 rise=1 td=1.5u
meas tran high_s trig v(ck_s) val=0.7 rise=1 td=1.5u targ v(ck_s) val=0.7 fall=1 td=$&rise_s
meas tran rise_l when v(ck_l)=0.7 rise=1 td=1.5u
meas tran high_l trig v(ck_l) val=0.7 rise=1 td=1.5u targ v(ck_l) val=0.7 fall=1 td=$&rise_l
let duty_err_small_ps = (high_s - 12.5e-9) * 1e12
let duty_err_large_ps = (high_l - 12.5e-9) * 1e12

* 20 to 80 percent edges
meas tran tr_s trig v(ck_s) val=0.28 rise=1 td=1.5u targ v(ck_s) val=1.12 rise=1 td=1.5u
meas tran tf_s trig v(ck_s) val=1.12 fall=1 td=1.5u targ v(ck_s) val=0.28 fall=1 td=1.5u
meas tran tr_l trig v(ck_l) val=0.28 rise=1 td=1.5u targ v(ck_l) val=1.12 rise=1 td=1.5u
meas tran tf_l trig v(ck_l) val=1.12 fall=1 td=1.5u targ v(ck_l) val=0.28 fall=1 td=1.5u
let rise_small_ps = tr_s * 1e12
let fall_small_ps = tf_s * 1e12
let rise_large_ps = tr_l * 1e12
let fall_large_ps = tf_l * 1e12

* settling after power-up
meas tran rise_s1 when v(ck_s)=0.7 rise=1 td=1.0u
meas tran high_s1 trig v(ck_s) val=0.7 rise=1 td=1.0u targ v(ck_s) val=0.7 fall=1 td=$&rise_s1
meas tran rise_l1 when v(ck_l)=0.7 rise=1 td=1.0u
meas tran high_l1 trig v(ck_l) val=0.7 rise=1 td=1.0u targ v(ck_l) val=0.7 fall=1 td=$&rise_l1
let settle_small_1us_ps = (high_s1 - high_s) * 1e12
let settle_large_1us_ps = (high_l1 - high_l) * 1e12

* supply current
meas tran isup_s avg i(Vsupply) from=1.5u to=1.55u
let power_uw = -isup_s * 1.4 * 0.5e6
print duty_err_small_ps duty_err_large_ps rise_small_ps fall_small_ps rise_large_ps fall_large_ps
print settle_small_1us_ps settle_large_1us_ps power_uw
.endc
