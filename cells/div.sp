* ============================================================================
* div.sp  TSPC divider by 4, 5 or 6
* ============================================================================

.subckt div ck n0 n1 rstb fb fbb vdd vss

* ----------------------------------------------------------------------------
* Clock buffer and reset
* ----------------------------------------------------------------------------
* rstb low cuts the precharge of every y node and pulls it low, so every
* flop output is held high (count state 000) whether ck runs or not.
XMckap       clockb   ck       vdd      vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small load on lsring
XMckan       clockb   ck       vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of ckap
XMckbp       clock    clockb   vdd      vdd  sky130_fd_pr__pfet_01v8      w=4     l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ twelve clock gates, about 25 fF
XMckbn       clock    clockb   vss      vss  sky130_fd_pr__nfet_01v8      w=2     l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ half of ckbp
XMrstp       rst      rstb     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ static, minimum
XMrstn       rst      rstb     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum

* ----------------------------------------------------------------------------
* Flop 1 with the ratio logic
* ----------------------------------------------------------------------------
* x1 is the complement of (q2b + r1 q1)(four + q3b). The r1 q1 branch
* clears the 010 and 101 states, which the divide-by-6 Johnson count
* would otherwise keep.
XMa1p1       x1u      q2b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three-high stack, 2 GHz at ss
XMa1p2       x1c      r1       x1u      vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ in series with a1p1
XMa1p3       x1c      q1       x1u      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stray-state path only
XMa1p4       x1v      four     vdd      vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ in series with a1p5
XMa1p5       x1c      q3b      x1v      vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three-high stack, 2 GHz at ss
XMa1p6       x1       clock    x1c      vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ top of both stacks
XMa1n1       x1       q2b      x1n      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high, feedback path
XMa1n2       x1       r1       x1r      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stray-state path only
XMa1n3       x1r      q1       x1n      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ stray-state path only
XMa1n4       x1n      four     vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high, feedback path
XMa1n5       x1n      q3b      vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high, feedback path
XMb1p1       y1p      clock    vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge in half a cycle
XMb1p2       y1       rst      y1p      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with b1p1
XMb1r        y1       rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds in reset only
XMb1n1       y1       x1       y1n      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ falls before x1 can move
XMb1n2       y1n      clock    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with b1n1
XMc1p        q1b      y1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fans out to fb, fbb and q1
XMc1n1       q1b      y1       q1bn     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-high, sets the fb edge
XMc1n2       q1bn     clock    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with c1n1
XMq1p        q1       q1b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.4   l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ three small loads
XMq1n        q1       q1b      vss      vss  sky130_fd_pr__nfet_01v8      w=0.7   l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ three small loads

* ----------------------------------------------------------------------------
* Flop 2
* ----------------------------------------------------------------------------
XMa2p1       x2u      q1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plain data, full cycle
XMa2p2       x2       clock    x2u      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with a2p1
XMa2n        x2       q1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ plain data, full cycle
XMb2p1       y2p      clock    vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge in half a cycle
XMb2p2       y2       rst      y2p      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with b2p1
XMb2r        y2       rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds in reset only
XMb2n1       y2       x2       y2n      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as b1n1
XMb2n2       y2n      clock    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with b2n1
XMc2p        q2b      y2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ feeds x1, 2 GHz at ss
XMc2n1       q2b      y2       q2bn     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feeds x1, 2 GHz at ss
XMc2n2       q2bn     clock    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with c2n1
XMq2p        q2       q2b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on q2b
XMq2n        q2       q2b      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on q2b

* ----------------------------------------------------------------------------
* Flop 3
* ----------------------------------------------------------------------------
XMa3p1       x3u      q2       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ plain data, full cycle
XMa3p2       x3       clock    x3u      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with a3p1
XMa3n        x3       q2       vss      vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ plain data, full cycle
XMb3p1       y3p      clock    vdd      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge in half a cycle
XMb3p2       y3       rst      y3p      vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with b3p1
XMb3r        y3       rst      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds in reset only
XMb3n1       y3       x3       y3n      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as b1n1
XMb3n2       y3n      clock    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with b3n1
XMc3p        q3b      y3       vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ feeds x1, 2 GHz at ss
XMc3n1       q3b      y3       q3bn     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ feeds x1, 2 GHz at ss
XMc3n2       q3bn     clock    vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with c3n1

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* fb goes through an always-on pass gate in place of the first inverter
* of fbb, and a weak cross-coupled pair pulls the two crossings together.
XMtgn        fbp      vdd      q1b      vss  sky130_fd_pr__nfet_01v8      w=0.6   l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ sets fb against fbb
XMtgp        fbp      vss      q1b      vdd  sky130_fd_pr__pfet_01v8      w=1.2   l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ sets fb against fbb
XMobp        fb       fbp      vdd      vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ 15 fF of pfd and bbpd
XMobn        fb       fbp      vss      vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 15 fF of pfd and bbpd
XModp        fbm      q1b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=1.3   l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ sets fbb against fb
XModn        fbm      q1b      vss      vss  sky130_fd_pr__nfet_01v8      w=0.6   l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ sets fbb against fb
XMocp        fbb      fbm      vdd      vdd  sky130_fd_pr__pfet_01v8      w=2.6   l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ 10 fF of bbpd
XMocn        fbb      fbm      vss      vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 10 fF of bbpd
XMxap        fbb      fb       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, aligns crossings
XMxan        fbb      fb       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, aligns crossings
XMxbp        fb       fbb      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, aligns crossings
XMxbn        fb       fbb      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, aligns crossings

