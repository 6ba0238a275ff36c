# DUBRA

DUBRA is a per-tile clock PLL for SKY130 at 1.8 V ±5 % from -40 to 125 °C. It multiplies a
40 MHz crystal to 640, 800 or 960 MHz. A reference quadrupler with rising-edge-only doubling gives
a 160 MHz comparison clock, and a bang-bang detector compares each of its four edges with the
divided ring so that the quadrupler's edge errors can be trimmed in the background. A tri-state
PFD and charge pump drive a second-order filter, whose voltage is the reference of the ring's
regulator. The ring is three inverters with a 3-bit capacitor band bank, and a TSPC divider closes
the loop at 4, 5 or 6.

Every analog block is a hand-written transistor subcircuit on the kit's sky130_fd_pr devices, with
junction areas and estimated wire loads. The ring and its band bank are drawn by a klayout.db script
(layout/ring.py), pass DRC and LVS, and every bench that holds the ring simulates its extraction.
A lock detector (lockdet) checks every comparison against a phase window. The control logic
(dubra_ctrl, synthesisable SystemVerilog) runs the start-up, band search, lock detection, standby,
ratio hops and the background trims. An edge-by-edge Python model of the loop is fitted at each
corner from short block runs and gives the specification's loop rows. The logic's OpenROAD flow
and the model's random jitter are not built yet (section 4).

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
                                                        dubra_ctrl, lockdet (win)         | obuf |--> CLKOUT
                                                                                          +------+
