* ============================================================================
* dbl1.sp  Rising-edge doubler with trimmed 6.25 ns delay
* ============================================================================
.subckt dbl1 a ab rstb dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 g ib vq vss

* ---- reference and coarse current ------------------------------------------
* The reference diode and the trim units are one cell (w 0.42, l 8)
* repeated, so the trim step keeps its share of the ramp current. The main
* source is a shorter cell because the ib line must settle within about
* 100 ns after enable or a coarse change; its ratio to the trim units moves
* by 6 % over corners, which only scales the step.
XMref   ib ib vss vss      sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=100 mult=100 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ib over 100 sets the unit current
XMcrs   dx ib vss vss      sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=44 mult=44   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dly9 cuts every ramp current by 100/144
XMcrsw  ib dly9 dx vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15                ad=0.29 as=0.29 pd=2.58 ps=2.58     $ drop under 5 mV

* ---- main ramp current -----------------------------------------------------
XMmain  nc ib vss vss      sky130_fd_pr__nfet_01v8     w=0.42 l=2 m=195 mult=195 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 646 long units' current on a sixteenth of their gate area

* ---- fine trim -------------------------------------------------------------
XMu0    u0 ib vss vss      sky130_fd_pr__nfet_01v8     w=0.42 l=8                ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit
XMu1    u1 ib vss vss      sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=2 mult=2     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 units
XMu2    u2 ib vss vss      sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=4 mult=4     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 units
XMu3    u3 ib vss vss      sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=8 mult=8     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 units
XMu4    u4 ib vss vss      sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=16 mult=16   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 16 units
XMu5    u5 ib vss vss      sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=32 mult=32   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units
XMu6    u6 ib vss vss      sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=64 mult=64   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 64 units
XMu7    u7 ib vss vss      sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 128 units
XMsw0   nc dlyb0 u0 vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop under 3 mV
XMsw1   nc dlyb1 u1 vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop under 3 mV
XMsw2   nc dlyb2 u2 vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop under 3 mV
XMsw3   nc dlyb3 u3 vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop under 3 mV
XMsw4   nc dlyb4 u4 vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop under 3 mV
XMsw5   nc dlyb5 u5 vss    sky130_fd_pr__nfet_01v8     w=1 l=0.15                ad=0.29 as=0.29 pd=2.58 ps=2.58     $ drop under 3 mV
XMsw6   nc dlyb6 u6 vss    sky130_fd_pr__nfet_01v8     w=2 l=0.15                ad=0.58 as=0.58 pd=4.58 ps=4.58     $ drop under 3 mV
XMsw7   nc dlyb7 u7 vss    sky130_fd_pr__nfet_01v8     w=4 l=0.15                ad=1.16 as=1.16 pd=8.58 ps=8.58     $ drop under 3 mV

* A unit that is off is steered to nd, which a copy of the cascode holds
* near nc, so a code change does not swing the unit's drain and kick ib.
XMsd0   nd dly0 u0 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as XMsw0
XMsd1   nd dly1 u1 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as XMsw1
XMsd2   nd dly2 u2 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as XMsw2
XMsd3   nd dly3 u3 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as XMsw3
XMsd4   nd dly4 u4 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as XMsw4
XMsd5   nd dly5 u5 vss     sky130_fd_pr__nfet_01v8     w=1    l=0.15             ad=0.29 as=0.29 pd=2.58 ps=2.58       $ as XMsw5
XMsd6   nd dly6 u6 vss     sky130_fd_pr__nfet_01v8     w=2    l=0.15             ad=0.58 as=0.58 pd=4.58 ps=4.58       $ as XMsw6
XMsd7   nd dly7 u7 vss     sky130_fd_pr__nfet_01v8     w=4    l=0.15             ad=1.16 as=1.16 pd=8.58 ps=8.58       $ as XMsw7
XMcasd  vq vcas nd vss     sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5                ad=5.8 as=5.8 pd=40.58 ps=40.58     $ as XMcas

