* ============================================================================
* bbpd.sp  StrongARM bang-bang detector with retimed word
* ============================================================================

* ============================================================================
* Trim stage, driver and poly resistor
* ============================================================================
.subckt bbpd_stage in out vdd vss
XMn         drive       in          vss         vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58 $ Ron well under R
XMp         drive       in          vdd         vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58 $ balanced edges
XR          drive       out         vss              sky130_fd_pr__res_high_po w=0.35 l=3.9                                  $ 4 ps per unit cap
Cw_drive          drive       vss  1f
.ends bbpd_stage

* ============================================================================
* TSPC flop, rising edge, static output
* ============================================================================
.subckt bbpd_tspc d ck q vdd vss
XM1         first       d           vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ stacked pull-up
XM2         x           ck          first       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ stacked pull-up
XM3         x           d           vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min
XM4         y           ck          vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ precharge, min
XM5         y           x           second      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ stacked pull-down
XM6         second      ck          vss         vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ stacked pull-down
XM7         qb          y           vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ balanced against stack
XM8         qb          ck          third       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ stacked pull-down
XM9         third       y           vss         vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ stacked pull-down
XM10n       q           qb          vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ one or two gates
XM10p       q           qb          vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
Cw_first          first       vss  1f
Cw_x              x           vss  1f
Cw_y              y           vss  1f
Cw_second         second      vss  1f
Cw_qb             qb          vss  1f
Cw_third          third       vss  1f
.ends bbpd_tspc

* ============================================================================
* Word latch, open during the load pulse
* ============================================================================
.subckt bbpd_latch d load load_b qb vdd vss
XM1         d           load        store       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ overrides the keeper
XM2         d           load_b      store       vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ overrides the keeper
XM3         qb          store       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ 5 fF pin load
XM4         qb          store       vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ 5 fF pin load
XM5         store       qb          vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=2     ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ weak keeper
XM6         store       qb          vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=2     ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ weak keeper
Cw_store          store       vss  1f
.ends bbpd_latch

* ============================================================================
* StrongARM latch with SR hold
* ============================================================================
.subckt bbpd_sa inp inn ck q qb vdd vss
XM1         left        inp         tail        vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58 $ input pair
XM2         right       inn         tail        vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58 $ input pair
XM3         tail        ck          vss         vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58  ps=3.58 $ fast regeneration
XM4         outn        outp        left        vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ cross pair
XM5         outp        outn        right       vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ cross pair
XM6         outn        outp        vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ cross pair
XM7         outp        outn        vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ cross pair
XM8         outn        ck          vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ reset, min
XM9         outp        ck          vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ reset, min
XM10        left        ck          vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ reset, min
XM11        right       ck          vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ reset, min

* ---- SR hold ----
XM12        q           outn        vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min NAND
XM13        q           qb          vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min NAND
XM14        q           outn        hold_q      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min NAND
XM15        hold_q      qb          vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min NAND
XM16        qb          outp        vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min NAND
XM17        qb          q           vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min NAND
XM18        qb          outp        hold_qb     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min NAND
XM19        hold_qb     q           vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min NAND

Cw_left           left        vss  1f
Cw_right          right       vss  1f
Cw_tail           tail        vss  1f
Cw_outp           outp        vss  1f
Cw_outn           outn        vss  1f
Cw_hold_q         hold_q      vss  1f
Cw_hold_qb        hold_qb     vss  1f
.ends bbpd_sa

* ============================================================================
* Detector
* ============================================================================
.subckt bbpd ref fb fbb clk40 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6 s1 s2 s3 s4 c0 c1 c2 c3
+ strobe vdd vss

