* ============================================================================
* dubra.sp  DUBRA clock PLL, whole IP
* ============================================================================
.subckt dubra xin clkout enable vdd vss
+ band0 band1 band2 icp0 icp1 icp2 icp3 n0 n1
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6
+ ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6
+ qrstb ring_en pump_en preset lvl0 lvl1 div_rstb out_en
+ s1 s2 s3 s4 c0 c1 c2 c3 strobe win

* ---- bias and reference quadrupler, on the enable pin ----------------------
Xbias  enable ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd vss bias
Xquad  xin enable qrstb dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6
+      dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9
+      vref_q ib_ldoq ib_dly ib_dcc ref clk40 vdd vss quad

* ---- phase detector, pump and filter ---------------------------------------
Xpfd   ref fb up upb dn dnb vdd vss pfd
Xcp    up upb dn dnb icp0 icp1 icp2 icp3 pump_en preset lvl0 lvl1 vctrl ib_cp vdd vss cp
Xlpf   vctrl vss lpf

* ---- regulated ring and feedback -------------------------------------------
Xldo   ring_en vctrl vreg_r ib_ldor vdd vss ldo
Xring  band0 band1 band2 osc vreg_r vss ring
Xlsr   osc ck vdd vss lsring
Xdiv   ck n0 n1 div_rstb fb fbb vdd vss div

* ---- bang-bang detector and output -----------------------------------------
Xbbpd  ref fb fbb clk40 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6
+      s1 s2 s3 s4 c0 c1 c2 c3 strobe vdd vss bbpd
Xobuf  ck out_en clkout vdd vss obuf

* ---- lock window ------------------------------------------------------------
Xlockdet up dn strobe win vdd vss lockdet
.ends dubra
