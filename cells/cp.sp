* ============================================================================
* cp.sp  Current-steering charge pump with dump buffer
* ============================================================================
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 en preset lvl0 lvl1 vctrl ib vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMib      ib_leg      ib          vss         vss  sky130_fd_pr__nfet_01v8     w=20     l=2     nf=5   ad=2.32    as=3.48    pd=17.16   ps=25.74   $ 2 uA fingers at 1 uA/sq, shared by every sink
XMibc     ib          vcasn       ib_leg      vss  sky130_fd_pr__nfet_01v8     w=2.5    l=0.5          ad=0.725   as=0.725   pd=5.58    ps=5.58    $ holds the diode at the legs' drain voltage

* Cascode gates sit one device drop from 0.2 V across res_high_po, which carries a copy of ib,
* so the legs keep 0.2 V at every corner and code.
XMcps     vcasp       ib          vss         vss  sky130_fd_pr__nfet_01v8     w=4      l=2            ad=1.16    as=1.16    pd=8.58    ps=8.58    $ 2 uA
XMcpd     vcasp       vcasp       casp_top    vdd  sky130_fd_pr__pfet_01v8     w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58    $ current density of the P cascodes
XRcp      vdd         casp_top    vss         sky130_fd_pr__res_high_po         w=0.35   l=100    $ 100 kOhm, 0.2 V
XMcns     vcasn       vbp         vdd         vdd  sky130_fd_pr__pfet_01v8     w=8      l=1     nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ 2 uA, half a P unit
XMcnd     vcasn       vcasn       casn_bottom vss  sky130_fd_pr__nfet_01v8     w=0.5    l=0.5          ad=0.145   as=0.145   pd=1.58    ps=1.58    $ current density of the N cascodes
XRcn      casn_bottom vss         vss         sky130_fd_pr__res_high_po         w=0.35   l=100    $ 100 kOhm, 0.2 V

* ----------------------------------------------------------------------------
* Preset levels
* ----------------------------------------------------------------------------
* A copy of ib runs down one string, so each level is vref_q times a resistor ratio.
XMvmn     mirror_leg  ib          vss         vss  sky130_fd_pr__nfet_01v8     w=20     l=2     nf=5   ad=2.32    as=3.48    pd=17.16   ps=25.74   $ copy of ib
XMvmk     mirror      vcasn       mirror_leg  vss  sky130_fd_pr__nfet_01v8     w=2.5    l=0.5          ad=0.725   as=0.725   pd=5.58    ps=5.58    $ as XMibc, so the copy sees the diode's drain voltage
XMvmd     mirror      mirror      vdd         vdd  sky130_fd_pr__pfet_01v8     w=96     l=4     nf=16  ad=13.92   as=15.66   pd=100.6   ps=113.2   $ long, so the copy's current barely follows its drain voltage
XMvmc     level_high  mirror      vdd         vdd  sky130_fd_pr__pfet_01v8     w=96     l=4     nf=16  ad=13.92   as=15.66   pd=100.6   ps=113.2   $ saturated down to 1.71 V
XRlh      level_high  level_mid   vss         sky130_fd_pr__res_high_po         w=0.35   l=9.072  $ 0.1 V
XRlm      level_mid   level_low   vss         sky130_fd_pr__res_high_po         w=0.35   l=9.072  $ 0.1 V
XRll      level_low   vss         vss         sky130_fd_pr__res_high_po         w=0.35   l=105.3  $ the string runs 0.6 % long to make up the copy's loss at 0.55 V
XClh      level_high  vss         sky130_fd_pr__cap_mim_m3_1             w=22.2   l=22.2   $ 1 pF, holds each tap against the preset pair's kick
XClm      level_mid   vss         sky130_fd_pr__cap_mim_m3_1             w=22.2   l=22.2   $ 1 pF
XCll      level_low   vss         sky130_fd_pr__cap_mim_m3_1             w=22.2   l=22.2   $ 1 pF

* lvl1 lvl0: 01 low, 10 high, 00 and 11 vmid.
XMqa      lvl0b       lvl0        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqb      lvl0b       lvl0        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic
XMqc      lvl1b       lvl1        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqd      lvl1b       lvl1        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic
XMqe      low_b       lvl0        low_s       vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqf      low_s       lvl1b       vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqg      low_b       lvl0        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqh      low_b       lvl1b       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqi      high_b      lvl1        high_s      vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqj      high_s      lvl0b       vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqk      high_b      lvl1        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMql      high_b      lvl0b       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqm      mid_b       low_b       mid_s       vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqn      mid_s       high_b      vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqo      mid_b       low_b       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqp      mid_b       high_b      vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqq      low         low_b       vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqr      low         low_b       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic
XMqs      high        high_b      vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqt      high        high_b      vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic
XMqu      mid         mid_b       vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMqv      mid         mid_b       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic

