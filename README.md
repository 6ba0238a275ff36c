# DUBRA

DUBRA is a per-tile clock PLL for SKY130 at 1.8 V ±5 % from -40 to 125 °C. It multiplies a
40 MHz crystal to 640, 800 or 960 MHz. A reference quadrupler with rising-edge-only doubling gives
a 160 MHz comparison clock, and a bang-bang detector compares each of its four edges with the
divided ring so that the quadrupler's edge errors can be trimmed in the background. A tri-state
PFD and charge pump drive a second-order filter, whose voltage is the reference of the ring's
regulator. The ring is three inverters with a 3-bit capacitor band bank, and a TSPC divider closes
the loop at 4, 5 or 6.

Every analog block is a hand-written transistor subcircuit on the kit's sky130_fd_pr devices, with
junction areas and estimated wire loads. The logic, the edge-by-edge model and the ring's layout
are not built yet (section 4).

## 1. Block diagram

The signal path and the supply domains are shown below.

```
            vreg_q (ldo from vref_q)                                      vdd
  XIN  +-------+ ck +-----+ a,ab +------+ g +------+ y +-------+ ref +-----+ up,dn +----+ vctrl +-----+
 ----->| sqbuf |--->| dcc |----->| dbl1 |--->| dbl2 |-->| lsref |--+->| pfd |------>| cp |---+-->| ldo |
       +-------+    +-----+  |   +------+    +------+   +-------+  |  +-----+       +----+   |   +-----+
                    dcc ^    |      ^ dly                          |     ^ fb               [lpf]    | vreg_r
                             |   +-------+ clk40                   |     |                           v
                             +-->| lsref |-----------+             |  +------+   +-----+ +--------+ +------+
                                 +-------+           +------------>+->| bbpd |<--| div |<| lsring |<| ring |
                                                                      +------+   +-----+ +--------+ +------+
                                                     s[4:1], c[3:0], strobe |  ^ ofs         |  ^ band
                                                                            v  |          +------+
                                                               logic (not built yet)      | obuf |--> CLKOUT
                                                                                          +------+
```

The enable pin starts the bias, the quadrupler's regulator and the quadrupler directly. The IP's
pins and control bits are those of levels/dubra.sp.

## 2. Results

The table below gives each row of the specification with the figure that the CI run of this tree
printed. Every figure is from the schematic (transistor cells with estimated wire loads), unless it says
otherwise. Each names its run: `signoff sim signoff/dubra.toml BENCH --corner C` prints the same
lines as the sign-off run.

| Row (limit)                                  | tt                 | ss                 | ff                 | Source, run |
|----------------------------------------------|--------------------|--------------------|--------------------|-------------|
| Band margin, 1.71 V, -40 and 125 °C (≥ 5 %)  | 54.4 %             | 62.4 %             | 46.5 %             | schematic, ring bench |
| Quadrupler edge error after trim (≤ 15 ps)   | not required       | 2.3 to 5.9 ps      | not required       | schematic, quad bench, five mismatch seeds |
| Quadrupler edge error before trim (printed)  | not run            | 179 to 321 ps      | not run            | schematic, quad bench, five mismatch seeds |
| Lock on transistors (1 = locked)             | 1                  | 1                  | 1                  | schematic, loop bench, two-run form |
| Static phase error (≤ 200 ps)                | 4.3 ps             | 8.5 ps             | 7.6 ps             | schematic, loop bench, settling run |
| Power at 960 MHz (≤ 12 mW)                   | 4.21 mW            | not required       | not required       | schematic, loop bench, ten-cycle run |
| Integrated jitter, supply jitter, bandwidth, phase margin, relock, spur | not built | not built | not built | model, not built yet |
| Model against transistors (≤ 20 %)           | not built          | not built          | not built          | model, not built yet |

The band-margin figure is the worse of the two temperatures. Lock at every corner comes from the
specification's two-run form, because the whole IP on transistors took 39.5 minutes of CPU at
typical. The ten-cycle run on transistors checks the count and the sign of the pump's
correction, and gives the power. The settling run, with a BEHAVIOURAL ring and divider fitted at
the corner, gives lock and the static phase error (doc/loop.md, section 5).

The per-corner loop values, also from the schematic and the loop bench, are listed below.

