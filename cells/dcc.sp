* ============================================================================
* dcc.sp  Current-starved duty corrector, 7-bit trim
* ============================================================================

.subckt dcc ck dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 a ab ib vq vss

* Each output is a current-starved ramp on a node loaded by a binary bank of
* varactors. A bank unit is an lvt gate on the ramp node with source and drain
* on a bit line. A bit line at vss leaves the channel inverted through the
* ramp (1.4 V down to the trip), a bit line at vq keeps it empty, so the delay
* is linear in the code and the trim bits see no timing node.

* ============================================================================
* Bias
* ============================================================================

XMbias   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=2 m=2        $ 5 uA a unit, 0.2 V overdrive
XCbias   ib    vss   sky130_fd_pr__cap_mim_m3_1   w=22    l=22                                                                                             $ holds ib through the ramp kicks

* ============================================================================
* Phase split
* ============================================================================

XMsn     ckb   ck    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42                     $ light load on ck
XMsp     ckb   ck    vq    vq   sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1    ps=3.1                      $ fast rise, it starts the ab ramp

* ============================================================================
* Ramp for a, fixed
* ============================================================================

* The a bank is fixed at code 72, eight units above mid code, to cover the
* phase-split inverter ahead of the ab ramp. a to ab is then T/2 at code 64.

* ramp
XMpa     xa    ck    vq    vq   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58                     $ precharge well inside the low half
XMsa     xa    ck    sa    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58                     $ small drop at the ramp current
XMca     sa    ib    vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=6 m=6        $ 30 uA ramp, 6.4 ps step at tt

* bank
XMdan0   ga0   vss   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=1 m=1        $ bit 0, driver scaled with its one unit
XMdap0   ga0   vss   vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=1 m=1        $ bit 0, driver scaled with its one unit
XMva0    ga0   xa    ga0   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=1 m=1        $ bit 0, one unit of about 0.35 fF
XMdan1   ga1   vss   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=2 m=2        $ bit 1, driver scaled with its 2 units
XMdap1   ga1   vss   vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=2 m=2        $ bit 1, driver scaled with its 2 units
XMva1    ga1   xa    ga1   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=2 m=2        $ bit 1, 2 units of about 0.35 fF
XMdan2   ga2   vss   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=4 m=4        $ bit 2, driver scaled with its 4 units
XMdap2   ga2   vss   vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=4 m=4        $ bit 2, driver scaled with its 4 units
XMva2    ga2   xa    ga2   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=4 m=4        $ bit 2, 4 units of about 0.35 fF
XMdan3   ga3   vq    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=8 m=8        $ bit 3, driver scaled with its 8 units
XMdap3   ga3   vq    vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=8 m=8        $ bit 3, driver scaled with its 8 units
XMva3    ga3   xa    ga3   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=8 m=8        $ bit 3, 8 units of about 0.35 fF
XMdan4   ga4   vss   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=16 m=16      $ bit 4, driver scaled with its 16 units
XMdap4   ga4   vss   vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=16 m=16      $ bit 4, driver scaled with its 16 units
XMva4    ga4   xa    ga4   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=16 m=16      $ bit 4, 16 units of about 0.35 fF
XMdan5   ga5   vss   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=32 m=32      $ bit 5, driver scaled with its 32 units
XMdap5   ga5   vss   vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=32 m=32      $ bit 5, driver scaled with its 32 units
XMva5    ga5   xa    ga5   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=32 m=32      $ bit 5, 32 units of about 0.35 fF
XMdan6   ga6   vq    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=64 m=64      $ bit 6, driver scaled with its 64 units
XMdap6   ga6   vq    vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=64 m=64      $ bit 6, driver scaled with its 64 units
XMva6    ga6   xa    ga6   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=64 m=64      $ bit 6, 64 units of about 0.35 fF

* trip and output
XMtan    da1   xa    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42                     $ weak, keeps the trip high
XMtap    da1   xa    vq    vq   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29    as=0.29    pd=2.58   ps=2.58                     $ trip near 0.8 V, bank still inverted
XMuan    da2   da1   vss   vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58                     $ fanout of three
XMuap    da2   da1   vq    vq   sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58                     $ fanout of three
XMoan    a     da2   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58                     $ falling edge, not a timing edge
XMoap    a     da2   vq    vq   sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58                     $ rising edge into 20 fF of mux and wire

* ============================================================================
* Ramp for ab, trimmed
* ============================================================================

