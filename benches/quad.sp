* quad testbench: reference edge times and their error from the grid
* ============================================================================
* quad.sp  Reference quadrupler edge timing testbench
* ============================================================================
.include cells/bias.sp
.include cells/ldo.sp
.include cells/sqbuf.sp
.include cells/dcc.sp
.include cells/dbl1.sp
.include cells/dbl2.sp
.include cells/lsref.sp
.include cells/pfd.sp
.include cells/bbpd.sp
.include levels/quad.sp

.option method=trap reltol=1e-4
.param dcc_code   = 64
.param dly_coarse = 1
.param dly_fine   = 128

* ---- supply, enable and crystal --------------------------------------------
* The operating point is taken with the IP enabled, so the run starts with
* the bias and the regulator settled and only the doublers start from rstb.
* The squaring buffer's input coupling still settles for about 400 ns.
Vdd   vdd   0     {vdd}
Vmq   vdd   vddq  0
Ven   en    0     {vdd}
Vx    xs    0     sin(0.9 0.4 40meg 0 0 0)
Rx    xs    xin   200
Cx    xin   0     2p

* ---- bias ------------------------------------------------------------------
Xbias en ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd 0 bias
XNcp  ib_cp   ib_cp   0 0 sky130_fd_pr__nfet_01v8 w=5 l=1
XNldr ib_ldor ib_ldor 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1

* ---- reset and trim codes --------------------------------------------------
Vrst  rst0  0     pwl(0 0 50n 0 50.2n {vdd})
Rrst  rst0  rstb  1k
.param dc0 = {floor(dcc_code/1)   - 2*floor(dcc_code/2)}
.param dc1 = {floor(dcc_code/2)   - 2*floor(dcc_code/4)}
.param dc2 = {floor(dcc_code/4)   - 2*floor(dcc_code/8)}
.param dc3 = {floor(dcc_code/8)   - 2*floor(dcc_code/16)}
.param dc4 = {floor(dcc_code/16)  - 2*floor(dcc_code/32)}
.param dc5 = {floor(dcc_code/32)  - 2*floor(dcc_code/64)}
.param dc6 = {floor(dcc_code/64)  - 2*floor(dcc_code/128)}
.param d0 = {floor(dly_fine/1)   - 2*floor(dly_fine/2)}
.param d1 = {floor(dly_fine/2)   - 2*floor(dly_fine/4)}
.param d2 = {floor(dly_fine/4)   - 2*floor(dly_fine/8)}
.param d3 = {floor(dly_fine/8)   - 2*floor(dly_fine/16)}
.param d4 = {floor(dly_fine/16)  - 2*floor(dly_fine/32)}
.param d5 = {floor(dly_fine/32)  - 2*floor(dly_fine/64)}
.param d6 = {floor(dly_fine/64)  - 2*floor(dly_fine/128)}
.param d7 = {floor(dly_fine/128) - 2*floor(dly_fine/256)}
.param d8 = {floor(dly_coarse/1) - 2*floor(dly_coarse/2)}
.param d9 = {floor(dly_coarse/2) - 2*floor(dly_coarse/4)}
Vc0   dcc0  0  {vdd*dc0}
Vc1   dcc1  0  {vdd*dc1}
Vc2   dcc2  0  {vdd*dc2}
Vc3   dcc3  0  {vdd*dc3}
Vc4   dcc4  0  {vdd*dc4}
Vc5   dcc5  0  {vdd*dc5}
Vc6   dcc6  0  {vdd*dc6}
Vd0   dly0  0  {vdd*d0}
Vd1   dly1  0  {vdd*d1}
Vd2   dly2  0  {vdd*d2}
Vd3   dly3  0  {vdd*d3}
Vd4   dly4  0  {vdd*d4}
Vd5   dly5  0  {vdd*d5}
Vd6   dly6  0  {vdd*d6}
Vd7   dly7  0  {vdd*d7}
Vd8   dly8  0  {vdd*d8}
Vd9   dly9  0  {vdd*d9}

* ---- quadrupler ------------------------------------------------------------
Xq    xin en rstb dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6
+     dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9
+     vref_q ib_ldoq ib_dly ib_dcc ref clk40 vddq 0 quad

* ---- loads -----------------------------------------------------------------
* ref drives the PFD and clocks the detector. fb is held low, so the PFD
* latches up once and the detector decides the same way on every edge. The
* detector's offset trim sits at mid code.
Xpfd  ref 0 up upb dn dnb vdd 0 pfd
Xbb   ref 0 vdd clk40 0 0 0 0 0 0 vdd s1 s2 s3 s4 k0 k1 k2 k3 strobe vdd 0 bbpd
Cclk  clk40 0 10f

* ---- measurements ----------------------------------------------------------
* Edge 1 is the first rising edge of ref after the rising zero crossing of
* the crystal source at 450 ns, when the duty of the squaring buffer has
* settled to well under 1 ps a cycle. Offsets are taken from an ideal
* 6.25 ns grid whose phase is the mean of the four edges. A 20 ps step
* limit keeps the edge errors within 1 ps of a 10 ps run at half its CPU
* time.
.control
tran 10p 480n 0 20p
meas tran vsupply find v(vdd) at=1n
let threshold = vsupply / 2
meas tran t0 when v(xs)=0.9 rise=1 from=449n
meas tran e1 when v(ref)=$&threshold rise=1 from=$&t0
meas tran e2 when v(ref)=$&threshold rise=2 from=$&t0
meas tran e3 when v(ref)=$&threshold rise=3 from=$&t0
meas tran e4 when v(ref)=$&threshold rise=4 from=$&t0
meas tran e5 when v(ref)=$&threshold rise=5 from=$&t0
meas tran iq avg i(Vmq) from=$&e1 to=$&e5
let edge1_ns = (e1 - t0) * 1e9
let edge2_ns = (e2 - t0) * 1e9
let edge3_ns = (e3 - t0) * 1e9
let edge4_ns = (e4 - t0) * 1e9
let cycle_ns = (e5 - e1) * 1e9
let offset1 = edge1_ns
let offset2 = edge2_ns - 6.25
let offset3 = edge3_ns - 12.5
let offset4 = edge4_ns - 18.75
let phase = (offset1 + offset2 + offset3 + offset4) / 4
let edge1_error_ps = (offset1 - phase) * 1000
let edge2_error_ps = (offset2 - phase) * 1000
let edge3_error_ps = (offset3 - phase) * 1000
let edge4_error_ps = (offset4 - phase) * 1000
let edge_error_ps = abs(edge1_error_ps)
if abs(edge2_error_ps) > edge_error_ps
  let edge_error_ps = abs(edge2_error_ps)
end
if abs(edge3_error_ps) > edge_error_ps
  let edge_error_ps = abs(edge3_error_ps)
end
if abs(edge4_error_ps) > edge_error_ps
  let edge_error_ps = abs(edge4_error_ps)
end
let quad_power_mw = iq * vsupply * 1000
echo edge1_ns = $&edge1_ns
echo edge2_ns = $&edge2_ns
echo edge3_ns = $&edge3_ns
echo edge4_ns = $&edge4_ns
echo cycle_ns = $&cycle_ns
echo edge1_error_ps = $&edge1_error_ps
echo edge2_error_ps = $&edge2_error_ps
echo edge3_error_ps = $&edge3_error_ps
echo edge4_error_ps = $&edge4_error_ps
echo edge_error_ps = $&edge_error_ps
echo quad_power_mw = $&quad_power_mw
.endc
