# DUBRA loop model

## 1. Design

The model is an edge-by-edge time-domain loop in Python (numpy only). It advances from one strobe
to the next, one crystal cycle per call of `Loop.step`, and in between it handles every event of
the loop in time order: the four reference edges, the ring's divider edges, the fb arrivals, the
pump's current steps and the ring's start after `ring_en`.

Between events the filter (series R and C1, shunt C2 on vctrl) and the ring's regulator (second
order from vctrl to vreg_r, with an optional zero) form one linear system of four states, which is
advanced exactly in the eigenbasis of its matrix with the pump's current held. The preset buffer
is a second system in which vctrl is held and C1 follows it through R. The ring's phase
integrates f(vreg_r, band), and the divider emits fb N ring cycles after its last edge, delayed by
lsring and the divider, so that a change of period reaches fb late.

Each comparison of the tri-state PFD closes with the net charge of the measured curve at its phase
error, scaled by `current_a[icp] / current_a[charge_code]` and `pump_scale`. The first edge's
pulse carries the curve's far-end current from its assertion, and the rest of the curve's charge
flows from the second edge to the end of the reset, so every comparison delivers exactly the
measured charge inside its own pulse. The bang-bang detector samples fb at each reference edge,
lockdet marks a comparison whose error exceeds its window, and the strobe loads the sign word, the
Gray count and win.

## 2. Parameters

The parameter file is JSON in SI units. `model.params.load` checks every key and raises
ValueError naming the first missing, malformed or unknown one (anything else belongs in `extra`).
The table below gives the conventions that the schema leaves open.

| Key                          | How the model takes it |
|------------------------------|------------------------|
| pump.charge_c                | Net charge of the measured PFD and pump, mismatch included; linear past both ends with the end segments' slopes |
| pump.mismatch                | Checked, but not added again, because the measured charge curve already holds it |
| pump.leak_a                  | Current drawn out of vctrl (positive discharges it) |
| pfd.ref_delay_s, fb_delay_s  | Delay from each input to its pump switch; they place the charge in time, the curve gives its amount |
| regulator.offset_v           | vreg_r = vmid + offset_v + dc_gain (vctrl - vmid), plus the dynamics |
| regulator.psrr_20mhz         | Magnitude in V/V and phase in degrees of vreg_r against vdd, at the ratio in use |
| regulator.start_s            | The ring is held after `ring_en` rises so that its third fb edge falls half a comparison before the strobe that ends start_s |
| ring.freq_hz                 | ln f is a natural cubic spline through the grid, held at its end values outside it |
| ring.current_a               | Checked, not used: the regulator's response is fitted with the ring as its load |
| quad residual_s              | Added to the four edges at every code |
| supply *_s_per_v             | Signed edge shift per volt of vdd, in phase with the ripple |
| supply.pfd_s_per_v           | Applied to the ref path alone, the worse case, since a shift common to both paths moves nothing |

The reference edges of crystal cycle k lie at k T (edge 1), k T + ΔT1 (edge 2), k T + T/2 + ε
(edge 3) and k T + T/2 + ε + ΔT1 (edge 4), where ΔT1 = dt1_s[coarse] + fine × fine_step_s +
`dt1_offset_s` and ε = eps_s + (dcc − 64) × dcc_step_s + `eps_offset_s`, plus each edge's residual
and supply shift. The strobe lies at k T + strobe_delay_s.

tests/cases/model_params_tt.json holds test parameters written from the first loop's recorded
figures at tt (K about 2.05 /V at vmid, bands 3, 4 and 6 for ratios 6, 5 and 4, R 3.8 kΩ, C1 48 pF,
C2 0.75 pF, Icp of 4 µA × (code + 1), a slope of 1.38 Icp within ±20 ps and 1.0 Icp beyond, 200 ps
of reset), with the rest at the architecture's nominal values. Its generator is
tests/cases/model_params_tt.py, and `extra.unmeasured` lists the keys that are not from a run.

## 3. Interface

The logic's testbench and the parameter fit are written against a fixed interface: `Controls`,
`Observation` and `Loop` in model/loop.py, `load` and `validate` in model/params.py, and
`crossover_and_margin`, `supply_jitter_pp`, `spur_40mhz_dbc`, `step_response`, `agreement_pct` and
`jitter_rms` in model/analysis.py. The additions below extend it without renaming anything.

| Addition                                   | Use |
|--------------------------------------------|-----|
| `Loop.start_running(controls, phase_step_s, first_edge)` | Puts the loop in the running state at the present strobe: ring running with its regulator settled, divider counting, and the first fb edge phase_step_s after the chosen reference edge. The PFD ignores earlier edges |
| `Loop.pump_hold`                           | When set, the pump stays off until the first comparison after it ends, as in the transistor run where the pump is enabled after the first fb edge |
| `Loop.output_edges`                        | If a list, every output edge (ring edge plus lsring, with the supply shifts of lsring and obuf) is appended while `out_en` is high |
| `Loop.frequency(vreg, band)`               | The ring's frequency and d ln f / dV with the scales applied |
| `spur_40mhz_dbc(..., amplitude)`           | One crystal amplitude; without it the worse of the two |
| `step_response(..., band, amplitude, vctrl0, plate0, dly, dcc, ofs, first_edge, pump_after_first_fb)` | The transistor run's own start. Without dly and dcc the trims sit at their best codes with the step residue removed |
| `supply_jitter_sum_pp`, `spur_40mhz_sum_dbc` | The same figures by harmonic balance of the sampled loop, for the cross-checks |
| `python3 -m model.figures PARAMS.json`     | Prints band, lock point, K, crossover, margin, supply jitter and spur for each ratio |
| `jitter_rms(params, ratio, icp, sources)`  | Random jitter from measured noise sources, each a list of `model.noise.Part`, through the loop at that ratio and pump code; model/noise.py holds the shaping, integration and the sampled reference edges (DUBRA random jitter, section 1) |

