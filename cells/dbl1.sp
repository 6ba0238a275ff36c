* ============================================================================
* dbl1.sp  Rising-edge doubler with trimmed 6.25 ns delay
* ============================================================================
.subckt dbl1 a ab rstb dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 g ib vq vss

* ---- bit levels ------------------------------------------------------------
* Every trim switch takes its bit through two inverters on vq, so both
* switches of a unit see the same gate swing whichever way it is steered.
XMb0n   dlyb0 dly0 vss vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMb0p   dlyb0 dly0 vq vq    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMq0n   dlyq0 dlyb0 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMq0p   dlyq0 dlyb0 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMb1n   dlyb1 dly1 vss vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMb1p   dlyb1 dly1 vq vq    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMq1n   dlyq1 dlyb1 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMq1p   dlyq1 dlyb1 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMb2n   dlyb2 dly2 vss vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMb2p   dlyb2 dly2 vq vq    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMq2n   dlyq2 dlyb2 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMq2p   dlyq2 dlyb2 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMb3n   dlyb3 dly3 vss vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 16 switch gates
XMb3p   dlyb3 dly3 vq vq    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 16 switch gates
XMq3n   dlyq3 dlyb3 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 16 switch gates
XMq3p   dlyq3 dlyb3 vq vq   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 16 switch gates
XMb4n   dlyb4 dly4 vss vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 16 switch gates
XMb4p   dlyb4 dly4 vq vq    sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 16 switch gates
XMq4n   dlyq4 dlyb4 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 16 switch gates
XMq4p   dlyq4 dlyb4 vq vq   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 16 switch gates
XMb5n   dlyb5 dly5 vss vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMb5p   dlyb5 dly5 vq vq    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMq5n   dlyq5 dlyb5 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMq5p   dlyq5 dlyb5 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMb6n   dlyb6 dly6 vss vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMb6p   dlyb6 dly6 vq vq    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMq6n   dlyq6 dlyb6 vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMq6p   dlyq6 dlyb6 vq vq   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMb7n   dlyb7 dly7 vss vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates and the segment logic
XMb7p   dlyb7 dly7 vq vq    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates and the segment logic
XMq7n   dlyq7 dlyb7 vss vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates and the segment logic
XMq7p   dlyq7 dlyb7 vq vq   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates and the segment logic
XMb8n   dlyb8 dly8 vss vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15                    ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 150 switch gates
XMb8p   dlyb8 dly8 vq vq    sky130_fd_pr__pfet_01v8     w=4 l=0.15                    ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 150 switch gates
XMq8n   dlyq8 dlyb8 vss vss sky130_fd_pr__nfet_01v8     w=2 l=0.15                    ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 150 switch gates
XMq8p   dlyq8 dlyb8 vq vq   sky130_fd_pr__pfet_01v8     w=4 l=0.15                    ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 150 switch gates
XMb9n   dlyb9 dly9 vss vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15                    ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 300 switch gates
XMb9p   dlyb9 dly9 vq vq    sky130_fd_pr__pfet_01v8     w=8 l=0.15                    ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 300 switch gates
XMq9n   dlyq9 dlyb9 vss vss sky130_fd_pr__nfet_01v8     w=4 l=0.15                    ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 300 switch gates
XMq9p   dlyq9 dlyb9 vq vq   sky130_fd_pr__pfet_01v8     w=8 l=0.15                    ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 300 switch gates

* ---- fine segments ---------------------------------------------------------
* dly7 to dly5 set how many of seven 32-unit segments are steered away
* (seg1 from code 32 up, seg4 with dly7, seg7 from code 224 up), so a fine
* step never swaps more than 31 units for 32, where binary weights would
* swap 127 for 128 at dly7. Every switch-gate line is driven in proportion
* to its load: a soft line bounces with nc during the ramp, and made a carry
* one fine step long.

* seg1, code 32 up
XMs1n5  s1n dlyq5 vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs1n6  s1n dlyq6 vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs1n7  s1n dlyq7 vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs1p7  s1x dlyq7 vq vq     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs1p6  s1y dlyq6 s1x vq    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs1p5  s1n dlyq5 s1y vq    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static