* ---- trim bits, high adds fb delay ----
* The trim caps are nfets with the gate on a line node and source and
* drain on a bit's on node. With on low the channel forms as the node
* passes Vth, so the unit adds its gate capacitance.
XMon0n      on0         ofs0        vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ W/L in step with 2 units
XMon0p      on0         ofs0        vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1     ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMon1n      on1         ofs1        vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ W/L in step with 4 units
XMon1p      on1         ofs1        vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5   ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMon2n      on2         ofs2        vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ W/L in step with 8 units
XMon2p      on2         ofs2        vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.25  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMon3n      on3         ofs3        vss         vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58  ps=1.58 $ W/L in step with 16 units
XMon3p      on3         ofs3        vdd         vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58 $ twice the NMOS
XMon4n      on4         ofs4        vss         vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58 $ W/L in step with 32 units
XMon4p      on4         ofs4        vdd         vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58 $ twice the NMOS
XMon5n      on5         ofs5        vss         vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58 $ W/L in step with 64 units
XMon5p      on5         ofs5        vdd         vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=0.58    as=1.16    pd=4.58  ps=9.16  nf=2 $ twice the NMOS
XMon6n      on6         ofs6        vss         vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15  ad=0.58    as=1.16    pd=4.58  ps=9.16  nf=2 $ W/L in step with 128 units
XMon6p      on6         ofs6        vdd         vdd  sky130_fd_pr__pfet_01v8  w=8     l=0.15  ad=1.16    as=1.74    pd=9.16  ps=13.74 nf=4 $ twice the NMOS
Cw_on0            on0         vss  2f
Cw_on1            on1         vss  2f
Cw_on2            on2         vss  2f
Cw_on3            on3         vss  2f
Cw_on4            on4         vss  2f
Cw_on5            on5         vss  4f
Cw_on6            on6         vss  4f

* ---- fb line, three trim stages and a fixed one ----
* Every bit is spread over the three trim stages, so each stage holds a
* third of any code and a carry shifts at most one unit between stages.
Xfb1     fb          fb_n1       vdd  vss  bbpd_stage
Xfb2     fb_n1       fb_n2       vdd  vss  bbpd_stage
Xfb3     fb_n2       fb_n3       vdd  vss  bbpd_stage
Xfb4     fb_n3       fb_n4       vdd  vss  bbpd_stage
XCfb1_6     on6         fb_n1       on6         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=21 $ bit 6, 21 of 64 units
XCfb1_5     on5         fb_n1       on5         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=11 $ bit 5, 11 of 32 units
XCfb1_4     on4         fb_n1       on4         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=5 $ bit 4, 5 of 16 units
XCfb1_3     on3         fb_n1       on3         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=3 $ bit 3, 3 of 8 units
XCfb1_2     on2         fb_n1       on2         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ bit 2, 1 of 4 units
XCfb1_1     on1         fb_n1       on1         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ bit 1, 1 of 2 units
XCfb2_6     on6         fb_n2       on6         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=21 $ bit 6, 21 of 64 units
XCfb2_5     on5         fb_n2       on5         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=11 $ bit 5, 11 of 32 units
XCfb2_4     on4         fb_n2       on4         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=5 $ bit 4, 5 of 16 units
XCfb2_3     on3         fb_n2       on3         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=3 $ bit 3, 3 of 8 units
XCfb2_2     on2         fb_n2       on2         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ bit 2, 1 of 4 units
XCfb2_1     on1         fb_n2       on1         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ bit 1, 1 of 2 units
XCfb3_6     on6         fb_n3       on6         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=22 $ bit 6, 22 of 64 units
XCfb3_5     on5         fb_n3       on5         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=10 $ bit 5, 10 of 32 units
XCfb3_4     on4         fb_n3       on4         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=6 $ bit 4, 6 of 16 units
XCfb3_3     on3         fb_n3       on3         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=2 $ bit 3, 2 of 8 units
XCfb3_2     on2         fb_n3       on2         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=2 $ bit 2, 2 of 4 units
XCfb3_0     on0         fb_n3       on0         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ bit 0, unit cap
XCfb4       vss         fb_n4       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=29 $ mid-code load, so stage 3 sees a stage
XMfb_outn   fb_out      fb_n4       vss         vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58 $ same load as a stage
XMfb_outp   fb_out      fb_n4       vdd         vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58 $ twice the NMOS
XMfb_sharpn fb_sharp    fb_out      vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min
XMfb_sharpp fb_sharp    fb_out      vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMfb_laten  fb_late     fb_sharp    vss         vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ fast edge at the input pair
XMfb_latep  fb_late     fb_sharp    vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94 $ twice the NMOS
Cw_fb_n1          fb_n1       vss  2f
Cw_fb_n2          fb_n2       vss  2f
Cw_fb_n3          fb_n3       vss  2f
Cw_fb_n4          fb_n4       vss  2f
Cw_fb_out         fb_out      vss  1f
Cw_fb_sharp       fb_sharp    vss  1f
Cw_fb_late        fb_late     vss  2f

