* vctrl start testbench: the filter node while the ring starts, without and with the pump
* ============================================================================
* vctrl_start.sp  vctrl as the ring starts from the loop's start state
* ============================================================================

.include cells/bias.sp
.include cells/pfd.sp
.include cells/cp.sp
.include cells/lpf.sp
.include cells/ldo.sp
.include cells/ring.sp
.include cells/lsring.sp
.include cells/div.sp

* ----------------------------------------------------------------------------
* Start state and codes
* ----------------------------------------------------------------------------
* Both copies start as the transistor loop does: vctrl and the filter's plate
* at the lock value, the ring's node at 0 V. Band 3 and 1.157 V hold 960 MHz
* at tt; the other corners run the same point, a few percent off 960 MHz.
.param vlock = 1.157
.param release = 25n
.csparam vlock = {vlock}
.csparam release = {release}
.option method=trap

Vdd     vdd      0        {vdd}
Ven     en       0        {vdd}
Vband0  band0    0        {vdd}
Vband1  band1    0        {vdd}
Vband2  band2    0        0
Vn0     n0       0        0
Vn1     n1       0        {vdd}

* ----------------------------------------------------------------------------
* Copy a: regulator, ring, lsring, divider and filter only
* ----------------------------------------------------------------------------
Xbias_a en ib_cp_a ib_ldor_a ib_ldoq_a ib_dly_a ib_dcc_a vref_q_a vdd 0 bias
XMa1    ib_cp_a   ib_cp_a   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2    ib_ldoq_a ib_ldoq_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa3    ib_dly_a  ib_dly_a  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa4    ib_dcc_a  ib_dcc_a  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlpf_a  vctrl_a 0 lpf
Xldo_a  en vctrl_a vreg_a ib_ldor_a vdd 0 ldo
Xring_a band0 band1 band2 osc_a vreg_a 0 ring
Xls_a   osc_a ck_a vdd 0 lsring
Xdiv_a  ck_a n0 n1 en fb_a fbb_a vdd 0 div
Cfb_a   fb_a     0        15f
Cfbb_a  fbb_a    0        10f
Cck_a   ck_a     0        10f

* ----------------------------------------------------------------------------
* Copy b: the same with the PFD and pump
* ----------------------------------------------------------------------------
* ref runs from the start while the divider is held, so the PFD holds up;
* the divider and the pump are released together, as in the loop bench.
Vref    ref_src  0        pulse(0 {vdd} 6.25n 50p 50p 3.07n 6.25n)
Rref    ref_src  ref      100
Vrel    rel_src  0        pwl(0 0 {release} 0 {release + 100p} {vdd})
Rrel    rel_src  rel      500
Vpreset preset   0        0
Vicp0   icp0     0        {vdd}
Vicp1   icp1     0        0
Vicp2   icp2     0        {vdd}
Vicp3   icp3     0        0

Xbias_b en ib_cp_b ib_ldor_b ib_ldoq_b ib_dly_b ib_dcc_b vref_q_b vdd 0 bias
XMb2    ib_ldoq_b ib_ldoq_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3    ib_dly_b  ib_dly_b  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb4    ib_dcc_b  ib_dcc_b  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpfd_b  ref fb_b up upb dn dnb vdd 0 pfd
Xcp_b   up upb dn dnb icp0 icp1 icp2 icp3 rel preset 0 0 pump_b ib_cp_b vdd 0 cp
Vpump_b vctrl_b  pump_b   0
Xlpf_b  vctrl_b 0 lpf
Xldo_b  en vctrl_b vreg_b ib_ldor_b vdd 0 ldo
Xring_b band0 band1 band2 osc_b vreg_b 0 ring
Xls_b   osc_b ck_b vdd 0 lsring
Xdiv_b  ck_b n0 n1 rel fb_b fbb_b vdd 0 div
Cfb_b   fb_b     0        15f
Cfbb_b  fbb_b    0        10f
Cck_b   ck_b     0        10f

.ic v(vctrl_a)={vlock} v(xlpf_a.plate)={vlock} v(osc_a)=0
.ic v(vctrl_b)={vlock} v(xlpf_b.plate)={vlock} v(osc_b)=0

.control
tran 20p 101n 0 20p

* ---- copy a: regulator and ring alone --------------------------------------
meas tran vctrl_min_a min v(vctrl_a) from=0 to=100n
meas tran vctrl_max_a max v(vctrl_a) from=0 to=100n
meas tran plate_end_a find v(xlpf_a.plate) at=100n
let dip_mv_a = (vlock - vctrl_min_a)*1e3
let rise_mv_a = (vctrl_max_a - vlock)*1e3
let plate_shift_mv_a = (plate_end_a - vlock)*1e3

* ---- copy b: before and after the pump's release ---------------------------
* After the release vctrl also moves with the pump's real correction, so the
* pump's side is shown by how far its dump and sink nodes stray from vctrl.
meas tran vctrl_min_held_b min v(vctrl_b) from=0 to=$&release
meas tran dump_max_b max v(xcp_b.dump) from=$&release to=100n
meas tran nsink_max_b max v(xcp_b.nsink) from=$&release to=100n
let dip_held_mv_b = (vlock - vctrl_min_held_b)*1e3
let dump_off_mv_b = (dump_max_b - vlock)*1e3
let nsink_off_mv_b = (nsink_max_b - vlock)*1e3
print dip_mv_a rise_mv_a plate_shift_mv_a dip_held_mv_b dump_off_mv_b nsink_off_mv_b
.endc
