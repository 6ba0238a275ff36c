* ============================================================================
* lsring.sp  AC-coupled ring to vdd level shifter
* ============================================================================

.subckt lsring in out vdd vss

* ----------------------------------------------------------------------------
* Coupling and self-bias
* ----------------------------------------------------------------------------
* The feedback resistor holds the first inverter at its own trip point, so the
* duty follows the ring and not the ratio of vreg to vdd. R times C is about
* 14 ns, which still passes the slowest band at 0.75 V (30 MHz) at full
* swing.
XC1 in_ac  in    sky130_fd_pr__cap_mim_m3_1 w=5 l=5       $ ten times the first gate, little loss
XR1 stage1 in_ac vss sky130_fd_pr__res_high_po w=0.35 l=250  $ about 235 kOhm, 14 ns with the coupling cap

* ----------------------------------------------------------------------------
* Inverters
* ----------------------------------------------------------------------------
XM1 stage1 in_ac  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, input is 7 to 8 fF on the ring
XM2 stage1 in_ac  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15      ad=0.58 as=0.58 pd=4.58 ps=4.58  $ trip point near vdd/2
XM3 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the edges
XM4 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15      ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as M2
XM5 out    stage2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15      ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives div and obuf, about 15 fF
XM6 out    stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ twice the nfet

Cw_in_ac  in_ac  vss 2f
Cw_stage1 stage1 vss 2f
Cw_stage2 stage2 vss 2f

.ends lsring
