* DUBRA output buffer testbench
* ============================================================================
* obuf.sp  output buffer testbench at one corner
* ============================================================================

.include cells/obuf.sp

.param fck   = 960e6
.param duty  = 0.5
.param tedge = 60p
.param toff  = 24n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vsrc  vsrc 0 {vdd}
Vss   vss  0 0

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* in gets the edges of a level-shifter output from two kit inverters. en
* falls at toff through the same kind of pair, as from the logic.
Vck  ckin 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {duty/fck - tedge} {1/fck})
XMs1p cks ckin vsrc vsrc sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs1n cks ckin vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2p in  cks  vsrc vsrc sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2n in  cks  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_in in vss 3f

Ven  ens 0 pwl(0 {vdd} {toff} {vdd} {toff+100p} 0)
XMe1p eni ens vsrc vsrc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMe1n eni ens vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2p en  eni vsrc vsrc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMe2n en  eni vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Buffer and its load
* ----------------------------------------------------------------------------
Xbuf in en out vdd vss obuf
Cload out vss 200f

.option method=trap

.control
* Vectors made before the first run live in the const plot and so stay
* visible after every tran.
let vdd = @vdd[dc]
let vth = vdd/2
let tck = 1/960e6
let step = tck/50
let tstop = 34e-9
let duty_out = 0
let delay0 = 0
let vnom = vdd
let vhigh = vdd + 0.05
let vmid = vhigh/2

* ============================================================================
* Running at 960 MHz
* ============================================================================
* Cycles 6 to 15 are measured. en falls at 24 ns, and the output must stay
* put from 26 ns while in keeps running.
tran $&step $&tstop
meas tran tr6 when v(out)=$&vth rise=6
meas tran tr16 when v(out)=$&vth rise=16
meas tran tf6 when v(out)=$&vth fall=1 td=$&tr6
let out_duty_pct = 100*(tf6 - tr6)/tck
meas tran ir6 when v(in)=$&vth rise=6
meas tran if6 when v(in)=$&vth fall=1 td=$&ir6
let in_duty_pct = 100*(if6 - ir6)/tck
let added_duty_pct = out_duty_pct - in_duty_pct
let out_period_ns = (tr16 - tr6)/10*1e9
echo out_period_ns = $&out_period_ns
echo out_duty_pct = $&out_duty_pct
echo in_duty_pct = $&in_duty_pct
echo added_duty_pct = $&added_duty_pct

meas tran rise_start when v(out)='0.2*vdd' rise=6
meas tran rise_end when v(out)='0.8*vdd' rise=6
meas tran fall_start when v(out)='0.8*vdd' fall=6
meas tran fall_end when v(out)='0.2*vdd' fall=6
let rise_20_80_ps = (rise_end - rise_start)*1e12
let fall_80_20_ps = (fall_end - fall_start)*1e12
echo rise_20_80_ps = $&rise_20_80_ps
echo fall_80_20_ps = $&fall_80_20_ps

let delay0 = (tr6 - ir6)*1e12
echo in_to_out_ps = $&delay0

meas tran current avg i(vdd) from=$&tr6 to=$&tr16
let power_mw = -current*vdd*1e3
echo power_mw = $&power_mw

meas tran standby_high max v(out) from=26n to=34n
meas tran standby_current avg i(vdd) from=26n to=34n
let standby_out_mv = 1e3*standby_high
let standby_power_uw = abs(standby_current)*vdd*1e6
echo standby_out_mv = $&standby_out_mv
echo standby_power_uw = $&standby_power_uw

* ============================================================================
* Delay against supply
* ============================================================================
* The rail is raised by 50 mV for one run and then put back.
alterparam vdd = $&vhigh
reset
tran $&step 20n
meas tran tr6 when v(out)=$&vmid rise=6
meas tran ir6 when v(in)=$&vmid rise=6
let delay_supply_ps_per_v = ((tr6 - ir6)*1e12 - delay0)/0.05
echo delay_supply_ps_per_v = $&delay_supply_ps_per_v
alterparam vdd = $&vnom

* ============================================================================
* Input duty at 40 and 60 percent
* ============================================================================
foreach d 40 60
  alterparam duty = 0.$d
  reset
  tran $&step 20n
  meas tran tr6 when v(out)=$&vth rise=6
  meas tran tf6 when v(out)=$&vth fall=1 td=$&tr6
  let duty_out = 100*(tf6 - tr6)/tck
  echo out_duty_pct_at_in_$d = $&duty_out
end
.endc
