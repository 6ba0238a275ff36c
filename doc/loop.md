# DUBRA loop design

## 1. Design

The loop compares the quadrupler's 160 MHz reference with the divided ring at every ratio.
The ring's gain is measured as the relative gain K = d ln f / dV at vmid ± 0.1 V, so the
oscillator gain in hertz per volt is K f. With a series R and C1 and a small C2, the open loop
crosses unity near

    2 π fc = s Icp R K f / N = s Icp R K fref

where s is the slope of the PFD and pump around zero phase error, in units of Icp. Because f is
N fref, the ratio drops out, and one pump code serves every ratio while K stays the same. The
zero and pole sit at fc/8 and 8 fc, so C1 and C2 follow from R alone.

## 2. Measured inputs

The loop values below were set from the figures in this table. Each is from the schematic.

| Quantity                                  | Value at tt, 25 °C, 1.8 V | Run                                        |
|-------------------------------------------|---------------------------|--------------------------------------------|
| K at vmid, ratio 4 (band 6)               | 2.048 /V                  | `make plots` (ring tuning sweep)           |
| K at vmid, ratio 5 (band 4)               | 2.053 /V                  | `make plots` (ring tuning sweep)           |
| K at vmid, ratio 6 (band 3)               | 2.056 /V                  | `make plots`, and the loop bench's search  |
| Kvco at 960 MHz                           | 1.97 GHz/V                | from K f                                   |
| PFD and pump slope s                      | 1.30 to 1.41              | benches/pfd.sp, every corner               |
| Icp at code 5                             | 24.85 µA                  | benches/cp.sp, tt                          |

The plan assumed K of 3 /V. The ring measures about two thirds of that at vmid, so the pump
current that gives the plan's crossover is higher than the plan's gain would suggest, and the
measured slope s of about 1.38 brings it back down.

## 3. Loop values

The values below hold at every ratio at typical. The loop bench repeats the pump code
calculation at each corner from its own measured K.

| Quantity            | Value                     |
|---------------------|---------------------------|
| Crossover fc        | 7 MHz                     |
| R                   | 3.8 kΩ (res_high_po)      |
| C1                  | 48 pF (cap_mim_m3_1)      |
| C2                  | 0.75 pF (cap_mim_m3_1)    |
| Zero, pole          | 0.87 MHz, 56 MHz          |
| Icp wanted          | 25.6 µA                   |
| Icp code, N = 4     | 5                         |
| Icp code, N = 5     | 5                         |
| Icp code, N = 6     | 5                         |

The pump code is round(Icp / 4 µA) − 1, with Icp = 2 π fc / (s R K fref) and s taken as
1.38. Phase margin and bandwidth over corners are figures of the model, which is not built
yet, so they are not given here.

### 3.1 Values on the extracted ring

The ring is simulated from its extraction in every bench that holds it (DUBRA ring layout). The
extracted ring runs at 0.60 to 0.92 of the schematic without wire loads, slowest in band 0, so
each ratio's band moves up by one code at typical, but its relative gain near vmid hardly moves.
The gains and codes that the logic chose in the model bench's cold start at typical
(`make model-params`, extracted ring) are listed below.

| Ratio | Band | K at vmid | Pump code | Crossover | Phase margin |
|-------|------|-----------|-----------|-----------|--------------|
| N = 4 | 5    | 1.99 /V   | 7         | 6.91 MHz  | 61.5°        |
| N = 5 | 3    | 2.15 /V   | 6         | 6.54 MHz  | 62.2°        |
| N = 6 | 2    | 2.13 /V   | 7         | 7.38 MHz  | 60.5°        |

K stays within 5 % of the schematic's 2.05 /V, so R, C1 and C2 are kept. The logic's pump-code
constant follows the fitted pump charge and preset step: PUMP_GAIN is 804 from the extracted
fit, against 797 from the schematic, and the logic bench passes every case with it. The loop bench
still sets its own pump code by the rule above (s of 1.38), which gives code 5 at typical.

## 4. Closing the loop

