* DUBRA divider testbench
* ============================================================================
* div.sp  divider testbench at one corner
* ============================================================================

.include cells/div.sp

.param fck    = 960e6
.param duty   = 0.5
.param tedge  = 60p
.param trst   = 2n
.param tlogic = 100p
.param n0a = 0  n0b = 0  n0c = 0  n0d = 0  n0e = 0
.param n1a = 1  n1b = 1  n1c = 1  n1d = 1  n1e = 1
.param th1 = 1u  th2 = 2u  th3 = 3u  th4 = 4u
.param ftop   = 0
.csparam ftop = {ftop}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The sources below run from their own rail, so i(Vdd) is the divider alone.
Vdd     vdd  0 {vdd}
Vsrc    vsrc 0 {vdd}
Vss     vss  0 0

* ----------------------------------------------------------------------------
* Clock source
* ----------------------------------------------------------------------------
* Two kit inverters give ck the edges of a level-shifter output.
Vck  ckin 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {duty/fck - tedge} {1/fck})
XMs1p cks ckin vsrc vsrc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs1n cks ckin vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2p ck  cks  vsrc vsrc sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2n ck  cks  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ck ck vss 3f

* ----------------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------------
* Ratio bits and reset change through kit inverter pairs, as from the
* 40 MHz logic.
Vn0 n0s 0 pwl(0 {vdd*n0a} {th1} {vdd*n0a} {th1+tlogic} {vdd*n0b}
+ {th2} {vdd*n0b} {th2+tlogic} {vdd*n0c} {th3} {vdd*n0c} {th3+tlogic} {vdd*n0d}
+ {th4} {vdd*n0d} {th4+tlogic} {vdd*n0e})
Vn1 n1s 0 pwl(0 {vdd*n1a} {th1} {vdd*n1a} {th1+tlogic} {vdd*n1b}
+ {th2} {vdd*n1b} {th2+tlogic} {vdd*n1c} {th3} {vdd*n1c}
+ {th3+tlogic} {vdd*n1d} {th4} {vdd*n1d} {th4+tlogic} {vdd*n1e})
Vrs rss 0 pwl(0 0 {trst} 0 {trst+tlogic} {vdd})
XMl1p n0i n0s vsrc vsrc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl1n n0i n0s vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl2p n0  n0i vsrc vsrc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl2n n0  n0i vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl3p n1i n1s vsrc vsrc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl3n n1i n1s vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl4p n1  n1i vsrc vsrc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl4n n1  n1i vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl5p rsi rss vsrc vsrc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl5n rsi rss vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl6p rstb rsi vsrc vsrc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMl6n rstb rsi vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------
* Plain capacitors stand in for the pfd and bbpd inputs.
Xdiv ck n0 n1 rstb fb fbb vdd vss div
Cfb  fb  vss 15f
Cfbb fbb vss 10f

.option method=trap

.control
* Vectors made before the first run live in the const plot and so stay
* visible after every tran.
let vdd = @vdd[dc]
let vth = vdd/2
let nn = 0
let b0 = 0
let b1 = 0
let f = 0
let fstep = 0
let fgood = 0
let fmax = 0
let tck = 0
let step = 0
let tstop = 0
let runs = 0
let good = 0
let errors = 0
let count = 0
let j = 0
let jn = 0
let from = 0
let code = 0
let held = 0
let periods = vector(40)*0
let vnom = vdd
let vset = vdd
let delays = vector(2)*0

