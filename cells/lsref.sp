* ============================================================================
* lsref.sp  Level shifter from the quadrupler supply to vdd
* ============================================================================

.subckt lsref in out vq vdd vss

* Both stages run from vdd and vq is not used. No latch is needed, because a
* 1.40 V high level holds the hvt input PMOS off with vdd up to 1.89 V.

* input stage
XMn1  mid  in   vss  vss  sky130_fd_pr__nfet_01v8      w=2   l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ fixed 1.4 V drive offsets stage 2 vdd slope
XMp1  mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=2   l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ hvt, off with in at vq down to 1.33 V

* output stage
XMn2  out  mid  vss  vss  sky130_fd_pr__nfet_01v8      w=3   l=0.15  ad=0.87  as=0.87  pd=6.58   ps=6.58   $ falling edge, not a timing edge
XMp2  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8      w=10  l=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58  $ reference edge into 30 fF

Cw_mid  mid  vss  2f

.ends lsref
