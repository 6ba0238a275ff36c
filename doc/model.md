# DUBRA model bench

## 1. Design

The model bench (`python3 benches/corner.py model`, code in benches/fit.py) fits the edge-by-edge
loop model of model/ at the running corner and prints the specification's model rows. It runs
short transistor decks of the blocks on the kit's models, writes the parameter file params.json in
its run folder, closes the logic (dubra_ctrl) around the model in tb/relock.py, and then computes
the rows with the bands and pump codes that the logic chose in its cold start. No result is cached
or shared between corners, so every corner is fitted from its own runs.

`make model-params` runs the same fit at tt and writes model/nominal_tt.json, from which the
logic's constants are derived. That file is generated and is not edited by hand.

## 2. Block runs

The bench runs the decks below one after another. Each is a single ngspice run or session with
one thread and the KLU solver, and every clock and data input is driven through real gates with
50 ps edges. The largest time step of each run is given in the last column.

| Run      | Circuit                                                         | Measured                                                     | Step |
|----------|-----------------------------------------------------------------|--------------------------------------------------------------|------|
| ring     | bias, ldo, ring, lsring, obuf and the divider's input load      | every band at vmid, the ratio bands over 0.75 to 1.35 V, lock points, a 10 mV step of vctrl | 10 ps, 20 ps at 0.75 and 0.95 V |
| pump     | bias, cp, lpf, ldo and ring, static                             | Icp each way at codes 0, 1, 2, 4, 7, 8 and 15 (the others from a per-bit fit), leakage, preset levels, the filter by AC | DC, AC |
| charge   | pfd, cp and lockdet from driven ref and fb                      | charge per comparison from -400 to 400 ps, PFD delays and reset width | 10 ps |
| place    | two copies of bias, cp, lpf, ldo, ring and lsring, 1 Ω supply   | rejection of 50 mV pk-pk at 20 MHz at the lock points of ratios 4 and 5 | 20 ps |
| place6   | one such copy at the lock point of ratio 6                      | the same rejection, lsring's delay and its supply sensitivity | 10 ps |
| start    | one such copy with the divider and obuf                         | ring regulator's enable to the first crystal cycle with three fb edges | 25 ps |
| delays   | div and obuf clocked from a driver on a rippled supply          | delays and their supply sensitivity                          | 10 ps |
| quad     | the quadrupler with its regulator and bias, crystal through 200 Ω and 2 pF | ΔT1 per coarse code, fine and dcc steps, best codes and residuals, supply sensitivity of each edge, at 1.2 and 0.4 V pk-pk | 20 ps |
| detector | bbpd and pfd with driven ref, fb, fbb and clk40                 | offset at ofs 64 and the ofs step, strobe delay, PFD supply sensitivity | 10 ps |
| lockdet  | pfd into lockdet with the pump's gate load                      | phase error at which a comparison is marked a miss, fb late and fb early | 10 ps |

## 3. Results

The table below gives every row that the model bench prints, with its bound, at each corner. Each
figure is from the sign-off run of commit 3514794 on a clean clone (`make check`), on the
schematic with estimated wire loads, with the logic's PUMP_GAIN of 797 from the typical fit. In
that run the relock bench failed at ff on the model's crossing search, which commit f313640 fixed,
so the ff relock figures are from `signoff sim signoff/dubra.toml model --corner ff` on that
commit. The project rows of section 4 are marked P1 to P4.

| Row                      | Bound          | tt          | ss          | ff          |
|--------------------------|----------------|-------------|-------------|-------------|
| supply_jitter            | ≤ 40 ps        | 38.37 ps    | 37.87 ps    | 31.97 ps    |
| bandwidth_low            | ≥ 5 MHz        | 6.680 MHz   | 6.919 MHz   | 6.640 MHz   |
| bandwidth_high           | ≤ 12 MHz       | 7.180 MHz   | 7.567 MHz   | 7.222 MHz   |
| phase_margin             | ≥ 50°          | 60.96°      | 57.11°      | 61.93°      |
| relock_ratio             | ≤ 2 µs         | 0.550 µs    | 0.525 µs    | 0.575 µs    |
| relock_standby           | ≤ 1 µs         | 0.600 µs    | 0.700 µs    | 0.600 µs    |
| spur_40m (stretch)       | ≤ −40 dBc      | −50.24 dBc  | −53.17 dBc  | −46.15 dBc  |
| jitter_rms, tt only      | ≤ 10 ps        | 5.53 ps, estimate | not run | not run   |
| lockdet_window_lag (P1)  | 250 to 400 ps  | 317.9 ps    | 353.0 ps    | 284.5 ps    |
| lockdet_window_lead (P1) | 250 to 400 ps  | 319.6 ps    | 356.5 ps    | 286.2 ps    |
| dbl1_fine_overlap (P2)   | > 0 ps         | 185.0 ps    | 200.0 ps    | 167.1 ps    |
| pump_preset_error (P3)   | ≤ 10 mV        | 6.99 mV     | 8.11 mV     | 10.28 mV    |
| ring_start (P4)          | ≤ 150 ns       | 50 ns       | 50 ns       | 50 ns       |