* seg2, code 64 up
XMs2n6  s2n dlyq6 vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs2n7  s2n dlyq7 vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs2p7  s2x dlyq7 vq vq     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs2p6  s2n dlyq6 s2x vq    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static

* seg3, code 96 up
XMs3n7  s3n dlyq7 vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs3n6  s3n dlyq6 s3x vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs3n5  s3x dlyq5 vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs3p7  s3y dlyq7 vq vq     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs3p6  s3n dlyq6 s3y vq    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs3p5  s3n dlyq5 s3y vq    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static

* seg5, code 160 up
XMs5n7  s5n dlyq7 s5x vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs5n6  s5x dlyq6 vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs5n5  s5x dlyq5 vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs5p7  s5n dlyq7 vq vq     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs5p6  s5y dlyq6 vq vq     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs5p5  s5n dlyq5 s5y vq    sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static

* seg6, code 192 up
XMs6n7  s6n dlyq7 s6x vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs6n6  s6x dlyq6 vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs6p7  s6n dlyq7 vq vq     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs6p6  s6n dlyq6 vq vq     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static

* seg7, code 224 up
XMs7n7  s7n dlyq7 s7x vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs7n6  s7x dlyq6 s7y vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs7n5  s7y dlyq5 vss vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs7p7  s7n dlyq7 vq vq     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs7p6  s7n dlyq6 vq vq     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMs7p5  s7n dlyq5 vq vq     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static

* segment line drivers
XMt1n   seg1 s1n vss vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates
XMt1p   seg1 s1n vq vq      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates
XMr1n   seg1b seg1 vss vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates
XMr1p   seg1b seg1 vq vq    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates
XMt2n   seg2 s2n vss vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates
XMt2p   seg2 s2n vq vq      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates
XMr2n   seg2b seg2 vss vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates
XMr2p   seg2b seg2 vq vq    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates
XMt3n   seg3 s3n vss vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates
XMt3p   seg3 s3n vq vq      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates
XMr3n   seg3b seg3 vss vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates
XMr3p   seg3b seg3 vq vq    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates
XMt5n   seg5 s5n vss vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates
XMt5p   seg5 s5n vq vq      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates
XMr5n   seg5b seg5 vss vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates
XMr5p   seg5b seg5 vq vq    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates
XMt6n   seg6 s6n vss vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates
XMt6p   seg6 s6n vq vq      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates
XMr6n   seg6b seg6 vss vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates
XMr6p   seg6b seg6 vq vq    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates
XMt7n   seg7 s7n vss vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates
XMt7p   seg7 s7n vq vq      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates
XMr7n   seg7b seg7 vss vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 32 switch gates
XMr7p   seg7b seg7 vq vq    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 32 switch gates

* ---- ramp current -----------------------------------------------------------
* The ramp takes 960 + 150 (3 - coarse) + (255 - fine) units of ib / 100. Coarse
* and fine units are one device, so a carry that moves the fine code 150 the
* other way leaves the current unchanged at any corner. A set bit steers its
* units to nd, so a higher code gives a longer delay. The main source is a
* shorter device to keep the gate area on ib down; its ratio to the units
* moves over the corners, which only scales the range.
XMref   ib ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=100 mult=100     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ib over 100 sets the unit current
XMmain  nc ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=2 m=290 mult=290     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 960 units' current on a thirteenth of their gate area

