* dcc testbench: a to ab timing over the trim code
* ============================================================================
* dcc.sp  Duty corrector range, step and monotonicity
* ============================================================================

.include cells/dcc.sp
.include cells/lsref.sp

.param code     = 64
.param vq_level = 1.40

* supplies
Vq_ideal  vq_ideal  0  {vq_level}
Rq        vq_ideal  vq  1
Vdd       vdd  0  {vdd}

* bias: vq_level across the kit resistor of the bias cell, copied into ib
Vref      ref  0  {vq_level}
XRref     ref  rsense  0  sky130_fd_pr__res_high_po w=0.35 l=150
Vsense    rsense  0  0
Fib       0  ib  Vsense  1

* 40 MHz clock with real edges, driven like the squaring buffer output
Vck       ck_src  0  PULSE(0 {vq_level} 5n 100p 100p 12.4n 25n)
XMg1_n    ckn  ck_src  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1_p    ckn  ck_src  vq  vq  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMg2_n    ck   ckn  0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg2_p    ck   ckn  vq  vq  sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cw_ckn    ckn  0  2f
Cw_ck     ck   0  5f

* trim code at vdd levels
Vc0  dcc0  0  {vdd*(floor(code/1)  - 2*floor(code/2))}
Vc1  dcc1  0  {vdd*(floor(code/2)  - 2*floor(code/4))}
Vc2  dcc2  0  {vdd*(floor(code/4)  - 2*floor(code/8))}
Vc3  dcc3  0  {vdd*(floor(code/8)  - 2*floor(code/16))}
Vc4  dcc4  0  {vdd*(floor(code/16) - 2*floor(code/32))}
Vc5  dcc5  0  {vdd*(floor(code/32) - 2*floor(code/64))}
Vc6  dcc6  0  {vdd*(floor(code/64) - 2*floor(code/128))}

Xdcc  ck  dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6  a  ab  ib  vq  0  dcc

* loads: the dbl1 mux inputs as their NAND input pairs, and the clk40 copy of lsref
XMla_n  la  a   0   0   sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMla_p  la  a   vq  vq  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMlb_n  lb  ab  0   0   sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMlb_p  lb  ab  vq  vq  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xclk40  a   clk40  vq  vdd  0  lsref
Cw_a    a      0  10f
Cw_ab   ab     0  10f
Cl_la   la     0  5f
Cl_lb   lb     0  5f
Cl_clk  clk40  0  10f

.option method=trap
.control
set codes = ( 0 1 2 15 16 31 32 33 47 48 63 64 65 79 80 95 96 97 111 112 125 126 127 )

* timing at the deck's own code
tran 5p 52n 0 5p
meas tran t_a when v(a)=0.7 rise=1 td=25n
meas tran a_to_ab trig v(a) val=0.7 rise=1 td=25n targ v(ab) val=0.7 rise=1 td=$&t_a
meas tran ck_high trig v(ck) val=0.7 rise=1 td=25n targ v(ck) val=0.7 fall=1 td=25n
let a_to_ab_ps = a_to_ab * 1e12
let dcc_offset_ps = (a_to_ab - ck_high) * 1e12
meas tran i_vq avg i(Vq_ideal) from=25n to=50n
let dcc_power_uw = -i_vq * 1.4e6
print a_to_ab_ps dcc_offset_ps dcc_power_uw

* code sweep
foreach c $codes
  alterparam code = $c
  reset
  tran 5p 52n 0 5p
  meas tran t_a when v(a)=0.7 rise=1 td=25n
  meas tran a_to_ab trig v(a) val=0.7 rise=1 td=25n targ v(ab) val=0.7 rise=1 td=$&t_a
  let delay_ps = a_to_ab * 1e12
  let from_base_ps = delay_ps - 11000
  set delay$c = $&from_base_ps
  echo "a_to_ab_ps_code$c = $&delay_ps"
end

* range, step and monotonicity
compose code_list values 0 1 2 15 16 31 32 33 47 48 63 64 65 79 80 95 96 97 111 112 125 126 127
compose delay_list values $delay0 $delay1 $delay2 $delay15 $delay16 $delay31 $delay32 $delay33 $delay47 $delay48 $delay63 $delay64 $delay65 $delay79 $delay80 $delay95 $delay96 $delay97 $delay111 $delay112 $delay125 $delay126 $delay127
let range_below_ps = delay_list[11] - delay_list[0]
let range_above_ps = delay_list[22] - delay_list[11]
let step_max_ps = 0
let step_min_ps = 1e3
let monotonic = 1
let slot = 1
while slot < length(code_list)
  let gap = code_list[slot] - code_list[slot - 1]
  let step = delay_list[slot] - delay_list[slot - 1]
  if step <= 0
    let monotonic = 0
  end
  if gap = 1
    if step > step_max_ps
      let step_max_ps = step
    end
    if step < step_min_ps
      let step_min_ps = step
    end
  end
  let slot = slot + 1
end
print range_below_ps range_above_ps step_max_ps step_min_ps monotonic
.endc
