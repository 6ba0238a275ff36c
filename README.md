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
corner from short block runs and gives the specification's loop rows, with the random jitter as
an estimate from .noise and the ring's impulse sensitivity function. The logic goes through the
kit's stock OpenROAD flow on sky130hd. The datasheet (doc/datasheet.md) gives every figure with
its limit, its source and the run that made it.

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

The table below gives each row of the specification at every corner that it names. Every
figure is from the schematic (transistor cells with estimated wire loads) with the ring extracted
from its layout, and names its bench. The model rows come from the edge-by-edge model, fitted at
that corner from the model bench's own block runs on the same netlists. The figures were printed
by the sign-off run of commit 0005ece on a clean clone, whose cells are those of the final tree.
The random jitter is from the model bench at tt on commit 02940da (the same cells), and the flow
rows from `signoff sim signoff/dubra.toml flow` on commit 1a5d6c7. The whole CI run of commit
b01d6e7, on the same cells, printed the same worst figure of each row (section 3).

| Row (limit)                                   | tt           | ss           | ff           | Source |
|-----------------------------------------------|--------------|--------------|--------------|--------|
| Band margin, 1.71 V, -40 and 125 °C (≥ 5 %)   | 57.4 %       | 61.6 %       | 47.8 %       | ring bench, ring extracted (0005ece) |
| Quadrupler edge error after trim (≤ 15 ps)    | not required | 3.56 to 10.53 ps | not required | quad bench, five mismatch seeds, worse of 0.4 and 1.2 V pk-pk |
| Quadrupler edge error before trim (printed)   | not run      | 128 to 262 ps | not run     | quad bench, five mismatch seeds |
| Lock on transistors                           | locked  | locked  | locked  | loop bench, whole IP, ring extracted |
| Static phase error (≤ 200 ps)                 | 13.8 ps  | 16.4 ps  | 18.1 ps  | loop bench, whole IP, ring extracted |
| Power at 960 MHz (≤ 12 mW)                    | 6.12 mW  | 5.75 mW  | 6.87 mW  | loop bench, whole IP, ring extracted |
| Model against transistors (≤ 20 %)            | 1.88 %    | 3.00 %    | 2.07 %    | loop bench, model run from the bench's own figures |
| Supply jitter, 50 mV at 20 MHz (≤ 40 ps)      | 38.68 ps   | 37.87 ps   | 31.73 ps   | model bench |
| Loop bandwidth (open-loop unity-gain crossover), lowest ratio (≥ 5 MHz) | 6.54 MHz | 7.17 MHz | 6.77 MHz | model bench |
| Loop bandwidth (open-loop unity-gain crossover), highest ratio (≤ 12 MHz) | 7.38 MHz | 7.36 MHz | 7.27 MHz | model bench |
| Phase margin (≥ 50°)                          | 60.48°     | 57.62°     | 61.85°     | model bench |
| Relock after a ratio hop (≤ 2 µs)             | 0.550 µs   | 0.575 µs   | 0.500 µs   | model bench and the logic in Icarus |
| Relock after standby (≤ 1 µs)                 | 0.550 µs   | 0.500 µs   | 0.575 µs   | model bench and the logic in Icarus |
| 40 MHz spur (stretch, ≤ -40 dBc)              | -49.98 dBc  | -53.09 dBc  | -46.01 dBc  | model bench |
| Integrated random jitter (≤ 10 ps, stretch 7 ps) | 5.53 ps | not required | not required | model bench, estimate from .noise and the ring's ISF |
| Logic bench: failures, reset unknowns (0, 0)  | 0, 0         |              |              | logic bench (RTL, no corner, 0005ece) |
| Logic bench: cal_fail flagged, hop pairs, standby exits (1, 6, 3) | 1, 6, 3 | | | logic bench (RTL, no corner, 0005ece) |
| Flow: setup, hold slack at slow, 5 % derate (≥ 0) | 0.195, 0.392 ns |   |              | flow bench, routed, ss_n40C_1v60 |
| Flow: setup, hold slack at fast, 5 % derate (≥ 0) | 4.831, 0.132 ns |   |              | flow bench, routed, ff_n40C_1v95 |
| Flow: route violations (0), derate (≥ 5 %)    | 0, 5.00 %    |              |              | flow bench, routed |

The random jitter is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient (doc/jitter.md, and doc/phase_noise.png for the phase noise by source).
The band margin is the worse of the two temperatures. The loop is locked when each of the last
ten crystal cycles holds four fb edges and win = 1 and the cycle means move less than 5 ps.