pump_preset_error misses its bound at ff. The three preset levels there are 1.1410, 1.0423 and
1.2397 V, all 7.8 to 10.3 mV low, and at ss all three are 7.2 to 8.1 mV high. Each level is
vref_q times a resistor ratio, and vref_q from the bias cell runs from 1.386 V at ff to 1.410 V at
ss, a spread of 1.7 %. The cp_preset deck now takes the string's current from the bias cell too
and gives the same figures (DUBRA design failures, section 7).

The bands and pump codes that the logic chose in each cold start are listed below, from the same
run.

| Figure                         | tt              | ss              | ff              |
|--------------------------------|-----------------|-----------------|-----------------|
| Bands for N = 4, 5, 6          | 5, 4, 3         | 4, 3, 2         | 7, 6, 5         |
| Pump codes for N = 4, 5, 6     | 6, 7, 7         | 7, 8, 7         | 6, 6, 7         |
| Crossover for N = 4, 5, 6      | 6.68, 7.12, 7.18 MHz | 6.92, 7.57, 7.27 MHz | 7.22, 6.64, 7.18 MHz |
| Phase margin for N = 4, 5, 6   | 62.0, 61.1, 61.0° | 59.0, 57.1, 58.0° | 61.9, 62.7, 62.0° |

With PUMP_GAIN at 671 (commit 22288e5) the same corners gave crossovers of 5.44 to 6.29 MHz and
supply jitter of 31.74 to 37.86 ps. The fitted gain of 797 puts every crossover near the plan's
7 MHz.

jitter_rms is an estimate from .noise of every block and the ring's impulse sensitivity, made at
tt only. Its figure is from a later run, `signoff sim signoff/dubra.toml model --corner tt` on
commit b61cafc (DUBRA random jitter, section 3).

## 4. Review cases

The rows of section 3 marked P1 to P4 are the project's own rows for cases P1 to P4 of the design
review (Second review of the plan). Each figure comes from a run that the bench already makes, and each bound holds at every
corner.

| Row                 | Figure                          | Bound          | Definition |
|---------------------|---------------------------------|----------------|------------|
| lockdet_window_lag  | lockdet_window_lag_ps           | 250 to 400 ps  | fb late by this much marks a miss (bisection to 2 ps) |
| lockdet_window_lead | lockdet_window_lead_ps          | 250 to 400 ps  | the same with fb early |
| dbl1_fine_overlap   | dbl1_fine_overlap_ps            | above 0        | 255 times the smaller of the two measured fine steps, less the largest step of ΔT1 between coarse codes at fine code 0 |
| pump_preset_error   | pump_preset_error_max_mv        | at most 10 mV  | worst of the levels at lvl 00, 01 and 10 against 1.15, 1.05 and 1.25 V |
| ring_start          | ring_start_ns                   | at most 150 ns | ring_en rising, preset held, to the end of the first crystal cycle with three fb edges |

The two fine steps are the mean over the four coarse codes and the local step at the calibrator's
codes. The smaller one is taken so that the overlap is never flattered by the curvature of ΔT1.
The preset levels are read with the filter on vctrl and the regulator's input as load.

The L11 case (the first comparison after the pump is enabled) is not measured by this bench,
because its charge run enables the pump before the operating point. benches/pump_start.sp
measures it as first_charge_ratio.

## 5. Circuit fault

The fault tests/faults/lpf_half_resistor.patch draws the filter resistor at half its length, a
slip in one cell. The [[fault]] entry lpf_half_resistor expects the row bandwidth_low to fail.