* Each unit has its own switch pair and wire, so the capacitance that a code
* hangs on nc follows its weight. nc moves by about 10 mV during the ramp,
* and unequal switch sizes gave the bit-7 carry a third of a step extra.
XMu0    u0 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8                    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1 unit
XMu1    u1 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=2 mult=2         ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 2 units
XMu2    u2 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=4 mult=4         ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 4 units
XMu3    u3 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=8 mult=8         ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 8 units
XMu4    u4 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=16 mult=16       ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 16 units
XMv1    v1 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=32 mult=32       ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ segment 1, 32 units
XMv2    v2 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=32 mult=32       ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ segment 2, 32 units
XMv3    v3 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=32 mult=32       ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ segment 3, 32 units
XMv4    v4 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=32 mult=32       ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ segment 4, 32 units
XMv5    v5 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=32 mult=32       ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ segment 5, 32 units
XMv6    v6 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=32 mult=32       ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ segment 6, 32 units
XMv7    v7 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=32 mult=32       ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ segment 7, 32 units
XMu8    u8 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=150 mult=150     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 150 units, coarse
XMu9    u9 ib vss vss       sky130_fd_pr__nfet_01v8     w=0.42 l=8 m=300 mult=300     ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 300 units, coarse
XMsw0   nc dlyb0 u0 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsw1   nc dlyb1 u1 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=2 mult=2      ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsw2   nc dlyb2 u2 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=4 mult=4      ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsw3   nc dlyb3 u3 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=8 mult=8      ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsw4   nc dlyb4 u4 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=16 mult=16    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsws1  nc seg1b v1 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsws2  nc seg2b v2 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsws3  nc seg3b v3 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsws4  nc dlyb7 v4 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsws5  nc seg5b v5 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsws6  nc seg6b v6 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsws7  nc seg7b v7 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsw8   nc dlyb8 u8 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=150 mult=150  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsw9   nc dlyb9 u9 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=300 mult=300  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit

* A unit that is off is steered to nd, which a copy of the cascode holds
* near nc, so a code change does not swing the unit's drain and kick ib.
XMsd0   nd dlyq0 u0 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsd1   nd dlyq1 u1 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=2 mult=2      ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsd2   nd dlyq2 u2 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=4 mult=4      ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsd3   nd dlyq3 u3 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=8 mult=8      ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsd4   nd dlyq4 u4 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=16 mult=16    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsds1  nd seg1 v1 vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsds2  nd seg2 v2 vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsds3  nd seg3 v3 vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsds4  nd dlyq7 v4 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsds5  nd seg5 v5 vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsds6  nd seg6 v6 vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsds7  nd seg7 v7 vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=32 mult=32    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsd8   nd dlyq8 u8 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=150 mult=150  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMsd9   nd dlyq9 u9 vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=300 mult=300  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one per unit
XMcasd  vq vcas nd vss      sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5                    ad=5.8 as=5.8 pd=40.58 ps=40.58      $ as XMcas

* ---- cascode and threshold references --------------------------------------
XRdiv1  vq vcas vss         sky130_fd_pr__res_high_po   w=0.35 l=35                                                        $ divider, 11 uA
XRdiv2  vcas vth vss        sky130_fd_pr__res_high_po   w=0.35 l=17.5                                                      $ divider, 11 uA
XRdiv3  vth vss vss         sky130_fd_pr__res_high_po   w=0.35 l=70                                                        $ threshold at 0.57 vq
XCcas   vcas vss            sky130_fd_pr__cap_mim_m3_1  w=16 l=16                                                          $ holds vcas against the ramp step
XCth    vth vss             sky130_fd_pr__cap_mim_m3_1  w=8 l=8                                                            $ holds vth against comparator kickback
XMcas   r vcas nc vss       sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5                    ad=5.8 as=5.8 pd=40.58 ps=40.58      $ low threshold leaves 0.25 V or more across the sources

* ---- ramp ------------------------------------------------------------------
XCramp  vss r vss vss       sky130_fd_pr__nfet_01v8_lvt w=10.25 l=5 m=2 mult=2        ad=2.97 as=2.97 pd=21.08 ps=21.08    $ gate oxide, which moves far less than MIM over the corners
XMrst   r gr vq vq          sky130_fd_pr__pfet_01v8     w=16 l=0.15                   ad=4.64 as=4.64 pd=32.58 ps=32.58    $ restores the ramp within the shortest low time
* While rstb is low g follows a, so the restore switch is held on as well
* and the ramp never runs down to vss. A ramp left at vss pulled nc and
* every unit's drain low and kicked ib, which took several cycles to return.
XMgb1n  gr1 g grx vss       sky130_fd_pr__nfet_01v8     w=1 l=0.15                    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ NAND of g and rstb, light load on g
XMgb1r  grx rstb vss vss    sky130_fd_pr__nfet_01v8     w=1 l=0.15                    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ NAND of g and rstb
XMgb1p  gr1 g vq vq         sky130_fd_pr__pfet_01v8     w=1 l=0.15                    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ NAND of g and rstb, light load on g
XMgb1q  gr1 rstb vq vq      sky130_fd_pr__pfet_01v8     w=1 l=0.15                    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ NAND of g and rstb
XMgb2n  gr gr1 vss vss      sky130_fd_pr__nfet_01v8     w=2 l=0.15                    ad=0.58 as=0.58 pd=4.58 ps=4.58      $ drives the restore switch
XMgb2p  gr gr1 vq vq        sky130_fd_pr__pfet_01v8     w=4 l=0.15                    ad=1.16 as=1.16 pd=8.58 ps=8.58      $ drives the restore switch

