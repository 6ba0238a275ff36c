* ============================================================================
* settle.sp  IP with fitted BEHAVIOURAL ring and divider
* ============================================================================
* The settling run of the specification's two-run form. Every block is the
* transistor cell but the ring, lsring and div, which are replaced by
* osc_div, a BEHAVIOURAL oscillator and divider fitted at the running corner
* to the ring bench (flock, gain, iring, and vlock, the regulator's output
* at lock) and to the divider's ck-to-fb delay.

.subckt osc_div vreg fb fbb rstb vdd vss
+ params: flock=960e6 gain=2.0 vlock=1.15 ratio=6 delay=0.4e-9 phase0=0 iring=0.5e-3

* ---- ring: its mean current on the regulator and its phase ----------------
Rring   vreg    vss     {vlock / iring}
Cring   vreg    vss     1p
Bphase  vss     dphase  I = {flock} * (exp({gain} * (v(vreg) - {vlock})) - 1)
Cphase  dphase  vss     1
Rphase  dphase  vss     1e12

* ---- divider: fb rises where the phase passes a multiple of the ratio -----
Bfb     fb      vss     V = v(vdd) / 2 * (1 + tanh(60 * sin(6.283185307 * ({flock} * (time - {delay}) + v(dphase) + {phase0}) / {ratio})))
+                           * (v(rstb) > v(vdd) / 2 ? 1 : 0)
Bfbb    fbb     vss     V = v(vdd) - v(fb)
.ends osc_div

.subckt dubra_settle xin enable vdd vss
+ band0 band1 band2 icp0 icp1 icp2 icp3 n0 n1
+ dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6
+ ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6
+ qrstb ring_en pump_en preset div_rstb
+ s1 s2 s3 s4 c0 c1 c2 c3 strobe
+ params: flock=960e6 gain=2.0 vlock=1.15 ratio=6 delay=0.4e-9 phase0=0 iring=0.5e-3

* ---- bias and reference quadrupler ------------------------------------------
Xbias  enable ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd vss bias
Xquad  xin enable qrstb dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6
+      dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9
+      vref_q ib_ldoq ib_dly ib_dcc ref clk40 vdd vss quad

* ---- phase detector, pump, filter and regulator ------------------------------
Xpfd   ref fb up upb dn dnb vdd vss pfd
Xcp    up upb dn dnb icp0 icp1 icp2 icp3 pump_en preset vss vss vctrl ib_cp vdd vss cp
Xlpf   vctrl vss lpf
Xldo   ring_en vctrl vreg_r ib_ldor vdd vss ldo

* ---- BEHAVIOURAL ring and divider ---------------------------------------------
Xosc   vreg_r fb fbb div_rstb vdd vss osc_div flock={flock} gain={gain} vlock={vlock}
+      ratio={ratio} delay={delay} phase0={phase0} iring={iring}

* ---- bang-bang detector --------------------------------------------------------
Xbbpd  ref fb fbb clk40 ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 ofs6
+      s1 s2 s3 s4 c0 c1 c2 c3 strobe vdd vss bbpd
.ends dubra_settle