The fault was checked on a copy of the tree at a21a23e (build/faultcopy, the patch applied with
patch -p1) with `signoff sim signoff/dubra.toml model --corner ss`. The filter fit gives R = 2.43 kΩ against
4.54 kΩ on the clean tree at ss. The result is listed below against the clean runs of section 3.

| Row           | Bound    | Clean tt  | Clean ss  | Clean ff  | Fault, ss |
|---------------|----------|-----------|-----------|-----------|-----------|
| bandwidth_low | ≥ 5 MHz  | 5.437 MHz | 5.448 MHz | 5.712 MHz | 3.138 MHz |

The other rows of the faulty run at ss stay met (phase margin 59.5°, supply jitter 32.4 ps).
The fault's run took 10.6 CPU-minutes, and a fault rerun costs the bench at all three corners.

## 6. CPU time

CI's budget allows 6 CPU-minutes a corner for this bench, which CI runs six times: at tt, ss and
ff, and again at each corner under the fault lpf_half_resistor. The changes of this section take
25 to 31 % of its CPU time, and the bench now needs 7.8 to 9.4 CPU-minutes a corner on this
machine, so the budget is still not met. The quadrupler session alone takes 211 to 262 s of that
(section 6.5).

### 6.1 Changes

The changes are listed below with the check that each one passed against the bench before it.
Every parameter of the architecture's section 7 is still fitted at the running corner from the
bench's own runs.

| Change | Check |
|--------|-------|
| Every deck names the KLU solver. Only the quadrupler's did, and the others ran on SPARSE 1.3 | The rejection deck at 20 ps gives the same figures to six digits in 71 s against 98 s |
| Each transient saves only the vectors that the bench reads | The same output, bit for bit, from a 200 ns quadrupler run |
| The rejection copies at ratios 4 and 5 run at a 20 ps step, and the copy at ratio 6 runs alone at 10 ps | At 20 ps the rejection reads within 0.3 % and 0.1° of the 10 ps run, against a fit error of 1.4 to 1.7 %, but lsring's sensitivity moved 2.6 %, so the copy that gives it keeps 10 ps |
| The ring levels 0.75 and 0.95 V run in a transient of their own at 20 ps, or at fifty steps a cycle of the fastest ratio band at vmid if that is shorter | The ratio bands ran under 600 MHz there in these runs, so every ring cycle got over 80 steps, and the trapezoidal rule's error (ωh)²/12 moves K at the lock points by less than 0.03 % |
| A ring window with fewer than six cycles is extended by the last ring period | The 0.75 V windows take about 45 ns in place of 65 to 110 ns (failure log, section 11) |
| Ratios on the same band share its windows | The same windows. Ratios 5 and 6 share band 2 at ss |
| The pump's current is measured at codes 0, 1, 2, 4, 7, 8 and 15, and the other codes come from an offset and one weight per bit | The fit holds all sixteen codes of the earlier runs within 0.09 % at tt, ss and ff, and a measured code more than 0.3 % from it fails the run |
| The model's supply-jitter paths are summed by one inverse FFT | The printed path figures are the same, in 0.4 s in place of 19 s at tt |

### 6.2 Cost

The CPU seconds of each run, as the bench counts them, are listed below with the user and system
minutes of the whole `signoff sim signoff/dubra.toml model --corner C`. Each pair was run at the
same time on the shared machine, on commit 65fcb2c (before) and on commit 40594c4 (after), because
the load of other runs moves the time of one run by up to 25 %. Before, place held all three
rejection copies. The quadrupler session did not change, and it took 211 to 262 s in these runs.

| Run                    | tt before | tt after | ss before | ss after | ff before | ff after |
|------------------------|-----------|----------|-----------|----------|-----------|----------|
| ring                   |        89 |        62 |        93 |        62 |        91 |        67 |
| pump                   |        19 |         9 |        15 |         7 |        22 |        10 |
| charge                 |        44 |        40 |        48 |        33 |        57 |        37 |
| place                  |       156 |        30 |       164 |        28 |       192 |        42 |
| place6                 |         — |        22 |         — |        26 |         — |        25 |
| start                  |        16 |        10 |        23 |        16 |        23 |        17 |
| delays                 |        11 |         9 |         7 |         9 |        11 |         8 |
| quad                   |       233 |       211 |       217 |       211 |       240 |       262 |
| detector               |        63 |        59 |        63 |        45 |        64 |        51 |
| lockdet                |        14 |        15 |        14 |        12 |        15 |        15 |
| relock                 |        19 |        17 |        17 |        15 |        16 |        24 |
| in all                 |       684 |       485 |       678 |       467 |       747 |       561 |
| signoff sim, minutes   |      11.4 |       8.1 |      11.3 |       7.8 |      12.5 |       9.4 |

