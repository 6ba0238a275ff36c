# DUBRA clock PLL datasheet

## 1. Description

DUBRA is a per-tile clock PLL for SKY130 that multiplies a 40 MHz crystal to 640, 800 or 960 MHz
from one 1.8 V ±5 % rail, -40 to 125 °C. A reference quadrupler doubles the crystal twice on
rising edges to a 160 MHz comparison clock. A tri-state PFD and charge pump drive a second-order
filter, whose voltage is the reference of the ring's regulator, and a three-stage ring with a
3-bit band bank closes the loop through a TSPC divider at 4, 5 or 6. A bang-bang detector
compares every one of the four reference edges in a crystal cycle with the divided ring, and the
control logic trims the quadrupler's duty and delay and the detector's own offset from its
counts while the loop runs.

Every analog block is a transistor subcircuit on the kit's devices. The ring and its band bank
are drawn and extracted. The control logic (dubra_ctrl) is synthesisable SystemVerilog, taken
through the kit's stock OpenROAD flow. An edge-by-edge model of the loop, fitted at each corner
from short block simulations, gives the loop's small-signal and system figures.

## 2. Block diagram

The signal path and the supply domains are shown below. vreg_q and vreg_r are the outputs of
the quadrupler's and the ring's regulators, and every other block runs from vdd.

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

## 3. Pins

The IP's pins are listed below. The analog macro is levels/dubra.sp and the logic is
rtl/dubra_ctrl.sv; the nets between them (trims, enables, the detector's word and lockdet's
window) are internal.

| Pin          | Direction | Function |
|--------------|-----------|----------|
| xin          | in        | Crystal clock, 40 MHz, 0.4 to 1.2 V pk-pk |
| clkout       | out       | Output clock, 640, 800 or 960 MHz |
| enable       | in        | Starts the bias, the quadrupler's regulator and the quadrupler, and releases the logic's reset |
| addr[3:0]    | in        | Register address |
| wdata[23:0]  | in        | Write data, taken on the strobe edge while we is high |
| we           | in        | Write enable |
| rdata[23:0]  | out       | Register at addr, registered on strobe |
| lock, flock, lol, cal_fail, search_done | out | Status, also in the STATUS register |
| vdd, vss     | supply    | 1.8 V ±5 % |

## 4. Registers

The register block runs on strobe, the crystal clock delayed by about an eighth of its period,
so that no code reaches the analog side near a comparison. The registers are listed below.

| Addr | Register | Bits                                                     | Reset          | Access |
|------|----------|----------------------------------------------------------|----------------|--------|
| 0    | CTRL     | [1:0] ratio (0, 1, 2 for 4, 5, 6), [2] standby, [3] cal_en, [4] start | ratio 2, cal_en 1, start 1 | read, write |
| 1–3  | BAND0..2 | [2:0] band, [3] found                                    | 0              | read, write |
| 4–6  | ICP0..2  | [3:0] pump code                                          | 5              | read, write |
| 7    | TRIM     | [9:0] dly, [16:10] dcc, [23:17] ofs                      | 0x0ff, 64, 64  | read, write |
| 8    | STATUS   | [0] lock, [1] flock, [2] lol, [3] cal_fail, [4] search_done, [7:5] state, [9] converged, [12:10] calibrator phase | 0 | read |

The DUBRA control logic document gives every field's behaviour, the sequencer's states and the
calibrator's search.

## 5. Operation

### 5.1 Start-up

The enable pin turns on the bias, the quadrupler's regulator and the quadrupler, so strobe runs
before the logic does. The logic leaves reset after two synchroniser stages and 16 strobe
cycles. The sequencer then sets dly to its shortest coarse setting, enables the ring's
regulator and searches a band for every ratio without one.

### 5.2 Band search

Band search holds vctrl at vmid (1.15 V) with the pump's preset buffer, waits 56 crystal cycles,
and counts fb edges over 64 cycles in each of the eight bands. The band whose count is nearest
256 is kept. The chosen band is then counted at vmid − 0.1 V and vmid + 0.1 V, and the
difference, which measures the ring's gain, sets that ratio's pump code so that the loop crosses
over near 7 MHz.

### 5.3 Lock and calibration

Preset is released and the pump enabled on the first crystal cycle with three or more fb edges.
Frequency lock (flock) is 64 consecutive crystal cycles with four fb edges each, and it starts
the calibrator. The calibrator counts the detector's word over 256 cycles and steps dcc, dly and
ofs by one code where a pattern exceeds 32 counts. Phase lock (lock) is eight consecutive cycles
with four fb edges and the lock window met, once each trim has reversed its step at least once.
A trim that reaches an end of its range sets cal_fail, and lock then needs the count alone.

### 5.4 Ratio hops

