* ============================================================================
* ldo.sp  Follower regulator with lvt pass device
* ============================================================================

.subckt ldo en vref vout ib vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic level only
XMip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic level only
XMoff ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the tail and bleeder mirrors
XMpu gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pass device off
XMpd vout enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties the decoupling in about 100 ns

* ----------------------------------------------------------------------------
* Bias, tail and bleeder
* ----------------------------------------------------------------------------
* The 10 uA line charges every mirror gate after en, so the mirrors are short
* to keep the start near 30 ns.
XMb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 10 uA input
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 300 uA, wide for 0.11 V of room at vref 0.75 V
XMbl vout ib vss vss sky130_fd_pr__nfet_01v8 w=62.5 l=0.5 nf=5 ad=10.875 as=10.875 pd=76.74 ps=76.74 $ 250 uA floor on the pass current, bandwidth at 0.2 mA and 125 C

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------
XM1 mirror vout tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ lvt for the 0.75 V input; narrow, its Cgd puts vdd ripple on vctrl
XM2 gate vref tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches XM1
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64 $ near weak inversion, so XM4 stays saturated with the gate 0.2 V below vdd at ff, 125 C
XM4 gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64 $ matches XM3

* XCn balances the capacitance from the gate to quiet nodes (mostly the pass
* device's Cgd) with the same from the mirror node. The gate then follows vdd
* without the OTA supplying that current, which is the largest term of the
* supply rejection at 20 MHz. Its size is tuned: 30 % either way costs 3 to
* 5 dB at some corner (benches/ldo_inplace.py).
XCn mirror vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 0.13 pF

* ----------------------------------------------------------------------------
* Pass device
* ----------------------------------------------------------------------------
XMp vout gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=0.6 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78 $ 2.2 mA at 0.36 V drop, ss -40 C; 0.6 um for gds at the lock points

* ----------------------------------------------------------------------------
* Compensation and decoupling
* ----------------------------------------------------------------------------
* Above 5 MHz the OTA sees Rz, and Rz with Cz ties the pass gate to vdd, which
* the supply rejection relies on. The ESR in series with the main capacitor gives
* a zero that cancels the gate pole, so the loop stays close to one pole from
* 0.2 to 2 mA. Load capacitance on vout above about 1 pF takes the margin at
* 2 mA below 60 degrees, so the load must not add decoupling.
XRz gate zmid vss sky130_fd_pr__res_high_po w=0.35 l=14 $ 15 kohm, sets the loop gain below the gate pole
XCz zmid vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, zero near 5 MHz; 10 pF left a 150 ns tail after a load step
XRe1 vout esr vss sky130_fd_pr__res_high_po w=5.73 l=1.5 $ 158 ohm, two in parallel
XRe2 vout esr vss sky130_fd_pr__res_high_po w=5.73 l=1.5 $ 158 ohm, two in parallel
XCo esr vss sky130_fd_pr__cap_mim_m3_1 w=173.06 l=173.06 $ 60 pF, zero near 34 MHz with Re
XChf vout vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF for the ring's edges; 2 pF cost 4 degrees at 2 mA

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
Cw_enb    enb    vss 1f
Cw_tail   tail   vss 2f
Cw_mirror mirror vss 3f
Cw_gate   gate   vss 5f
Cw_zmid   zmid   vss 2f
Cw_esr    esr    vss 5f

.ends ldo
