* ============================================================================
* lockdet.sp  Phase window and miss flag for lock detection
* ============================================================================
.subckt lockdet up dn strobe win vdd vss

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
XMupn     up_b        up          vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, keeps the PFD's load small
XMupp     up_b        up          vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, its edge is not timed
XMdnn     dn_b        dn          vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMupn
XMdnp     dn_b        dn          vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMupp

* ----------------------------------------------------------------------------
* Ramp
* ----------------------------------------------------------------------------
* The ramp discharges only while exactly one of up and dn is high, which is
* the phase error. The shared part of the two pulses is the PFD's reset width,
* so a change in the reset width moves the window by only about a fifth as much.
XR        ramp        tail        vss              sky130_fd_pr__res_high_po    w=0.35   l=29.5                                                   $ 28 kOhm, the window's time constant with XMc
XMta      tail        dn_b        sink_a      vss  sky130_fd_pr__nfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ next to XR, so the ramp shares little charge once it opens
XMtb      sink_a      up          vss         vss  sky130_fd_pr__nfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ source at vss, on-resistance a sixth of XR
XMtc      tail        up_b        sink_b      vss  sky130_fd_pr__nfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ as XMta
XMtd      sink_b      dn          vss         vss  sky130_fd_pr__nfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ as XMtb
XMc       vss         ramp        vss         vss  sky130_fd_pr__nfet_01v8      w=1      l=1            ad=0.29    as=0.29    pd=2.58    ps=2.58    $ gate oxide, thicker at ss where XR is high

* ----------------------------------------------------------------------------
* Threshold and sticky flag
* ----------------------------------------------------------------------------
* The ramp and the lvt inverter form a latch. Once both inputs are low the
* ramp is restored through XMrl unless it fell past the inverter's threshold,
* in which case late holds it low until the clear. The decision has until the
* next comparison to settle, so the window does not hang on the detector's
* speed.
XMln      late        ramp        vss         vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ lvt pair trips near mid supply at ss and -40 C
XMlp      late        ramp        vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58    $ lvt, minimum l
XMrl      restore     late        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ feedback, off once late is high
XMra      ramp        up          pull_a      vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, restoring is not timed
XMrb      pull_a      dn          restore     vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMra
XMrc      ramp        dn          pull_b      vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ mirror stack, so a leading up and a leading dn load the ramp alike
XMrd      pull_b      up          restore     vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMrc
XMhold    ramp        late        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.5          ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ holds a miss, and sets the latch's trip near the inverter's
XMclr     ramp        clear_b     vdd         vdd  sky130_fd_pr__pfet_01v8      w=2      l=0.15         ad=0.58    as=0.58    pd=4.58    ps=4.58    $ holds the ramp over 1.5 V against XMhold at every corner
XMcn      clean       late        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
XMcp      clean       late        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ twice the NMOS

* ----------------------------------------------------------------------------
* Clear pulse
* ----------------------------------------------------------------------------
* The clear starts two stages after strobe, past the flop's hold time, and
* lasts until delay2 falls. A ramp held low by a miss is lifted far past the
* threshold within it.
XMs1n     strobe_b    strobe      vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, small load on the logic's clock
XMs1p     strobe_b    strobe      vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, its edge is not timed
XMd1n     delay1      strobe_b    vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
XMd1p     delay1      strobe_b    vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ twice the NMOS, starts the clear
XMd2n     slow        delay1      starve      vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
XMd2s     starve      vdd         vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=4            ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ weak, bounds the clear to a few hundred ps
XMd2p     slow        delay1      vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
XMd3n     sharp       slow        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, squares the slow edge
XMd3p     sharp       slow        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
XMd4n     delay2      sharp       vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
XMd4p     delay2      sharp       vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ twice the NMOS
XMga      clear_b     delay1      nand_mid    vss  sky130_fd_pr__nfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ NAND, stacked
XMgb      nand_mid    delay2      vss         vss  sky130_fd_pr__nfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ NAND, stacked
XMgc      clear_b     delay1      vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ NAND, minimum
XMgd      clear_b     delay2      vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ NAND, minimum

* ----------------------------------------------------------------------------
* Output flop, TSPC on strobe rising
* ----------------------------------------------------------------------------
XMf1      first       clean       vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum, 40 MHz
XMf2      stage1      strobe      first       vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
XMf3      stage1      clean       vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
XMf4      stage2      strobe      vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ precharge, minimum
XMf5      stage2      stage1      second      vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
XMf6      second      strobe      vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
XMf7      win_b       stage2      vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
XMf8      win_b       strobe      third       vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
XMf9      third       stage2      vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ minimum
XMwn      win         win_b       vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.15         ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ one logic input
XMwp      win         win_b       vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.84   l=0.15         ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ twice the NMOS

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_up_b           up_b        vss 0.5f
Cw_dn_b           dn_b        vss 0.5f
Cw_pull_a         pull_a      vss 0.5f
Cw_pull_b         pull_b      vss 0.5f
Cw_restore        restore     vss 0.5f
Cw_ramp           ramp        vss 1f
Cw_tail           tail        vss 0.5f
Cw_sink_a         sink_a      vss 0.5f
Cw_sink_b         sink_b      vss 0.5f
Cw_late           late        vss 1f
Cw_clean          clean       vss 1f
Cw_strobe_b       strobe_b    vss 1f
Cw_delay1         delay1      vss 1f
Cw_slow           slow        vss 1f
Cw_sharp          sharp       vss 1f
Cw_delay2         delay2      vss 1f
Cw_starve         starve      vss 0.5f
Cw_nand_mid       nand_mid    vss 0.5f
Cw_clear_b        clear_b     vss 1f
Cw_first          first       vss 0.5f
Cw_stage1         stage1      vss 1f
Cw_stage2         stage2      vss 1f
Cw_second         second      vss 0.5f
Cw_win_b          win_b       vss 1f
Cw_third          third       vss 0.5f

.ends lockdet
