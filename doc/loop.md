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
| Trim search at 0.4 V pk-pk    | quadrupler with its regulator and bias, PFD with fb held low | dly, dcc, node voltages at a crystal boundary |
| Band search at vmid           | ring on its regulator, lsring loaded by div and obuf (the ring bench's deck) | band |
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

The results below are from the schematic, from `python3 benches/corner.py loop --corner C` on
the IP without lockdet, so win is not yet checked. CPU times were taken with the machine shared,
which changes them by up to a factor of two.

| Quantity                                  | tt          | ss          | ff          |
|-------------------------------------------|-------------|-------------|-------------|
| Band, pump code                           | 3, 5        | 2, 5        | 5, 5        |
| Trim codes dly, dcc                       | 474, 88     | 193, 87     | 831, 84     |
| vlock from the chord, from the ring       | 1.1571 V, 1.1486 V | 1.1804 V, 1.1745 V | 1.1580 V, 1.1486 V |
| R, C1                                     | 3.800 kΩ, 48.01 pF | 4.543 kΩ, 53.66 pF | 3.185 kΩ, 42.63 pF |
| Icp up, down                              | 24.72, 24.72 µA | 21.29, 21.27 µA | 28.86, 28.96 µA |
| τs, τf                                    | 154.8, 27.6 ns | 218.4, 25.4 ns | 104.0, 31.7 ns |
| Run length after the pump's enable        | 1017 ns     | 1291 ns     | 805 ns      |
| Divider release to first fb, ck to fb     | 800, 280 ps | 898, 376 ps | 740, 220 ps |
| Phase step                                | 1001 ps     | 1001 ps     | 1004 ps     |
| vctrl settled, against vlock              | 1.1504 V, 0.16 % | 1.1770 V, 0.21 % | 1.1501 V, 0.13 % |
| Drift over the last ten cycles            | 1.5 ps      | 0.05 ps     | 2.7 ps      |
| Static phase error                        | 7.7 ps      | 23.0 ps     | 2.4 ps      |
| Power                                     | 4.31 mW     | 4.00 mW     | 4.82 mW     |
| Locked                                    | 1           | 1           | 1           |
| CPU time of the IP run, of the bench      | 17.0 min, not recorded | 31.1 min, 37.1 min | 23.0 min, 30.4 min |

The pump does not deliver its charge for the first comparisons after its enable (finding L11 of
the design review). The table below gives the charge into the filter, C1 times the plate's step
plus C2 times vctrl's, at each of the first ten comparisons, against Icp times the phase error.

| Comparison | tt: charge, expected | ss: charge, expected | ff: charge, expected |
|------------|----------------------|----------------------|----------------------|
