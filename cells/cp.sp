* ============================================================================
* cp.sp  Current-steering charge pump with dump buffer
* ============================================================================
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 en preset lvl0 lvl1 vctrl ib vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMib      ib_leg      ib          vss         vss  sky130_fd_pr__nfet_01v8     w=20     l=2     nf=5   ad=2.32    as=3.48    pd=17.16   ps=25.74   $ 2 uA fingers at 1 uA/sq, shared by every sink
XMibc     ib          vcasn       ib_leg      vss  sky130_fd_pr__nfet_01v8     w=2.5    l=0.5          ad=0.725   as=0.725   pd=5.58    ps=5.58    $ holds the diode at the legs' drain voltage

* Each cascode gate sits one device drop from 0.2 V across res_high_po carrying a copy of
* ib, so the legs keep 0.2 V at every corner and code.
XMcps     vcasp       ib          vss         vss  sky130_fd_pr__nfet_01v8     w=4      l=2            ad=1.16    as=1.16    pd=8.58    ps=8.58    $ 2 uA
XMcpd     vcasp       vcasp       casp_top    vdd  sky130_fd_pr__pfet_01v8     w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58    $ current density of the P cascodes
XRcp      vdd         casp_top    vss         sky130_fd_pr__res_high_po         w=0.35   l=100    $ 100 kOhm, 0.2 V
XMcns     vcasn       vbp         vdd         vdd  sky130_fd_pr__pfet_01v8     w=16     l=2     nf=4   ad=2.32    as=3.48    pd=17.16   ps=25.74   $ 2 uA, half a P unit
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

* A selected leg that is not running is parked on dump.
XMpa0     park0       en          vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpb0     park0       en          vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic
XMpc0     unpark0     park0       vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpd0     unpark0     park0       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic

XMpa1     unpark1     park0       pstack1     vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpb1     pstack1     icp0        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpc1     unpark1     park0       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpd1     unpark1     icp0        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpe1     park1       unpark1     vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpf1     park1       unpark1     vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic

XMpa2     unpark2     park0       pstack2     vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpb2     pstack2     icp1        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpc2     unpark2     park0       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpd2     unpark2     icp1        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpe2     park2       unpark2     vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpf2     park2       unpark2     vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic

XMpa3     unpark3     park0       pstack3     vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpb3     pstack3     icp2        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpc3     unpark3     park0       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpd3     unpark3     icp2        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpe3     park3       unpark3     vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpf3     park3       unpark3     vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic

XMpa4     unpark4     park0       pstack4     vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpb4     pstack4     icp3        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpc4     unpark4     park0       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpd4     unpark4     icp3        vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpe4     park4       unpark4     vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMpf4     park4       unpark4     vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic

* ----------------------------------------------------------------------------
* Cascode gates
* ----------------------------------------------------------------------------
* A selected leg always runs, through its cascode to the switches or through a second
* cascode to dump, and its gate stays on vbp or ib. Switching 0.9 pF of leg gates onto vbp
* at enable starved the pump for 60 ns, and a leg that stopped left a kick on vbp and ib.
XMgp0     pcas0       on0         vcasp       vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58       $ wide, so psource's steps do not move the cascode gate
XMhp0     pcas0       on0         vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds the cascode off
XMgn0     ncas0       on0         vcasn       vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58       $ lvt, wide, passes vcasn, 1.0 V
XMhn0     ncas0       off0        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds the cascode off
XMgp1     pcas1       on1         vcasp       vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58       $ as XMgp0
XMhp1     pcas1       on1         vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhp0
XMgn1     ncas1       on1         vcasn       vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58       $ as XMgn0
XMhn1     ncas1       off1        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhn0
XMgp2     pcas2       on2         vcasp       vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58       $ as XMgp0
XMhp2     pcas2       on2         vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhp0
XMgn2     ncas2       on2         vcasn       vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58       $ as XMgn0
XMhn2     ncas2       off2        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhn0
XMgp3     pcas3       on3         vcasp       vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58       $ as XMgp0
XMhp3     pcas3       on3         vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhp0
XMgn3     ncas3       on3         vcasn       vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58       $ as XMgn0
XMhn3     ncas3       off3        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhn0
XMgp4     pcas4       on4         vcasp       vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58       $ as XMgp0
XMhp4     pcas4       on4         vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhp0
XMgn4     ncas4       on4         vcasn       vss  sky130_fd_pr__nfet_01v8_lvt w=4      l=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58       $ as XMgn0
XMhn4     ncas4       off4        vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhn0