XMb0n   dlyb0 dly0 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb0p   dlyb0 dly0 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb1n   dlyb1 dly1 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb1p   dlyb1 dly1 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb2n   dlyb2 dly2 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb2p   dlyb2 dly2 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb3n   dlyb3 dly3 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb3p   dlyb3 dly3 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb4n   dlyb4 dly4 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb4p   dlyb4 dly4 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb5n   dlyb5 dly5 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb5p   dlyb5 dly5 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb6n   dlyb6 dly6 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb6p   dlyb6 dly6 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb7n   dlyb7 dly7 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb7p   dlyb7 dly7 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb8n   dlyb8 dly8 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMb8p   dlyb8 dly8 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static

* ---- cascode and threshold references --------------------------------------
XRdiv1  vq vcas vss        sky130_fd_pr__res_high_po   w=0.35 l=35                                                   $ divider, 11 uA
XRdiv2  vcas vth vss       sky130_fd_pr__res_high_po   w=0.35 l=17.5                                                 $ divider, 11 uA
XRdiv3  vth vss vss        sky130_fd_pr__res_high_po   w=0.35 l=70                                                   $ threshold at 0.57 vq
XCcas   vcas vss           sky130_fd_pr__cap_mim_m3_1  w=8 l=8                                                       $ holds vcas against the ramp step
XCth    vth vss            sky130_fd_pr__cap_mim_m3_1  w=8 l=8                                                       $ holds vth against comparator kickback
XMcas   r vcas nc vss      sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5                ad=5.8 as=5.8 pd=40.58 ps=40.58     $ low threshold leaves 0.5 V across the sources

* ---- ramp ------------------------------------------------------------------
XCramp  r vss              sky130_fd_pr__cap_mim_m3_1  w=12 l=12                                                     $ sets the ramp time at the short setting
XCcrs   r c8               sky130_fd_pr__cap_mim_m3_1  w=6.63 l=6.63                                                 $ dly8 adds a fifth of the ramp capacitance
XMc8sw  c8 dlyb8 vq vq     sky130_fd_pr__pfet_01v8     w=4 l=0.15                ad=1.16 as=1.16 pd=8.58 ps=8.58     $ switch to vq so the off plate never goes below vss
XMrst   r gr vq vq         sky130_fd_pr__pfet_01v8     w=16 l=0.15               ad=4.64 as=4.64 pd=32.58 ps=32.58   $ restores the ramp within the shortest low time
XMgb1n  gr1 g vss vss      sky130_fd_pr__nfet_01v8     w=0.5 l=0.15              ad=0.145 as=0.145 pd=1.58 ps=1.58   $ light load on g
XMgb1p  gr1 g vq vq        sky130_fd_pr__pfet_01v8     w=1 l=0.15                ad=0.29 as=0.29 pd=2.58 ps=2.58     $ light load on g
XMgb2n  gr gr1 vss vss     sky130_fd_pr__nfet_01v8     w=2 l=0.15                ad=0.58 as=0.58 pd=4.58 ps=4.58     $ drives the restore switch
XMgb2p  gr gr1 vq vq       sky130_fd_pr__pfet_01v8     w=4 l=0.15                ad=1.16 as=1.16 pd=8.58 ps=8.58     $ drives the restore switch