* ---- fbb line, three trim stages and a fixed one ----
Xfbb1     fbb         fbb_n1      vdd  vss  bbpd_stage
Xfbb2     fbb_n1      fbb_n2      vdd  vss  bbpd_stage
Xfbb3     fbb_n2      fbb_n3      vdd  vss  bbpd_stage
Xfbb4     fbb_n3      fbb_n4      vdd  vss  bbpd_stage
XCfbb1_6    on6         fbb_n1      on6         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=21 $ bit 6, 21 of 64 units
XCfbb1_5    on5         fbb_n1      on5         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=11 $ bit 5, 11 of 32 units
XCfbb1_4    on4         fbb_n1      on4         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=5 $ bit 4, 5 of 16 units
XCfbb1_3    on3         fbb_n1      on3         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=3 $ bit 3, 3 of 8 units
XCfbb1_2    on2         fbb_n1      on2         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ bit 2, 1 of 4 units
XCfbb1_1    on1         fbb_n1      on1         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ bit 1, 1 of 2 units
XCfbb2_6    on6         fbb_n2      on6         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=21 $ bit 6, 21 of 64 units
XCfbb2_5    on5         fbb_n2      on5         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=11 $ bit 5, 11 of 32 units
XCfbb2_4    on4         fbb_n2      on4         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=5 $ bit 4, 5 of 16 units
XCfbb2_3    on3         fbb_n2      on3         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=3 $ bit 3, 3 of 8 units
XCfbb2_2    on2         fbb_n2      on2         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ bit 2, 1 of 4 units
XCfbb2_1    on1         fbb_n2      on1         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ bit 1, 1 of 2 units
XCfbb3_6    on6         fbb_n3      on6         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=22 $ bit 6, 22 of 64 units
XCfbb3_5    on5         fbb_n3      on5         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=10 $ bit 5, 10 of 32 units
XCfbb3_4    on4         fbb_n3      on4         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=6 $ bit 4, 6 of 16 units
XCfbb3_3    on3         fbb_n3      on3         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=2 $ bit 3, 2 of 8 units
XCfbb3_2    on2         fbb_n3      on2         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=2 $ bit 2, 2 of 4 units
XCfbb3_0    on0         fbb_n3      on0         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ bit 0, unit cap
XCfbb4      vss         fbb_n4      vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=29 $ mid-code load, so stage 3 sees a stage
XMfbb_outn  fbb_out     fbb_n4      vss         vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58 $ same load as a stage
XMfbb_outp  fbb_out     fbb_n4      vdd         vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58 $ twice the NMOS
XMfbb_sharpn fbb_sharp   fbb_out     vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min
XMfbb_sharpp fbb_sharp   fbb_out     vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMfbb_laten fbb_late    fbb_sharp   vss         vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ fast edge at the input pair
XMfbb_latep fbb_late    fbb_sharp   vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94 $ twice the NMOS
Cw_fbb_n1         fbb_n1      vss  2f
Cw_fbb_n2         fbb_n2      vss  2f
Cw_fbb_n3         fbb_n3      vss  2f
Cw_fbb_n4         fbb_n4      vss  2f
Cw_fbb_out        fbb_out     vss  1f
Cw_fbb_sharp      fbb_sharp   vss  1f
Cw_fbb_late       fbb_late    vss  2f

