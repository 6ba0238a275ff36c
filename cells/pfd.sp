* ============================================================================
* pfd.sp  Tri-state phase-frequency detector with delayed reset
* ============================================================================
.subckt pfd ref fb up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
* ref edge to upb and up
* ----------------------------------------------------------------------------
XMua1     feed_up     reset       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.6    l=0.15          ad=0.174   as=0.174   pd=1.78    ps=1.78    $ rail side, so its release shares no charge onto armed
XMua2     armed_up    ref         feed_up     vdd  sky130_fd_pr__pfet_01v8     w=0.6    l=0.15          ad=0.174   as=0.174   pd=1.78    ps=1.78    $ arms while the clock is low
XMua3     armed_up    reset       vss         vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15          ad=0.29    as=0.29    pd=2.58    ps=2.58    $ clears armed early in reset

XMus1     state_up    ref         stack_up    vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15          ad=0.87    as=0.87    pd=6.58    ps=6.58    $ wide three-high stack for a sharp edge
XMus2     stack_up    armed_up    cut_up      vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15          ad=0.87    as=0.87    pd=6.58    ps=6.58    $ as XMus1
XMus3     cut_up      resetb      vss         vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15          ad=0.87    as=0.87    pd=6.58    ps=6.58    $ opens the stack, so the pull-up never fights it
XMus4     state_up    resetb      vdd         vdd  sky130_fd_pr__pfet_01v8     w=9      l=0.15          ad=2.61    as=2.61    pd=18.58   ps=18.58   $ sets most of the reset width
XMuk1     state_up    chain1_up   vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.5           ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ weak keeper, the stack must win
XMuk2     state_up    chain1_up   vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.5           ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ weak keeper
* The reset gate is fed two stages down the chain, and the keeper from chain1. Fed from
* the state node, reset began while the chain was still switching, so a pulse's length
* depended on the other input's arrival and the gain near lock rose by about 20 %.
XMuqn     q_up        chain2_up   vss         vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15          ad=0.87    as=0.87    pd=6.58    ps=6.58    $ reset tap, two stages after the state node
XMuqp     q_up        chain2_up   vdd         vdd  sky130_fd_pr__pfet_01v8     w=6      l=0.15          ad=1.74    as=1.74    pd=12.58   ps=12.58   $ twice the NMOS
* Both sides have the same chain. The pump takes its timing from upb and dnb, and up
* and dn follow one inverter later.
XMu1n     chain1_up   state_up    vss         vss  sky130_fd_pr__nfet_01v8     w=0.84   l=0.15          ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ light load on the state node
XMu1p     chain1_up   state_up    vdd         vdd  sky130_fd_pr__pfet_01v8     w=2.2    l=0.15          ad=0.638   as=0.638   pd=4.98    ps=4.98    $ 2.6 times the NMOS
XMu2n     chain2_up   chain1_up   vss         vss  sky130_fd_pr__nfet_01v8     w=1.6    l=0.15          ad=0.464   as=0.464   pd=3.78    ps=3.78    $ fan-out of two
XMu2p     chain2_up   chain1_up   vdd         vdd  sky130_fd_pr__pfet_01v8     w=4.2    l=0.15          ad=1.218   as=1.218   pd=8.98    ps=8.98    $ 2.6 times the NMOS
XMu3n     chain3_up   chain2_up   vss         vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15          ad=0.87    as=0.87    pd=6.58    ps=6.58    $ fan-out of two
XMu3p     chain3_up   chain2_up   vdd         vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.15          ad=2.32    as=2.32    pd=16.58   ps=16.58   $ 2.6 times the NMOS
XMu4n     upb         chain3_up   vss         vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15          ad=1.16    as=1.16    pd=8.58    ps=8.58    $ drives the vctrl-side switch gate
XMu4p     upb         chain3_up   vdd         vdd  sky130_fd_pr__pfet_01v8     w=10.6   l=0.15          ad=3.074   as=3.074   pd=21.78   ps=21.78   $ 2.6 times the NMOS
XMuon     up          upb         vss         vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15          ad=0.58    as=0.58    pd=4.58    ps=4.58    $ one inverter after upb: make before break
XMuop     up          upb         vdd         vdd  sky130_fd_pr__pfet_01v8     w=5.4    l=0.15          ad=1.566   as=1.566   pd=11.38   ps=11.38   $ 2.6 times the NMOS

* ----------------------------------------------------------------------------
* fb edge to dnb and dn
* ----------------------------------------------------------------------------
XMda1     feed_dn     reset       vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.6    l=0.15          ad=0.174   as=0.174   pd=1.78    ps=1.78    $ rail side, so its release shares no charge onto armed
XMda2     armed_dn    fb          feed_dn     vdd  sky130_fd_pr__pfet_01v8     w=0.6    l=0.15          ad=0.174   as=0.174   pd=1.78    ps=1.78    $ arms while the clock is low
XMda3     armed_dn    reset       vss         vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15          ad=0.29    as=0.29    pd=2.58    ps=2.58    $ clears armed early in reset