XMgq0     qcas0       park0       vcasp       vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMgp0
XMhq0     qcas0       park0       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhp0
XMgr0     rcas0       park0       vcasn       vss  sky130_fd_pr__nfet_01v8_lvt w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ as XMgn0
XMhr0     rcas0       unpark0     vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhn0
XMgq1     qcas1       park1       vcasp       vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMgp0
XMhq1     qcas1       park1       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhp0
XMgr1     rcas1       park1       vcasn       vss  sky130_fd_pr__nfet_01v8_lvt w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ as XMgn0
XMhr1     rcas1       unpark1     vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhn0
XMgq2     qcas2       park2       vcasp       vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMgp0
XMhq2     qcas2       park2       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhp0
XMgr2     rcas2       park2       vcasn       vss  sky130_fd_pr__nfet_01v8_lvt w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ as XMgn0
XMhr2     rcas2       unpark2     vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhn0
XMgq3     qcas3       park3       vcasp       vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMgp0
XMhq3     qcas3       park3       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhp0
XMgr3     rcas3       park3       vcasn       vss  sky130_fd_pr__nfet_01v8_lvt w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ as XMgn0
XMhr3     rcas3       unpark3     vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhn0
XMgq4     qcas4       park4       vcasp       vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMgp0
XMhq4     qcas4       park4       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhp0
XMgr4     rcas4       park4       vcasn       vss  sky130_fd_pr__nfet_01v8_lvt w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ as XMgn0
XMhr4     rcas4       unpark4     vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMhn0

* The lines take the charge of the cascode gates when a code or en changes.
XCbp      vbp         vdd         sky130_fd_pr__cap_mim_m3_1             w=44.4   l=44.4   $ 4 pF
XCib      ib          vss         sky130_fd_pr__cap_mim_m3_1             w=44.4   l=44.4   $ 4 pF
XCcasp    vcasp       vdd         sky130_fd_pr__cap_mim_m3_1             w=44.4   l=44.4   $ 4 pF
XCcasn    vcasn       vss         sky130_fd_pr__cap_mim_m3_1             w=44.4   l=44.4   $ 4 pF

* ----------------------------------------------------------------------------
* Current legs
* ----------------------------------------------------------------------------
XMsp0     pleg0       vbp         vdd         vdd  sky130_fd_pr__pfet_01v8     w=32     l=2     nf=8   ad=4.64    as=5.8     pd=34.32   ps=42.9    $ 4 uA unit at 0.25 uA/sq, 64 um2 for matching
XMsp1     pleg1       vbp         vdd         vdd  sky130_fd_pr__pfet_01v8     w=32     l=2     nf=8   ad=4.64    as=5.8     pd=34.32   ps=42.9    $ one unit
XMsp2     pleg2       vbp         vdd         vdd  sky130_fd_pr__pfet_01v8     w=64     l=2     nf=16  ad=9.28    as=10.44   pd=68.64   ps=77.22   $ 2 units
XMsp3     pleg3       vbp         vdd         vdd  sky130_fd_pr__pfet_01v8     w=128    l=2     nf=32  ad=18.56   as=19.72   pd=137.3   ps=145.9   $ 4 units
XMsp4     pleg4       vbp         vdd         vdd  sky130_fd_pr__pfet_01v8     w=256    l=2     nf=64  ad=37.12   as=38.28   pd=274.6   ps=283.1   $ 8 units
XMsn0     nleg0       ib          vss         vss  sky130_fd_pr__nfet_01v8      w=8      l=2     nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ 4 uA unit, two ib fingers
XMsn1     nleg1       ib          vss         vss  sky130_fd_pr__nfet_01v8      w=8      l=2     nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ one unit
XMsn2     nleg2       ib          vss         vss  sky130_fd_pr__nfet_01v8      w=16     l=2     nf=4   ad=2.32    as=3.48    pd=17.16   ps=25.74   $ 2 units
XMsn3     nleg3       ib          vss         vss  sky130_fd_pr__nfet_01v8      w=32     l=2     nf=8   ad=4.64    as=5.8     pd=34.32   ps=42.9    $ 4 units
XMsn4     nleg4       ib          vss         vss  sky130_fd_pr__nfet_01v8      w=64     l=2     nf=16  ad=9.28    as=10.44   pd=68.64   ps=77.22   $ 8 units