`Loop.step` raises ValueError when `enable` is low, because no strobe exists then, and when a
control is out of its range. `jitter_rms` raises model.noise.NoiseError when a source is missing,
unknown, not finite or short of the band.

## 4. Accuracy

The accuracy of each part is listed below. Each bound is checked by a unit test in
tests/test_model.py.

| Part                         | Method                                                     | Error |
|------------------------------|------------------------------------------------------------|-------|
| Filter and regulator         | Exact exponential of the 4-state system in its eigenbasis | Rounding (1e-7 relative against 20 000 RK4 steps) |
| Ring phase                   | Exact for the part of f linear in vreg, Simpson's rule on the rest, four panels when vreg moves over 4 mV | Below 1e-6 cycles a segment for vctrl kicks up to 30 mV |
| Divider edge time            | Newton's method on the phase                               | 1e-6 cycles (1 fs at 1 GHz) |
| Charge per comparison        | The measured curve, exactly                                | None |
| Charge placement             | Inside its own pulse, at most about 1.2 ns for a 1 ns error | Under 1.3 % of a 1 ns step (below) |

Moving a charge by δ inside the filter's fast time constant τ2 = R C1 C2 / (C1 + C2), 2.8 ns,
changes the ring's proportional kick at the next comparison, T/4 later, by δ/τ2 × exp(−T/(4 τ2)).
For a 1 ns error (δ under 0.6 ns) that is about 2 % of a kick of some 190 ps, near 4 ps, against
the 200 ps that the comparison with the transistors allows. As a check, moving the whole charge
of every comparison to the end of its pulse, which is further than the model ever places it,
changes the transient of a 1 ns step by 13 ps (1.3 % of the step) on the test parameters.

A critically damped regulator (ζ within 1e-4 of 1) has no eigenbasis, so ζ is moved to 1 + 1e-4.

## 5. Frequency domain

`crossover_and_margin` takes the open loop

    L(s) = Kq fcmp Z(s) Hreg(s) K / s × exp(−s (T/2 + lsring + div + pfd fb delay))

in units of time, where Kq is the secant slope of the charge curve over ±5 ps about the static
phase error at the pump code (the error at which the curve cancels the leakage), fcmp is 160 MHz,
Z is the filter's impedance, Hreg the regulator, K = d ln f / d vreg_r at the ratio's lock point,
and T/2 the sampling delay at 160 MHz. The band is the one band search picks (nearest N × 160 MHz
at vmid). fc is the lowest unity crossing of |L| and the margin is the least over every crossing.

`supply_jitter_pp` runs the Loop in lock twice, with and without `supply_pp_v`, and takes the
pk-pk of the output edges' difference over 40 crystal cycles after 300. Every path is in the run:
the ring through the regulator's PSRR, the quadrupler's four edges at the chosen amplitude, lsref,
the PFD, lsring and the divider inside the loop, and lsring and obuf on the output.
`supply_jitter_sum_pp` solves the same loop by harmonic balance over two crystal cycles, with
each comparison an impulse of charge and the ring's response summed over 4000 harmonics.

`spur_40mhz_dbc` takes the 40 MHz line of the output edges' time error by a DFT over 40 crystal
cycles after 300, with the trims at their best codes and the step residue removed, so that the
edges carry the fitted residuals. The sideband is 20 log10(π f_out A), where A is the line's
amplitude in seconds. `spur_40mhz_sum_dbc` gives the same line by harmonic balance.

## 6. Figures of the test parameters

The figures below come from `python3 -m model.figures tests/cases/model_params_tt.json --speed 4000`
at pump code 5. They are model figures on test parameters, not on fitted ones.

| Ratio | Band | fc        | Phase margin | Supply jitter, 0.4 V | Supply jitter, 1.2 V | Spur, 0.4 V | Spur, 1.2 V |
|-------|------|-----------|--------------|----------------------|----------------------|-------------|-------------|
| 4     | 6    | 5.99 MHz  | 62.4°        | 12.9 ps              | 13.6 ps              | −65.8 dBc   | −68.7 dBc   |
| 5     | 4    | 6.40 MHz  | 61.6°        | 13.6 ps              | 14.3 ps              | −63.2 dBc   | −66.1 dBc   |
| 6     | 3    | 6.33 MHz  | 61.7°        | 13.5 ps              | 14.2 ps              | −61.7 dBc   | −64.6 dBc   |

The harmonic sums agree with the time-domain runs within 0.1 ps and 0.05 dB. The paths add with
their phases, so the total is less than the sum of the budget's shares.

## 7. Speed

One Loop in lock at ratio 6 runs 2400 to 4300 crystal cycles a second of process time on one core
of this machine, depending on the load that other runs put on it (`--speed 4000` of the command
above, run twice). A 1 ns step costs about 10 %
more over its first cycles. Recording output edges costs about four times as much and is used
only by the supply-jitter and spur runs.
