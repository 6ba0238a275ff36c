* ring start testbench: regulator enable to a running fb at 960 MHz, preset held
* ============================================================================
* ring_start.sp  Ring start from standby, both temperature ends
* ============================================================================

.include cells/bias.sp
.include cells/cp.sp
.include cells/lpf.sp
.include cells/ldo.sp
.include cells/ring.sp
.include cells/lsring.sp
.include cells/div.sp
.include cells/obuf.sp

* ----------------------------------------------------------------------------
* Timing and codes
* ----------------------------------------------------------------------------
* ring_en, rstb and out_en rise together at ten, on a strobe edge, so the
* crystal frames of 25 ns start there. awake = 1 holds them high from the
* start, for the band search.
.param ten = 5n
.param frame = 25n
.param stop = 180n
.csparam stop = {stop}
.param awake = 0
.param band = 0
.param bit0 = {band - 2*floor(band/2)}
.param bit1 = {floor(band/2) - 2*floor(band/4)}
.param bit2 = {floor(band/4)}
.csparam ten = {ten}
.csparam frame = {frame}
.csparam half = {vdd/2}
.option method=trap

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vdd     vdd      0        {vdd}
Vbias   bias_en  0        {vdd}
Xbias   bias_en ib_cp ib_ldor ib_ldoq ib_dly ib_dcc vref_q vdd 0 bias
XMrldoq ib_ldoq ib_ldoq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrdly  ib_dly  ib_dly  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrdcc  ib_dcc  ib_dcc  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Logic levels, through the logic's output resistance
* ----------------------------------------------------------------------------
Vwake   wake_src 0        pwl(0 {vdd*awake} {ten} {vdd*awake} {ten + 100p} {vdd})
Rwake   wake_src wake     500
Vband0  band0    0        {vdd*bit0}
Vband1  band1    0        {vdd*bit1}
Vband2  band2    0        {vdd*bit2}
Vn0     n0       0        0
Vn1     n1       0        {vdd}
Vicp0   icp0     0        {vdd}
Vicp1   icp1     0        0
Vicp2   icp2     0        {vdd}
Vicp3   icp3     0        0
Vpump   pump_en  0        0
Vpreset preset   0        {vdd}

* The PFD sits in reset while fb is stopped, so up and dn are low.
Vup     up       0        0
Vupb    upb      0        {vdd}
Vdn     dn       0        0
Vdnb    dnb      0        {vdd}

* ----------------------------------------------------------------------------
* Pump in preset, filter, regulator, ring and its loads
* ----------------------------------------------------------------------------
Xcp     up upb dn dnb icp0 icp1 icp2 icp3 pump_en preset 0 0 vctrl ib_cp vdd 0 cp
Xlpf    vctrl 0 lpf
Xldo    wake vctrl vreg ib_ldor vdd 0 ldo
Xring   band0 band1 band2 osc vreg 0 ring
Xls     osc ck vdd 0 lsring
Xdiv    ck n0 n1 wake fb fbb vdd 0 div
Xobuf   ck wake clkout vdd 0 obuf
Cfb     fb       0        15f
Cfbb    fbb      0        10f
Cout    clkout   0        200f

* The ring can rest at its metastable point, so one node starts low.
.ic v(osc)=0

.control
foreach celsius -40 125
  if $celsius < 0
    set end = cold
  else
    set end = hot
  end

  * ---- band search at vmid ---------------------------------------------------
  * Bands fall in frequency as the code rises, so the search walks from band 3
  * until 960 MHz lies between two neighbours and keeps the nearer. Each band
  * runs awake for 30 ns and its rate comes from five ring cycles after 10 ns.
  * A band that gives no rate ends the walk with best_band at -1.
  alterparam awake = 1
  let rates = vector(8)*0 - 1
  let best_band = -1
  let code = 3
  let step = 0
  let steps = 0
  while steps < 8
    alterparam band = $&code
    reset
    option temp=$celsius
    tran 20p 30n 0 20p
    let t1 = -1
    let t6 = -1
    meas tran t1 when v(ck)=$&half rise=1 td=10n
    meas tran t6 when v(ck)=$&half rise=6 td=10n
    if t1 le 0
      break
    end
    if t6 le t1
      break
    end
    let rates[$&code] = 5/(t6 - t1)
    if step eq 0
      let step = 1
      if rates[$&code] < 960e6
        let step = -1
      end
    end
    let previous = code - step
    if previous ge 0
      if previous le 7
        if rates[$&previous] > 0
          if (rates[$&code] - 960e6)*(rates[$&previous] - 960e6) le 0
            let best_band = code
            if abs(rates[$&previous] - 960e6) < abs(rates[$&code] - 960e6)
              let best_band = previous
            end
            break
          end
        end
      end
    end
    let best_band = code
    let code = code + step
    if code < 0
      break
    end
    if code > 7
      break
    end
    let steps = steps + 1
  end
  let band_$end = best_band
  print band_$end

  * ---- start from standby with the chosen band ------------------------------
  alterparam awake = 0
  alterparam band = $&best_band
  reset
  option temp=$celsius
  tran 20p $&stop 0 20p

  * rising fb edges after ten, counted first so that no measure runs past
  * the last one
  let length_all = length(time)
  let last_index = length_all - 1
  let before_last = length_all - 2
  let above = v(fb) gt $&half
  let rising = (above[1,$&last_index] - above[0,$&before_last]) gt 0.5
  let rising = rising * (time[1,$&last_index] gt ten)
  let count = floor(mean(rising)*length(rising) + 0.5)
  let edges = vector($&count)
  let index = 1
  while index le count
    meas tran edge when v(fb)=$&half rise=$&index td=$&ten
    let slot = index - 1
    let edges[$&slot] = edge
    let index = index + 1
  end
  let fb_edges_$end = count
  print fb_edges_$end

  * first frame with three or more fb edges
  let ring_start_ns_$end = -1
  let first = 0
  while first < 7
    let low = ten + first*frame
    let high = low + frame
    let inside = (edges ge low) * (edges lt high)
    let n_inside = mean(inside)*length(inside)
    if n_inside ge 3
      let ring_start_ns_$end = (high - ten)*1e9
      break
    end
    let first = first + 1
  end
  let first_fb_ns_$end = (edges[0] - ten)*1e9

  * settling of the fb period to 1 % of its final value, the mean of the
  * last four periods; the drift from the four before shows that it is final
  let top = count - 1
  let periods = vector($&top)
  let later = vector($&top)
  let slot = 0
  while slot < top
    let next = slot + 1
    let periods[$&slot] = edges[$&next] - edges[$&slot]
    let later[$&slot] = edges[$&next]
    let slot = slot + 1
  end
  let tail_from = top - 4
  let tail_to = top - 1
  let final = mean(periods[$&tail_from,$&tail_to])
  let outside = abs(periods/final - 1) gt 0.01
  let fb_settle_ns_$end = (vecmax(later*outside) - ten)*1e9
  let fb_final_mhz_$end = 1e-6/final
  let before_from = top - 8
  let before_to = top - 5
  let fb_tail_drift_pct_$end = (mean(periods[$&before_from,$&before_to])/final - 1)*100
  print first_fb_ns_$end ring_start_ns_$end fb_settle_ns_$end fb_final_mhz_$end fb_tail_drift_pct_$end
end
.endc
