* ============================================================================
* bias.sp  Beta-multiplier bias, 1.40 V reference and currents
* ============================================================================

.subckt bias en ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic level only
XMip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic level only

* ----------------------------------------------------------------------------
* PTAT core
* ----------------------------------------------------------------------------
* Weak inversion with K = 8 gives about 2.5 uA per branch from 28 kohm.
XMn1 core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ W/L 10, weak inversion at 2.5 uA
XMn2 core_p core_n degen vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ eight units of XMn1
XRs degen vss vss sky130_fd_pr__res_high_po w=0.35 l=28 $ n VT ln 8 over 28 kohm
XMp1 core_n core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ long lvt, low VSG at 1.71 V
XMp2 core_p core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches XMp1

* start-up
* XMsn sinks the full branch current once the core runs, so the weak pull-up
* can never leave XMsk half on at high vdd.
XMsp start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.5 uA pull-up
XMsn start core_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of XMn1, 2.5 uA
XMsk core_p start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick into the PMOS gate
XMso start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick off when disabled

* disable
XMdp core_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
XMdn core_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
XMdv vi_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* vref_q = I Rp + (1 + Ra/Rb) VGS(XMx). Rp against Rs sets the PTAT part and
* Ra/Rb the CTAT part, so only resistor ratios enter.
XMpr vref_q core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ two core units, 5 uA, saturated at 0.31 V
XRp vref_q ref_mid vss sky130_fd_pr__res_high_po w=0.35 l=75.5 $ PTAT share, sized for zero TC at tt
XRa ref_mid ref_gate vss sky130_fd_pr__res_high_po w=0.35 l=342 $ VGS gain 1.85
XRb ref_gate vss vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 1.3 uA divider, XMx keeps 3.9 uA
XMx ref_mid ref_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ weak inversion, CTAT VGS
XCr vref_q vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ 4 pF against kickback, more slows the start past 2 us

* ----------------------------------------------------------------------------
* V to I
* ----------------------------------------------------------------------------
* The OTA forces vref_q across 140 kohm, so every copy below is vref_q / R.
XMot ota_tail core_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of XMn1, 2.5 uA tail
XMo1 ota_mirror vi_sense ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for the 1.4 V input at 1.71 V
XMo2 vi_gate vref_q ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMo1
XMo3 ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the pair saturated
XMo4 vi_gate ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMo3
XMvi vi_sense vi_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.3 l=4 nf=2 ad=2.944 as=5.887 pd=20.88 ps=41.76 $ 10 uA at 0.31 V drop, 1.5 % over the copies for XMcd
XR vi_sense vss vss sky130_fd_pr__res_high_po w=0.35 l=139.89 $ exactly 140 kohm at tt, replicated elsewhere
XRn vi_gate miller vss sky130_fd_pr__res_high_po w=0.35 l=19.15 $ 20 kohm, moves the Miller zero into the left half plane
XCm miller vi_sense sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF Miller, 65 degrees or more, slews 2 V/us

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* A diode hung from vi_sense at the cascodes' current density sets their
* gates one VSG below vref_q, so every mirror drain sits at vi_sense and the
* copies match XMvi at any corner. Its 0.15 uA comes from a vref_q / R copy,
* so the density tracks, and XMvi is drawn 1.5 % wide to leave it out of the
* copies. A smaller sink slows the cascode gates to several us after enable.
XMcr sink_ref vi_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ XMvi over 67, 0.15 uA
XMcn sink_ref sink_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror for the sink
XMcs cascode sink_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMcn
XMcd vi_sense cascode cascode vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L of the cascodes over 67

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* vref_q / R
XMa1 cp_mid vi_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of XMvi
XMa2 ib_cp cascode cp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low VSG, output to 1.2 V
XMb1 dly_mid vi_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of XMvi
XMb2 ib_dly cascode dly_mid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low VSG, output to 1.2 V
XMc1 dcc_mid vi_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of XMvi
XMc2 ib_dcc cascode dcc_mid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low VSG, output to 1.2 V

* PTAT, 10 uA
* The regulators take the core current, so their OTA gm holds over temperature.
XMd1 ldor_mid core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ four core units
XMd2 ib_ldor cascode ldor_mid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low VSG, output to 1.2 V
XMe1 ldoq_mid core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ four core units
XMe2 ib_ldoq cascode ldoq_mid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low VSG, output to 1.2 V

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
Cw_enb        enb        vss 2f
Cw_core_n     core_n     vss 3f
Cw_core_p     core_p     vss 5f
Cw_degen      degen      vss 1f
Cw_start      start      vss 1f
Cw_ref_mid    ref_mid    vss 2f
Cw_ref_gate   ref_gate   vss 2f
Cw_ota_tail   ota_tail   vss 1f
Cw_ota_mirror ota_mirror vss 1f
Cw_vi_gate    vi_gate    vss 5f
Cw_vi_sense   vi_sense   vss 3f
Cw_miller     miller     vss 1f
Cw_cascode    cascode    vss 5f
Cw_sink_ref   sink_ref   vss 1f
Cw_cp_mid     cp_mid     vss 1f
Cw_dly_mid    dly_mid    vss 1f
Cw_dcc_mid    dcc_mid    vss 1f
Cw_ldor_mid   ldor_mid   vss 1f
Cw_ldoq_mid   ldoq_mid   vss 1f

.ends bias