* ---- ref replica at mid code, one stage short ----
* The replica leaves out the fixed stage, which makes up for the
* comparator's own delay, so the offset is near zero at mid code.
Xref1    ref         ref_n1      vdd  vss  bbpd_stage
Xref2    ref_n1      ref_n2      vdd  vss  bbpd_stage
Xref3    ref_n2      ref_n3      vdd  vss  bbpd_stage
XCref1_on   vss         ref_n1      vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=33 $ bit 6 on, and the offset
XCref1_off  vdd         ref_n1      vdd         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=21 $ bits 5 to 0 off
XCref2_on   vss         ref_n2      vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=33 $ bit 6 on, and the offset
XCref2_off  vdd         ref_n2      vdd         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=21 $ bits 5 to 0 off
XCref3_on   vss         ref_n3      vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=33 $ bit 6 on, and the offset
XCref3_off  vdd         ref_n3      vdd         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.3   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=21 $ bits 5 to 0 off
XMclockn    clock       ref_n3      vss         vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58 $ tail and four resets
XMclockp    clock       ref_n3      vdd         vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58 $ twice the NMOS
Cw_ref_n1         ref_n1      vss  2f
Cw_ref_n2         ref_n2      vss  2f
Cw_ref_n3         ref_n3      vss  2f
Cw_clock          clock       vss  3f

* ---- comparator ----
* The lines invert, so fbb_late carries fb's polarity.
Xsa      fbb_late    fb_late     clock       sign        sign_b  vdd  vss  bbpd_sa
Cw_sign           sign        vss  2f
Cw_sign_b         sign_b      vss  3f

* ---- sign shift, clocked ahead of the decision ----
* The shift clock is taken before the replica, so each flop takes the
* previous edge's sign about 1 ns before the comparator resolves the next.
XMref_bn    ref_b       ref         vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min
XMref_bp    ref_b       ref         vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMshiftn    shift       ref_b       vss         vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ three flops
XMshiftp    shift       ref_b       vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94 $ twice the NMOS
Xshift1  sign_b      shift       held1       vdd  vss  bbpd_tspc
Xshift2  held1       shift       held2       vdd  vss  bbpd_tspc
Xshift3  held2       shift       held3       vdd  vss  bbpd_tspc
Cw_ref_b          ref_b       vss  1f
Cw_shift          shift       vss  3f
Cw_held1          held1       vss  2f
Cw_held2          held2       vss  2f
Cw_held3          held3       vss  2f

* ---- Gray count of fb ----
XMfb_bn     fb_b        fb          vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min
XMfb_bp     fb_b        fb          vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMfbb_bn    fbb_b       fbb         vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ dummy, evens fb and fbb
XMfbb_bp    fbb_b       fbb         vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMcountn    count       fb_b        vss         vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ two flops
XMcountp    count       fb_b        vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94 $ twice the NMOS
Xlow0    low1_b      count       low0        vdd  vss  bbpd_tspc
Xlow1    low0_b      count       low1_b      vdd  vss  bbpd_tspc
XMlow0_bn   low0_b      low0        vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min
XMlow0_bp   low0_b      low0        vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMlow1n     low1        low1_b      vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min
XMlow1p     low1        low1_b      vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS

