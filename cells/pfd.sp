* ============================================================================
* pfd.sp  Tri-state phase-frequency detector with delayed reset
* ============================================================================
.subckt pfd ref fb up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
* ref edge to up and upb
* ----------------------------------------------------------------------------
XMua1     feed_up     reset       vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.6    l=0.15         ad=0.174   as=0.174   pd=1.78    ps=1.78    $ rail side, so its release shares no charge onto armed
XMua2     armed_up    ref         feed_up     vdd  sky130_fd_pr__pfet_01v8      w=0.6    l=0.15         ad=0.174   as=0.174   pd=1.78    ps=1.78    $ arms while the clock is low
XMua3     armed_up    reset       vss         vss  sky130_fd_pr__nfet_01v8      w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58    $ clears armed early in reset

XMus1     state_up    ref         stack_up    vss  sky130_fd_pr__nfet_01v8      w=3      l=0.15         ad=0.87    as=0.87    pd=6.58    ps=6.58    $ wide three-high stack for a sharp edge
XMus2     stack_up    armed_up    cut_up      vss  sky130_fd_pr__nfet_01v8      w=3      l=0.15         ad=0.87    as=0.87    pd=6.58    ps=6.58    $ as XMus1
XMus3     cut_up      resetb      vss         vss  sky130_fd_pr__nfet_01v8      w=3      l=0.15         ad=0.87    as=0.87    pd=6.58    ps=6.58    $ opens the stack, so the pull-up never fights it
XMus4     state_up    resetb      vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.4    l=0.15         ad=0.986   as=0.986   pd=7.38    ps=7.38    $ sets the reset width
XMuk1     state_up    q_up        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.5          ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ weak keeper, the stack must win
XMuk2     state_up    q_up        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.5          ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ weak keeper
XMuqn     q_up        state_up    vss         vss  sky130_fd_pr__nfet_01v8      w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58    $ drives the reset gate only
XMuqp     q_up        state_up    vdd         vdd  sky130_fd_pr__pfet_01v8      w=2      l=0.15         ad=0.58    as=0.58    pd=4.58    ps=4.58    $ twice the NMOS
XMudn     drive_up    state_up    vss         vss  sky130_fd_pr__nfet_01v8      w=1.2    l=0.15         ad=0.348   as=0.348   pd=2.98    ps=2.98    $ keeps the output load off the reset loop
XMudp     drive_up    state_up    vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.6    l=0.15         ad=1.044   as=1.044   pd=7.78    ps=7.78    $ three times the NMOS

XMutn     pass_up     vdd         drive_up    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6    l=0.15         ad=0.174   as=0.174   pd=1.78    ps=1.78    $ lvt pass gate matches one inverter, -40 C included
XMutp     pass_up     vss         drive_up    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.2    l=0.35         ad=0.348   as=0.348   pd=2.98    ps=2.98    $ lvt, minimum l
XMucn     upb         pass_up     vss         vss  sky130_fd_pr__nfet_01v8      w=2      l=0.15         ad=0.58    as=0.58    pd=4.58    ps=4.58    $ sized to the pump switch gate
XMucp     upb         pass_up     vdd         vdd  sky130_fd_pr__pfet_01v8      w=6      l=0.15         ad=1.74    as=1.74    pd=12.58   ps=12.58   $ sized to the pump switch gate
XMubn     inverse_up  drive_up    vss         vss  sky130_fd_pr__nfet_01v8      w=0.9    l=0.15         ad=0.261   as=0.261   pd=2.38    ps=2.38    $ trims up against upb
XMubp     inverse_up  drive_up    vdd         vdd  sky130_fd_pr__pfet_01v8      w=2.7    l=0.15         ad=0.783   as=0.783   pd=5.98    ps=5.98    $ three times the NMOS
XMuon     up          inverse_up  vss         vss  sky130_fd_pr__nfet_01v8      w=2      l=0.15         ad=0.58    as=0.58    pd=4.58    ps=4.58    $ sized to the pump switch gate
XMuop     up          inverse_up  vdd         vdd  sky130_fd_pr__pfet_01v8      w=6      l=0.15         ad=1.74    as=1.74    pd=12.58   ps=12.58   $ sized to the pump switch gate

* ----------------------------------------------------------------------------
* fb edge to dn and dnb
* ----------------------------------------------------------------------------
XMda1     feed_dn     reset       vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.6    l=0.15         ad=0.174   as=0.174   pd=1.78    ps=1.78    $ rail side, so its release shares no charge onto armed
XMda2     armed_dn    fb          feed_dn     vdd  sky130_fd_pr__pfet_01v8      w=0.6    l=0.15         ad=0.174   as=0.174   pd=1.78    ps=1.78    $ arms while the clock is low
XMda3     armed_dn    reset       vss         vss  sky130_fd_pr__nfet_01v8      w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58    $ clears armed early in reset