A write of CTRL's ratio switches the divider ratio, the band and the pump code together on one
strobe edge. lock and flock are cleared at every hop, so the relock time is measured to a new
phase lock.

### 5.5 Standby

Standby turns off the ring's regulator, the ring, the divider, the pump and the output buffer,
keeps every code and holds vctrl at vmid. On exit the regulator starts with preset held, and
preset is released on the first crystal cycle with three or more fb edges. If none comes within
16 cycles, band search runs again for the selected ratio.

## 6. Characteristics

The table below gives each row of the specification with its limit and its value at each corner
that it names: tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, resistors and capacitors high) and ff
(1.89 V, -40 °C, resistors and capacitors low). The source column says whether a figure comes
from the model, the schematic or the extraction. The schematic figures simulate the transistor
cells with estimated wire loads and the ring's extracted netlist. The runs are named below the
table.

| Figure                                        | Limit      | tt          | ss           | ff          | Source and bench |
|-----------------------------------------------|------------|-------------|--------------|-------------|------------------|
| Band margin at 1.71 V, -40 and 125 °C         | ≥ 5 %      | 57.4 %      | 61.6 %       | 47.8 %      | schematic, ring extracted (ring bench, run A) |
| Quadrupler edge error after trim, 5 seeds     | ≤ 15 ps    |             | 3.56 to 10.53 ps |             | schematic (quad bench, run B) |
| Quadrupler edge error before trim, printed    |            |             | 128 to 262 ps |            | schematic (quad bench, run B) |
| Lock on transistors                           | locked     | locked | locked  | locked | schematic, ring extracted (loop bench, run B) |
| Static phase error                            | ≤ 200 ps   | 13.8 ps | 16.4 ps  | 18.1 ps | schematic, ring extracted (loop bench, run B) |
| Power at 960 MHz                              | ≤ 12 mW    | 6.12 mW | 5.75 mW  | 6.87 mW | schematic, ring extracted (loop bench, run B) |
| Model against transistors after a 1 ns step   | ≤ 20 %     | 1.88 %   | 3.00 %    | 2.07 %   | model and schematic (loop bench, run B) |
| Loop bandwidth (open-loop unity-gain crossover), lowest ratio | ≥ 5 MHz    | 6.54 MHz | 7.17 MHz | 6.77 MHz | model (model bench, run B) |
| Loop bandwidth (open-loop unity-gain crossover), highest ratio | ≤ 12 MHz   | 7.38 MHz | 7.36 MHz | 7.27 MHz | model (model bench, run B) |
| Phase margin                                  | ≥ 50°      | 60.48°    | 57.62°     | 61.85°    | model (model bench, run B) |
| Supply jitter, 50 mV pk-pk at 20 MHz          | ≤ 40 ps    | 38.68 ps  | 37.87 ps   | 31.73 ps  | model (model bench, run B) |
| Relock after a ratio hop                      | ≤ 2 µs     | 0.550 µs  | 0.575 µs   | 0.500 µs  | model with the logic (model bench, run B) |
| Relock after standby                          | ≤ 1 µs     | 0.550 µs  | 0.500 µs   | 0.575 µs  | model with the logic (model bench, run B) |
| Integrated random jitter, 10 kHz to 40 MHz    | ≤ 10 ps    | 5.53 ps  |              |             | model estimate (model bench, run B) |
| 40 MHz reference spur (stretch)               | ≤ -40 dBc  | -49.98 dBc | -53.09 dBc  | -46.01 dBc | model (model bench, run B) |
| Integrated random jitter (stretch)            | ≤ 7 ps     | 5.53 ps  |              |             | model estimate (model bench, run B) |

The random jitter is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. Its sources at tt are listed below from the same run, each integrated
from 10 kHz to 40 MHz at 960 MHz after the loop's shaping, with the share that the plan gives
each. The random jitter datasheet (doc/jitter.md) gives the method and its assumptions.

| Source                 | Share    | Estimate at tt |
|------------------------|----------|----------------|
| Ring                   | 5.0 ps   | 0.99 ps    |
| Ring regulator         | 4.0 ps   | 1.32 ps     |
| Reference path         | 3.5 ps   | 4.73 ps     |
| Pump and filter        | 3.0 ps   | 2.31 ps    |
| Divider and buffers    | 2.0 ps   | 0.29 ps     |
| Crystal                |          | 0.23 ps    |
| Total, root-sum-square | 10 ps    | 5.53 ps     |

The ring is also judged alone on its extracted netlist, and its layout by the kit's DRC and LVS.
Its figures are listed below, from run A.

| Figure                                        | Limit      | tt          | ss           | ff          | Source |
|-----------------------------------------------|------------|-------------|--------------|-------------|--------|
| Band cover of the ring alone, -40 and 125 °C  | ≥ 5 %      | 58.38 %     | 62.46 %      | 49.18 %     | extraction (ringcell bench) |
| DRC errors, KLayout deck and Magic            | 0          | 0           |              |             | layout |
| LVS                                           | match      | match       |              |             | layout and schematic |
| Area                                          |            | 1449.3 µm²  |              |             | layout |
| Wiring capacitance                            |            | 129.7 fF    |              |             | extraction |

