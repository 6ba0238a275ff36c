* ============================================================================
* ring.sp  Three-stage ring with 3-bit capacitor bank
* ============================================================================

.subckt ring band0 band1 band2 osc vreg vss

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
XMN1 n2  osc vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 nf=2 ad=0.725 as=1.45   pd=5.58  ps=11.16  $ lvt for drive at 0.75 V, min length for reach
XMP1 n2  osc vreg vreg sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=4 ad=2.175 as=3.2625 pd=16.16 ps=24.24  $ 3x nfet for equal edges, lvt min length
XMN2 n3  n2  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 nf=2 ad=0.725 as=1.45   pd=5.58  ps=11.16  $ width sets 0.86 mW at vmid, tt
XMP2 n3  n2  vreg vreg sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=4 ad=2.175 as=3.2625 pd=16.16 ps=24.24  $ 3x nfet for equal edges
XMN3 osc n3  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 nf=2 ad=0.725 as=1.45   pd=5.58  ps=11.16  $ as stage 1
XMP3 osc n3  vreg vreg sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=4 ad=2.175 as=3.2625 pd=16.16 ps=24.24  $ as stage 1

* ----------------------------------------------------------------------------
* Bank
* ----------------------------------------------------------------------------
* Unit 30 fF, binary per stage. MIM rather than MOS because it holds its value
* over the 0.75 to 1.35 V swing, so K stays the same in every band, and it sits
* over the devices. The bottom plate goes to the switch to keep its parasitic
* off the ring node.
XC10  osc    osc_b0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72  $ unit, band step of 1.3 to 1.4 at the top
XC11  osc    osc_b1 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=7.6   $ two units
XC12  osc    osc_b2 sky130_fd_pr__cap_mim_m3_1 w=7.6  l=7.6   $ four units
XC20  n2     n2_b0  sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72  $ unit
XC21  n2     n2_b1  sky130_fd_pr__cap_mim_m3_1 w=3.72 l=7.6   $ two units
XC22  n2     n2_b2  sky130_fd_pr__cap_mim_m3_1 w=7.6  l=7.6   $ four units
XC30  n3     n3_b0  sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72  $ unit
XC31  n3     n3_b1  sky130_fd_pr__cap_mim_m3_1 w=3.72 l=7.6   $ two units
XC32  n3     n3_b2  sky130_fd_pr__cap_mim_m3_1 w=7.6  l=7.6   $ four units

* Switches scale with their capacitor against a node of 60 to 90 fF at code 0.
* One micron per unit keeps the on resistance near 0.2 of the unit's reactance
* at 1 GHz, and the open switches cost the top band about 10 %.
XMS10 osc_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um per unit
XMS11 osc_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ 1 um per unit
XMS12 osc_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  $ 1 um per unit
XMS20 n2_b0  band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um per unit
XMS21 n2_b1  band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ 1 um per unit
XMS22 n2_b2  band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  $ 1 um per unit
XMS30 n3_b0  band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15      ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um per unit
XMS31 n3_b1  band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ 1 um per unit
XMS32 n3_b2  band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  $ 1 um per unit

.ends ring