* The upper pair steps on low1 falling. Bit 1 is loaded on low1 rising
* from the upper pair's parity, so it is right from the first such edge
* whatever the flops held at power-up.
Xhigh0   high1_b     low1_b      high0       vdd  vss  bbpd_tspc
Xhigh1   high0_b     low1_b      high1_b     vdd  vss  bbpd_tspc
XMhigh0_bn  high0_b     high0       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min
XMhigh0_bp  high0_b     high0       vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMhigh1n    high1       high1_b     vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min
XMhigh1p    high1       high1_b     vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMx1n       high1_b     high0       parity      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min pass gate
XMx1p       high1_b     high0_b     parity      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min pass gate
XMx2n       high1       high0_b     parity      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min pass gate
XMx2p       high1       high0       parity      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min pass gate
Xbit1    parity      low1        gray1_b     vdd  vss  bbpd_tspc
Cw_fb_b           fb_b        vss  1f
Cw_fbb_b          fbb_b       vss  1f
Cw_count          count       vss  3f
Cw_low0           low0        vss  2f
Cw_low0_b         low0_b      vss  2f
Cw_low1           low1        vss  2f
Cw_low1_b         low1_b      vss  3f
Cw_high0          high0       vss  2f
Cw_high0_b        high0_b     vss  2f
Cw_high1          high1       vss  2f
Cw_high1_b        high1_b     vss  2f
Cw_parity         parity      vss  1f
Cw_gray1_b        gray1_b     vss  2f

* ---- strobe, midway between reference edges 1 and 2 ----
XMst1n      st_drive    clk40       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ Ron well under R
XMst1p      st_drive    clk40       vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XRs         st_drive    st_rc       vss              sky130_fd_pr__res_high_po w=0.35 l=36                                   $ 3.7 ns after clk40 with the gate cap
XCs         vss         st_rc       vss         vss  sky130_fd_pr__nfet_01v8  w=3     l=3     ad=0.435   as=0.87    pd=3.58  ps=7.16  nf=2 $ gate oxide, which moves far less than MIM over the corners
XMst2n      st_2        st_rc       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ long, slow input
XMst2p      st_2        st_rc       vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5   ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMst3n      strobe_b    st_2        vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ min
XMst3p      strobe_b    st_2        vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMst4n      strobe      strobe_b    vss         vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ logic clock pin
XMst4p      strobe      strobe_b    vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94 $ twice the NMOS
Cw_st_drive       st_drive    vss  2f
Cw_st_rc          st_rc       vss  3f
Cw_st_2           st_2        vss  1f
Cw_strobe_b       strobe_b    vss  2f

* ---- load pulse on strobe rising ----
XMlate1n    late1       strobe_b    vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ sets pulse width
XMlate1p    late1       strobe_b    vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5   ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMlate2n    late2       late1       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ sets pulse width
XMlate2p    late2       late1       vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5   ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMlate3n    late3       late2       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ sets pulse width
XMlate3p    late3       late2       vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5   ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ twice the NMOS
XMnor1n     load        strobe_b    vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ NOR, min
XMnor2n     load        late3       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42 $ NOR, min
XMnor1p     nor_mid     strobe_b    vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94 $ eight pass gates
XMnor2p     load        late3       nor_mid     vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94 $ eight pass gates
XMload_bn   load_b      load        vss         vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26 $ eight pass gates
XMload_bp   load_b      load        vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94 $ twice the NMOS
Cw_late1          late1       vss  1f
Cw_late2          late2       vss  1f
Cw_late3          late3       vss  1f
Cw_nor_mid        nor_mid     vss  1f
Cw_load           load        vss  4f
Cw_load_b         load_b      vss  4f

* ---- word, loaded on strobe ----
* s1 comes from the latch that resolved edge 1 a moment ago, s2 to s4 from
* the shift flops, which hold the last cycle's edges 2 to 4.
Xword1   sign_b      load        load_b      s1          vdd  vss  bbpd_latch
Xword2   held3       load        load_b      s2          vdd  vss  bbpd_latch
Xword3   held2       load        load_b      s3          vdd  vss  bbpd_latch
Xword4   held1       load        load_b      s4          vdd  vss  bbpd_latch
Xcount0  low0_b      load        load_b      c0          vdd  vss  bbpd_latch
Xcount1  gray1_b     load        load_b      c1          vdd  vss  bbpd_latch
Xcount2  high0_b     load        load_b      c2          vdd  vss  bbpd_latch
Xcount3  high1_b     load        load_b      c3          vdd  vss  bbpd_latch
.ends bbpd