* ============================================================================
* Each ratio at the ring's top
* ============================================================================
* With ftop set (the top of band 0 at the window's top), each ratio runs at
* that ck with 40, 50 and 60 percent duty, fb periods 2 to 8 must each last
* N ck cycles, and the deck ends here.
if ftop gt 0
  let tck = 1/ftop
  let step = tck/50
  alterparam fck = $&ftop
  let nn = 4
  while nn le 6
    let b0 = nn eq 5
    let b1 = nn eq 6
    let tstop = 3e-9 + 10*nn*tck
    alterparam n0a = $&b0
    alterparam n1a = $&b1
    let errors = 0
    foreach d 40 50 60
      alterparam duty = 0.$d
      reset
      tran $&step $&tstop
      let hi = v(fb) gt vth
      let last = length(hi) - 1
      let before = last - 1
      let edges = hi[1,$&last]*(1 - hi[0,$&before])
      let count = mean(edges)*length(edges)
      let good = count ge 9
      let j = 2
      while (j le 8) and (good gt 0)
        let jn = j + 1
        meas tran ta when v(fb)=$&vth rise=$&j
        meas tran tb when v(fb)=$&vth rise=$&jn
        if abs((tb - ta)/tck - nn) gt 0.2
          let good = 0
        end
        let j = j + 1
      end
      let errors = errors + 1 - good
    end
    echo top_errors_n$&nn = $&errors
    let nn = nn + 1
  end
  let top = ftop/1e6
  echo top_mhz = $&top
  quit
end

* ============================================================================
* Each ratio at its own ck
* ============================================================================
* fb periods 3 to 10 are checked one by one. Period 1 must start on the
* first ck edge after rstb rises, and fb must stay low before it.
let nn = 4
while nn le 6
  let b0 = nn eq 5
  let b1 = nn eq 6
  let f = nn*160e6
  let tck = 1/f
  let step = tck/50
  let tstop = 3e-9 + 12*nn*tck
  alterparam fck = $&f
  alterparam duty = 0.5
  alterparam n0a = $&b0
  alterparam n1a = $&b1
  reset
  tran $&step $&tstop

  let hi = v(fb) gt vth
  let last = length(hi) - 1
  let before = last - 1
  let edges = hi[1,$&last]*(1 - hi[0,$&before])
  let count = mean(edges)*length(edges)
  let errors = 0
  if count lt 11
    let errors = 8
  else
    let j = 3
    while j le 10
      let jn = j + 1
      meas tran ta when v(fb)=$&vth rise=$&j
      meas tran tb when v(fb)=$&vth rise=$&jn
      if abs((tb - ta)/tck - nn) gt 0.2
        let errors = errors + 1
      end
      let j = j + 1
    end
    meas tran t3 when v(fb)=$&vth rise=3
    meas tran t11 when v(fb)=$&vth rise=11
    let period = (t11 - t3)/8*1e9
    echo period_ns_n$&nn = $&period

    meas tran tck0 when v(ck)=$&vth rise=1
    meas tran tr6 when v(fb)=$&vth rise=6
    let delay = (tr6 - tck0 - floor((tr6 - tck0)/tck)*tck)*1e12
    echo ck_to_fb_ps_n$&nn = $&delay
    let from = tr6 - tck
    meas tran tfbb when v(fbb)=$&vth fall=1 td=$&from
    let skew = abs(tfbb - tr6)*1e12
    echo fb_fbb_skew_rise_ps_n$&nn = $&skew
    meas tran tf6 when v(fb)=$&vth fall=1 td=$&tr6
    let from = tf6 - tck
    meas tran tbr when v(fbb)=$&vth rise=1 td=$&from
    let skew = abs(tbr - tf6)*1e12
    echo fb_fbb_skew_fall_ps_n$&nn = $&skew

    meas tran current avg i(vdd) from=$&t3 to=$&t11
    let power = -current*vdd*1e6
    echo power_uw_n$&nn = $&power

    meas tran trise when v(rstb)=$&vth rise=1
    meas tran tr1 when v(fb)=$&vth rise=1
    meas tran ckhi when v(ck)=$&vth rise=1 td=$&trise
    let late = (tr1 - ckhi)*1e12
    echo first_fb_after_ck_ps_n$&nn = $&late
    meas tran reset_fb max v(fb) from=0 to=$&trise
    echo reset_fb_max_v_n$&nn = $&reset_fb
  end
  echo period_errors_n$&nn = $&errors
  let nn = nn + 1
end

meas tran ckhigh when v(ck)=$&vth rise=2
meas tran cklow when v(ck)=$&vth fall=2
let ckduty = 100*(cklow - ckhigh)/tck
echo ck_duty_pct = $&ckduty

* ============================================================================
* Delay against supply
* ============================================================================
* Ratio 6 at 960 MHz, with the rail 50 mV up for the second run and then
* put back. Both ck and the divider move with it, as they do on chip.
let tck = 1/960e6
let step = tck/50
let tstop = 3e-9 + 8*6*tck
alterparam fck = 960e6
alterparam duty = 0.5
alterparam n0a = 0
alterparam n1a = 1
let j = 0
while j le 1
  let vset = vnom + j*0.05
  let vth = vset/2
  alterparam vdd = $&vset
  reset
  tran $&step $&tstop
  meas tran tck0 when v(ck)=$&vth rise=1
  meas tran tr6 when v(fb)=$&vth rise=6
  let delays[j] = tr6 - tck0 - floor((tr6 - tck0)/tck)*tck
  let j = j + 1
end
alterparam vdd = $&vnom
let vth = vnom/2
let sensitivity = (delays[1] - delays[0])/0.05*1e12
echo delay_supply_ps_per_v = $&sensitivity

* ============================================================================
* Top speed per ratio
* ============================================================================
* Steps of 100 MHz up from 1 GHz, then 25 MHz past the last good step.
* A run passes when fb periods 2 to 8 each last exactly N ck cycles.
let nn = 4
while nn le 6
  let b0 = nn eq 5
  let b1 = nn eq 6
  alterparam n0a = $&b0
  alterparam n1a = $&b1
  let f = 1e9
  let fstep = 100e6
  let fgood = 0
  let runs = 0
  while runs lt 16
    let tck = 1/f
    let step = tck/50
    let tstop = 3e-9 + 10*nn*tck
    alterparam fck = $&f
    reset
    tran $&step $&tstop
    let hi = v(fb) gt vth
    let last = length(hi) - 1
    let before = last - 1
    let edges = hi[1,$&last]*(1 - hi[0,$&before])
    let count = mean(edges)*length(edges)
    let good = count ge 9
    let j = 2
    while (j le 8) and (good gt 0)
      let jn = j + 1
      meas tran ta when v(fb)=$&vth rise=$&j
      meas tran tb when v(fb)=$&vth rise=$&jn
      if abs((tb - ta)/tck - nn) gt 0.2
        let good = 0
      end
      let j = j + 1
    end
    if good gt 0
      let fgood = f
      let f = f + fstep
    else
      if (fstep lt 50e6) or (fgood eq 0)
        break
      end
      let fstep = 25e6
      let f = fgood + fstep
    end
    if f gt 2.0001e9
      break
    end
    let runs = runs + 1
  end
  let fmax = fgood/1e6
  echo fmax_mhz_n$&nn = $&fmax
  let nn = nn + 1
end

* ============================================================================
* Clock duty at 1.5 GHz
* ============================================================================
* Each ratio at 40 and 60 percent ck duty, counted as above.
let errors = 0
let f = 1.5e9
let tck = 1/f
let step = tck/50
alterparam fck = $&f
let nn = 4
while nn le 6
  let b0 = nn eq 5
  let b1 = nn eq 6
  let tstop = 3e-9 + 10*nn*tck
  alterparam n0a = $&b0
  alterparam n1a = $&b1
  foreach d 40 60
    alterparam duty = 0.$d
    reset
    tran $&step $&tstop
    let hi = v(fb) gt vth
    let last = length(hi) - 1
    let before = last - 1
    let edges = hi[1,$&last]*(1 - hi[0,$&before])
    let count = mean(edges)*length(edges)
    let good = count ge 9
    let j = 2
    while (j le 8) and (good gt 0)
      let jn = j + 1
      meas tran ta when v(fb)=$&vth rise=$&j
      meas tran tb when v(fb)=$&vth rise=$&jn
      if abs((tb - ta)/tck - nn) gt 0.2
        let good = 0
      end
      let j = j + 1
    end
    let errors = errors + 1 - good
  end
  let nn = nn + 1
end
echo duty_40_60_failures_1500mhz = $&errors

* ============================================================================
* Ratio hop and hold
* ============================================================================
* ck runs at 800 MHz and its rising edge k is near 0.38 + 1.25 k ns. Each
* change reaches the pins on an edge where the running cycle decides its
* length: 01 to 10 on edge 24, 10 to 11 on edge 47, 11 to 00 on edge 67 and
* 00 to 10 on edge 83. Every cycle must last the ratio on n at its own
* starting fb edge, and 11 keeps the ratio before it.
alterparam fck = 800e6
alterparam duty = 0.5
alterparam n0a = 1
alterparam n1a = 0
alterparam n0b = 0
alterparam n1b = 1
alterparam n0c = 1
alterparam n1c = 1
alterparam n0d = 0
alterparam n1d = 0
alterparam n0e = 0
alterparam n1e = 1
alterparam th1 = 30.27n
alterparam th2 = 59.02n
alterparam th3 = 84.02n
alterparam th4 = 104.02n
reset
let tck = 1/800e6
let step = tck/50
tran $&step 138n

let hi = v(fb) gt vth
let last = length(hi) - 1
let before = last - 1
let edges = hi[1,$&last]*(1 - hi[0,$&before])
let count = mean(edges)*length(edges)
let errors = 0
let held = 0
let j = 1
while j lt count
  let jn = j + 1
  meas tran ta when v(fb)=$&vth rise=$&j
  meas tran tb when v(fb)=$&vth rise=$&jn
  meas tran n0v find v(n0) at=$&ta
  meas tran n1v find v(n1) at=$&ta
  let code = 2*(n1v gt vth) + (n0v gt vth)
  if code lt 3
    let held = 4 + code
  end
  let periods[j - 1] = (tb - ta)/tck
  if abs(periods[j - 1] - held) gt 0.2
    let errors = errors + 1
  end
  let j = j + 1
end
let cycles = count - 1
print periods
echo hop_cycles = $&cycles
echo hop_errors = $&errors
.endc