| Quantity                                   | tt        | ss        | ff        |
|--------------------------------------------|-----------|-----------|-----------|
| Band for 960 MHz                           | 3         | 2         | 5         |
| vctrl at 960 MHz (vlock)                   | 1.157 V   | 1.181 V   | 1.158 V   |
| K at vmid                                  | 2.056 /V  | 2.058 /V  | 2.024 /V  |
| Pump code                                  | 5         | 5         | 5         |
| Trim codes dly, dcc                        | 474, 83   | 193, 85   | 831, 81   |
| ck edges per fb period, ten-cycle run      | 6 to 6    | 6 to 6    | 6 to 6    |
| C1 step against summed phase error         | -1.31 mV, -3532 ps | -0.33 mV, -342 ps | -1.80 mV, -3456 ps |
| Phase step at the start of the settling run | 1144 ps  | 1181 ps   | 1161 ps   |
| Drift of the mean over the last 0.5 µs     | 0.47 ps   | 2.26 ps   | 2.94 ps   |
| Phase error per edge index 1 to 4          | -1.9, 6.7, 7.4, 4.9 ps | -9.8, -5.3, -6.5, -12.4 ps | 6.6, 10.3, 8.3, 5.4 ps |
| Power at 960 MHz                           | 4.21 mW   | 3.92 mW   | 4.73 mW   |

## 3. Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine, which this
project needs but does not contain. `make check` runs the unit tests and then `signoff run` on
every configuration in signoff/. The last line of a sign-off run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints.

| Command       | What it does                                                             |
|---------------|--------------------------------------------------------------------------|
| `make check`  | the test command of CI: unit tests, then the sign-off of every configuration |
| `make test`   | unit tests of the measurements (benches/measure.py)                      |
| `make sim`    | the loop bench at typical, with the lock transient in doc/lock_transient.png |
| `make plots`  | the ring tuning sweep at typical and doc/tuning_curves.png               |

CI runs .ci/run, which installs make, ngspice and rsync where they are missing, and numpy and
matplotlib through pip, then runs `make check`.

The time of each sign-off bench is listed below, one ngspice thread a run. The CPU time was
measured with `signoff sim` on this tree, and the run time in the CI run of this tree on a clean
clone, where the sign-off ran the corners and seeds side by side on 8 cores and took 52.5 minutes
in all (`make check`, ending SIGNOFF OPEN).

| Bench | Corners and seeds                       | CPU time, signoff sim          | Run time in CI, each run     |
|-------|-----------------------------------------|--------------------------------|------------------------------|
| ring  | tt, ss, ff, each at -40 and 125 °C      | 9.2 to 9.6 min a corner        | 5.0 to 5.9 min               |
| quad  | ss, five mismatch seeds                 | 30.9 min for the five          | 6.9 to 7.7 min               |
| loop  | tt, ss, ff                              | 42.4, 41.2 and 47.6 min        | 41.6, 39.4 and 46.6 min      |

The loop bench is the longest, so CI runs about 53 minutes against the 30 that it aims at.

## 4. Open items

Everything below is listed in signoff/pending.

- The edge-by-edge model, so every row marked "model" (jitter, supply jitter, bandwidth, phase
  margin, relock) and the model's agreement with the transistor loop.
- The logic (dubra_ctrl), its self-checking bench, the reset test and the OpenROAD flow.
- The ring's layout, its DRC, LVS and extraction.
- The four planted faults.

Every row of the specification that this tree builds is met at every corner it runs. The plan's
own block budgets that are not met yet, which no row of the specification holds, are listed in
signoff/pending under keys that begin with budget- (the ring regulator's PSRR and bandwidth, the
detector's ofs range and step, the pump's mismatch, the squaring buffer's duty error with
mismatch, the delay step with mismatch, and the pump's single preset level). Not every block
deck has been run at the crossings of the specification's ranges, and the 10 µs supply-ramp deck
is not built.

## 5. Documents

| Document               | Content                                                             |
|------------------------|---------------------------------------------------------------------|
| doc/design_review.rst  | findings of the plan's review, their fixes and the runs that cover them |
| doc/loop.md            | loop values from the ring's measured gain, and the swap runs        |
| doc/ring_bare.md       | the ring's channel length from the bare-ring runs                   |
| doc/failures.md        | design failures, their causes, fixes and runs                       |

doc/tuning_curves.png is written by `make plots` (benches/plots.py) and doc/lock_transient.png by
`make sim`.