* Each leg has its own cascode at the leg's current density, so the legs keep one drain
* voltage at every code and the switch nodes see none of their capacitance.
XMcp0     psource     pcas0       pleg0       vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.5          ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 2 uA/um, moderate inversion
XMcp1     psource     pcas1       pleg1       vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.5          ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMcp0
XMcp2     psource     pcas2       pleg2       vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.5          ad=1.16    as=1.16    pd=8.58    ps=8.58    $ as XMcp0
XMcp3     psource     pcas3       pleg3       vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.5   nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ as XMcp0
XMcp4     psource     pcas4       pleg4       vdd  sky130_fd_pr__pfet_01v8     w=16     l=0.5   nf=4   ad=2.32    as=3.48    pd=17.16   ps=25.74   $ as XMcp0
XMcn0     nsink       ncas0       nleg0       vss  sky130_fd_pr__nfet_01v8     w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58    $ 4 uA/um
XMcn1     nsink       ncas1       nleg1       vss  sky130_fd_pr__nfet_01v8     w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58    $ as XMcn0
XMcn2     nsink       ncas2       nleg2       vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5          ad=0.58    as=0.58    pd=4.58    ps=4.58    $ as XMcn0
XMcn3     nsink       ncas3       nleg3       vss  sky130_fd_pr__nfet_01v8     w=4      l=0.5          ad=1.16    as=1.16    pd=8.58    ps=8.58    $ as XMcn0
XMcn4     nsink       ncas4       nleg4       vss  sky130_fd_pr__nfet_01v8     w=8      l=0.5   nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ as XMcn0