The drawn ring is judged on its own by signoff/ring.toml, whose results are listed below. Its
area and wiring are figures of the extraction, and its row is simulated on the extracted ring.

| Row or figure (limit)                                  | tt       | ss       | ff       | Source |
|--------------------------------------------------------|----------|----------|----------|--------|
| Ring band cover, ring alone, -40 and 125 °C (≥ 5 %)    | 58.38 %  | 62.46 %  | 49.18 %  | ringcell bench, ring extracted |
| DRC (kit's KLayout deck and Magic's rules), LVS        | clean, match |      |          | signoff/ring.toml |
| Area                                                   | 1449.3 µm² (34.3 by 42.3 µm) | | | LVS of the layout |
| Wiring capacitance                                     | 129.7 fF |          |          | extraction |

The layout is shown in doc/ring_layout.png and described in doc/ring_layout.md.

The project's own rows, which hold the review cases of the plan (doc/design_review.rst), are
listed below from the sign-off run of section 2, and from the supply-ramp bench outside CI.

| Row (limit)                                   | tt        | ss        | ff        | Source |
|-----------------------------------------------|-----------|-----------|-----------|--------|
| lockdet window, fb late (250 to 400 ps)       | 317.9 ps | 353.0 ps | 284.5 ps | model bench |
| lockdet window, fb early (250 to 400 ps)      | 319.6 ps | 356.5 ps | 286.2 ps | model bench |
| dbl1 fine range beyond the coarse step (> 0)  | 185.0 ps | 200.0 ps | 167.1 ps | model bench |
| Pump preset levels in place (≤ 10 mV)         | 6.99 mV | 8.11 mV | 10.28 mV, missed | model bench |
| Ring start from enable (≤ 150 ns)             | 50 ns | 50 ns | 50 ns | model bench |
| Bias start on a 10 µs ramp, after the rail is up (≤ 2 µs) | 0.057 µs | 0.066 µs (-40 °C) | 0.083 µs (125 °C, 1.71 V) | supply-ramp bench (doc/ramp.md) |
| Logic's release after bias and vreg_q are up on the ramp (≥ 0) | -2.62 µs, missed | -1.16 µs, missed | -3.67 µs, missed | supply-ramp bench (doc/ramp.md) |

The lock transient at tt is shown in doc/lock_transient.png (`make lock-plot`, from the loop
bench's tt run of the same sign-off run, ring extracted), and the extracted ring's tuning curves
in doc/tuning_curves.png (`make plots`).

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
| `make flow`               | dubra_ctrl through OpenROAD-flow-scripts on sky130hd (flow/run.py), timed at slow and fast, about 13 CPU-minutes |
| `make phase-noise RUN=DIR` | doc/phase_noise.png from a kept model bench run folder at tt        |
| `make ramp CORNER=C [TEMP=T VDD=V]` | the whole IP on a 10 µs supply ramp to the first clean strobe, outside CI, about 34 to 37 CPU-minutes a run; writes doc/ramp.md |
| `python3 benches/ring_noise.py --corner C` | the ring's and the ring regulator's noise estimate at one corner, 1.1 to 1.4 CPU-minutes |

CI runs .ci/run, which installs make, ngspice, rsync and Icarus where they are missing, and
numpy, matplotlib, PyYAML and cocotb through pip, checks that OpenROAD, Yosys with read_slang,
KLayout and $FLOW_HOME are there, then runs `make check`. `make signoff` runs the two
configurations side by side. The flow's own `make lvs` fails as installed on sky130hd, so
flow/run.py stops at the flow's `finish` step and leaves LVS out; the routed block is judged on its
timing and routing only.

The CPU time of each sign-off bench is listed below, one ngspice thread a run, from the sign-off
run of commit 0005ece unless the row names another run. A fault reruns its row's bench at every
corner that the row names.

| Bench or fault             | Corners and seeds                  | CPU time                          |
|----------------------------|------------------------------------|-----------------------------------|
| ring                       | tt, ss, ff, each at -40 and 125 °C | about 12 min for the six, 16 points each (3.5 min at tt, commit 1523698) |
| quad                       | ss, five mismatch seeds            | about 19 min for the five         |
| loop                       | tt, ss, ff                         | IP runs of 26.3, 28.1 and 23.9 min, and about 3 min each to prepare |
| model                      | tt, ss, ff                         | 9.1, 9.2 and 10.1 min, and about 3 min more at tt for the random jitter estimate (commit 02940da) |
| logic                      | one run, no corner                 | about 3.5 min                     |
| flow                       | one run, no corner                 | 12.8 min (commit 1a5d6c7)         |
| cp_preset                  | tt, ss, ff                         | under 1 min                       |
| ringcell (signoff/ring.toml) | tt, ss, ff, each at -40 and 125 °C | about 10 min                    |
| fault dly_pattern_edge_swap | the logic bench once              | about 3.5 min                     |
| fault cp_level_decode_swap | cp_preset at tt, ss, ff            | under 1 min                       |
| fault lpf_half_resistor    | the model bench at tt, ss, ff      | about 28 min, and an estimated 3 min more at tt for the jitter estimate |
| fault ring_band_bits_reversed | LVS of the patched layout       | seconds                           |

The whole CI run of commit b01d6e7 (.ci/run on a clean clone with an empty HOME), whose cells,
benches and faults are those of the final tree, passed and took 346 CPU-minutes (20580 s user,
182 s system) and 97.1 minutes of wall time on 8 cores, over the 200 CPU-minutes that CI must
stay under and close to CI's 120-minute limit (pending row ci-cpu). The whole CI run of commit
0005ece, on the same cells before the flow bench and the random jitter estimate were added, took
207.6 CPU-minutes and 61.1 minutes. The sign-off report gives no CPU time per bench, so the
figures in the table above are from the earlier runs that they name, and the rise was not traced
to a bench.

## 4. Open items

Everything below is listed in signoff/pending, which CI prints, with its best figure and the
attempts recorded in doc/failures.md.

- The preset levels are vref_q times a resistor ratio, and vref_q spreads 1.7 % over the
  corners, so the worst level is 10.3 mV off at ff against the project's 10 mV (about 30 mV at
  the crossings of passives against transistors). Three attempts failed, and the level needs a
  reference within about ±0.5 %. Both preset rows are open, and so is the pump's level-decode
  fault, which signoff counts as catching nothing while its row misses without it.
