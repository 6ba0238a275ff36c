* ============================================================================
* quad.sp  Reference quadrupler, 40 MHz crystal to 160 MHz
* ============================================================================
.subckt quad xin en rstb dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9
+ vref_q ib_ldoq ib_dly ib_dcc ref clk40 vdd vss

* ---- regulated supply ------------------------------------------------------
Xldo  en vref_q vq ib_ldoq vdd vss ldo

* ---- squaring and duty correction ------------------------------------------
Xsq   xin ck vq vss sqbuf
Xdcc  ck dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 a ab ib_dcc vq vss dcc

* ---- doublers --------------------------------------------------------------
Xd1   a ab rstb dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 g ib_dly vq vss dbl1
Xd2   g y vq vss dbl2

* ---- level shifters to vdd -------------------------------------------------
Xlsy  y ref vq vdd vss lsref
Xlsa  a clk40 vq vdd vss lsref

.ends quad