Every run is bound by its largest time step, so the time points show the same cut without the
load. The ring session's fell from 104 800 to 81 300 at tt and from 106 400 to 71 300 at ss, where
ratios 5 and 6 share a band, and those of the rejection copies from 24 000 (three copies at
10 ps) to 16 000 (two at 20 ps and one at 10 ps).

The fault lpf_half_resistor reruns the bench at every corner. On a copy of commit a27f237 with its
patch applied, `signoff sim signoff/dubra.toml model --corner ss` took 7.9 CPU-minutes and still
missed bandwidth_low, with 3.912 MHz from a fitted R of 2.44 kΩ. The fault was not run at tt or ff.

### 6.3 Rows

The figures of every row before and after the changes are listed below, before from the runs of
65fcb2c, which repeat bit for bit, and after from the runs of 40594c4, which a run of a27f237 at
tt repeats bit for bit. A row may move by the larger of 2 % of its figure and 10 % of its margin
to the bound, and the last column gives the largest move over the three corners as a share of
that.

| Row                 | Bound         | tt                | ss                | ff                | Largest move |
|---------------------|---------------|-------------------|-------------------|-------------------|--------------|
| supply_jitter       | ≤ 40 ps       | 38.37 → 38.32     | 37.87 → 37.87     | 31.97 → 31.96     | 7 % |
| bandwidth_low       | ≥ 5 MHz       | 6.680 → 6.660     | 6.919 → 6.922     | 6.640 → 6.637     | 12 % |
| bandwidth_high      | ≤ 12 MHz      | 7.180 → 7.190     | 7.567 → 7.574     | 7.222 → 7.222     | 2 % |
| phase_margin        | ≥ 50°         | 60.96 → 60.94     | 57.11 → 57.08     | 61.93 → 61.93     | 3 % |
| relock_ratio        | ≤ 2 µs        | 0.550 → 0.550     | 0.525 → 0.525     | 0.575 → 0.575     | 0 % |
| relock_standby      | ≤ 1 µs        | 0.600 → 0.600     | 0.700 → 0.700     | 0.600 → 0.600     | 0 % |
| spur_40m            | ≤ −40 dBc     | −50.24 → −50.23   | −53.17 → −53.19   | −46.15 → −46.14   | 2 % |
| lockdet_window_lag  | 250 to 400 ps | 317.9 → 317.9     | 353.0 → 353.0     | 284.5 → 284.5     | 0 % |
| lockdet_window_lead | 250 to 400 ps | 319.6 → 319.6     | 356.5 → 356.5     | 286.2 → 286.2     | 0 % |
| dbl1_fine_overlap   | > 0 ps        | 185.0 → 185.0     | 200.0 → 200.0     | 167.1 → 167.1     | 0 % |
| pump_preset_error   | ≤ 10 mV       | 6.99 → 6.99       | 8.11 → 8.11       | 10.28 → 10.28     | 0 % |
| ring_start          | ≤ 150 ns      | 50 → 50           | 50 → 50           | 50 → 50           | 0 % |

### 6.4 Fitted parameters

The fitted parameters that set those rows are listed below, before and after, from the same runs.
The quadrupler's edge times (ΔT1 per coarse code, ε, the residuals and their supply
sensitivities), the delays of the divider, obuf and PFD and their supply sensitivities, the
preset levels, the filter and lockdet's window come from runs that changed at most their solver,
and they agree to four digits. The error of one run is the scatter that the same method shows
within one run.