* ----------------------------------------------------------------------------
* Ratio register
* ----------------------------------------------------------------------------
* Loaded on the rising edge of fb, so a new ratio starts with a whole
* cycle. The bits are first used two ck edges after that, which is the
* register's whole timing budget. Code 11 feeds the stored bits back, and
* rstb low makes both latches transparent so that the first cycle already
* has its ratio.
XMrckp       rckb     q1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMrckn       rckb     q1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMslp1       slave    rckb     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMslp2       slave    rstb     vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMsln1       slave    rckb     sls      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMsln2       sls      rstb     vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMslbp       slaveb   slave    vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMslbn       slaveb   slave    vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum

* bit 0
XMi0p        n0b      n0       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ static input, minimum
XMi0n        n0b      n0       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static input, minimum
XMd0p1       d0b      n0       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ static input, minimum
XMd0p2       d0u      n1b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ static input, minimum
XMd0p3       d0b      r0       d0u      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ static input, minimum
XMd0n1       d0b      n0       d0n      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static input, minimum
XMd0n2       d0n      n1b      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static input, minimum
XMd0n3       d0n      r0       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static input, minimum
XMm0tn       m0       rckb     d0b      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMm0tp       m0       q1       d0b      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMm0ip       m0o      m0       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMm0in       m0o      m0       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMm0kp       m0k      m0o      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMm0kn       m0k      m0o      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMm0fn       m0       q1       m0k      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMm0fp       m0       rckb     m0k      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMs0tn       s0       slave    m0o      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMs0tp       s0       slaveb   m0o      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMs0ip       r0b      s0       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMs0in       r0b      s0       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMs0kp       s0k      r0b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMs0kn       s0k      r0b      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMs0fn       s0       slaveb   s0k      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMs0fp       s0       slave    s0k      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMr0p        r0       r0b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMr0n        r0       r0b      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum

* bit 1
XMi1p        n1b      n1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ static input, minimum
XMi1n        n1b      n1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static input, minimum
XMd1p1       d1b      n1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ static input, minimum
XMd1p2       d1u      n0b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ static input, minimum
XMd1p3       d1b      r1       d1u      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ static input, minimum
XMd1n1       d1b      n1       d1n      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static input, minimum
XMd1n2       d1n      n0b      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static input, minimum
XMd1n3       d1n      r1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static input, minimum
XMm1tn       m1       rckb     d1b      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMm1tp       m1       q1       d1b      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMm1ip       m1o      m1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMm1in       m1o      m1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMm1kp       m1k      m1o      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMm1kn       m1k      m1o      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMm1fn       m1       q1       m1k      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMm1fp       m1       rckb     m1k      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMs1tn       s1       slave    m1o      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMs1tp       s1       slaveb   m1o      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMs1ip       r1b      s1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMs1in       r1b      s1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMs1kp       s1k      r1b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMs1kn       s1k      r1b      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMs1fn       s1       slaveb   s1k      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum
XMs1fp       s1       slave    s1k      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMr1p        r1       r1b      vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ 160 MHz, minimum
XMr1n        r1       r1b      vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 160 MHz, minimum

* ratio 4 selected
XMfop1       fou      r1       vdd      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ static, minimum
XMfop2       four     r0       fou      vdd  sky130_fd_pr__pfet_01v8      w=0.63  l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  $ static, minimum
XMfon1       four     r1       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
XMfon2       four     r0       vss      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_clock      clock    vss 5f
Cw_clockb     clockb   vss 2f
Cw_rst        rst      vss 3f
Cw_x1         x1       vss 2f
Cw_x1u        x1u      vss 1f
Cw_x1v        x1v      vss 1f
Cw_x1c        x1c      vss 1f
Cw_x1n        x1n      vss 1f
Cw_x1r        x1r      vss 1f
Cw_y1         y1       vss 1f
Cw_y1p        y1p      vss 1f
Cw_y1n        y1n      vss 1f
Cw_q1b        q1b      vss 2f
Cw_q1bn       q1bn     vss 1f
Cw_q1         q1       vss 3f
Cw_x2         x2       vss 1f
Cw_x2u        x2u      vss 1f
Cw_y2         y2       vss 1f
Cw_y2p        y2p      vss 1f
Cw_y2n        y2n      vss 1f
Cw_q2b        q2b      vss 3f
Cw_q2bn       q2bn     vss 1f
Cw_q2         q2       vss 2f
Cw_x3         x3       vss 1f
Cw_x3u        x3u      vss 1f
Cw_y3         y3       vss 1f
Cw_y3p        y3p      vss 1f
Cw_y3n        y3n      vss 1f
Cw_q3b        q3b      vss 3f
Cw_q3bn       q3bn     vss 1f
Cw_fbp        fbp      vss 1f
Cw_fbm        fbm      vss 1f
Cw_rckb       rckb     vss 2f
Cw_slave      slave    vss 2f
Cw_slaveb     slaveb   vss 2f
Cw_sls        sls      vss 1f
Cw_fou        fou      vss 1f
Cw_four       four     vss 3f
Cw_n0b        n0b      vss 2f
Cw_d0b        d0b      vss 1f
Cw_d0u        d0u      vss 1f
Cw_d0n        d0n      vss 1f
Cw_m0         m0       vss 1f
Cw_m0o        m0o      vss 1f
Cw_m0k        m0k      vss 1f
Cw_s0         s0       vss 1f
Cw_s0k        s0k      vss 1f
Cw_r0b        r0b      vss 1f
Cw_r0         r0       vss 3f
Cw_n1b        n1b      vss 2f
Cw_d1b        d1b      vss 1f
Cw_d1u        d1u      vss 1f
Cw_d1n        d1n      vss 1f
Cw_m1         m1       vss 1f
Cw_m1o        m1o      vss 1f
Cw_m1k        m1k      vss 1f
Cw_s1         s1       vss 1f
Cw_s1k        s1k      vss 1f
Cw_r1b        r1b      vss 1f
Cw_r1         r1       vss 3f

.ends div