* The taps feed only gates, so the pass gates carry no current and add no error.
XMpl      level       low         level_low   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ lvt, passes 1.05 V at ss and -40 C
XMpn      level       low_b       level_low   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42   l=0.35         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ lvt
XMpm      level       mid         level_mid   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMpl
XMpo      level       mid_b       level_mid   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42   l=0.35         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ lvt
XMph      level       high        level_high  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMpl
XMpp      level       high_b      level_high  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42   l=0.35         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ lvt

* ----------------------------------------------------------------------------
* Leg select
* ----------------------------------------------------------------------------
XMse0     off0        en          vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsf0     off0        en          vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic
XMsg0     on0         off0        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsh0     on0         off0        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic

XMsa1     off1        en          stack1      vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsb1     stack1      icp0        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsc1     off1        en          vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsd1     off1        icp0        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsg1     on1         off1        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsh1     on1         off1        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic

XMsa2     off2        en          stack2      vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsb2     stack2      icp1        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsc2     off2        en          vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsd2     off2        icp1        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsg2     on2         off2        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsh2     on2         off2        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic

XMsa3     off3        en          stack3      vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsb3     stack3      icp2        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsc3     off3        en          vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsd3     off3        icp2        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsg3     on3         off3        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsh3     on3         off3        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic

XMsa4     off4        en          stack4      vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsb4     stack4      icp3        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsc4     off4        en          vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsd4     off4        icp3        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsg4     on4         off4        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMsh4     on4         off4        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic

* ----------------------------------------------------------------------------
* Leg gates
* ----------------------------------------------------------------------------
* The PMOS gates are passed by an NMOS because vbp sits below a PMOS threshold.
XMgp0     pgate0      on0         vbp         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static, carries no current
XMhp0     pgate0      on0         vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds the leg off
XMgn0     ngate0      on0         ib          vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static, carries no current
XMhn0     ngate0      off0        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds the leg off
XMgp1     pgate1      on1         vbp         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static, carries no current
XMhp1     pgate1      on1         vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds the leg off
XMgn1     ngate1      on1         ib          vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static, carries no current
XMhn1     ngate1      off1        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds the leg off
XMgp2     pgate2      on2         vbp         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static, carries no current
XMhp2     pgate2      on2         vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds the leg off
XMgn2     ngate2      on2         ib          vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static, carries no current
XMhn2     ngate2      off2        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds the leg off
XMgp3     pgate3      on3         vbp         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static, carries no current
XMhp3     pgate3      on3         vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds the leg off
XMgn3     ngate3      on3         ib          vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static, carries no current
XMhn3     ngate3      off3        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds the leg off
XMgp4     pgate4      on4         vbp         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static, carries no current
XMhp4     pgate4      on4         vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds the leg off
XMgn4     ngate4      on4         ib          vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static, carries no current
XMhn4     ngate4      off4        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds the leg off

* ----------------------------------------------------------------------------
* Current legs
* ----------------------------------------------------------------------------
XMsp0     pleg0       pgate0      vdd         vdd  sky130_fd_pr__pfet_01v8      w=16     l=1     nf=4   ad=2.32    as=3.48    pd=17.16   ps=25.74   $ 4 uA unit at 0.25 uA/sq, vdsat near 0.1 V
XMsp1     pleg1       pgate1      vdd         vdd  sky130_fd_pr__pfet_01v8      w=16     l=1     nf=4   ad=2.32    as=3.48    pd=17.16   ps=25.74   $ one unit
XMsp2     pleg2       pgate2      vdd         vdd  sky130_fd_pr__pfet_01v8      w=32     l=1     nf=8   ad=4.64    as=5.8     pd=34.32   ps=42.9    $ 2 units
XMsp3     pleg3       pgate3      vdd         vdd  sky130_fd_pr__pfet_01v8      w=64     l=1     nf=16  ad=9.28    as=10.44   pd=68.64   ps=77.22   $ 4 units
XMsp4     pleg4       pgate4      vdd         vdd  sky130_fd_pr__pfet_01v8      w=128    l=1     nf=32  ad=18.56   as=19.72   pd=137.28  ps=145.86  $ 8 units
XMsn0     nleg0       ngate0      vss         vss  sky130_fd_pr__nfet_01v8      w=8      l=2     nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ 4 uA unit, two ib fingers
XMsn1     nleg1       ngate1      vss         vss  sky130_fd_pr__nfet_01v8      w=8      l=2     nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ one unit
XMsn2     nleg2       ngate2      vss         vss  sky130_fd_pr__nfet_01v8      w=16     l=2     nf=4   ad=2.32    as=3.48    pd=17.16   ps=25.74   $ 2 units
XMsn3     nleg3       ngate3      vss         vss  sky130_fd_pr__nfet_01v8      w=32     l=2     nf=8   ad=4.64    as=5.8     pd=34.32   ps=42.9    $ 4 units
XMsn4     nleg4       ngate4      vss         vss  sky130_fd_pr__nfet_01v8      w=64     l=2     nf=16  ad=9.28    as=10.44   pd=68.64   ps=77.22   $ 8 units