The loop was first closed with behavioural stand-ins for every block in
benches/loop_dev.py, then each block was swapped for its transistor cell and the loop was run
again at typical. The runs are listed in the table below. Each ran 1.5 µs from the development deck's preset
codes and a phase error.

| Blocks on transistors                  | First error | Mean error, last 0.5 µs | Spread, last 0.5 µs | CPU time     |
|----------------------------------------|-------------|-------------------------|---------------------|--------------|
| none (every block BEHAVIOURAL)         | 1437 ps     | -0.6 ps                 | 4 ps                | not recorded |
| div                                    | 666 ps      | -0.5 ps                 | 3 ps                | 7.7 min      |
| div, lpf                               | 666 ps      | -0.6 ps                 | 4 ps                | not recorded |
| div, lpf, pfd, cp                      | 911 ps      | -9.6 ps                 | 2 ps                | 21.4 min     |
| div, lpf, pfd, cp, ring (band 0)       | -1194 ps    | -641 ps                 | 2042 ps             | 27.3 min     |
| div, lpf, pfd, cp, ring (band 3)       | 2640 ps     | -9.9 ps                 | 2 ps                | 25.8 min     |
| div, lpf, pfd, cp, ring, quad          | -787 ps     | -11.0 ps                | 9 ps                | 59.6 min     |
| lpf, div, pfd, cp, ring, quad, bbpd    | -794 ps     | 6.7 ps                  | 699 ps              | 39.5 min     |

The ring's first run used the development deck's default band 0, which runs at 2.16 GHz at
vmid, so the loop ran to the bottom of the window and could not lock. That was a setup error of
the run, not a fault of the swap, and the run at band 3 locked. The spread of the last row is the
quadrupler's untrimmed edge error, about ±350 ps, since that run used mid codes (dcc 64, dly
384). The quadrupler's own run used the codes that the loop bench's trim search found at tt
(dcc 83, dly 474). The runs were
`python3 benches/loop_dev.py --transistor BLOCKS --dir DIR` at tt, and the figures above were
read from each run's waves.txt with benches/measure.py. The last row ran with KLU and 20 ps steps
(`--options klu --maxstep 20e-12`), the others with the default solver and 10 ps steps, so CPU
times compare only within those groups.

No swap broke the loop. The whole transistor loop of the last row took 39.5 minutes of CPU for
1.5 µs. The loop bench of section 5 runs it for about 1 µs from its measured lock point, which
stays under 30 minutes a corner, so the specification's two-run form is not used.

## 5. Loop bench

The loop bench (`python3 benches/corner.py loop`) runs the whole IP of levels/dubra.sp on
transistors at 960 MHz at every corner. It first finds the codes and the start point as the
sequencer would, on the block decks at the same corner, in the order below.