* ---- threshold and clock ---------------------------------------------------
* The ramp is compared with a fixed fraction of vq rather than an inverter
* threshold, which moves by 0.2 V over process and temperature.
XMcmpt  tail ib vss vss     sky130_fd_pr__nfet_01v8     w=12 l=1                      ad=3.48 as=3.48 pd=24.58 ps=24.58    $ about 15 uA, sets the comparator speed
XMcmpr  co r tail vss       sky130_fd_pr__nfet_01v8_lvt w=4 l=1                       ad=1.16 as=1.16 pd=8.58 ps=8.58      $ low threshold keeps the tail saturated, area for offset
XMcmpv  cm vth tail vss     sky130_fd_pr__nfet_01v8_lvt w=4 l=1                       ad=1.16 as=1.16 pd=8.58 ps=8.58      $ low threshold keeps the tail saturated, area for offset
XMcmpd  cm cm vq vq         sky130_fd_pr__pfet_01v8_lvt w=4 l=1                       ad=1.16 as=1.16 pd=8.58 ps=8.58      $ mirror load, area for offset
XMcmpo  co cm vq vq         sky130_fd_pr__pfet_01v8_lvt w=4 l=1                       ad=1.16 as=1.16 pd=8.58 ps=8.58      $ mirror load, area for offset
XMckgnb ckb co ckgx vss     sky130_fd_pr__nfet_01v8     w=1.5 l=0.15                  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ clock gate, held while rstb is low
XMckgna ckgx rstb vss vss   sky130_fd_pr__nfet_01v8     w=1.5 l=0.15                  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ clock gate, held while rstb is low
XMckgpa ckb rstb vq vq      sky130_fd_pr__pfet_01v8     w=1.5 l=0.15                  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ clock gate
XMckgpb ckb co vq vq        sky130_fd_pr__pfet_01v8     w=1.5 l=0.15                  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ clock gate
XMckn   ck ckb vss vss      sky130_fd_pr__nfet_01v8     w=1.5 l=0.15                  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ clock drive
XMckp   ck ckb vq vq        sky130_fd_pr__pfet_01v8     w=3 l=0.15                    ad=0.87 as=0.87 pd=6.58 ps=6.58      $ clock drive
XMrsin  rst rstb vss vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
XMrsip  rst rstb vq vq      sky130_fd_pr__pfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static