* ---- threshold and clock ---------------------------------------------------
* The ramp is compared with a fixed fraction of vq rather than an inverter
* threshold, which moves by 0.2 V over process and temperature.
XMcmpt  tail ib vss vss    sky130_fd_pr__nfet_01v8     w=12 l=1                  ad=3.48 as=3.48 pd=24.58 ps=24.58   $ about 15 uA, sets the comparator speed
XMcmpr  co r tail vss      sky130_fd_pr__nfet_01v8_lvt w=4 l=1                   ad=1.16 as=1.16 pd=8.58 ps=8.58     $ low threshold keeps the tail saturated, area for offset
XMcmpv  cm vth tail vss    sky130_fd_pr__nfet_01v8_lvt w=4 l=1                   ad=1.16 as=1.16 pd=8.58 ps=8.58     $ low threshold keeps the tail saturated, area for offset
XMcmpd  cm cm vq vq        sky130_fd_pr__pfet_01v8_lvt w=4 l=1                   ad=1.16 as=1.16 pd=8.58 ps=8.58     $ mirror load, area for offset
XMcmpo  co cm vq vq        sky130_fd_pr__pfet_01v8_lvt w=4 l=1                   ad=1.16 as=1.16 pd=8.58 ps=8.58     $ mirror load, area for offset
XMckgnb ckb co ckgx vss    sky130_fd_pr__nfet_01v8     w=1.5 l=0.15              ad=0.435 as=0.435 pd=3.58 ps=3.58   $ clock gate, held while rstb is low
XMckgna ckgx rstb vss vss  sky130_fd_pr__nfet_01v8     w=1.5 l=0.15              ad=0.435 as=0.435 pd=3.58 ps=3.58   $ clock gate, held while rstb is low
XMckgpa ckb rstb vq vq     sky130_fd_pr__pfet_01v8     w=1.5 l=0.15              ad=0.435 as=0.435 pd=3.58 ps=3.58   $ clock gate
XMckgpb ckb co vq vq       sky130_fd_pr__pfet_01v8     w=1.5 l=0.15              ad=0.435 as=0.435 pd=3.58 ps=3.58   $ clock gate
XMckn   ck ckb vss vss     sky130_fd_pr__nfet_01v8     w=1.5 l=0.15              ad=0.435 as=0.435 pd=3.58 ps=3.58   $ clock drive
XMckp   ck ckb vq vq       sky130_fd_pr__pfet_01v8     w=3 l=0.15                ad=0.87 as=0.87 pd=6.58 ps=6.58     $ clock drive
XMrsin  rst rstb vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMrsip  rst rstb vq vq     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static