* Each leg has its own cascode at the leg's current density, so the legs keep one drain
* voltage at every code and the switch nodes see none of their capacitance.
XMcp0     psource     vcasp       pleg0       vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.5          ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 2 uA/um, moderate inversion
XMcp1     psource     vcasp       pleg1       vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.5          ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMcp0
XMcp2     psource     vcasp       pleg2       vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.5          ad=1.16    as=1.16    pd=8.58    ps=8.58    $ as XMcp0
XMcp3     psource     vcasp       pleg3       vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.5   nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ as XMcp0
XMcp4     psource     vcasp       pleg4       vdd  sky130_fd_pr__pfet_01v8     w=16     l=0.5   nf=4   ad=2.32    as=3.48    pd=17.16   ps=25.74   $ as XMcp0
XMcn0     nsink       vcasn       nleg0       vss  sky130_fd_pr__nfet_01v8     w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58    $ 4 uA/um
XMcn1     nsink       vcasn       nleg1       vss  sky130_fd_pr__nfet_01v8     w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58    $ as XMcn0
XMcn2     nsink       vcasn       nleg2       vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5          ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMcn0
XMcn3     nsink       vcasn       nleg3       vss  sky130_fd_pr__nfet_01v8     w=4      l=0.5          ad=1.16    as=1.16    pd=8.58    ps=8.58    $ as XMcn0
XMcn4     nsink       vcasn       nleg4       vss  sky130_fd_pr__nfet_01v8     w=8      l=0.5   nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ as XMcn0

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
XMup      vctrl       upb         psource     vdd  sky130_fd_pr__pfet_01v8_lvt  w=6      l=0.35         ad=1.74    as=1.74    pd=12.58   ps=12.58   $ lvt, on at vctrl 0.75 V and -40 C
XMupd     dump        up          psource     vdd  sky130_fd_pr__pfet_01v8_lvt  w=6      l=0.35         ad=1.74    as=1.74    pd=12.58   ps=12.58   $ as XMup
XMdn      vctrl       dn          nsink       vss  sky130_fd_pr__nfet_01v8_lvt  w=6      l=0.35         ad=1.74    as=1.74    pd=12.58   ps=12.58   $ gate area of XMup, so the PFD sees equal loads
XMdnd     dump        dnb         nsink       vss  sky130_fd_pr__nfet_01v8_lvt  w=6      l=0.35         ad=1.74    as=1.74    pd=12.58   ps=12.58   $ as XMdn

* ----------------------------------------------------------------------------
* Matching loop
* ----------------------------------------------------------------------------
* A replica leg is held at vctrl by trimming vbp, so up equals down across the window.
XMrp      replica_p   vbp         vdd         vdd  sky130_fd_pr__pfet_01v8      w=64     l=1     nf=16  ad=9.28    as=10.44   pd=68.64   ps=77.22   $ four units, so its own mismatch counts half
XMrs      replica     vss         replica_c   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6      l=0.35         ad=1.74    as=1.74    pd=12.58   ps=12.58   $ same switch drop as code 3
XMrt      replica     vdd         replica_d   vss  sky130_fd_pr__nfet_01v8_lvt  w=6      l=0.35         ad=1.74    as=1.74    pd=12.58   ps=12.58   $ same switch drop as code 3
XMrn      replica_n   ib          vss         vss  sky130_fd_pr__nfet_01v8      w=32     l=2     nf=8   ad=4.64    as=5.8     pd=34.32   ps=42.9    $ four units
XMrcp     replica_c   vcasp       replica_p   vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.5   nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ four units of XMcp0
XMrcn     replica_d   vcasn       replica_n   vss  sky130_fd_pr__nfet_01v8     w=4      l=0.5          ad=1.16    as=1.16    pd=8.58    ps=8.58    $ four units of XMcn0
XCrep     replica     vss         sky130_fd_pr__cap_mim_m3_1             w=20     l=20 $ 0.8 pF, no overshoot at any corner