The logic's figures are listed below. The logic bench is an RTL simulation, and the flow times the
routed block at the kit's slow and fast Liberty itself, one corner at a time, so neither runs at
the three corners. The slow view is ss_n40C_1v60, which is slower than ss_100C_1v60 for these
cells, and the fast view is ff_n40C_1v95.

| Figure                                        | Limit      | Value       | Source |
|-----------------------------------------------|------------|-------------|--------|
| Logic bench failures, reset unknowns          | 0, 0       | 0, 0        | RTL in Icarus (logic bench, run A) |
| cal_fail flagged, hop pairs, standby exits    | 1, ≥ 6, ≥ 3 | 1, 6, 3    | RTL in Icarus with the model (logic bench, run A) |
| Setup and hold slack, slow, 5 % derate        | ≥ 0 ns     | 0.195 ns, 0.392 ns | routed block (flow bench, run C) |
| Setup and hold slack, fast, 5 % derate        | ≥ 0 ns     | 4.831 ns, 0.132 ns | routed block (flow bench, run C) |
| Route violations, derate applied              | 0, ≥ 5 %   | 0, 5.00 %   | routed block (flow bench, run C) |
| Cells and area after routing                  |            | 4895 cells, 34360 µm² in a 304.3 µm square die | routed block (run C) |

The runs named above are listed below.

| Run | What was run |
|-----|--------------|
| A   | the sign-off run of commit 0005ece on a clean clone (.ci/run with an empty HOME). Its cells and logic are those of this release |
| B   | the sign-off run of commit 0005ece as run A, whose cells are those of this release, and for the random jitter the model bench at tt on commit 02940da (the same cells) |
| C   | `signoff sim signoff/dubra.toml flow` on commit 1a5d6c7, whose flow and logic files are those of 0005ece |

## 7. Plots

The extracted ring's tuning curves at tt (doc/tuning_curves.png, `make plots`) show each band over
the control window of 0.75 to 1.35 V.

![Tuning curves](tuning_curves.png)

The lock transient of the transistor loop at tt (doc/lock_transient.png, `make lock-plot`) is from
the loop bench's run in the sign-off run of commit 0005ece, with the ring extracted.

![Lock transient](lock_transient.png)

The phase noise by source at 960 MHz (doc/phase_noise.png, `make phase-noise`) is an estimate
from .noise and the ring's impulse sensitivity function, because ngspice has no periodic noise
analysis and its devices are silent in transient.

![Phase noise by source](phase_noise.png)

The ring's layout (doc/ring_layout.png, `make layout-plot`) is described in the drawn ring's
document.

![Ring layout](ring_layout.png)

## 8. Open items

A figure that is not met is listed in signoff/pending, which CI prints, with its best figure and
the attempts that doc/failures.md records. At this release the rows below are open.

| Item | Best figure | Limit | Status |
|------|-------------|-------|--------|
| Preset levels, block deck and in place | 10.28 mV at ff | 10 mV | three attempts, needs a reference within ±0.5 % |
| Quadrupler regulator's rejection at 20 MHz | -32.2 dB | -40 dB | three attempts |
| Ring regulator's power at 960 MHz | 1.5 mW | 0.9 mW share | three attempts, the last not kept for the quad bench |
| Ring regulator at 0.75 V, 0.2 mA, 125 °C (crossings) | 58.2°, 73.9 MHz | 60°, 75 MHz | as above |
| PFD and pump's charge at zero error | 44.0 ps | 25 ps | four attempts |
| Detector's ofs range and step | ±202 ps, 4.8 ps | ±250 ps, 4 ps | three attempts, needs an eighth bit |
| Squaring buffer's duty error with mismatch | -218 ps | 200 ps | three attempts |
| dbl1's longest delay at ff with high passives | 9.05 ns | 9 ns | three attempts, the last not kept for supply jitter |
| Reference path's share of the random jitter | 4.73 ps | 3.5 ps | found in this round |
| Logic's release on a 10 µs supply ramp with enable on the rail | 1.2 to 3.7 µs before the bias | after | found in this round |
| Logic's outputs against reference edge 2 at slow | 5.40 ns after strobe | before edge 2 | found in this round |
| Ring path's rejection in the loop with the pump on vctrl | -34.4 dB | -40 dB | a fix met it and was reverted for the loop's lock at tt |
| Divider deck at the top of band 0 when cold | one duty wrong | every duty | a fix met it and was reverted with the pump's |
| CI's CPU time | 346 min (CI run of b01d6e7) | 200 min | open |
