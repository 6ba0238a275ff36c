* DUBRA ring and lsring at one band and control voltage
* ============================================================================
* ring.sp  Ring frequency and current on the ring regulator
* ============================================================================

.include cells/bias.sp
.include cells/ldo.sp
.include cells/lpf.sp
.include cells/ring.sp
.include cells/lsring.sp
.include cells/div.sp
.include cells/obuf.sp

.param band=0 vctrl=1.15
.param tsettle=200n

.param bit0={band - 2*floor(band/2)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit2={floor(band/4)}
.csparam half={vdd/2}
.csparam tsettle={tsettle}
.option method=trap

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd     vdd      0        {vdd}
Vls     vdd      vdd_ls   0
Vdiv    vdd      vdd_div  0

Ven     en       0        {vdd}

* ----------------------------------------------------------------------------
* Bias, loop filter and ring regulator
* ----------------------------------------------------------------------------
* vctrl is set through the filter resistance and held by the filter itself.
* Unused bias outputs feed diode receivers.
Xbias   en ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd 0 bias
XMrcp   ib_cp   ib_cp   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrldoq ib_ldoq ib_ldoq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrdly  ib_dly  ib_dly  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrdcc  ib_dcc  ib_dcc  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vctrl   vset     0        {vctrl}
Rctrl   vset     vctrl    3.8k
Xlpf    vctrl 0 lpf
Xldo    en vctrl vreg_out ib_ldor vdd 0 ldo
Vring   vreg_out vreg     0

* ----------------------------------------------------------------------------
* Band code and divider controls, at logic levels
* ----------------------------------------------------------------------------
Vband0  band0    0        {vdd*bit0}
Vband1  band1    0        {vdd*bit1}
Vband2  band2    0        {vdd*bit2}
Vn0     n0       0        0
Vn1     n1       0        {vdd}
Vrstb   rstb     0        {vdd}
Vouten  out_en   0        {vdd}

* ----------------------------------------------------------------------------
* Ring, level shifter and their loads
* ----------------------------------------------------------------------------
Xring   band0 band1 band2 osc vreg 0 ring
Xls     osc ck vdd_ls 0 lsring
Xdiv    ck n0 n1 rstb fb fbb vdd_div 0 div
Xobuf   ck out_en clkout vdd 0 obuf
Cfb     fb       0        15f
Cfbb    fbb      0        10f
Cout    clkout   0        200f

* The ring can rest at its metastable point, so one node starts low.
.ic v(osc)=0

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* A short coarse run estimates the rate from the mean slew of ck, and a band
* below 200 MHz gets a longer one. The measured run takes 50 steps a cycle
* and is repeated once when the estimate was low, because the regulator can
* still be recovering from the start of a fast band at 30 ns.
.control
tran 25p 30n 0 25p
let slope = abs(deriv(v(ck)))
meas tran slew avg slope from=15n to=30n
let rate = slew/(4*half)
if rate < 200e6
  let tlong = tsettle + 400e-9
  set tlong = "$&tlong"
  tran 250p $tlong 0 250p
  let slope = abs(deriv(v(ck)))
  meas tran slew avg slope from=$&tsettle to=$tlong
  let rate = max(slew/(4*half), 5e6)
end
let step = 1/(50*rate)
let stop = tsettle + 10/rate
set step = "$&step"
set stop = "$&stop"
tran $step $stop 0 $step

meas tran rise1 when v(ck)=$&half rise=1 td=$&tsettle
meas tran rise6 when v(ck)=$&half rise=6 td=$&tsettle
let cycle = (rise6 - rise1)/5
if cycle < 50*$step
  let step = cycle/55
  let stop = tsettle + 10*cycle
  set step = "$&step"
  set stop = "$&stop"
  tran $step $stop 0 $step
end

meas tran rise1 when v(ck)=$&half rise=1 td=$&tsettle
meas tran fall1 when v(ck)=$&half fall=1 td=$&rise1
meas tran rise6 when v(ck)=$&half rise=6 td=$&tsettle
meas tran iring avg i(Vring) from=$&rise1 to=$&rise6
meas tran ils   avg i(Vls)   from=$&rise1 to=$&rise6
meas tran idiv  avg i(Vdiv)  from=$&rise1 to=$&rise6
meas tran vmean avg v(vreg)  from=$&rise1 to=$&rise6

let freq_mhz  = 5/(rise6 - rise1)/1e6
let duty_pct  = 100*(fall1 - rise1)*freq_mhz*1e6
let ring_ua   = iring*1e6
let ring_mw   = iring*2*half*1e3
let lsring_ua = ils*1e6
let div_ua    = idiv*1e6
let vreg_v    = vmean
let steps     = (rise6 - rise1)/5/$step
echo "freq_mhz = $&freq_mhz"
echo "duty_pct = $&duty_pct"
echo "vreg_v = $&vreg_v"
echo "ring_ua = $&ring_ua"
echo "ring_mw = $&ring_mw"
echo "lsring_ua = $&lsring_ua"
echo "div_ua = $&div_ua"
echo "steps_per_cycle = $&steps"
.endc