| Parameter | tt | ss | ff | Error of one run |
|-----------|----|----|----|------------------|
| K at the lock point, N = 4, 5, 6 (/V) | 2.196, 2.052, 2.071 → 2.193, 2.051, 2.077 | 1.905, 1.857, 2.007 → 1.906, 1.859, 2.003 | 2.355, 2.158, 2.045 → 2.355, 2.157, 2.046 | 0.1 to 0.4 %, from two ring windows at one level and band that agree within 10 to 400 ppm |
| charge slope near zero error (µA) | 36.20 → 36.15 | 32.04 → 32.04 | 39.15 → 39.13 | Comparisons repeated near zero error differ by up to 0.036 fC, some 10 % of the charge from −5 to 5 ps |
| Icp at codes 6 and 7 (µA) | 27.901, 31.888 → 27.900, 31.888 | 24.158, 27.600 → 24.157, 27.600 | 32.399, 37.046 → 32.398, 37.046 | 0.09 %, the per-bit fit |
| rejection in place, N = 4, 5, 6 (dB) | −34.36, −34.27, −34.30 → −34.37, −34.29, −34.32 | −35.71, −36.30, −35.76 → −35.71, −36.30, −35.76 | −36.21, −35.99, −35.86 → −36.21, −35.97, −35.86 | 1.4 to 1.7 % |
| regulator dc gain, f0 (MHz), ζ | 1.0062, 178.0, 0.798 → 1.0059, 177.7, 0.796 | 1.0057, 146.3, 0.859 → 1.0059, 146.3, 0.860 | 1.0026, 216.7, 0.734 → 1.0024, 216.1, 0.731 | The step fit leaves 1.3 to 2.0 % of the 10 mV step |
| lsring delay (ps), supply sensitivity (ps/mV) | 211.28, −0.3038 → 211.26, −0.3035 | 256.49, −0.3780 → 256.51, −0.3781 | 168.23, −0.2219 → 168.23, −0.2218 | 0.4 to 1.5 % of the sensitivity |

### 6.5 Attempts not kept

The budget needs about 125 s less at tt. The quadrupler session runs 36 crystal cycles at a 20 ps
step and takes more than that alone, and the attempts below found no cut in it that leaves its
figures as they are. Each attempt was checked against the bench's own step or length.

| Attempt | Run | Result |
|---------|-----|--------|
| Quadrupler at 25, 30 or 40 ps with trtol 1, 0.5 or 0.3 | 200 ns of the quadrupler deck at tt, against 10 ps | Edge spacings 1.2 to 8.7 ps off, where 20 ps is 2.5 ps off. The closest, 40 ps with trtol 0.3, saves 8 % of the points and moves the edge spacings by up to 3.5 ps from the bench's 20 ps |
| Quadrupler at 25 or 31.25 ps, or with device bypass | 100 ns at tt, earlier | Edge spacings 5.3, 8 and 16 ps off |
| Fewer quadrupler cycles | Every cycle's edges in the quadrupler runs at tt, ss and ff | ΔT1 reads 15 ps apart in the second and third cycles after the start at ss, moves 4 to 6 ps between the second and third cycles after a jump of dly and 20 to 62 ps in the first after a coarse change, and ε moves 62 to 86 ps between the fourth and fifth cycles after the amplitude change. The 0.4 V residuals read at the 1.2 V best codes differ by up to 5 ps at ff from those at the 0.4 V best codes |
| Average of the ripple cycles in place of the best-code trial | The same edges | The ripple leaves ΔT1 12 to 20 ps longer, so the average is not the quiet edge |
| One ring level fewer, by the natural spline through the other five | The tables of the before runs at tt and ss | Without 0.95 or 1.05 V the dropped level reads 0.9 to 5 % off and K at 1.15 V moves 2.9 to 4.9 %. Without 1.25 V it reads 0.13 to 0.20 % off and K moves 0.5 to 0.7 %. Without 1.15 V it reads 0.10 to 0.16 % off, several times the scatter of a window, for a saving of about 1 % of the bench |
| Ring session at 20 ps throughout | Earlier | Ratio bands 0.15 % off, as (ωh)²/12 gives at 50 steps a cycle |
| Detector at 20 ps | tt | The offset and ofs step are the same, but the PFD's supply sensitivity is three times noisier (7 % against 2.5 % of fit error) and 4 % off |
| Lock detector at 20 ps | tt, ss, ff | The window moves by one 1.76 ps step of its search at ss and ff |
| Rejection copies at 40 ps | tt | Rejection within 0.6 %, but the ring gets 26 steps a cycle |
| Rejection settled 15 ns, regulator step recorded 20 ns, charge run at 20 ps | Earlier | 3.7 % less rejection, a dc gain 1.8 % higher, and the charge near zero error 0.036 fC off |
| Start run at 50 ps | tt | The same figure, 2 s less |

With the detector, lock detector and all rejection copies at their longer steps as well, the bench
would still take about 7.3 CPU-minutes at tt.
