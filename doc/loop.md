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

No swap broke the loop. The whole transistor loop took 39.5 minutes of CPU at typical, so the
loop bench uses the specification's two-run form at every corner.

## 5. Loop bench

The loop bench (`python3 benches/corner.py loop`) repeats at each corner what the sequencer will
do. It searches the band at vmid, measures K at vmid ± 0.1 V and sets the pump code, then runs
the quadrupler's trim search. The trim search saves every node voltage of its transient at a
crystal boundary, so both loop runs start with the quadrupler settled at its trimmed codes.

The whole IP on transistors took 39.5 minutes of CPU at typical, so the bench uses the
specification's two-run form at every corner. The short run is the whole IP on transistors for
ten reference cycles from near lock. It checks that every fb period holds exactly six ck edges,
that C1's step over the run has the sign of the summed phase error, and gives the power. The
settling run replaces the ring, lsring and divider by the BEHAVIOURAL oscillator and divider of
benches/settle.sp, fitted at the corner to the bench's own ring runs (frequency, K, the
regulator's output and the ring's current) and to the divider delay of the short run. It starts
1 ns late at vlock and runs 1.5 µs with 20 ps steps. The loop is locked when the last 0.5 µs has
exactly four fb edges in every crystal cycle and the per-cycle mean phase error moves less than
5 ps.

In the short runs the transistor ring started about 1 to 1.5 % faster than the ring runs predict at
vlock, so fb drifted to lead by 210 to 490 ps before the pump pulled it back. The ring runs load
lsring with 10 fF in place of the divider and the output buffer, which is the first suspect. The
settling run does not see this difference, because its oscillator is fitted to the ring runs.