| Step                          | Deck                                                        | Result |
|-------------------------------|-------------------------------------------------------------|--------|
| Trim search at 0.4 V pk-pk    | quadrupler with its regulator and bias, PFD with fb held low (section 7) | dly, dcc, node voltages at the start of the kept trial's measured crystal cycle |
| Band search at vmid           | ring on its regulator, lsring loaded by div and obuf (the ring bench's deck), from band 0 to the first band below 960 MHz | band |
| Gain at vmid ± 0.1 V          | as above                                                    | K, and the pump code of section 3 |
| Lock point                    | as above, a parabola through the three levels, then a secant search at the point itself | vlock, with the ring within 0.02 % of 960 MHz |
| Divider release, ring state   | as above, at vlock                                          | time from the release to the first fb edge, node voltages of ring, lsring, regulator and obuf |
| Filter                        | AC run of the filter cell at 1 MHz                          | R, C1 and C2 |
| Pump                          | DC run of the pump at its code, vctrl held at vlock         | up and down currents |

The lock point is searched on the ring itself because ln f bends over the window. The chord
through vmid ± 0.1 V gave 1.1571 V at tt, 8.5 mV above the ring's own 960 MHz point.

The run starts from the saved node voltages, with both filter nodes at vlock and the divider held.
The PFD starts with up latched, as it is while the divider is held. The ring's state is taken at
the instant which makes the divider's first fb edge, released half a ck cycle after a ck edge,
rise 1 ns after a reference edge (fb late). The pump is enabled 1 ns before the next reference
edge, so the first comparison delivers no charge. The run then lasts

    3 τf + τs ln(A / 6 ps) + 10 crystal cycles,    A = 0.21 × 1 ns + 96 ps/mV × 3 mV

where τs and τf are the slow and fast time constants of the type-II loop, from the measured
R C1 and the crossover given by the measured K and Icp with a PFD slope of 1.38. The loop is
locked when each of the last ten crystal cycles holds exactly four fb edges, the mean phase error
of each cycle moves less than 5 ps over them, and lockdet gives win = 1 in each. The static phase
error is the mean over the four edge indices over the same cycles, and the power is drawn from
vdd over them.

The results below are from the schematic, from `signoff sim signoff/dubra.toml loop --corner C
--out build/final/loop_C` on the whole IP with lockdet. CPU times are user time from
/usr/bin/time, with the machine shared by other runs, which moved the same quadrupler run by up
to a third.

| Quantity                                  | tt                  | ss                  | ff                  |
|-------------------------------------------|---------------------|---------------------|---------------------|
| Band, pump code                           | 3, 5                | 2, 5                | 5, 5                |
| Trim codes dly, dcc                       | 630, 100            | 215, 97             | 915, 96             |
| vlock (ring's own 960 MHz point)          | 1.1567 V            | 1.1855 V            | 1.1557 V            |
| K at vmid ± 0.1 V, at vlock               | 2.085, 2.06 /V      | 2.098, 1.996 /V     | 2.049, 2.027 /V     |
| R, C1, C2                                 | 3.800 kΩ, 48.01 pF, 0.75 pF | 4.543 kΩ, 53.66 pF, 0.84 pF | 3.185 kΩ, 42.63 pF, 0.66 pF |
| Icp up, down                              | 23.95, 23.89 µA     | 20.76, 20.66 µA     | 27.79, 27.80 µA     |
| τs, τf                                    | 154.2, 28.28 ns     | 218.1, 25.65 ns     | 102.8, 32.98 ns     |
| Run length after the pump's enable        | 1016 ns             | 1291 ns             | 803 ns              |
| Divider release to first fb, ck to fb     | 801, 281 ps         | 897, 376 ps         | 741, 220 ps         |
| Phase step                                | 1005 ps             | 999 ps              | 1001 ps             |
| Start error of vctrl, plate (±3 mV)       | 1.72, 0.07 mV       | 2.69, 0.07 mV       | 1.35, 0.09 mV       |
| vctrl settled, against vlock (±0.3 %)     | 1.1574 V, +0.055 %  | 1.1863 V, +0.068 %  | 1.1562 V, +0.039 %  |
| fb edges a cycle, cycles with win = 1     | 4, 10 of 10         | 4, 10 of 10    | 4, 10 of 10         |
| Drift over the last ten cycles (< 5 ps)   | 7.92 ps             | 0.96 ps             | 5.24 ps             |
| Locked                                    | 0                   | 1                   | 0                   |
| Static phase error                        | 17.6 ps             | 35.4 ps             | 17.1 ps             |
| Power                                     | 6.20 mW             | 5.83 mW             | 6.90 mW             |
| Model error (≤ 20 %), worst cycle         | 2.39 %, 4 of 40     | 2.90 %, 49 of 51    | 1.76 %, 3 of 31     |
| CPU of the IP run, of the bench           | 21.4, 24.1 min      | 24.0, 26.9 min      | 22.0, 25.9 min      |

Every cycle of the lock window holds four fb edges and win = 1 at all three corners, but the
loop is judged locked at ss only. At tt and ff the cycle means wander by 5 to 8 ps over some
300 ns, so they move 7.9 and 5.2 ps over the last ten cycles against 5 ps, while ss approaches its
static error within 1 ps. The wander comes from the simulator's time step: at the 20 ps limit the
ring's period at tt varies by about 0.2 ps from one crystal cycle to the next while ref stays
within 1 ps. The same run at tt with a 10 ps limit (`make loop-fine`) settles smoothly and is
locked, as is ff, as the table below shows. The whole run at 10 ps takes longer than the
30 CPU-minutes a corner that it may take, so lock at tt and ff stays open in CI
(doc/failures.md, section 9).

| Quantity, 10 ps limit                     | tt               | ff               |
|-------------------------------------------|------------------|------------------|
| Drift over the last ten cycles (< 5 ps)   | 2.75 ps          | 0.39 ps          |
| Locked                                    | 1                | 1                |
| Static phase error                        | 22.9 ps          | 22.6 ps          |
| vctrl settled, against vlock              | +0.024 %         | +0.012 %         |
| Model error (≤ 20 %)                      | 1.79 %           | 2.00 %           |
| Power                                     | 6.20 mW          | 6.89 mW          |
| CPU of the IP run, of the bench           | 36.4, 39.8 min   | 32.3, 36.7 min   |

These figures are from the schematic: at tt from `signoff sim signoff/dubra.toml loop --corner
tt` with the IP run's step limit at 10 ps, at ff from `make loop-fine CORNER=ff`.

On the extracted ring the same bench at its 20 ps limit is locked at every corner. The figures
below are from the sign-off run of commit 0005ece (.ci/run on a clean clone).

| Quantity, ring extracted                  | tt               | ss               | ff               |
|-------------------------------------------|------------------|------------------|------------------|
| Band, pump code                           | 2, 5             | 1, 6             | 4, 5             |
| fb edges a cycle, cycles with win = 1     | 4, 10 of 10      | 4, 10 of 10      | 4, 10 of 10      |
| Drift over the last ten cycles (< 5 ps)   | 3.98 ps          | 1.61 ps          | 4.26 ps          |
| Locked                                    | 1                | 1                | 1                |
| Static phase error                        | 13.8 ps          | 16.4 ps          | 18.1 ps          |
| Power                                     | 6.12 mW          | 5.75 mW          | 6.87 mW          |
| Model error (≤ 20 %)                      | 1.88 %           | 3.00 %           | 2.07 %           |
| CPU of the IP run                         | 26.3 min         | 28.1 min         | 23.9 min         |

The time step's wander is still there, about 3 ps each way, so tt and ff are locked with less
than 1 ps to spare. `make loop-fine` runs the same bench at a 10 ps limit, where the wander
is gone, in about 40 CPU-minutes a corner.

The pump now delivers its charge from the first comparison after its enable (finding L11 of the
design review). The table below gives each of the first ten comparisons' charge into the filter,
C1 times the plate's step plus C2 times vctrl's, against Icp times the phase error. From the
third comparison on the charge runs 0.4 to 1.1 fC above Icp times the error, because the pump's
curve crosses zero at the static phase error (17 to 35 ps, some 0.4 to 0.7 fC) and its slope near
zero is about 1.38 Icp.

| Comparison | tt: charge, expected | ss: charge, expected | ff: charge, expected |
|------------|----------------------|----------------------|----------------------|
| 1          | 21.97, 23.43 fC      | 19.35, 20.29 fC      | 25.31, 27.01 fC      |
| 2          | 19.73, 20.17 fC      | 17.54, 17.80 fC      | 22.60, 22.70 fC      |
| 3          | 16.98, 16.60 fC      | 15.01, 14.72 fC      | 18.99, 18.77 fC      |
| 4          | 13.98, 13.29 fC      | 12.47, 11.92 fC      | 15.55, 15.06 fC      |
| 5          | 11.03, 10.25 fC      | 10.18, 9.31 fC       | 12.34, 11.67 fC      |
| 6          | 8.48, 7.84 fC        | 8.05, 7.03 fC        | 9.20, 8.80 fC        |
| 7          | 6.92, 6.03 fC        | 6.47, 5.31 fC        | 7.35, 6.83 fC        |
| 8          | 5.14, 4.31 fC        | 5.04, 3.92 fC        | 5.32, 4.70 fC        |
| 9          | 3.30, 2.71 fC        | 3.77, 2.64 fC        | 3.26, 2.77 fC        |
| 10         | 2.16, 1.60 fC        | 2.61, 1.50 fC        | 2.09, 1.40 fC        |

## 6. Model against the transistor loop

After the transistor run the loop bench runs the edge-by-edge model (model/) on the same step.
Its parameters are those of model/nominal_tt.json, with the quantities below replaced by what the
bench measured at the running corner.

| Parameter                          | Taken from                                                              |
|------------------------------------|-------------------------------------------------------------------------|
| corner, vdd, temp                  | the running corner                                                      |
| filter.r, filter.c1, filter.c2     | the filter's AC run                                                     |
| pump.charge_c, pump.current_a      | scaled by the mean of the measured up and down currents over the file's current at the pump code |
| pump.mismatch                      | up minus down over their mean                                           |
| ring.freq_hz of the chosen band    | ln f as a parabola in vctrl through the ring runs at vmid and vmid ± 0.1 V, exact at the lock point, mapped onto vreg_r by the file's static regulator |
| divider.delay_s                    | ck to fb at the lock point                                              |

The model starts in the transistor run's own state. vctrl and the plate sit at vlock plus the
start errors that the transistor run shows at the pump's enable, the first fb edge is late by the
measured phase step at a reference edge of the same index, and the pump is held until that
comparison has passed. The trims sit at the model's best codes, since both quadruplers are
trimmed.

model_error_pct is the largest gap between the two phase-error transients, each taken as the
mean of the four comparisons in every crystal cycle from the step to the end of the lock window,
in percent of the step. The mean over a crystal cycle removes the quadrupler's residual edge
offsets, which differ between the transistors and the model's fit by a few ps each.

The mean phase error of the first ten crystal cycles from the step is listed below, the model's
first and the transistors' second. At tt and ff the largest gap falls in the undershoot, and at
ss at the end of the run, where the transistors settle at their static phase error.

| Cycle | tt                | ss                | ff                |
|-------|-------------------|-------------------|-------------------|
| 1     | 886, 880 ps      | 887, 887 ps      | 879, 866 ps      |
| 2     | 376, 391 ps      | 390, 405 ps      | 375, 381 ps      |
| 3     | 76, 99 ps        | 96, 106 ps       | 67, 84 ps        |
| 4     | -61, -36 ps      | -33, -25 ps      | -84, -67 ps      |
| 5     | -114, -95 ps     | -83, -72 ps      | -145, -134 ps    |
| 6     | -129, -116 ps    | -99, -89 ps      | -160, -151 ps    |
| 7     | -125, -113 ps    | -100, -93 ps     | -150, -146 ps    |
| 8     | -114, -102 ps    | -94, -91 ps      | -132, -130 ps    |
| 9     | -100, -93 ps     | -86, -86 ps      | -110, -112 ps    |
| 10    | -87, -82 ps      | -78, -81 ps      | -89, -96 ps      |

## 7. Trim search

The quad bench and the loop bench trim the quadrupler with one search, run in a single ngspice
session that stops, changes codes and resumes. A trial changes the codes just after a rising zero
crossing of XIN, lets one crystal cycle settle and measures the next. The first cycle after a
change is off by up to 51 ps, while the second lies within 1 ps of the third (ss, seed 5). The
session opens with a settle of up to eight cycles, until two cycles in a row agree within 3 ps,
and settles the same way after a change of crystal amplitude.

The search at the first amplitude (0.4 V pk-pk) runs in the steps below.

| Step           | Trials              | Result                                                             |
|----------------|---------------------|--------------------------------------------------------------------|
| Coarse setting | dcc 64, fine 255, from coarse 0 up | the shortest coarse setting that reaches 6.25 ns    |
| Mid codes      | dcc 64, fine 128    | the pre-trim edge error                                            |
| Root search    | 2 to 4              | the fine code that puts edge 2 on edge 1's grid, and the dcc code that does so for edge 3 |
| Linear fit     | 0 to 3              | each edge's offset as a + b dcc + c fine over the trials within 8 codes |
| Refinement     | 1 or 2              | the fit's best codes, then the codes it predicts once moved onto that trial |

Edge 2 against edge 1 is ΔT1 and depends on the fine code alone, and edge 3 against edge 1 is
the duty error and depends on dcc alone. Every trial is therefore a point on both curves and
advances both searches. A search ends when a trial lands within 4 ps of its root, or when tried
codes 16 or fewer apart bracket the root. The fit then reaches 8 codes from the root in each code.

The second amplitude (1.2 V pk-pk) is applied together with mid codes, so the settle that follows
gives its pre-trim figure. The move between the amplitudes at mid codes, added to the first
amplitude's model, picks dcc. The fine code starts where the first amplitude left it, because that
move changes with the fine code. Moving both codes by it left one trial 18 fine codes off and its
edge error at 29.1 ps. The refinement then runs as above.

The node voltages at the start of each refinement trial's measured cycle are kept. The figure
run with the detector starts from the chosen trial's state and simulates that one cycle, and
detector_shift_*_ps gives how far its edge offsets lie from the search's. The bench no longer
measures dly's coarse step and fine range, which benches/dbl1.sp prints for every coarse setting
at every corner (dly_coarse_step_ns, dly_fine_range_ns, dly_overlap_ns).

The five mismatch samples at ss gave the figures below, from `signoff sim -j 1
signoff/dubra.toml quad --corner ss --samples 5 --out build/final/quad_ss` on the schematic.
The pre-trim figure is the worse of the two amplitudes at mid codes.

| Sample | Edge error, 0.4 V | Edge error, 1.2 V | Pre-trim | dcc, dly at 0.4 V | dcc, dly at 1.2 V | Trials, 0.4 V and 1.2 V |
|--------|-------------------|-------------------|----------|-------------------|-------------------|-------------------------|
| 1      | 1.76 ps          | 5.65 ps           | 262 ps   | 48, 254           | 92, 255           | 7, 3                    |
| 2      | 1.94 ps          | 3.56 ps           | 175 ps   | 91, 187           | 90, 192           | 7, 3                    |
| 3      | 4.58 ps          | 6.55 ps           | 212 ps   | 82, 215           | 91, 221           | 7, 3                    |
| 4      | 3.11 ps          | 5.14 ps           | 260 ps   | 111, 197          | 88, 203           | 10, 3                   |
| 5      | 10.53 ps         | 10.10 ps          | 128 ps   | 58, 177           | 82, 180           | 8, 3                    |

The second amplitude ends 1.6 to 3.9 ps worse than the first in four samples of five, because
its refinement has two trials and the first amplitude's slopes. The worst edge, 10.53 ps in
sample 5 at 0.4 V pk-pk, is the same sample's worst with the earlier search (10.22 ps), which
points to that sample's own asymmetry rather than the search. In sample 1 both amplitudes end at
the top of coarse setting 0 (fine codes 254 and 255), where the calibrator would carry into the
next coarse setting, while the bench keeps the coarse setting that its first trials chose.

## 8. CPU time

The CPU time of the loop and quad benches is listed below, as user time from /usr/bin/time of
the whole `signoff sim` run. The earlier figures are from the same commands on the previous
search, with the machine shared in the same way.

| Run                            | Earlier    | Now        |
|--------------------------------|------------|------------|
| loop, tt                       | 24.9 min   | 24.1 min   |
| loop, ss                       | 27.5 min   | 26.9 min   |
| loop, ff                       | 27.2 min   | 25.9 min   |
| quad, ss, five samples         | 40.8 min   | 19.2 min   |

The loop bench's own run of the IP is unchanged in length, so its saving is the trim search and
the band search, which stops at the first band below 960 MHz (seven ring runs at ss against
twelve).
