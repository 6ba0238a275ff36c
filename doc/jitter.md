# DUBRA random jitter

The integrated random jitter at 960 MHz is the sum of six sources, each shaped by the loop: the
ring and its regulator inside the loop, the reference path and the crystal ahead of it, the pump
and filter on vctrl, and the divider with the output buffers. ngspice has no periodic noise
analysis and its devices are silent in transient, so every figure below is an estimate from
simulated sensitivities and device noise, not a measured or simulated jitter. The model bench
makes the estimate at typical and prints `jitter_rms_ps` with one line per source. At ss and ff
it prints no jitter figure, since the specification gives the row at typical only.

## 1. Method

### 1.1 Sources and their paths

Each source is turned into a density of time error where it enters the loop, and the fitted loop
of the model (ratio 6, the logic's pump code, the band and lock point at 960 MHz) carries it to
the output. The table below gives what is simulated for each source and how it reaches the
output, with L the open loop in time units, R(s) the regulator's response from vctrl to vreg_r,
K the ring's gain d ln f / dV of the model and K_v its gain in Hz/V from ring_noise.

| Source | Simulated | Enters as | Transfer to the output |
|--------|-----------|-----------|------------------------|
| ring | ring_noise: ISF from charge kicks and .noise at 16 frozen points of the cycle | a2/f² + a3/f³, rad²/Hz | 1/(1 + L) |
| regulator | ring_noise: .noise of the ring's regulator at vreg_r, vctrl quiet | K_v² S_v / f², rad²/Hz | 1/(1 + L) |
| reference | .noise of every switching stage of sqbuf, dcc, dbl1, dbl2, lsref and the PFD's ref side, each with the bias cell and the quadrupler's regulator | time error of the comparisons | L/(1 + L) |
| pump | .noise of vctrl with the filter and the regulator's input on it, the pump's legs into vctrl and on dump | V²/Hz on vctrl | R(s) K / s / (1 + L) |
| divider | .noise of the switching stages of the divider, the PFD's fb side, lsring and obuf | time error | L/(1 + L) for the divider and fb side, 1/(1 + L) for lsring, 1 for obuf |
| crystal | -150 dBc/Hz at 10 kHz, 1/f² to a floor of -160 dBc/Hz, at 40 MHz | time error | L/(1 + L) |

The output density is integrated from 10 kHz to 40 MHz, each source on its own and all six in
root-sum-square. The phase noise is L(f) = S_φ/2 at 960 MHz.

### 1.2 Switching stages

A stage is one gate of a cell with its real load (the next block) and its cell's supply, which is
the bias cell and, for the quadrupler's cells, its regulator. Its input devices take their gate from
a noiseless source, which is set where the stage's output sits at half its supply (within 5 %),
and `.noise` gives the output's density S_out and the density referred to that input, S_in. Two
kinds differ. The squaring buffer's gain stage and lsring's first inverter are held at their trip
points by their own bias, so they are frozen as they sit. A ramp (the two ramps of dcc and dbl1's
6.25 ns ramp) is held at its comparator's trip level through a noiseless resistor and a 1 MH
inductor with its switch on, so its current's noise integrates on the node.

The slope at each switching point comes from one transient of the blocks in their place: the
quadrupler of the quad bench through one crystal cycle at 1.2 V pk-pk, the squaring buffer alone
at 0.4 V pk-pk, the ring at its 960 MHz point with lsring, the divider and obuf, and the PFD into
the pump with ref and fb edges at their measured slopes. Each stage takes the smallest slope of
its output over every crossing, rising and falling, and the smallest slope of its input there.

One switching then has the time-error density

    S_t(f) = S_in(f) / s_in²                          below 1 / (2π T)
    S_t(f) = S_out(f) |1 - exp(-j2πfT)|² / s_out²     above it

where T is the switching interval, the supply over the output's slope (for a ramp, the time from
its switch to its trip, with no input view). Below the corner the stage follows its noise and the
noise shifts its input's crossing. Above it the noise builds up on the output node only over the
interval, which keeps a stage whose frozen gain is high from counting noise that its edge never
sees. The self-biased stages refer their output's noise through the peak of the gain from their
source, because their bias network blocks the source at low frequencies.

### 1.3 Reference edges