* ---- divide by 2 -----------------------------------------------------------
* Both halves of each latch are drawn alike, so S and Sb switch through
* matched paths and edges 2 and 4 see the same delay.
XMman   maxn s vss vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, minimum
XMmanc  ma ckb maxn vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, minimum
XMmapc  ma ck maxp vq      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, minimum
XMmap   maxp s vq vq       sky130_fd_pr__pfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, minimum
XMmbn   mbxn sb vss vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, minimum
XMmbnc  mb ckb mbxn vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, minimum
XMmbpc  mb ck mbxp vq      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, minimum
XMmbp   mbxp sb vq vq      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, minimum
XMmkan  mkaxn mb vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master hold, minimum
XMmkanc ma ck mkaxn vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master hold, minimum
XMmkapc ma ckb mkaxp vq    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master hold, minimum
XMmkap  mkaxp mb vq vq     sky130_fd_pr__pfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master hold, minimum
XMmkbn  mkbxn ma vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master hold, minimum
XMmkbnc mb ck mkbxn vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master hold, minimum
XMmkbpc mb ckb mkbxp vq    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master hold, minimum
XMmkbp  mkbxp ma vq vq     sky130_fd_pr__pfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master hold, minimum
XMsan   saxn mb vss vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, sets the edge
XMsanc  s ck saxn vss      sky130_fd_pr__nfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, sets the edge
XMsapc  s ckb saxp vq      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15             ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ slave, sets the edge
XMsap   saxp mb vq vq      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15             ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ slave, sets the edge
XMsbn   sbxn ma vss vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, sets the edge
XMsbnc  sb ck sbxn vss     sky130_fd_pr__nfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, sets the edge
XMsbpc  sb ckb sbxp vq     sky130_fd_pr__pfet_01v8     w=1.68 l=0.15             ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ slave, sets the edge
XMsbp   sbxp ma vq vq      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15             ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ slave, sets the edge
XMskan  skaxn sb vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave hold, minimum
XMskanc s ckb skaxn vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave hold, minimum
XMskapc s ck skaxp vq      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave hold, minimum
XMskap  skaxp sb vq vq     sky130_fd_pr__pfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave hold, minimum
XMskbn  skbxn s vss vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave hold, minimum
XMskbnc sb ckb skbxn vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15             ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave hold, minimum
XMskbpc sb ck skbxp vq     sky130_fd_pr__pfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave hold, minimum
XMskbp  skbxp s vq vq      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15             ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave hold, minimum
XMrsn   s rst vss vss      sky130_fd_pr__nfet_01v8     w=1 l=0.15                ad=0.29 as=0.29 pd=2.58 ps=2.58     $ overrides the hold inverter
XMrsp   sb rstb vq vq      sky130_fd_pr__pfet_01v8     w=2 l=0.15                ad=0.58 as=0.58 pd=4.58 ps=4.58     $ overrides the hold inverter
XMdmn   sb vss vss vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15                ad=0.29 as=0.29 pd=2.58 ps=2.58     $ dummy, matches the load on s
XMdmp   s vq vq vq         sky130_fd_pr__pfet_01v8     w=2 l=0.15                ad=0.58 as=0.58 pd=4.58 ps=4.58     $ dummy, matches the load on sb
XMseln  sel sb vss vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15                ad=0.29 as=0.29 pd=2.58 ps=2.58     $ select drive
XMselp  sel sb vq vq       sky130_fd_pr__pfet_01v8     w=2 l=0.15                ad=0.58 as=0.58 pd=4.58 ps=4.58     $ select drive
XMselbn selb s vss vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15                ad=0.29 as=0.29 pd=2.58 ps=2.58     $ select drive
XMselbp selb s vq vq       sky130_fd_pr__pfet_01v8     w=2 l=0.15                ad=0.58 as=0.58 pd=4.58 ps=4.58     $ select drive

* ---- rising-edge mux -------------------------------------------------------
XMnanb  n1 a nax vss       sky130_fd_pr__nfet_01v8     w=1.5 l=0.15              ad=0.435 as=0.435 pd=3.58 ps=3.58   $ edge path
XMnana  nax selb vss vss   sky130_fd_pr__nfet_01v8     w=1.5 l=0.15              ad=0.435 as=0.435 pd=3.58 ps=3.58   $ edge path
XMnapa  n1 selb vq vq      sky130_fd_pr__pfet_01v8     w=1.5 l=0.15              ad=0.435 as=0.435 pd=3.58 ps=3.58   $ edge path
XMnapb  n1 a vq vq         sky130_fd_pr__pfet_01v8     w=1.5 l=0.15              ad=0.435 as=0.435 pd=3.58 ps=3.58   $ edge path
XMnbnb  n2 ab nbx vss      sky130_fd_pr__nfet_01v8     w=1.5 l=0.15              ad=0.435 as=0.435 pd=3.58 ps=3.58   $ edge path
XMnbna  nbx sel vss vss    sky130_fd_pr__nfet_01v8     w=1.5 l=0.15              ad=0.435 as=0.435 pd=3.58 ps=3.58   $ edge path
XMnbpa  n2 sel vq vq       sky130_fd_pr__pfet_01v8     w=1.5 l=0.15              ad=0.435 as=0.435 pd=3.58 ps=3.58   $ edge path
XMnbpb  n2 ab vq vq        sky130_fd_pr__pfet_01v8     w=1.5 l=0.15              ad=0.435 as=0.435 pd=3.58 ps=3.58   $ edge path
XMngn1  g n1 ngx1 vss      sky130_fd_pr__nfet_01v8     w=1 l=0.15                ad=0.29 as=0.29 pd=2.58 ps=2.58     $ split stacks for equal paths
XMngn2  ngx1 n2 vss vss    sky130_fd_pr__nfet_01v8     w=1 l=0.15                ad=0.29 as=0.29 pd=2.58 ps=2.58     $ split stacks for equal paths
XMngn3  g n2 ngx2 vss      sky130_fd_pr__nfet_01v8     w=1 l=0.15                ad=0.29 as=0.29 pd=2.58 ps=2.58     $ split stacks for equal paths
XMngn4  ngx2 n1 vss vss    sky130_fd_pr__nfet_01v8     w=1 l=0.15                ad=0.29 as=0.29 pd=2.58 ps=2.58     $ split stacks for equal paths
XMngpa  g n1 vq vq         sky130_fd_pr__pfet_01v8     w=2 l=0.15                ad=0.58 as=0.58 pd=4.58 ps=4.58     $ drives dbl2 and the ramp restore
XMngpb  g n2 vq vq         sky130_fd_pr__pfet_01v8     w=2 l=0.15                ad=0.58 as=0.58 pd=4.58 ps=4.58     $ drives dbl2 and the ramp restore

