* lsref testbench: edge delays, pulse pass-through and supply sensitivity
* ============================================================================
* lsref.sp  Level shifter delays and vdd sensitivity
* ============================================================================

.include cells/lsref.sp

.param vq_level = 1.40
.param vdd_step = 0.05

* supplies, with two offset vdd copies for the sensitivity
Vq_ideal  vq_ideal  0  {vq_level}
Rq        vq_ideal  vq  1
Vdd       vdd     0  {vdd}
Vdd_lo    vdd_lo  0  {vdd - vdd_step}
Vdd_hi    vdd_hi  0  {vdd + vdd_step}

* y from Doubler 2: four pulses a crystal cycle, 1.0 to 2.5 ns wide
Vy  y_src  0  PWL(0 0  2n 0  2.05n {vq_level}  3.0n {vq_level}  3.05n 0
+                 8.25n 0  8.3n {vq_level}  10.75n {vq_level}  10.8n 0
+                 14.5n 0  14.55n {vq_level}  16.0n {vq_level}  16.05n 0
+                 20.75n 0  20.8n {vq_level}  22.75n {vq_level}  22.8n 0  25n 0) r=0
XMy1n  yb  y_src  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMy1p  yb  y_src  vq  vq  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cw_yb  yb  0  2f

* one Doubler 2 output stage for each copy under test (its rising edge is a 1.68 um PMOS)
XMy2n     y     yb  0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMy2p     y     yb  vq  vq  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMy2n_lo  y_lo  yb  0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMy2p_lo  y_lo  yb  vq  vq  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMy2n_hi  y_hi  yb  0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMy2p_hi  y_hi  yb  vq  vq  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw_y      y     0  3f
Cw_y_lo   y_lo  0  3f
Cw_y_hi   y_hi  0  3f

* a from the duty corrector, 40 MHz
Va  a_src  0  PULSE(0 {vq_level} 4n 50p 50p 12.45n 25n)
XMa1n  a_inv  a_src  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa1p  a_inv  a_src  vq  vq  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMa2n  a    a_inv    0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa2p  a    a_inv    vq  vq  sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_a_inv a_inv  0  2f
Cw_a   a   0  10f

* ref copies into the PFD and detector clock load, clk40 into the strobe delay
Xref     y  ref     vq  vdd_ref 0  lsref
Xref_lo  y_lo  ref_lo  vq  vdd_lo  0  lsref
Xref_hi  y_hi  ref_hi  vq  vdd_hi  0  lsref
Xclk40   a  clk40   vq  vdd     0  lsref
Cref     ref     0  30f
Cref_lo  ref_lo  0  30f
Cref_hi  ref_hi  0  30f
Cclk40   clk40   0  10f

Vi_ref   vdd  vdd_ref  0
.option method=trap
.control
tran 5p 52n 0 5p

* rising delay of each edge of the second cycle
let mid = 0.5 * v(vdd)[0]
meas tran ref_edge1 trig v(y) val=0.7 rise=5 targ v(ref) val=$&mid rise=5
meas tran ref_edge2 trig v(y) val=0.7 rise=6 targ v(ref) val=$&mid rise=6
meas tran ref_edge3 trig v(y) val=0.7 rise=7 targ v(ref) val=$&mid rise=7
meas tran ref_edge4 trig v(y) val=0.7 rise=8 targ v(ref) val=$&mid rise=8
meas tran ref_fall1 trig v(y) val=0.7 fall=5 targ v(ref) val=$&mid fall=5
meas tran clk40_rise trig v(a) val=0.7 rise=2 targ v(clk40) val=$&mid rise=2
meas tran clk40_fall trig v(a) val=0.7 fall=2 targ v(clk40) val=$&mid fall=2
let ref_delay_ps = 0.25 * (ref_edge1 + ref_edge2 + ref_edge3 + ref_edge4) * 1e12
let edge_max = ref_edge1
let edge_min = ref_edge1
if ref_edge2 > edge_max
  let edge_max = ref_edge2
end
if ref_edge3 > edge_max
  let edge_max = ref_edge3
end
if ref_edge4 > edge_max
  let edge_max = ref_edge4
end
if ref_edge2 < edge_min
  let edge_min = ref_edge2
end
if ref_edge3 < edge_min
  let edge_min = ref_edge3
end
if ref_edge4 < edge_min
  let edge_min = ref_edge4
end
let ref_spread_ps = (edge_max - edge_min) * 1e12
let ref_fall_ps = ref_fall1 * 1e12
let clk40_rise_ps = clk40_rise * 1e12
let clk40_fall_ps = clk40_fall * 1e12

* the 1.0 ns pulse through
meas tran y_width trig v(y) val=0.7 rise=5 targ v(y) val=0.7 fall=5
meas tran ref_width trig v(ref) val=$&mid rise=5 targ v(ref) val=$&mid fall=5
let pulse_1ns_out_ps = ref_width * 1e12
let pulse_1ns_change_ps = (ref_width - y_width) * 1e12

* vdd sensitivity of the rising delay
let mid_lo = 0.5 * v(vdd_lo)[0]
let mid_hi = 0.5 * v(vdd_hi)[0]
meas tran edge_lo trig v(y_lo) val=0.7 rise=5 targ v(ref_lo) val=$&mid_lo rise=5
meas tran edge_hi trig v(y_hi) val=0.7 rise=5 targ v(ref_hi) val=$&mid_hi rise=5
let ref_per_100mv_ps = (edge_hi - edge_lo) * 1e12

* vdd power of one ref copy at 160 MHz
meas tran i_ref avg i(Vi_ref) from=27n to=52n
let ref_power_uw = i_ref * v(vdd)[0] * 1e6

print ref_delay_ps ref_spread_ps ref_fall_ps clk40_rise_ps clk40_fall_ps
print pulse_1ns_out_ps pulse_1ns_change_ps ref_per_100mv_ps ref_power_uw
.endc
