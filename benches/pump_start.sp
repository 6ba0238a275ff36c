* DUBRA pump start testbench
* ============================================================================
* pump_start.sp  Charge of the first comparisons after the pump is enabled
* ============================================================================
.include cells/pfd.sp
.include cells/cp.sp
.include cells/lpf.sp

.param period=6.25n ref_high=1.5n edge=1n lag=1.1n
.param release=20n first_fb={release + 0.92n}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd       vdd       0         {vdd}

* ib comes from vref_q across 140 kOhm of res_high_po until the bias cell exists.
Vref      vref      0         1.40
XRref     vref      ref_sense 0     sky130_fd_pr__res_high_po   w=0.35  l=139.9
Vsense    ref_sense 0         0
Fib       vdd       ib        Vsense   1

* ----------------------------------------------------------------------------
* Clocks with real edges
* ----------------------------------------------------------------------------
* ref runs from the start. fb is held low by the divider's reset and starts 1.1 ns after
* a ref edge; its first edge comes 0.92 ns after release, as in the loop bench. The pump
* is enabled at release, then in a second run 1 ns after the first fb edge.
Vref_src  ref_ideal 0         pulse(0 {vdd} {edge} 50p 50p {ref_high} {period})
XMra      ref_mid   ref_ideal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrb      ref_mid   ref_ideal 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrc      ref       ref_mid   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrd      ref       ref_mid   0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Vfb_src   fb_ideal  0         pulse(0 {vdd} {first_fb} 50p 50p {period/2} {period})
XMfa      fb_mid    fb_ideal  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfb      fb_mid    fb_ideal  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfc      fb        fb_mid    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfd      fb        fb_mid    0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Cw_ref    ref       0         5f
Cw_fb     fb        0         5f

* ----------------------------------------------------------------------------
* Detector, pump at code 5 and filter
* ----------------------------------------------------------------------------
Ven       en        0         pwl(0 0 {release} 0 {release + 0.1n} {vdd})
X1        ref fb up upb dn dnb vdd 0 pfd
Cw_up     up        0         3f
Cw_upb    upb       0         3f
Cw_dn     dn        0         3f
Cw_dnb    dnb       0         3f
X2        up upb dn dnb vdd 0 vdd 0 en 0 0 0 pump ib vdd 0 cp
Vout      pump      vctrl     0
X3        vctrl 0 lpf

.ic v(vctrl)=1.16 v(x3.plate)=1.16

.control
option reltol=1e-4
set names = ( release after )
set ratios = ( )
foreach case 1 2
  if $case = 2
    let enable = @Vfb_src[pulse][2] + 1e-9
    let ramp = vector(8)
    let ramp[0] = 0
    let ramp[1] = 0
    let ramp[2] = enable
    let ramp[3] = 0
    let ramp[4] = enable + 0.1e-9
    let ramp[5] = @Vdd[dc]
    let ramp[6] = 200e-9
    let ramp[7] = @Vdd[dc]
    alter @Ven[pwl] = ramp
  end
  tran 5p 170n 0 20p
  let enable = @Ven[pwl][2]

  * Whole comparisons start at the first ref edge after en, each over one reference period.
  let first = 1e-9 + ceil((enable - 1e-9) / 6.25e-9) * 6.25e-9
  let charges = vector(22)
  let index = 0
  while index lt 22
    let from = first - 1e-9 + index * 6.25e-9
    let to = from + 6.25e-9
    set from_v = "$&from"
    set to_v = "$&to"
    meas tran charge integ i(Vout) from=$from_v to=$to_v
    let charges[index] = charge * 1e15
    let index = index + 1
  end
  let latch_end = first - 1e-9
  set enable_v = "$&enable"
  set latch_v = "$&latch_end"
  meas tran latched integ i(Vout) from=$enable_v to=$latch_v
  let latched_fc = latched * 1e15
  set suffix = _fc
  let index = 0
  while index lt 10
    let number = index + 1
    let value = charges[index]
    echo "$names[$case]_charge$&number$suffix = $&value"
    let index = index + 1
  end

  * The last three comparisons are the settled reference.
  let settled = mean(charges[19,21])
  let ratio = charges[0,9] / settled
  let worst = vecmin(ratio)
  if vecmax(ratio) - 1 gt 1 - worst
    let worst = vecmax(ratio)
  end
  echo "$names[$case]_first_charge_ratio = $&worst"
  echo "$names[$case]_settled_charge_fc = $&settled"
  echo "$names[$case]_latched_charge_fc = $&latched_fc"
  set ratios = ( $ratios $&worst )
end
let first_charge_ratio = $ratios[1]
if abs($ratios[2] - 1) gt abs($ratios[1] - 1)
  let first_charge_ratio = $ratios[2]
end
echo "first_charge_ratio = $&first_charge_ratio"
.endc