- Block budgets that no specification row holds, after three attempts each: the quadrupler
  regulator's rejection (-32.2 to -38.0 dB against -40 dB), the ring regulator's power (1.5 mW
  against 0.9 mW) and its own margin at 0.75 V when hot at two crossings, the PFD and pump's
  charge at zero error (44 ps against 25 ps at ff, 125 °C, 1.71 V), the detector's ofs range and
  step (seven bits cannot hold both over the poly resistor's spread), the squaring buffer's duty
  error with mismatch (-218 ps against 200 ps), and dbl1's longest delay at one crossing (9.05 ns
  against 9 ns). The regulator's pass-current floor met both of its rows but took the quad bench
  to 136.9 ps at ss, and the centred dbl1 met its range but took supply jitter to within 0.74 ps
  of its limit, so neither was kept. A filter on the pump's run-pair input (the ring path's
  rejection in the loop, -45.4 dB against -34.4 dB) and the divider's wider precharge (every duty
  at the top of band 0 when cold) met their budgets, but with them the transistor loop at tt
  missed lock, so both were reverted and their rows stay open.
- Found in this round, with no attempt yet: the reference path's share of the random jitter
  (4.7 ps against 3.5 ps, with the total met), the logic's release from reset ahead of the bias on
  a 10 µs supply ramp with enable on the rail (the supply-ramp datasheet), and the logic's
  outputs settling after reference edge 2 at the slow corners of the flow.
- CI's CPU total, 346 CPU-minutes against 200 (CI run of commit b01d6e7).

The block decks were run at the crossings of the specification's ranges by `make crossings` on
commit 0005ece (doc/crossings.md), on the cells of this release.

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
| doc/datasheet.md       | the IP's datasheet: pins, registers, modes, every figure with its run |
| doc/jitter.md          | the random jitter estimate: method, sources and figures at tt       |
| doc/ring_noise.md      | the ring's and its regulator's noise: ISF from charge kicks, device noise at frozen points |
| doc/ramp.md            | the supply ramp from enable to the first clean strobe (generated by `make ramp`) |
| doc/failures.md        | design failures, their causes, fixes and runs                       |

doc/tuning_curves.png is written by `make plots` (benches/plots.py) from the extracted ring at
typical, doc/ring_layout.png by `make layout-plot`, doc/lock_transient.png by `make lock-plot`
from the loop bench's run at tt, and doc/phase_noise.png by `make phase-noise` from the model
bench's run at tt. doc/ring_isf.png is written by `python3 benches/ring_noise.py --corner tt --plot
doc/ring_isf.png`.