XMds1     state_dn    fb          stack_dn    vss  sky130_fd_pr__nfet_01v8      w=3      l=0.15         ad=0.87    as=0.87    pd=6.58    ps=6.58    $ wide three-high stack for a sharp edge
XMds2     stack_dn    armed_dn    cut_dn      vss  sky130_fd_pr__nfet_01v8      w=3      l=0.15         ad=0.87    as=0.87    pd=6.58    ps=6.58    $ as XMds1
XMds3     cut_dn      resetb      vss         vss  sky130_fd_pr__nfet_01v8      w=3      l=0.15         ad=0.87    as=0.87    pd=6.58    ps=6.58    $ opens the stack, so the pull-up never fights it
XMds4     state_dn    resetb      vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.4    l=0.15         ad=0.986   as=0.986   pd=7.38    ps=7.38    $ sets the reset width
XMdk1     state_dn    q_dn        vdd         vdd  sky130_fd_pr__pfet_01v8      w=0.42   l=0.5          ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ weak keeper, the stack must win
XMdk2     state_dn    q_dn        vss         vss  sky130_fd_pr__nfet_01v8      w=0.42   l=0.5          ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ weak keeper
XMdqn     q_dn        state_dn    vss         vss  sky130_fd_pr__nfet_01v8      w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58    $ drives the reset gate only
XMdqp     q_dn        state_dn    vdd         vdd  sky130_fd_pr__pfet_01v8      w=2      l=0.15         ad=0.58    as=0.58    pd=4.58    ps=4.58    $ twice the NMOS
XMddn     drive_dn    state_dn    vss         vss  sky130_fd_pr__nfet_01v8      w=1.2    l=0.15         ad=0.348   as=0.348   pd=2.98    ps=2.98    $ keeps the output load off the reset loop
XMddp     drive_dn    state_dn    vdd         vdd  sky130_fd_pr__pfet_01v8      w=3.6    l=0.15         ad=1.044   as=1.044   pd=7.78    ps=7.78    $ three times the NMOS

XMdtn     pass_dn     vdd         drive_dn    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.6    l=0.15         ad=0.174   as=0.174   pd=1.78    ps=1.78    $ lvt pass gate matches one inverter, -40 C included
XMdtp     pass_dn     vss         drive_dn    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.2    l=0.35         ad=0.348   as=0.348   pd=2.98    ps=2.98    $ lvt, minimum l
XMdcn     dnb         pass_dn     vss         vss  sky130_fd_pr__nfet_01v8      w=2.6    l=0.15         ad=0.754   as=0.754   pd=5.78    ps=5.78    $ sized to the pump switch gate
XMdcp     dnb         pass_dn     vdd         vdd  sky130_fd_pr__pfet_01v8      w=6      l=0.15         ad=1.74    as=1.74    pd=12.58   ps=12.58   $ sized to the pump switch gate
XMdbn     inverse_dn  drive_dn    vss         vss  sky130_fd_pr__nfet_01v8      w=0.8    l=0.15         ad=0.232   as=0.232   pd=2.18    ps=2.18    $ trims dn against dnb
XMdbp     inverse_dn  drive_dn    vdd         vdd  sky130_fd_pr__pfet_01v8      w=2.4    l=0.15         ad=0.696   as=0.696   pd=5.38    ps=5.38    $ three times the NMOS
XMdon     dn          inverse_dn  vss         vss  sky130_fd_pr__nfet_01v8      w=2.6    l=0.15         ad=0.754   as=0.754   pd=5.78    ps=5.78    $ sized to the pump switch gate
XMdop     dn          inverse_dn  vdd         vdd  sky130_fd_pr__pfet_01v8      w=6      l=0.15         ad=1.74    as=1.74    pd=12.58   ps=12.58   $ sized to the pump switch gate

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
XMr1      resetb      q_up        nand_stack  vss  sky130_fd_pr__nfet_01v8      w=3      l=0.15         ad=0.87    as=0.87    pd=6.58    ps=6.58    $ fast, so edge order moves reset little
XMr2      nand_stack  q_dn        vss         vss  sky130_fd_pr__nfet_01v8      w=3      l=0.15         ad=0.87    as=0.87    pd=6.58    ps=6.58    $ as r1
XMr3      resetb      q_up        vdd         vdd  sky130_fd_pr__pfet_01v8      w=3      l=0.15         ad=0.87    as=0.87    pd=6.58    ps=6.58    $ ends reset
XMr4      resetb      q_dn        vdd         vdd  sky130_fd_pr__pfet_01v8      w=3      l=0.15         ad=0.87    as=0.87    pd=6.58    ps=6.58    $ ends reset
XMrrn     reset       resetb      vss         vss  sky130_fd_pr__nfet_01v8      w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58    $ drives the arm clears
XMrrp     reset       resetb      vdd         vdd  sky130_fd_pr__pfet_01v8      w=2      l=0.15         ad=0.58    as=0.58    pd=4.58    ps=4.58    $ twice the NMOS

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_feed_up        feed_up     vss 2f
Cw_armed_up       armed_up    vss 2f
Cw_state_up       state_up    vss 2f
Cw_stack_up       stack_up    vss 2f
Cw_cut_up         cut_up      vss 2f
Cw_q_up           q_up        vss 2f
Cw_drive_up       drive_up    vss 2f
Cw_pass_up        pass_up     vss 2f
Cw_inverse_up     inverse_up  vss 2f
Cw_feed_dn        feed_dn     vss 2f
Cw_armed_dn       armed_dn    vss 2f
Cw_state_dn       state_dn    vss 2f
Cw_stack_dn       stack_dn    vss 2f
Cw_cut_dn         cut_dn      vss 2f
Cw_q_dn           q_dn        vss 2f
Cw_drive_dn       drive_dn    vss 2f
Cw_pass_dn        pass_dn     vss 2f
Cw_inverse_dn     inverse_dn  vss 2f
Cw_nand_stack     nand_stack  vss 2f
Cw_resetb         resetb      vss 4f
Cw_reset          reset       vss 4f

.ends pfd