```

The enable pin starts the bias, the quadrupler's regulator and the quadrupler directly. The IP's
pins and control bits are those of levels/dubra.sp.

## 2. Results

The table below gives each row of the specification at every corner that it names. Every figure
is from the schematic (transistor cells with estimated wire loads) and names its bench. The model
rows come from the edge-by-edge model, fitted at that corner from the model bench's own block
runs. The figures were printed by the sign-off run of commit 3514794 on a clean
clone (`make check` with an empty HOME), except where a row says otherwise. `signoff sim
signoff/dubra.toml BENCH --corner C` prints the same lines.

| Row (limit)                                   | tt           | ss           | ff           | Source |
|-----------------------------------------------|--------------|--------------|--------------|--------|
| Band margin, 1.71 V, -40 and 125 °C (≥ 5 %)   | 60.4 %       | 61.6 %       | 49.6 %       | ring bench |
| Quadrupler edge error after trim (≤ 15 ps)    | not required | 3.56 to 10.53 ps | not required | quad bench, five mismatch seeds, worse of 0.4 and 1.2 V pk-pk |
| Quadrupler edge error before trim (printed)   | not run      | 128 to 262 ps | not run     | quad bench, five mismatch seeds |
| Lock on transistors (1 = locked)              | 0, missed    | 1            | 0, missed    | loop bench, whole IP |
| Static phase error (≤ 200 ps)                 | 17.6 ps      | 35.4 ps      | 17.1 ps      | loop bench, whole IP |
| Power at 960 MHz (≤ 12 mW)                    | 6.20 mW      | 5.83 mW      | 6.90 mW      | loop bench, whole IP |
| Model against transistors (≤ 20 %)            | 2.39 %       | 2.90 %       | 1.76 %       | loop bench, model run from the bench's own figures |
| Supply jitter, 50 mV at 20 MHz (≤ 40 ps)      | 38.37 ps     | 37.87 ps     | 31.97 ps     | model bench |
| Loop bandwidth, lowest ratio (≥ 5 MHz)        | 6.68 MHz     | 6.92 MHz     | 6.64 MHz     | model bench |
| Loop bandwidth, highest ratio (≤ 12 MHz)      | 7.18 MHz     | 7.57 MHz     | 7.22 MHz     | model bench |
| Phase margin (≥ 50°)                          | 60.96°       | 57.11°       | 61.93°       | model bench |
| Relock after a ratio hop (≤ 2 µs)             | 0.550 µs     | 0.525 µs     | 0.575 µs     | model bench and the logic in Icarus |
| Relock after standby (≤ 1 µs)                 | 0.600 µs     | 0.700 µs     | 0.600 µs     | model bench and the logic in Icarus |
| 40 MHz spur (stretch, ≤ -40 dBc)              | -50.24 dBc   | -53.17 dBc   | -46.15 dBc   | model bench |
| Integrated random jitter (≤ 10 ps)            | not built    | not required | not required | model estimate, not built |
| Logic bench: failures, reset unknowns (0, 0)  | 0, 0         |              |              | logic bench (RTL, no corner) |
| Logic bench: cal_fail flagged, hop pairs, standby exits (1, 6, 3) | 1, 6, 3 | | | logic bench (RTL, no corner) |
| Flow slack and violations                     | not built    |              |              | OpenROAD flow, not built |

The band margin is the worse of the two temperatures. In that sign-off run the model bench's
relock run failed at ff on a crossing search of the model, so its two relock rows printed nothing
there. The search was fixed in commit f313640, and the ff figures above come from
`signoff sim signoff/dubra.toml model --corner ff` on that commit (doc/failures.md, section 11).

The loop is not judged locked at tt and ff. Each of the last ten crystal cycles holds four fb
edges and win = 1 at every corner, but at the loop bench's 20 ps step the cycle means wander about
3 ps each way, and they move 7.9 ps at tt and 5.2 ps at ff against 5 ps. The same run at tt with a
10 ps step (`make loop-fine`) is locked, with a drift of 2.75 ps, a static phase error of 22.9 ps
and a model error of 1.79 %, and so is ff (0.39 ps, 22.6 ps, 2.00 %), but they take 39.8 and 36.7
CPU-minutes (doc/loop.md, section 5).

The project's own rows, which hold the review cases of the plan (doc/design_review.rst), are
listed below from the same sign-off run.

| Row (limit)                                   | tt        | ss        | ff        | Source |
|-----------------------------------------------|-----------|-----------|-----------|--------|
| lockdet window, fb late (250 to 400 ps)       | 317.9 ps  | 353.0 ps  | 284.5 ps  | model bench |
| lockdet window, fb early (250 to 400 ps)      | 319.6 ps  | 356.5 ps  | 286.2 ps  | model bench |
| dbl1 fine range beyond the coarse step (> 0)  | 185.0 ps  | 200.0 ps  | 167.1 ps  | model bench |
| Pump preset levels in place (≤ 10 mV)         | 6.99 mV   | 8.11 mV   | 10.28 mV, missed | model bench |
| Pump preset levels, block deck (≤ 10 mV)      | 6.99 mV   | 8.11 mV   | 10.28 mV, missed | cp_preset deck with the bias cell |
| Ring start from enable (≤ 150 ns)             | 50 ns     | 50 ns     | 50 ns     | model bench |

The lock transient at tt is shown in doc/lock_transient.png (`make lock-plot`, from the loop
bench's tt run), and the ring's tuning curves in doc/tuning_curves.png (`make plots`).

## 3. Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine, which this
project needs but does not contain. `make check` runs the unit tests and then `signoff run` on
every configuration in signoff/. The last line of a sign-off run is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints.

| Command                   | What it does                                                          |
|---------------------------|-----------------------------------------------------------------------|
| `make check`              | the test command of CI: unit tests, then the sign-off of every configuration |
| `make test`               | unit tests of the measurements, the model, the fit and the logic's constants |
| `make logic`              | the logic bench: the Icarus reset test and the cocotb cases around the model |
| `make model-params`       | the model fit at typical, written to model/nominal_tt.json             |
| `make sim`                | the loop bench at typical, with the lock transient in doc/lock_transient.png |
| `make loop-fine CORNER=C` | the loop bench with a 10 ps step, about 40 CPU-minutes a corner        |
| `make lock-plot RUN=DIR`  | doc/lock_transient.png from a kept loop bench run folder               |
| `make plots`              | the ring tuning sweep at typical and doc/tuning_curves.png             |
| `make layout`             | build/layout/ring.gds from layout/ring.py (CI builds it before signoff) |
| `make extract`            | build/extracted/ring.spice, which runs outside signoff read            |
| `make layout-plot`        | doc/ring_layout.png                                                    |
| `make layout-wiring`      | the extracted wiring capacitance of each ring and bank node            |
| `make crossings`          | every block deck at the four crossings and the divider at the ring's top, outside CI; writes doc/crossings.md |

CI runs .ci/run, which installs make, ngspice, rsync and Icarus where they are missing, and
numpy, matplotlib and cocotb through pip, then runs `make check`.

The CPU time of each sign-off bench is listed below, one ngspice thread a run, as user time of
`signoff sim` on this tree's benches. A fault reruns its row's bench at every corner that the row
names.

| Bench or fault             | Corners and seeds                  | CPU time                          |
|----------------------------|------------------------------------|-----------------------------------|
| ring                       | tt, ss, ff, each at -40 and 125 °C | 5.4, 6.3 and 7.4 min              |
| quad                       | ss, five mismatch seeds            | 19.2 min for the five             |
| loop                       | tt, ss, ff                         | 24.1, 26.9 and 25.9 min           |
| model                      | tt, ss, ff                         | 10.9, 10.8 and 11.3 min           |
| logic                      | one run, no corner                 | 3.2 min                           |
| cp_preset                  | tt, ss, ff                         | 0.2, 0.15 and 0.3 min             |
| fault dly_pattern_edge_swap | the logic bench once              | 3.4 min                           |
| fault cp_level_decode_swap | cp_preset at tt, ss, ff            | about 0.6 min                     |
| fault lpf_half_resistor    | the model bench at tt, ss, ff      | about 33 min                      |

The model bench's times are its own count of ngspice CPU in the sign-off run. The others are user
time of `signoff sim` or `python3 benches/corner.py` runs of the same bench code. The whole CI run of commit 3514794 (.ci/run on a
clean clone with an empty HOME, every bench, corner, seed and fault) took 192.3 CPU-minutes
(11407 s user and 129 s system) and 58.0 minutes of wall time on 8 cores, against an aim of
30 minutes. Three runs of up to 40 CPU-minutes each shared the machine with it for part of that
time. The loop bench's three corners are the longest runs and start only once the ring, quad
and model runs free a core, so they set the wall time.

## 4. Open items

Everything below is listed in signoff/pending, which CI prints.

- Lock on transistors at tt and ff. At the loop bench's 20 ps step the cycle means wander about
  3 ps each way, and they move 7.9 ps at tt and 5.2 ps at ff over the last ten cycles against
  5 ps. At 10 ps the tt and ff runs lock (drift 2.75 and 0.39 ps) but take 39.8 and 36.7
  CPU-minutes, over the 30 that a whole run may take a corner. The specification's two-run form
  at 10 ps is not built.
- The preset levels are vref_q times a resistor ratio, and vref_q spreads 1.7 % over the
  corners, so the worst level is 10.3 mV off at ff against the project's 10 mV (20.4 mV at ff,
  125 °C, 1.71 V). Both preset rows are open, and so is the pump's level-decode fault, which
  signoff counts as catching nothing while its row misses without it.
- The model's random-jitter estimate (jitter_rms and its stretch row).
- The logic's OpenROAD flow (the flow rows), the ring's layout with DRC, LVS and extraction,
  and the layout fault.
- The plan's block budgets that no specification row holds, under keys beginning with
  budget-: the quadrupler regulator's rejection (-32.2 to -38.0 dB against -40 dB after three
  attempts), the ring regulator's power, the ring path's rejection in the loop with the pump on
  vctrl, the PFD and pump's charge at zero error, the detector's ofs range and step, and the
  squaring buffer's duty error with mismatch.
- Not every block deck has been run at the crossings of the specification's ranges, and the
  10 µs supply-ramp deck is not built.

## 5. Documents

| Document               | Content                                                             |
|------------------------|---------------------------------------------------------------------|
| doc/design_review.rst  | findings of the plan's review, their fixes and the runs that cover them |
| doc/loop.md            | loop values, the swap runs, the loop bench and its results          |
| doc/model.md           | the model bench: block runs, rows at every corner, fault, CPU time  |
| doc/logic.md           | dubra_ctrl: ports, registers, sequencer, calibration, logic bench   |
| model/README.md        | the edge-by-edge model and its parameter file                       |
| doc/ring_bare.md       | the ring's channel length from the bare-ring runs                   |
| doc/ring_layout.md     | the drawn ring: floorplan, checks, wiring per node, extracted bands  |
| doc/crossings.md       | block decks at the crossings and the divider at the ring's top (generated by `make crossings`) |
| doc/failures.md        | design failures, their causes, fixes and runs                       |

doc/tuning_curves.png is written by `make plots` (benches/plots.py) from the extracted ring at
typical, doc/ring_layout.png by `make layout-plot`, and doc/lock_transient.png by `make lock-plot`
from the loop bench's run at tt.