The loop compares four reference edges a crystal cycle. The stages are grouped into processes
that switch together, and each process is sampled at its moments of the cycle, each sample moving
the edges that follow from it. The table below lists them.

| Process | Stages | Switches at | Moves edges |
|---------|--------|-------------|-------------|
| sqbuf | gain, slicer, two drivers | ck rising and falling | 1 and 2, 3 and 4 |
| dcc a | ramp, trip, two inverters | ck rising | 1 and 2 |
| dcc ab | phase split, ramp, trip, two inverters | ck falling | 3 and 4 |
| dbl1 mux a, mux ab | mux NAND and g rising | a rising, ab rising | 1 and 2, 3 and 4 |
| dbl1 delay | restore NAND and driver, ramp, comparator, clock gate, clock, slave latch, select, mux NAND, g falling | edges 2 and 4 | 2, 4 |
| to the pump | dbl2 (four gates), lsref (two), PFD ref side to upb (five) | every edge | each its own |

For a noise of two-sided density S_n sampled at τ_j + cT and moving the edges at t_k, the
comparisons' mean density is

    S(f) = (1/T²) Σ_m S_n(f - m/T) |Σ_j G_j(f) exp(j2π(f - m/T)τ_j)|²,   G_j(f) = (T/4) Σ_k exp(-j2πf t_k)

with T the crystal period. A noise slower than the period moves every edge of its process
together, and one faster adds its variance once a sample. The same devices switching twice a
cycle carry one noise. The divider's fb edge and the PFD's fb side are sampled once a comparison,
and lsring and obuf once a ring cycle.

### 1.4 Pump and filter