* ramp
XMpb     xb    ckb   vq    vq   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58                     $ precharge well inside the low half
XMsb     xb    ckb   sb    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58                     $ small drop at the ramp current
XMcb     sb    ib    vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29    as=0.29    pd=2.58   ps=2.58   mult=6 m=6        $ 30 uA ramp, 6.4 ps step at tt

* bank
XMdbn0   gb0   dcc0  vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=1 m=1        $ bit 0, driver scaled with its one unit
XMdbp0   gb0   dcc0  vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=1 m=1        $ bit 0, driver scaled with its one unit
XMvb0    gb0   xb    gb0   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=1 m=1        $ bit 0, one unit of about 0.35 fF
XMdbn1   gb1   dcc1  vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=2 m=2        $ bit 1, driver scaled with its 2 units
XMdbp1   gb1   dcc1  vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=2 m=2        $ bit 1, driver scaled with its 2 units
XMvb1    gb1   xb    gb1   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=2 m=2        $ bit 1, 2 units of about 0.35 fF
XMdbn2   gb2   dcc2  vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=4 m=4        $ bit 2, driver scaled with its 4 units
XMdbp2   gb2   dcc2  vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=4 m=4        $ bit 2, driver scaled with its 4 units
XMvb2    gb2   xb    gb2   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=4 m=4        $ bit 2, 4 units of about 0.35 fF
XMdbn3   gb3   dcc3  vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=8 m=8        $ bit 3, driver scaled with its 8 units
XMdbp3   gb3   dcc3  vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=8 m=8        $ bit 3, driver scaled with its 8 units
XMvb3    gb3   xb    gb3   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=8 m=8        $ bit 3, 8 units of about 0.35 fF
XMdbn4   gb4   dcc4  vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=16 m=16      $ bit 4, driver scaled with its 16 units
XMdbp4   gb4   dcc4  vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=16 m=16      $ bit 4, driver scaled with its 16 units
XMvb4    gb4   xb    gb4   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=16 m=16      $ bit 4, 16 units of about 0.35 fF
XMdbn5   gb5   dcc5  vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=32 m=32      $ bit 5, driver scaled with its 32 units
XMdbp5   gb5   dcc5  vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=32 m=32      $ bit 5, driver scaled with its 32 units
XMvb5    gb5   xb    gb5   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=32 m=32      $ bit 5, 32 units of about 0.35 fF
XMdbn6   gb6   dcc6  vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=64 m=64      $ bit 6, driver scaled with its 64 units
XMdbp6   gb6   dcc6  vq    vq   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=64 m=64      $ bit 6, driver scaled with its 64 units
XMvb6    gb6   xb    gb6   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   mult=64 m=64      $ bit 6, 64 units of about 0.35 fF

* trip and output
XMtbn    db1   xb    vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42                     $ weak, keeps the trip high
XMtbp    db1   xb    vq    vq   sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35  ad=0.29    as=0.29    pd=2.58   ps=2.58                     $ trip near 0.8 V, bank still inverted
XMubn    db2   db1   vss   vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58                     $ fanout of three
XMubp    db2   db1   vq    vq   sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58   ps=3.58                     $ fanout of three
XMobn    ab    db2   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58                     $ falling edge, not a timing edge
XMobp    ab    db2   vq    vq   sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87    as=0.87    pd=6.58   ps=6.58                     $ rising edge into 20 fF of mux and wire

* ============================================================================
* Wire estimates
* ============================================================================

Cw_ckb  ckb  vss  2f
Cw_xa   xa   vss  5f
Cw_sa   sa   vss  2f
Cw_da1  da1  vss  2f
Cw_da2  da2  vss  2f
Cw_xb   xb   vss  5f
Cw_sb   sb   vss  2f
Cw_db1  db1  vss  2f
Cw_db2  db2  vss  2f
Cw_ga0  ga0  vss  2f
Cw_ga1  ga1  vss  2f
Cw_ga2  ga2  vss  2f
Cw_ga3  ga3  vss  2f
Cw_ga4  ga4  vss  2f
Cw_ga5  ga5  vss  2f
Cw_ga6  ga6  vss  2f
Cw_gb0  gb0  vss  2f
Cw_gb1  gb1  vss  2f
Cw_gb2  gb2  vss  2f
Cw_gb3  gb3  vss  2f
Cw_gb4  gb4  vss  2f
Cw_gb5  gb5  vss  2f
Cw_gb6  gb6  vss  2f

.ends dcc
