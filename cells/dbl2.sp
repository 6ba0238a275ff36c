* ============================================================================
* dbl2.sp  Delay-and-XOR doubler on both edges of g
* ============================================================================
.subckt dbl2 g y vq vss

* ---- true and complement of g ----------------------------------------------
* The pass gate stands in for the first inverter of the true path, so
* both polarities reach the XOR together.
XMt1n  gi g vss vss    sky130_fd_pr__nfet_01v8    w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8   $ matched to the pass gate
XMt1p  gi g vq vq      sky130_fd_pr__pfet_01v8    w=1.22 l=0.15 ad=0.3538 as=0.3538 pd=3.02 ps=3.02 $ matched to the pass gate
XMt2n  gt gi vss vss   sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as c2
XMt2p  gt gi vq vq     sky130_fd_pr__pfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as c2
XMpgn  g vq gm vss     sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to t1
XMpgp  g vss gm vq     sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to t1
XMc2n  gc gm vss vss   sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as t2
XMc2p  gc gm vq vq     sky130_fd_pr__pfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as t2

* ---- pulse delays ----------------------------------------------------------
* Each pulse ends on the rising edge of its own RC node, so both widths
* follow the inverter threshold together. The threshold falls at the slow
* corner and partly offsets the slower RC.
XMpan  pa gi vss vss   sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the RC current off gt
XMpap  pa gi vq vq     sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the RC current off gt
XMpbn  pb gm vss vss   sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the RC current off gc
XMpbp  pb gm vq vq     sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the RC current off gc
XRda   pa xa vss       sky130_fd_pr__res_high_po  w=0.35 l=21                                       $ with the capacitor sets the pulse width
XCda   xa vss          sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2                                       $ with the resistor sets the pulse width
XMean  ea xa vss vss   sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, kept small
XMeap  ea xa vq vq     sky130_fd_pr__pfet_01v8    w=1.6 l=0.15  ad=0.464 as=0.464 pd=3.78 ps=3.78   $ strong PMOS, trips early when slow
XRdb   pb xb vss       sky130_fd_pr__res_high_po  w=0.35 l=21                                       $ with the capacitor sets the pulse width
XCdb   xb vss          sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2                                       $ with the resistor sets the pulse width
XMebn  eb xb vss vss   sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, kept small
XMebp  eb xb vq vq     sky130_fd_pr__pfet_01v8    w=1.6 l=0.15  ad=0.464 as=0.464 pd=3.78 ps=3.78   $ strong PMOS, trips early when slow

* ---- xor -------------------------------------------------------------------
XMnanb n1 gt nax vss   sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge path
XMnana nax ea vss vss  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge path
XMnapa n1 ea vq vq     sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge path
XMnapb n1 gt vq vq     sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge path
XMnbnb n2 gc nbx vss   sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge path
XMnbna nbx eb vss vss  sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge path
XMnbpa n2 eb vq vq     sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge path
XMnbpb n2 gc vq vq     sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge path
XMnyn1 y n1 nyx1 vss   sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ split stacks for equal paths
XMnyn2 nyx1 n2 vss vss sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ split stacks for equal paths
XMnyn3 y n2 nyx2 vss   sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ split stacks for equal paths
XMnyn4 nyx2 n1 vss vss sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ split stacks for equal paths
XMnypa y n1 vq vq      sky130_fd_pr__pfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the level shifter
XMnypb y n2 vq vq      sky130_fd_pr__pfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the level shifter

* ---- wire load estimates --------------------------------------------------
Cw_gi   gi   vss 2f
Cw_gm   gm   vss 2f
Cw_gt   gt   vss 2f
Cw_gc   gc   vss 2f
Cw_pa   pa   vss 2f
Cw_pb   pb   vss 2f
Cw_xa   xa   vss 3f
Cw_ea   ea   vss 2f
Cw_xb   xb   vss 3f
Cw_eb   eb   vss 2f
Cw_nax  nax  vss 1f
Cw_nbx  nbx  vss 1f
Cw_nyx1 nyx1 vss 1f
Cw_nyx2 nyx2 vss 1f
Cw_n1   n1   vss 2f
Cw_n2   n2   vss 2f
Cw_y    y    vss 3f

.ends dbl2
