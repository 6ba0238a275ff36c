* ============================================================================
* sqbuf.sp  Crystal squaring buffer on the quadrupler supply
* ============================================================================

.subckt sqbuf xin ck vq vss

* The input is biased from a replica inverter, not through a resistor from o1.
* With feedback from o1 the input settles at the mean of a rail-to-rail o1,
* which moves the duty cycle by (V_M - vq/2) / vq of a period (600 ps at tt).

* ============================================================================
* Coupling and replica bias
* ============================================================================

XCc   in   xin  sky130_fd_pr__cap_mim_m3_1 w=22   l=22                                                                      $ 1 pF, large against the gate load of in
XRb   in   vm   vss  sky130_fd_pr__res_high_po w=0.35 l=21.3                                                                 $ 20 kOhm, input settled in about 150 ns at tt
XCm   vm   vss  sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6                                                                    $ 4 pF, keeps the in swing off the replica
XMrn  vm   vm   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=4 m=4          $ same units as the gain stage
XMrp  vm   vm   vq   vq   sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.7  ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=4 m=4          $ same units as the gain stage

* ============================================================================
* Gain stage and slicer
* ============================================================================

XMgn  o1   in   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=4 m=4          $ area for about 5 mV offset against the replica
XMgp  o1   in   vq   vq   sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.7  ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=4 m=4          $ area for about 5 mV offset against the replica
XMsn  o2   o1   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58                      $ one unit, trips at V_M of the replica
XMsp  o2   o1   vq   vq   sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.7  ad=0.58  as=0.58  pd=4.58  ps=4.58                      $ one unit, trips at V_M of the replica

* ============================================================================
* Driver
* ============================================================================

XMbn  o3   o2   vss  vss  sky130_fd_pr__nfet_01v8     w=2.0 l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58                      $ sized to centre the duty over corners
XMbp  o3   o2   vq   vq   sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58                      $ sized to centre the duty over corners
XMdn  ck   o3   vss  vss  sky130_fd_pr__nfet_01v8     w=2.0 l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58                      $ 40 ps edges into the dcc input
XMdp  ck   o3   vq   vq   sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58                      $ 40 ps edges into the dcc input

* ============================================================================
* Wire estimates
* ============================================================================

Cw_in  in  vss  2f
Cw_vm  vm  vss  2f
Cw_o1  o1  vss  2f
Cw_o2  o2  vss  2f
Cw_o3  o3  vss  2f

.ends sqbuf
