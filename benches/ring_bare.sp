* DUBRA bare ring at minimum and twice minimum length
* ============================================================================
* ring_bare.sp  Bankless ring reach on 1.35 V, lsring load
* ============================================================================

.include cells/lsring.sp
.include cells/div.sp
.include cells/obuf.sp

.param vring=1.35
.option method=trap

* ----------------------------------------------------------------------------
* Bare ring, stage sizes of the ring cell without its bank
* ----------------------------------------------------------------------------
.subckt bare osc vreg vss lnmos=0.15 lpmos=0.35
XMN1 n2  osc vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5  l={lnmos} nf=2 ad=0.725 as=1.45   pd=5.58  ps=11.16
XMP1 n2  osc vreg vreg sky130_fd_pr__pfet_01v8_lvt w=15 l={lpmos} nf=4 ad=2.175 as=3.2625 pd=16.16 ps=24.24
XMN2 n3  n2  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5  l={lnmos} nf=2 ad=0.725 as=1.45   pd=5.58  ps=11.16
XMP2 n3  n2  vreg vreg sky130_fd_pr__pfet_01v8_lvt w=15 l={lpmos} nf=4 ad=2.175 as=3.2625 pd=16.16 ps=24.24
XMN3 osc n3  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=5  l={lnmos} nf=2 ad=0.725 as=1.45   pd=5.58  ps=11.16
XMP3 osc n3  vreg vreg sky130_fd_pr__pfet_01v8_lvt w=15 l={lpmos} nf=4 ad=2.175 as=3.2625 pd=16.16 ps=24.24
Cw_osc osc vss 5f
Cw_n2  n2  vss 3f
Cw_n3  n3  vss 3f
.ends bare

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd     vdd      0        {vdd}
Vring   vring    0        {vring}
Rmin    vring    vreg_min 1
Rdbl    vring    vreg_dbl 1
Vn0     n0       0        0
Vn1     n1       0        {vdd}
Vrstb   rstb     0        {vdd}
Ven     out_en   0        {vdd}

* ----------------------------------------------------------------------------
* Minimum length (0.15 um nfet, 0.35 um pfet) and twice that, each on lsring
* ----------------------------------------------------------------------------
Xmin    osc_min vreg_min 0 bare lnmos=0.15 lpmos=0.35
Xlsmin  osc_min ck_min vdd 0 lsring
Xdivmin ck_min n0 n1 rstb fb_min fbb_min vdd 0 div
Xobmin  ck_min out_en out_min vdd 0 obuf
Cfbmin  fb_min   0 15f
Cfbbmin fbb_min  0 10f
Coutmin out_min  0 200f

Xdbl    osc_dbl vreg_dbl 0 bare lnmos=0.30 lpmos=0.70
Xlsdbl  osc_dbl ck_dbl vdd 0 lsring
Xdivdbl ck_dbl n0 n1 rstb fb_dbl fbb_dbl vdd 0 div
Xobdbl  ck_dbl out_en out_dbl vdd 0 obuf
Cfbdbl  fb_dbl   0 15f
Cfbbdbl fbb_dbl  0 10f
Coutdbl out_dbl  0 200f

.ic v(osc_min)=0 v(osc_dbl)=0

* ----------------------------------------------------------------------------
* Measurement, five cycles after 40 ns, 5 ps steps (50 a cycle to 4 GHz)
* ----------------------------------------------------------------------------
.csparam half={vdd/2}
.control
tran 5p 60n 0 5p
meas tran period_min trig v(ck_min) val=$&half td=40n rise=1 targ v(ck_min) val=$&half td=40n rise=6
meas tran period_dbl trig v(ck_dbl) val=$&half td=40n rise=1 targ v(ck_dbl) val=$&half td=40n rise=6
let freq_min_mhz = 5/period_min/1e6
let freq_double_mhz = 5/period_dbl/1e6
echo "freq_min_mhz = $&freq_min_mhz"
echo "freq_double_mhz = $&freq_double_mhz"
.endc