vctrl is held at the 960 MHz lock point by a 1 MH inductor, so the filter and the pump's output
set its noise above 10 kHz. `.noise` runs with both legs on dump (up and down off) and with both
legs into vctrl. The legs conduct into vctrl for the PFD's reset width plus the static phase
error of each comparison, so the difference of the two runs is weighted by that duty, 0.034 at
tt, and the rest (the filter resistor, the off switches and the matching amplifier's input) counts
in full.

## 2. Assumptions

The estimate rests on the assumptions below.

- Each stage's noise is independent of every other stage's. The regulator and bias noise that
  reaches several stages adds in power.
- The stages downstream of a frozen one have their latch and flop data at fixed levels (dbl1's
  master and slave, the divider's flops and ratio register), and the PFD's idle side holds its
  reset NAND open. With a clock at mid swing those loops are otherwise metastable.
- The divider's q1b, a dynamic node, is frozen as an inverter whose pull-up takes the clock.
- dbl1's mux and g on the ab side take the a side's figures, since they are drawn alike.
- The duty weighs the legs' whole density. Flicker slower than a comparison passes as the duty
  squared, so the pump's legs are counted high at low offsets.
- The ring and its regulator are those of ring_noise, at the ring's own frequency of
  961.09 MHz and gain of 2.023 GHz/V.
- The trims are the model's best codes at 1.2 V pk-pk (dly 677, dcc 88) at both amplitudes.
- The supplies are quiet sources. vdd's noise is not part of the estimate.

## 3. Results

The figures below are from `signoff sim signoff/dubra.toml model --corner tt --out
build/noise/model_tt` on commit 02940da (tt, 1.8 V, 25 °C, ring extracted, every other block from
its schematic). An earlier run on commit b61cafc gave the same figures to four digits. The worse crystal amplitude is 0.4 V pk-pk, where the total is
5.53 ps against 4.64 ps at 1.2 V pk-pk. The budget is that of the architecture's section 8.

| Source | Jitter, 10 kHz to 40 MHz | Budget |
|--------|--------------------------|--------|
| ring | 0.99 ps | 5.0 ps |
| ring regulator | 1.32 ps | 4.0 ps |
| reference path | 4.73 ps, over budget | 3.5 ps |
| pump and R | 2.31 ps | 3.0 ps |
| divider and buffers | 0.29 ps | 2.0 ps |
| crystal | 0.23 ps | none |
| total, root-sum-square | 5.53 ps (limit 10 ps, stretch 7 ps) | 8.1 ps |

Each source's share splits as listed below, every part through its own transfer at the same
amplitude.

| Source | Part | Jitter |
|--------|------|--------|
| reference | sqbuf | 3.29 ps |
| reference | dbl1 delay | 2.66 ps |
| reference | dcc ab, dcc a | 1.52, 1.44 ps |
| reference | to the pump | 0.15 ps |
| reference | dbl1 mux a, mux ab | 0.07, 0.07 ps |
| pump | the pump's legs, at the duty | 1.82 ps |
| pump | the filter and the pump's steady parts | 1.43 ps |
| divider | lsring, divider and fb side, obuf | 0.27, 0.08, 0.03 ps |

The stages with the most jitter per switching, over their whole spectrum before the loop, are
listed below. The squaring buffer's gain stage is given at both amplitudes.

| Stage | Jitter per switching | Output slope | Input slope | Interval |
|-------|----------------------|--------------|-------------|----------|
| dbl1 comparator | 6.71 ps | 0.85 V/ns | 0.14 V/ns | 1.65 ns |
| sqbuf gain stage, 0.4 V pk-pk | 5.14 ps | 0.82 V/ns | 0.047 V/ns | 1.71 ns |
| dbl1 ramp | 3.43 ps | 0.14 V/ns | | 4.20 ns |
| dcc ramp ab, ramp a | 2.67, 2.51 ps | 0.45, 0.48 V/ns | | 1.14, 1.04 ns |
| sqbuf gain stage, 1.2 V pk-pk | 2.08 ps | 1.59 V/ns | 0.14 V/ns | 0.88 ns |
| dcc trip ab, trip a | 1.97, 1.87 ps | 2.52, 2.62 V/ns | 0.45, 0.48 V/ns | 0.55, 0.53 ns |
| dbl1 clock gate | 1.48 ps | 0.98 V/ns | 0.85 V/ns | 1.42 ns |
| lsring first inverter | 0.77 ps | 3.64 V/ns | 4.21 V/ns | 0.49 ns |

Summed along each edge's path, edges 2 and 4 carry 9.9 and 10.0 ps at 0.4 V pk-pk and edges 1
and 3 carry 6.2 and 6.3 ps, over the whole spectrum before the loop. In the band the reference
dominates from 10 kHz to 10 MHz at -101 to -107 dBc/Hz, as doc/phase_noise.png shows (from `make
phase-noise RUN=build/noise/model_tt/spec/model/tt`). The pump's legs peak near 3 MHz with
both legs on, where the pump's matching loop rings.

## 4. Cost

The CPU time of the model bench at tt, as the bench counts it, is listed below. The machine is
shared, and the same run moves by tens of percent with its load, so the before and after runs of
the first two rows ran side by side.

| Run | Load | Whole bench | Noise decks | Ring's part |
|-----|------|-------------|-------------|-------------|
| commit 86549c8, before | near 11 on 8 cores | 809 s | | |
| commit b61cafc, after | near 11 on 8 cores | 1039 s | 119.5 s | 92.7 s |
| commit 02940da, section 3 | near 6 on 8 cores | 743 s | 92.7 s | 71.6 s |

The estimate adds about 3 CPU-minutes to the bench at tt, and nothing at ss and ff, where it
does not run. Of the noise decks' 92.7 s in the last run, the 51 frozen stages took 66.3 s
(dbl1's eleven 0.9 to 3.3 s each), and the four block transients and the pump's two `.noise`
runs the rest.

## 5. Reference path over its budget

The reference path takes 4.73 ps against its share of 3.5 ps, while the total keeps 4.5 ps of
room to the limit and 1.5 ps to the stretch goal. Three parts set it. The squaring buffer at
0.4 V pk-pk is 3.29 ps. Its gain stage sees the crystal at 0.047 V/ns, so its input-referred
noise, about 1 µV/√Hz at o1 over a gain of 60, becomes 5.1 ps a switching. dbl1's delay is
2.66 ps, where the comparator's 30 nV/√Hz and its flicker below 1 MHz meet the ramp at 0.14 V/ns. The
duty corrector's two ramps add 1.5 ps each. By the figures above, halving the noise power of
the comparator (twice its tail current and input pair), of the gain stage (twice its
transconductance) and of the two ramps (twice their current with their banks) would bring the
share to about 3.5 ps. A lower trip fraction for dbl1's ramp, at the same delay, would steepen the
comparator's input as well. No circuit was changed for this estimate.
