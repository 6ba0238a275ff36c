* ============================================================================
* obuf.sp  tapered clock output buffer
* ============================================================================

.subckt obuf in en out vdd vss

* enable gate
XMgp1        gate     in       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.3   l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ small load on lsring
XMgp2        gate     en       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.3   l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ as gp1
XMgn1        gate     in       gs       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in at the output end
XMgn2        gs       en       vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as gn1

* taper, about 3 per stage
XMs2p        drive2   gate     vdd      vdd  sky130_fd_pr__pfet_01v8      w=3.4   l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38  $ fanout 3
XMs2n        drive2   gate     vss      vss  sky130_fd_pr__nfet_01v8      w=1.4   l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ fanout 3
XMs3p        drive3   drive2   vdd      vdd  sky130_fd_pr__pfet_01v8      w=12    l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ fanout 3
XMs3n        drive3   drive2   vss      vss  sky130_fd_pr__nfet_01v8      w=4.2   l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ fanout 3
XMs4p        out      drive3   vdd      vdd  sky130_fd_pr__pfet_01v8      w=32    l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ 200 fF at 960 MHz
XMs4n        out      drive3   vss      vss  sky130_fd_pr__nfet_01v8      w=12.6  l=0.15 nf=3 ad=2.436 as=2.436 pd=17.96 ps=17.96  $ 200 fF at 960 MHz

* wire loads
Cw_gate       gate     vss 1f
Cw_gs         gs       vss 1f
Cw_drive2     drive2   vss 2f
Cw_drive3     drive3   vss 3f

.ends obuf