XMds1     state_dn    fb          stack_dn    vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15          ad=0.87    as=0.87    pd=6.58    ps=6.58    $ wide three-high stack for a sharp edge
XMds2     stack_dn    armed_dn    cut_dn      vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15          ad=0.87    as=0.87    pd=6.58    ps=6.58    $ as XMds1
XMds3     cut_dn      resetb      vss         vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15          ad=0.87    as=0.87    pd=6.58    ps=6.58    $ opens the stack, so the pull-up never fights it
XMds4     state_dn    resetb      vdd         vdd  sky130_fd_pr__pfet_01v8     w=9      l=0.15          ad=2.61    as=2.61    pd=18.58   ps=18.58   $ as XMus4
XMdk1     state_dn    chain1_dn   vdd         vdd  sky130_fd_pr__pfet_01v8     w=0.42   l=0.5           ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMuk1
XMdk2     state_dn    chain1_dn   vss         vss  sky130_fd_pr__nfet_01v8     w=0.42   l=0.5           ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ as XMuk2
XMdqn     q_dn        chain2_dn   vss         vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15          ad=0.87    as=0.87    pd=6.58    ps=6.58    $ as XMuqn
XMdqp     q_dn        chain2_dn   vdd         vdd  sky130_fd_pr__pfet_01v8     w=6      l=0.15          ad=1.74    as=1.74    pd=12.58   ps=12.58   $ twice the NMOS
XMd1n     chain1_dn   state_dn    vss         vss  sky130_fd_pr__nfet_01v8     w=0.84   l=0.15          ad=0.2436  as=0.2436  pd=2.26    ps=2.26    $ as XMu1n
XMd1p     chain1_dn   state_dn    vdd         vdd  sky130_fd_pr__pfet_01v8     w=2.2    l=0.15          ad=0.638   as=0.638   pd=4.98    ps=4.98    $ 2.6 times the NMOS
XMd2n     chain2_dn   chain1_dn   vss         vss  sky130_fd_pr__nfet_01v8     w=1.6    l=0.15          ad=0.464   as=0.464   pd=3.78    ps=3.78    $ as XMu2n
XMd2p     chain2_dn   chain1_dn   vdd         vdd  sky130_fd_pr__pfet_01v8     w=4.2    l=0.15          ad=1.218   as=1.218   pd=8.98    ps=8.98    $ 2.6 times the NMOS
XMd3n     chain3_dn   chain2_dn   vss         vss  sky130_fd_pr__nfet_01v8     w=3      l=0.15          ad=0.87    as=0.87    pd=6.58    ps=6.58    $ as XMu3n
XMd3p     chain3_dn   chain2_dn   vdd         vdd  sky130_fd_pr__pfet_01v8     w=8      l=0.15          ad=2.32    as=2.32    pd=16.58   ps=16.58   $ 2.6 times the NMOS
XMd4n     dnb         chain3_dn   vss         vss  sky130_fd_pr__nfet_01v8     w=4      l=0.15          ad=1.16    as=1.16    pd=8.58    ps=8.58    $ the dump-side switch gate; dnb sets the down timing
XMd4p     dnb         chain3_dn   vdd         vdd  sky130_fd_pr__pfet_01v8     w=10.6   l=0.15          ad=3.074   as=3.074   pd=21.78   ps=21.78   $ 2.6 times the NMOS
XMdon     dn          dnb         vss         vss  sky130_fd_pr__nfet_01v8     w=2      l=0.15          ad=0.58    as=0.58    pd=4.58    ps=4.58    $ one inverter after dnb
XMdop     dn          dnb         vdd         vdd  sky130_fd_pr__pfet_01v8     w=5.4    l=0.15          ad=1.566   as=1.566   pd=11.38   ps=11.38   $ 2.6 times the NMOS

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
XMr1      resetb      q_up        nand_stack  vss  sky130_fd_pr__nfet_01v8     w=10     l=0.15          ad=2.9     as=2.9     pd=20.58   ps=20.58   $ wide, so the reset gate is quick
XMr2      nand_stack  q_dn        vss         vss  sky130_fd_pr__nfet_01v8     w=10     l=0.15          ad=2.9     as=2.9     pd=20.58   ps=20.58   $ as XMr1
XMr3      resetb      q_up        vdd         vdd  sky130_fd_pr__pfet_01v8     w=3      l=0.15          ad=0.87    as=0.87    pd=6.58    ps=6.58    $ ends reset
XMr4      resetb      q_dn        vdd         vdd  sky130_fd_pr__pfet_01v8     w=3      l=0.15          ad=0.87    as=0.87    pd=6.58    ps=6.58    $ ends reset
XMrrn     reset       resetb      vss         vss  sky130_fd_pr__nfet_01v8     w=1      l=0.15          ad=0.29    as=0.29    pd=2.58    ps=2.58    $ drives the arm clears
XMrrp     reset       resetb      vdd         vdd  sky130_fd_pr__pfet_01v8     w=2      l=0.15          ad=0.58    as=0.58    pd=4.58    ps=4.58    $ twice the NMOS

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_feed_up        feed_up     vss 2f
Cw_armed_up       armed_up    vss 2f
Cw_state_up       state_up    vss 2f
Cw_stack_up       stack_up    vss 2f
Cw_cut_up         cut_up      vss 2f
Cw_q_up           q_up        vss 2f
Cw_feed_dn        feed_dn     vss 2f
Cw_armed_dn       armed_dn    vss 2f
Cw_state_dn       state_dn    vss 2f
Cw_stack_dn       stack_dn    vss 2f
Cw_cut_dn         cut_dn      vss 2f
Cw_q_dn           q_dn        vss 2f
Cw_chain1_up      chain1_up   vss 2f
Cw_chain2_up      chain2_up   vss 2f
Cw_chain3_up      chain3_up   vss 2f
Cw_chain1_dn      chain1_dn   vss 2f
Cw_chain2_dn      chain2_dn   vss 2f
Cw_chain3_dn      chain3_dn   vss 2f
Cw_nand_stack     nand_stack  vss 2f
Cw_resetb         resetb      vss 4f
Cw_reset          reset       vss 4f

.ends pfd