XMcq0     dump        qcas0       pleg0       vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.5          ad=0.58    as=0.58    pd=4.58    ps=4.58    $ parks the leg, as XMcp0
XMcq1     dump        qcas1       pleg1       vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.5          ad=0.58    as=0.58    pd=4.58    ps=4.58    $ parks the leg, as XMcp1
XMcq2     dump        qcas2       pleg2       vdd  sky130_fd_pr__pfet_01v8     w=4      l=0.5          ad=1.16    as=1.16    pd=8.58    ps=8.58    $ parks the leg, as XMcp2
XMcq3     dump        qcas3       pleg3       vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.5   nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ parks the leg, as XMcp3
XMcq4     dump        qcas4       pleg4       vdd  sky130_fd_pr__pfet_01v8     w=16     l=0.5   nf=4   ad=2.32    as=3.48    pd=17.16   ps=25.74   $ parks the leg, as XMcp4
XMcr0     dump        rcas0       nleg0       vss  sky130_fd_pr__nfet_01v8     w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58    $ parks the leg, as XMcn0
XMcr1     dump        rcas1       nleg1       vss  sky130_fd_pr__nfet_01v8     w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58    $ parks the leg, as XMcn1
XMcr2     dump        rcas2       nleg2       vss  sky130_fd_pr__nfet_01v8     w=2      l=0.5          ad=0.58    as=0.58    pd=4.58    ps=4.58    $ parks the leg, as XMcn2
XMcr3     dump        rcas3       nleg3       vss  sky130_fd_pr__nfet_01v8     w=4      l=0.5          ad=1.16    as=1.16    pd=8.58    ps=8.58    $ parks the leg, as XMcn3
XMcr4     dump        rcas4       nleg4       vss  sky130_fd_pr__nfet_01v8     w=8      l=0.5   nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16   $ parks the leg, as XMcn4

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
XMrp      replica_p   vbp         vdd         vdd  sky130_fd_pr__pfet_01v8     w=128    l=2     nf=32  ad=18.56   as=19.72   pd=137.3   ps=145.9   $ four units, so its own mismatch counts half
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
XMbd      vbp         vbp         vdd         vdd  sky130_fd_pr__pfet_01v8     w=64     l=2     nf=16  ad=9.28    as=10.44   pd=68.64   ps=77.22   $ two units, 8 uA nominal
XMbs      vbp         ib          vss         vss  sky130_fd_pr__nfet_01v8      w=20     l=2     nf=5   ad=3.48    as=3.48    pd=25.74   ps=25.74   $ 10 uA, so the diode gets 6 to 10 uA

* ----------------------------------------------------------------------------
* Dump buffer
* ----------------------------------------------------------------------------
XMpr      presetb     preset      vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum logic
XMps      presetb     preset      vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ minimum logic

* Only one input pair has its tail on. The run pair compares vctrl with dump, the preset
* pair the selected level with vctrl.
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
XMtp      vctrl       presetb     dump        vdd  sky130_fd_pr__pfet_01v8_lvt  w=10     l=0.35         ad=2.9     as=2.9     pd=20.58   ps=20.58   $ lvt, 0.55 mA near vmid at ss with low passives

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
Cw_pcas0          pcas0       vss 2f
Cw_ncas0          ncas0       vss 2f
Cw_on1            on1         vss 2f
Cw_off1           off1        vss 2f
Cw_pcas1          pcas1       vss 2f
Cw_ncas1          ncas1       vss 2f
Cw_on2            on2         vss 2f
Cw_off2           off2        vss 2f
Cw_pcas2          pcas2       vss 2f
Cw_ncas2          ncas2       vss 2f
Cw_on3            on3         vss 2f
Cw_off3           off3        vss 2f
Cw_pcas3          pcas3       vss 2f
Cw_ncas3          ncas3       vss 2f
Cw_on4            on4         vss 2f
Cw_off4           off4        vss 2f
Cw_pcas4          pcas4       vss 2f
Cw_ncas4          ncas4       vss 2f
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
Cw_qcas0          qcas0       vss 2f
Cw_qcas1          qcas1       vss 2f
Cw_qcas2          qcas2       vss 2f
Cw_qcas3          qcas3       vss 2f
Cw_qcas4          qcas4       vss 2f
Cw_rcas0          rcas0       vss 2f
Cw_rcas1          rcas1       vss 2f
Cw_rcas2          rcas2       vss 2f
Cw_rcas3          rcas3       vss 2f
Cw_rcas4          rcas4       vss 2f
Cw_park0          park0       vss 1f
Cw_park1          park1       vss 1f
Cw_park2          park2       vss 1f
Cw_park3          park3       vss 1f
Cw_park4          park4       vss 1f
Cw_unpark0        unpark0     vss 1f
Cw_unpark1        unpark1     vss 1f
Cw_unpark2        unpark2     vss 1f
Cw_unpark3        unpark3     vss 1f
Cw_unpark4        unpark4     vss 1f
Cw_pstack1        pstack1     vss 1f
Cw_pstack2        pstack2     vss 1f
Cw_pstack3        pstack3     vss 1f
Cw_pstack4        pstack4     vss 1f

.ends cp
