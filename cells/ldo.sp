* ============================================================================
* ldo.sp  Follower regulator with lvt pass device
* ============================================================================

.subckt ldo en vref vout ib vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic level only
XMip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic level only
XMoff ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the tail mirror
XMpu gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pass device off
XMpd vout enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties the decoupling in about 100 ns

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------
XMb ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA input at about 0.7 V
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 200 uA, wide for 0.11 V of room at vref 0.75 V
XM1 mirror vout tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ lvt for the 0.75 V input, small Cgd into vref
XM2 gate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matches XM1
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ mirror pole near 700 MHz
XM4 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matches XM3

* ----------------------------------------------------------------------------
* Pass device
* ----------------------------------------------------------------------------
XMp vout gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ 2 mA at 0.36 V drop, ss -40 C, gate above the OTA floor

* ----------------------------------------------------------------------------
* Compensation and decoupling
* ----------------------------------------------------------------------------
* Above 1.3 MHz the OTA sees Rz, and Cz ties the pass gate to vdd, which the
* supply rejection relies on. The 80 ohm in series with the main capacitor
* gives a zero that cancels the gate pole, so the loop stays close to one
* pole from 0.2 to 2 mA. Load capacitance on vout above about 1 pF takes the
* margin at 2 mA below 60 degrees, so the load must not add decoupling.
XRz gate zmid vss sky130_fd_pr__res_high_po w=0.35 l=11.1 $ 12 kohm, higher only adds to the gate pole
XCz zmid vdd sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF, zero near 1.3 MHz
XRe1 vout esr vss sky130_fd_pr__res_high_po w=5.73 l=1.5 $ 158 ohm, two in parallel
XRe2 vout esr vss sky130_fd_pr__res_high_po w=5.73 l=1.5 $ 158 ohm, two in parallel
XCo esr vss sky130_fd_pr__cap_mim_m3_1 w=173.06 l=173.06 $ 60 pF, zero near 34 MHz with Re
XChf vout vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF for the load's edges, pole near 600 MHz with Re

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
Cw_enb    enb    vss 1f
Cw_tail   tail   vss 2f
Cw_mirror mirror vss 2f
Cw_gate   gate   vss 5f
Cw_zmid   zmid   vss 2f
Cw_esr    esr    vss 5f

.ends ldo