* ---- wire load estimates --------------------------------------------------
Cw_ib    ib    vss 3f
Cw_dx    dx    vss 2f
Cw_nc    nc    vss 4f
Cw_nd    nd    vss 4f
Cw_u0    u0    vss 1f
Cw_u1    u1    vss 1f
Cw_u2    u2    vss 1f
Cw_u3    u3    vss 1f
Cw_u4    u4    vss 1f
Cw_u5    u5    vss 2f
Cw_u6    u6    vss 2f
Cw_u7    u7    vss 2f
Cw_dlyb0 dlyb0 vss 2f
Cw_dlyb1 dlyb1 vss 2f
Cw_dlyb2 dlyb2 vss 2f
Cw_dlyb3 dlyb3 vss 2f
Cw_dlyb4 dlyb4 vss 2f
Cw_dlyb5 dlyb5 vss 2f
Cw_dlyb6 dlyb6 vss 2f
Cw_dlyb7 dlyb7 vss 2f
Cw_dlyb8 dlyb8 vss 2f
Cw_vcas  vcas  vss 2f
Cw_vth   vth   vss 2f
Cw_r     r     vss 5f
Cw_c8    c8    vss 2f
Cw_gr1   gr1   vss 2f
Cw_gr    gr    vss 2f
Cw_tail  tail  vss 2f
Cw_cm    cm    vss 2f
Cw_co    co    vss 2f
Cw_ckgx  ckgx  vss 1f
Cw_ckb   ckb   vss 3f
Cw_ck    ck    vss 3f
Cw_rst   rst   vss 2f
Cw_maxn  maxn  vss 1f
Cw_maxp  maxp  vss 1f
Cw_mbxn  mbxn  vss 1f
Cw_mbxp  mbxp  vss 1f
Cw_mkaxn mkaxn vss 1f
Cw_mkaxp mkaxp vss 1f
Cw_mkbxn mkbxn vss 1f
Cw_mkbxp mkbxp vss 1f
Cw_saxn  saxn  vss 1f
Cw_saxp  saxp  vss 1f
Cw_sbxn  sbxn  vss 1f
Cw_sbxp  sbxp  vss 1f
Cw_skaxn skaxn vss 1f
Cw_skaxp skaxp vss 1f
Cw_skbxn skbxn vss 1f
Cw_skbxp skbxp vss 1f
Cw_ma    ma    vss 2f
Cw_mb    mb    vss 2f
Cw_s     s     vss 2f
Cw_sb    sb    vss 2f
Cw_sel   sel   vss 2f
Cw_selb  selb  vss 2f
Cw_nax   nax   vss 1f
Cw_nbx   nbx   vss 1f
Cw_ngx1  ngx1  vss 1f
Cw_ngx2  ngx2  vss 1f
Cw_n1    n1    vss 2f
Cw_n2    n2    vss 2f
Cw_g     g     vss 3f

.ends dbl1