XMap      amp_left    replica     amp_tail    vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=1            ad=1.16    as=1.16    pd=8.58    ps=8.58    $ lvt, input up to 1.35 V
XMam      amp_right   vctrl       amp_tail    vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=1            ad=1.16    as=1.16    pd=8.58    ps=8.58    $ as XMap
XMat      amp_tail    ib          vss         vss  sky130_fd_pr__nfet_01v8      w=8      l=2     nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ 4 uA tail
XMal      amp_left    amp_left    vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=1            ad=2.32    as=2.32    pd=16.58   ps=16.58   $ lvt, keeps the pair saturated
XMar      amp_right   amp_right   vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=1            ad=2.32    as=2.32    pd=16.58   ps=16.58   $ balances XMal
XMac      vbp         amp_left    vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=1            ad=2.32    as=2.32    pd=16.58   ps=16.58   $ 0 to 4 uA of correction
XMbd      vbp         vbp         vdd         vdd  sky130_fd_pr__pfet_01v8      w=32     l=1     nf=8   ad=4.64    as=5.8     pd=34.32   ps=42.9    $ two units, 8 uA nominal
XMbs      vbp         ib          vss         vss  sky130_fd_pr__nfet_01v8      w=20     l=2     nf=5   ad=3.48    as=3.48    pd=25.74   ps=25.74   $ 10 uA, so the diode gets 6 to 10 uA

* ----------------------------------------------------------------------------
* Dump buffer
* ----------------------------------------------------------------------------
XMpr      presetb     preset      vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMps      presetb     preset      vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic

* Only one input pair has its tail on. The run pair compares vctrl with dump, the preset pair the selected level with vctrl.
XMta      tail_run    gate_run    vss         vss  sky130_fd_pr__nfet_01v8      w=20     l=2     nf=5   ad=3.48    as=3.48    pd=25.74   ps=25.74   $ 10 uA
XMtb      tail_preset gate_preset vss         vss  sky130_fd_pr__nfet_01v8      w=20     l=2     nf=5   ad=3.48    as=3.48    pd=25.74   ps=25.74   $ 10 uA, as XMta so the output stage stays balanced
XMga      gate_run    presetb     ib          vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static
XMgb      gate_run    preset      vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static
XMgc      gate_preset preset      ib          vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static
XMgd      gate_preset presetb     vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static

* The idle pair has one gate grounded, or its two devices would join stage_diode to stage_out
* through the floating tail.
XMka      sense_dump  presetb     dump        vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ gate load only
XMkb      sense_dump  preset      dump        vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42   l=0.35         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ gate load only
XMkc      sense_dump  preset      vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static
XMkd      sense_level preset      level       vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ gate load only
XMke      sense_level presetb     level       vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42   l=0.35         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ gate load only
XMkf      sense_level presetb     vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ static

XMip      stage_out   vctrl       tail_run    vss  sky130_fd_pr__nfet_01v8_lvt  w=16     l=1     nf=2   ad=2.32    as=4.64    pd=16.58   ps=33.16   $ lvt, tail stays above 0.2 V at vctrl 0.75 V
XMim      stage_diode sense_dump  tail_run    vss  sky130_fd_pr__nfet_01v8_lvt  w=16     l=1     nf=2   ad=2.32    as=4.64    pd=16.58   ps=33.16   $ as XMip
XMjp      stage_out   sense_level tail_preset vss  sky130_fd_pr__nfet_01v8_lvt  w=16     l=1     nf=2   ad=2.32    as=4.64    pd=16.58   ps=33.16   $ as XMip
XMjm      stage_diode vctrl       tail_preset vss  sky130_fd_pr__nfet_01v8_lvt  w=16     l=1     nf=2   ad=2.32    as=4.64    pd=16.58   ps=33.16   $ as XMip
XMld      stage_diode stage_diode vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=4      l=1            ad=1.16    as=1.16    pd=8.58    ps=8.58    $ lvt, keeps the pair out of triode at 1.35 V
XMlo      stage_out   stage_diode vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=4      l=1            ad=1.16    as=1.16    pd=8.58    ps=8.58    $ as XMld
XMo       dump        stage_out   vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=51.2   l=1     nf=16  ad=7.424   as=8.352   pd=55.84   ps=62.82   $ 12.8 loads, sources 0.5 mA in preset
XMos      dump        ib          vss         vss  sky130_fd_pr__nfet_01v8      w=128    l=2     nf=32  ad=18.56   as=19.72   pd=137.28  ps=145.86  $ 64 uA, sinks a full Icp
XRz       stage_out   miller      vss         sky130_fd_pr__res_high_po         w=0.35   l=1.04 $ 2 kOhm, zero near the output pole
XCc       miller      dump        sky130_fd_pr__cap_mim_m3_1             w=22.2   l=22.2 $ 1 pF
XCd       dump        vss         sky130_fd_pr__cap_mim_m3_1             w=44.4   l=44.4 $ 4 pF: with 1 pF a one-sided pulse moved dump enough to add 5 % gain near lock