* ---- divide by 2 -----------------------------------------------------------
* Both halves of each latch are drawn alike, so S and Sb switch through
* matched paths and edges 2 and 4 see the same delay.
XMman   maxn s vss vss      sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master, minimum
XMmanc  ma ckb maxn vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master, minimum
XMmapc  ma ck maxp vq       sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master, minimum
XMmap   maxp s vq vq        sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master, minimum
XMmbn   mbxn sb vss vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master, minimum
XMmbnc  mb ckb mbxn vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master, minimum
XMmbpc  mb ck mbxp vq       sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master, minimum
XMmbp   mbxp sb vq vq       sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master, minimum
XMmkan  mkaxn mb vss vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master hold, minimum
XMmkanc ma ck mkaxn vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master hold, minimum
XMmkapc ma ckb mkaxp vq     sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master hold, minimum
XMmkap  mkaxp mb vq vq      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master hold, minimum
XMmkbn  mkbxn ma vss vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master hold, minimum
XMmkbnc mb ck mkbxn vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master hold, minimum
XMmkbpc mb ckb mkbxp vq     sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master hold, minimum
XMmkbp  mkbxp ma vq vq      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ master hold, minimum
XMsan   saxn mb vss vss     sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave, sets the edge
XMsanc  s ck saxn vss       sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave, sets the edge
XMsapc  s ckb saxp vq       sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ slave, sets the edge
XMsap   saxp mb vq vq       sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ slave, sets the edge
XMsbn   sbxn ma vss vss     sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave, sets the edge
XMsbnc  sb ck sbxn vss      sky130_fd_pr__nfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave, sets the edge
XMsbpc  sb ckb sbxp vq      sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ slave, sets the edge
XMsbp   sbxp ma vq vq       sky130_fd_pr__pfet_01v8     w=1.68 l=0.15                 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ slave, sets the edge
XMskan  skaxn sb vss vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave hold, minimum
XMskanc s ckb skaxn vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave hold, minimum
XMskapc s ck skaxp vq       sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave hold, minimum
XMskap  skaxp sb vq vq      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave hold, minimum
XMskbn  skbxn s vss vss     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave hold, minimum
XMskbnc sb ckb skbxn vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.15                 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave hold, minimum
XMskbpc sb ck skbxp vq      sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave hold, minimum
XMskbp  skbxp s vq vq       sky130_fd_pr__pfet_01v8     w=0.84 l=0.15                 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slave hold, minimum
XMrsn   s rst vss vss       sky130_fd_pr__nfet_01v8     w=1 l=0.15                    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ overrides the hold inverter
XMrsp   sb rstb vq vq       sky130_fd_pr__pfet_01v8     w=2 l=0.15                    ad=0.58 as=0.58 pd=4.58 ps=4.58      $ overrides the hold inverter
XMdmn   sb vss vss vss      sky130_fd_pr__nfet_01v8     w=1 l=0.15                    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ dummy, matches the load on s
XMdmp   s vq vq vq          sky130_fd_pr__pfet_01v8     w=2 l=0.15                    ad=0.58 as=0.58 pd=4.58 ps=4.58      $ dummy, matches the load on sb
XMseln  sel sb vss vss      sky130_fd_pr__nfet_01v8     w=1 l=0.15                    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ select drive
XMselp  sel sb vq vq        sky130_fd_pr__pfet_01v8     w=2 l=0.15                    ad=0.58 as=0.58 pd=4.58 ps=4.58      $ select drive
XMselbn selb s vss vss      sky130_fd_pr__nfet_01v8     w=1 l=0.15                    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ select drive
XMselbp selb s vq vq        sky130_fd_pr__pfet_01v8     w=2 l=0.15                    ad=0.58 as=0.58 pd=4.58 ps=4.58      $ select drive

* ---- rising-edge mux -------------------------------------------------------
XMnanb  n1 a nax vss        sky130_fd_pr__nfet_01v8     w=1.5 l=0.15                  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ edge path
XMnana  nax selb vss vss    sky130_fd_pr__nfet_01v8     w=1.5 l=0.15                  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ edge path
XMnapa  n1 selb vq vq       sky130_fd_pr__pfet_01v8     w=1.5 l=0.15                  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ edge path
XMnapb  n1 a vq vq          sky130_fd_pr__pfet_01v8     w=1.5 l=0.15                  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ edge path
XMnbnb  n2 ab nbx vss       sky130_fd_pr__nfet_01v8     w=1.5 l=0.15                  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ edge path
XMnbna  nbx sel vss vss     sky130_fd_pr__nfet_01v8     w=1.5 l=0.15                  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ edge path
XMnbpa  n2 sel vq vq        sky130_fd_pr__pfet_01v8     w=1.5 l=0.15                  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ edge path
XMnbpb  n2 ab vq vq         sky130_fd_pr__pfet_01v8     w=1.5 l=0.15                  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ edge path
XMngn1  g n1 ngx1 vss       sky130_fd_pr__nfet_01v8     w=1 l=0.15                    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ split stacks for equal paths
XMngn2  ngx1 n2 vss vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15                    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ split stacks for equal paths
XMngn3  g n2 ngx2 vss       sky130_fd_pr__nfet_01v8     w=1 l=0.15                    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ split stacks for equal paths
XMngn4  ngx2 n1 vss vss     sky130_fd_pr__nfet_01v8     w=1 l=0.15                    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ split stacks for equal paths
XMngpa  g n1 vq vq          sky130_fd_pr__pfet_01v8     w=2 l=0.15                    ad=0.58 as=0.58 pd=4.58 ps=4.58      $ drives dbl2 and the ramp restore
XMngpb  g n2 vq vq          sky130_fd_pr__pfet_01v8     w=2 l=0.15                    ad=0.58 as=0.58 pd=4.58 ps=4.58      $ drives dbl2 and the ramp restore