* Preset ties dump to vctrl. Off, both sides sit within the buffer offset, so it does not leak.
XMtn      vctrl       preset      dump        vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58    $ carries the start from 0 V
XMtp      vctrl       presetb     dump        vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=0.35         ad=2.32    as=2.32    pd=16.58   ps=16.58   $ lvt, carries 0.5 mA near vmid

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_mirror         mirror      vss 2f
Cw_mirror_leg     mirror_leg  vss 2f
Cw_level_high     level_high  vss 2f
Cw_level_mid      level_mid   vss 2f
Cw_level_low      level_low   vss 2f
Cw_level          level       vss 5f
Cw_sense_level    sense_level vss 2f
Cw_vbp            vbp         vss 10f
Cw_psource        psource     vss 5f
Cw_pleg0           pleg0       vss 2f
Cw_pleg1           pleg1       vss 2f
Cw_pleg2           pleg2       vss 2f
Cw_pleg3           pleg3       vss 2f
Cw_pleg4           pleg4       vss 2f
Cw_vcasp          vcasp       vss 5f
Cw_casp_top       casp_top    vss 2f
Cw_nsink          nsink       vss 5f
Cw_nleg0           nleg0       vss 2f
Cw_nleg1           nleg1       vss 2f
Cw_nleg2           nleg2       vss 2f
Cw_nleg3           nleg3       vss 2f
Cw_nleg4           nleg4       vss 2f
Cw_vcasn          vcasn       vss 5f
Cw_casn_bottom    casn_bottom vss 2f
Cw_ib_leg         ib_leg      vss 2f
Cw_replica_c      replica_c   vss 2f
Cw_replica_d      replica_d   vss 2f
Cw_dump           dump        vss 10f
Cw_replica        replica     vss 2f
Cw_replica_p      replica_p   vss 2f
Cw_replica_n      replica_n   vss 2f
Cw_amp_tail       amp_tail    vss 2f
Cw_amp_left       amp_left    vss 2f
Cw_amp_right      amp_right   vss 2f
Cw_presetb        presetb     vss 2f
Cw_tail_run       tail_run    vss 2f
Cw_tail_preset    tail_preset vss 2f
Cw_gate_run       gate_run    vss 2f
Cw_gate_preset    gate_preset vss 2f
Cw_stage_out      stage_out   vss 3f
Cw_stage_diode    stage_diode vss 3f
Cw_miller         miller      vss 2f
Cw_sense_dump     sense_dump  vss 2f
Cw_on0            on0         vss 2f
Cw_off0           off0        vss 2f
Cw_pgate0         pgate0      vss 3f
Cw_ngate0         ngate0      vss 3f
Cw_on1            on1         vss 2f
Cw_off1           off1        vss 2f
Cw_pgate1         pgate1      vss 3f
Cw_ngate1         ngate1      vss 3f
Cw_on2            on2         vss 2f
Cw_off2           off2        vss 2f
Cw_pgate2         pgate2      vss 3f
Cw_ngate2         ngate2      vss 3f
Cw_on3            on3         vss 2f
Cw_off3           off3        vss 2f
Cw_pgate3         pgate3      vss 3f
Cw_ngate3         ngate3      vss 3f
Cw_on4            on4         vss 2f
Cw_off4           off4        vss 2f
Cw_pgate4         pgate4      vss 3f
Cw_ngate4         ngate4      vss 3f
Cw_stack1         stack1      vss 1f
Cw_stack2         stack2      vss 1f
Cw_stack3         stack3      vss 1f
Cw_stack4         stack4      vss 1f

Cw_lvl0b          lvl0b       vss 1f
Cw_lvl1b          lvl1b       vss 1f
Cw_low_b          low_b       vss 1f
Cw_high_b         high_b      vss 1f
Cw_mid_b          mid_b       vss 1f
Cw_low            low         vss 1f
Cw_high           high        vss 1f
Cw_mid            mid         vss 1f
Cw_low_s          low_s       vss 1f
Cw_high_s         high_s      vss 1f
Cw_mid_s          mid_s       vss 1f

.ends cp