* ---- wire load estimates --------------------------------------------------
Cw_ib    ib    vss 3f
Cw_nc    nc    vss 4f
Cw_nd    nd    vss 4f
Cw_u0    u0    vss 0.3f
Cw_u1    u1    vss 0.6f
Cw_u2    u2    vss 1.2f
Cw_u3    u3    vss 2.4f
Cw_u4    u4    vss 4.8f
Cw_v1    v1    vss 9.6f
Cw_v2    v2    vss 9.6f
Cw_v3    v3    vss 9.6f
Cw_v4    v4    vss 9.6f
Cw_v5    v5    vss 9.6f
Cw_v6    v6    vss 9.6f
Cw_v7    v7    vss 9.6f
Cw_u8    u8    vss 45f
Cw_u9    u9    vss 90f
Cw_dlyb0 dlyb0 vss 2f
Cw_dlyq0 dlyq0 vss 2f
Cw_dlyb1 dlyb1 vss 2f
Cw_dlyq1 dlyq1 vss 2f
Cw_dlyb2 dlyb2 vss 2f
Cw_dlyq2 dlyq2 vss 2f
Cw_dlyb3 dlyb3 vss 2f
Cw_dlyq3 dlyq3 vss 2f
Cw_dlyb4 dlyb4 vss 2f
Cw_dlyq4 dlyq4 vss 2f
Cw_dlyb5 dlyb5 vss 2f
Cw_dlyq5 dlyq5 vss 2f
Cw_dlyb6 dlyb6 vss 2f
Cw_dlyq6 dlyq6 vss 2f
Cw_dlyb7 dlyb7 vss 2f
Cw_dlyq7 dlyq7 vss 2f
Cw_dlyb8 dlyb8 vss 2f
Cw_dlyq8 dlyq8 vss 2f
Cw_dlyb9 dlyb9 vss 2f
Cw_dlyq9 dlyq9 vss 2f
Cw_seg1  seg1  vss 3f
Cw_seg1b seg1b vss 3f
Cw_seg2  seg2  vss 3f
Cw_seg2b seg2b vss 3f
Cw_seg3  seg3  vss 3f
Cw_seg3b seg3b vss 3f
Cw_seg5  seg5  vss 3f
Cw_seg5b seg5b vss 3f
Cw_seg6  seg6  vss 3f
Cw_seg6b seg6b vss 3f
Cw_seg7  seg7  vss 3f
Cw_seg7b seg7b vss 3f
Cw_s1n   s1n   vss 1f
Cw_s2n   s2n   vss 1f
Cw_s3n   s3n   vss 1f
Cw_s5n   s5n   vss 1f
Cw_s6n   s6n   vss 1f
Cw_s7n   s7n   vss 1f
Cw_s1x   s1x   vss 0.5f
Cw_s1y   s1y   vss 0.5f
Cw_s2x   s2x   vss 0.5f
Cw_s3x   s3x   vss 0.5f
Cw_s3y   s3y   vss 0.5f
Cw_s5x   s5x   vss 0.5f
Cw_s5y   s5y   vss 0.5f
Cw_s6x   s6x   vss 0.5f
Cw_s7x   s7x   vss 0.5f
Cw_s7y   s7y   vss 0.5f
Cw_vcas  vcas  vss 2f
Cw_vth   vth   vss 2f
Cw_r     r     vss 5f
Cw_gr1   gr1   vss 2f
Cw_grx   grx   vss 1f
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
