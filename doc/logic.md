# DUBRA control logic (dubra_ctrl)

## 1. Design

dubra_ctrl (rtl/dubra_ctrl.sv) is the IP's only digital block. It runs on strobe, the crystal
clock delayed by about T/8, so every input is sampled and every output changes midway between
reference edges 1 and 2. It holds a reset synchronizer, the register block, the sequencer with
band search, frequency and phase lock detection, and the calibrator of the quadrupler's three
trims. Every output is a flip-flop or a gate of flip-flops, so no code reaches the analog side
except on a strobe edge.

The enable pin is the logic's asynchronous reset. Its release passes two synchronizer stages and
then 16 counted strobe cycles, so the logic leaves reset on the 18th rising strobe edge after
enable rises and the sequencer starts on the 19th. The blocks that make strobe (bias, the
quadrupler's regulator and the quadrupler) are enabled by the pin itself, not by the logic.

Yosys (read_slang, `synth -top dubra_ctrl`) maps the design to 3286 generic cells with 291
flip-flops, no latch, and `check -assert` clean.

## 2. Ports

The ports are listed below. Every output is reset while enable is low.

| Port          | Dir | Width | Reset | Function |
|---------------|-----|-------|-------|----------|
| strobe        | in  | 1     |       | Clock, 40 MHz |
| enable        | in  | 1     |       | IP enable; low resets the logic asynchronously |
| s             | in  | 4     |       | s[i] = 1 when fb led reference edge i (bbpd's word, loaded on strobe) |
| c             | in  | 4     |       | Gray code of the free-running fb edge count (bbpd, loaded on strobe) |
| win           | in  | 1     |       | lockdet: no comparison of the last crystal cycle missed its window |
| addr          | in  | 4     |       | Register address |
| wdata         | in  | 24    |       | Write data, taken on the strobe edge when we is high |
| we            | in  | 1     |       | Write enable |
| rdata         | out | 24    | 0     | Register at addr, registered on each strobe edge |
| band          | out | 3     | 0     | Ring band |
| icp           | out | 4     | 5     | Pump code |
| n             | out | 2     | 2     | Divider ratio code (0, 1, 2 for 4, 5, 6) |
| dly           | out | 10    | 0x0ff | Doubler 1 delay: dly[9:8] coarse, dly[7:0] fine |
| dcc           | out | 7     | 64    | Duty corrector |
| ofs           | out | 7     | 64    | Detector offset trim |
| ring_en       | out | 1     | 0     | Ring regulator enable |
| pump_en       | out | 1     | 0     | Pump enable |
| preset        | out | 1     | 1     | Pump's preset buffer holds vctrl |
| lvl           | out | 2     | 0     | Preset level: 0 vmid, 1 vmid − 0.1 V, 2 vmid + 0.1 V |
| div_rstb      | out | 1     | 0     | Divider release |
| out_en        | out | 1     | 0     | Output buffer enable |
| lock          | out | 1     | 0     | Phase lock |
| flock         | out | 1     | 0     | Frequency lock |
| lol           | out | 1     | 0     | Lock was lost and has not returned |
| cal_fail      | out | 1     | 0     | A trim stuck at an end of its range |
| search_done   | out | 1     | 0     | Every ratio has a band |

## 3. Registers

The registers are listed below. A write takes effect on the strobe edge that takes it, so a
ratio change moves n, band and icp on that same edge.

| Addr | Register | Bits                                                     | Reset          | Access |
|------|----------|----------------------------------------------------------|----------------|--------|
| 0    | CTRL     | [1:0] ratio, [2] standby, [3] cal_en, [4] start          | ratio 2, cal_en 1, start 1 | read, write |
| 1–3  | BAND0..2 | [2:0] band, [3] found                                    | 0              | read, write |
| 4–6  | ICP0..2  | [3:0] pump code                                          | 5              | read, write |
| 7    | TRIM     | [9:0] dly, [16:10] dcc, [23:17] ofs                      | 0x0ff, 64, 64  | read, write |
| 8    | STATUS   | [0] lock, [1] flock, [2] lol, [3] cal_fail, [4] search_done, [7:5] state, [9] converged, [12:10] calibrator phase | 0 | read |

A ratio field of 3 is ignored and the ratio stays. start low holds the sequencer in IDLE with
everything off and the codes kept, and its return restarts the start sequence. A BAND write sets
or clears found, and a ratio without found is searched the next time the sequencer needs it. A
TRIM write with cal_en low marks the calibration converged, so lock can rise from written trims.
A write to the selected ratio's BAND or ICP while the loop runs counts as a hop.

## 4. Sequencer

The states are listed below with the analog controls that each holds.

| Code | State   | ring_en | div_rstb | preset | pump_en | out_en | Leaves when |
|------|---------|---------|----------|--------|---------|--------|-------------|
| 0    | IDLE    | 0       | 0        | 1      | 0       | 0      | start is high and standby low |
| 1    | SETTLE  | 1       | 1        | 1      | 0       | 0      | 56 cycles at the present preset level have passed |
| 2    | COUNT   | 1       | 1        | 1      | 0       | 0      | 2 cycles discarded and 64 counted |
| 3    | DIVIDE  | 1       | 1        | 1      | 0       | 0      | the pump code is found (at most 17 cycles) |
| 4    | CLOSE   | 1       | 1        | 1      | 0       | 0      | 56 cycles at vmid have passed |
| 5    | WAKE    | 1       | 1        | 1      | 0       | 0      | a crystal cycle shows three or more fb edges, or 16 cycles pass |
| 6    | RUN     | 1       | 1        | 0      | 1       | 1      | standby, start low, or a hop to a ratio without a band |
| 7    | STANDBY | 0       | 0        | 1      | 0       | 0      | standby is cleared |

In normal operation the sequencer leaves IDLE, searches a band for every ratio without one
(ratio codes 0, 1, 2 in turn), settles vctrl at vmid for the selected ratio, and passes through
WAKE to RUN. A hop to a ratio with a band switches n, band and icp on the write's edge and stays
in RUN. Standby entered from any state turns the ring's regulator, divider, pump and output
buffer off, holds vctrl at vmid with preset, and keeps every code. On exit a ratio without a band
is searched first; otherwise WAKE holds preset with the regulator on until the first crystal
cycle with three or more fb edges, and then releases preset and enables the pump on the next
edge. If 16 cycles pass without such a cycle, the selected ratio's band is cleared and searched
again. Standby during a search abandons it, and the ratio stays without a band.

## 5. Band search and pump code

Band search holds vctrl with preset and counts fb edges from the Gray count over 64 crystal
cycles for each of the eight bands at vmid, after 56 cycles of settling at the start of the search
and two discarded cycles after each band change. The band whose count is nearest 256 is kept (the
lower band on a tie). The 4-bit count reads up to 15 edges a cycle, 2.4 GHz at N = 4. The chosen
band is then counted at vmid − 0.1 V and vmid + 0.1 V, each after 56 cycles of settling, and the
difference D sets the ratio's pump code:

    code = round(PUMP_GAIN / D) − 1, limited to 0 to 15 (15 when D ≤ 0)

The division is repeated addition over at most 17 cycles. D measures the fb frequency's slope
dfb/dV = D fxtal / (64 ΔV), and the loop crosses over at 2 π fc = Ieff R dfb/dV, where Ieff is the
pump's charge slope at the code. With the charge slope q' at the pump's charge code proportional
to code + 1,

    PUMP_GAIN = 2 π fc 64 ΔV (charge_code + 1) / (R fxtal q')

## 6. Lock detection

A crystal cycle has a good count when exactly four fb edges arrived, and a good phase when it
has a good count and win = 1 (after cal_fail, a good count alone). The rules are listed below.
Both detectors run only in RUN and are cleared, with their histories, at every hop and whenever
the sequencer leaves RUN, so a standby exit or a hop is timed to a new lock.

| Flag  | Set by                                                         | Cleared by |
|-------|----------------------------------------------------------------|------------|
| flock | 64 consecutive good counts                                     | two bad counts in the last eight cycles |
| lock  | 8 consecutive good phases, once the calibration has converged or cal_fail is set | two bad phases in the last eight cycles |
| lol   | lock cleared by its own rule                                   | lock set again, a hop, or leaving RUN |

## 7. Calibrator

The calibrator runs in RUN while flock and cal_en are set. It ignores 32 cycles after every
window start, so the loop settles after a trim step, and then counts s[i] over 256 cycles into
c1 to c4. Any hop, TRIM write, loss of flock, cal_en low or departure from RUN drops the window.
At the window's end it forms the three patterns, and each trim moves when its pattern exceeds 32
counts.

The patterns, their senses and the trims' senses are listed below, from the signs of
dcc_step_s, fine_step_s and ofs_step_s in the model's parameters (all positive there). A
positive pattern means that the edges named in its column are late relative to the others, or,
for ofs, that fb is seen leading.

| Trim | Edges it moves | Code up (parameter)                    | Pattern                      | Positive pattern means    | Code step |
|------|----------------|----------------------------------------|------------------------------|---------------------------|-----------|
| dcc  | 3 and 4        | later by 7 ps (dcc_step_s)             | (c1 + c2) − (c3 + c4)        | edges 3 and 4 early       | up (DCC_SENSE = +1) |
| dly  | 2 and 4        | ΔT1 longer by 8.9 ps (fine_step_s)     | 3 c2 − (c1 + c3 + c4)        | edge 2 late               | down (DLY_SENSE = −1) |
| ofs  | fb as the detector sees it | fb later by 4 ps (ofs_step_s) | c1 + c2 + c3 + c4 − 512    | fb seen leading           | up (OFS_SENSE = +1) |

dly leaves reset at coarse 0 with the fine code at 255, and IDLE loads that code again when
start returns before the calibrator has reached TRACK. A reset value is used rather than a load on
leaving IDLE, because a standby written on the first edge out of reset sends the sequencer
straight to STANDBY. The calibrator searches in the order below. Each search step is one window.

| Phase     | Trim | Steps                  | Action |
|-----------|------|------------------------|--------|
| COARSE    | dly  | up to 4                | coarse up while the pattern asks for longer ΔT1 at fine 255 |
| FINE      | dly  | 64, 32, 16, 8, 4, 2, 1 | fine from 128 |
| OFS       | ofs  | 32 to 1                | from its code |
| DCC       | dcc  | 32 to 1                | from its code |
| FINE2     | dly  | 16 to 1                | second pass |
| DCC2      | dcc  | 16 to 1                | second pass |
| TRACK     | all  | 1                      | every window, for as long as the calibrator runs |

dcc's pattern reads zero whenever the dly error exceeds the dcc error, since the middle two
edges then straddle the decision point. The three-to-one pattern holds the ΔT1 error at ε, so
after a dcc step dly lies beyond the new ε until it catches up. Every dcc step therefore moves
the fine code with it, in the search and in TRACK, by DCC_TO_FINE_Q4 / 16 fine codes per dcc
code (rounded), which moves ΔT1 as far as the step moves ε. In the search the fine code stops at
0 and 255. In TRACK the fine code's target is its own step plus the follow, and a target past
255 moves the coarse code up and the fine code down by COARSE_STEP, while a target below 0 moves
them the other way. dly runs from its shortest coarse setting up.

The calibration has converged when each trim has reversed its step direction in TRACK at least
once. A trim that walks onto its code while the others dither can sit inside its threshold for
good in a noiseless loop (the 150 ps offset case did so before this rule), so a trim
that has not yet reversed and sits inside its threshold for four windows takes one more step in
its last direction, and its pattern must push it back. cal_fail is set when a trim sits at an end
of its whole range (dly at 0 or at coarse 3 with fine 255) for four windows in which its pattern
pushes outward. A window whose pattern lies inside the threshold neither counts nor clears the
count, because dcc's pattern is blind for half the windows when dly follows it. cal_fail stays
until reset, and the trims are kept across hops and standby.

## 8. Design constants

The constants below are localparams of rtl/dubra_ctrl.sv. `python3 tb/constants.py --params FILE`
derives the ones that come from the model's parameters and reports any that differ from the RTL.
The values here are from model/nominal_tt.json, the parameters fitted at typical by
`make model-params`.

| Constant       | Value | Derivation |
|----------------|-------|------------|
| SETTLE_CYCLES  | 56    | 5 R C1 at R 25 % and C1 20 % above 3.8 kΩ and 48 pF (36.7 cycles at the fitted values) |
| COUNT_CYCLES   | 64    | band search's count window |
| PUMP_GAIN      | 804   | 2 π × 7 MHz × 64 × 0.1975 V × 8 / (3.825 kΩ × 40 MHz × 36.1 µA), q' over ±5 ps at code 7 |
| COARSE_STEP    | 150   | mean of (dt1_s[k + 1] − dt1_s[k]) / fine_step_s over k and both amplitudes, since dbl1's coarse bits steer 150 and 300 fine units |
| DCC_TO_FINE_Q4 | 35    | 16 × dcc_step_s / fine_step_s, mean of both amplitudes (16 × 5.96 ps / 2.76 ps) |
| WINDOW_CYCLES  | 256   | count window |
| BLANK_CYCLES   | 32    | settling after a trim step, about 1 µs |
| THRESHOLD      | 32    | counts that a pattern must exceed |
| FAIL_WINDOWS   | 4     | windows at an end before cal_fail |
| PROBE_WINDOWS  | 4     | windows inside the threshold before a probe step |
| WAKE_CYCLES    | 16    | wait for fb after standby |

## 9. Verification

The testbench (tb/) closes every loop through the edge-by-edge model. On each strobe edge it reads
the outputs, advances model.loop.Loop by one crystal cycle with them, and drives s, c and win for
the next edge. strobe is stopped while enable is low, as the model's strobe does not exist then.
Every limit is a count of strobe cycles, and every case has a fixed seed. `make logic` (or
`python3 tb/logic_bench.py`) runs the reset test in Icarus and every case, two at a time, and
prints failures, reset_unknown_outputs, cal_fail_flagged, hop_pairs and standby_exits. A case that
cannot run counts as a failure.

The harness takes its parameter file from DUBRA_PARAMS, else model/nominal_tt.json, else
tests/cases/model_params_tt.json. The results below are on model/nominal_tt.json, the parameters
fitted at typical. Both Icarus 12 and Icarus 13 build and run the design and the benches.

The reset test (tb/reset_tb.sv) holds enable low with strobe stopped, then runs 400 strobe cycles
and drops enable again, and checks all 18 outputs for x or z at every step. The cases and the
results of `make logic` on model/nominal_tt.json are listed below.

| Case | Covers | Result |
|------|--------|--------|
| reset test | unknown outputs | pass, 0 of 18 outputs unknown in 403 checks |
| cold_start_edge_errors_low | ε −200 ps, dly ends near coarse 0 | pass, lock at 13 018 cycles, edges within 8.9 ps |
| cold_start_edge_errors_high | ε +200 ps, dly ends at coarse 3 | pass, lock at 14 746 cycles, edges within 10.9 ps |
| cold_start_quiet | C1, no detector jitter | pass, lock at 13 306 cycles, edges within 10.3 ps |
| cold_start_detector_jitter | C1, 5 ps rms | pass, lock at 13 306 cycles, edges within 5.7 ps |
| top_coarse_setting | P2, 0.4 V pk-pk | pass, coarse 3, lock at 14 458 cycles, edges within 13.3 ps |
| detector_offset_150ps | R4 | pass, lock at 15 610 cycles, edges within 9.2 ps |
| cal_fail_flagged_and_standby_relock | calibration that cannot succeed, C3 | pass, cal_fail set at 16 761 cycles, relock 10 cycles (0.25 µs) after standby |
| fast_ring_dead_pump_never_locks | P1 | pass, no lock in 4000 cycles at 4.08 fb edges a cycle |
| calibration_dropped_over_hops_and_standby | R11 | pass, first step 351 and 353 cycles after hop and standby, nothing moved in 4000 cycles of standby |
| dt1_drift_across_coarse_boundary | C2 | pass, carry up to dly 632 and down to dly 392, lock held |
| band_search_above_1p2ghz_at_n4 | R10 | pass, band 5 chosen with band 0 at 12 fb edges a cycle |
| pump_code_k2 | P3, K = 2 /V | pass, codes 6, 7 and 7, fc 6.45 to 6.92 MHz, margin 61.5° or more |
| pump_code_k3 | P3, K = 3 /V | pass, code 4 at every ratio, fc 6.53 to 6.83 MHz, margin 61.6° or more |
| standby_during_band_search | C4 | pass |
| standby_one_strobe | standby set and cleared on consecutive edges from lock, N = 6 and 4 | pass, relock 12 and 21 cycles |
| standby_long_from_lock | standby of 78 cycles from lock, N = 6 and 4 | pass, relock 16 and 24 cycles, C1 brought to vmid within 1 mV from 12.9 mV above and 16.8 mV below |
| standby_exit_filter_at_rails | R2, filter from 0 V and from vdd, N = 6 | pass, relock 16 cycles from each rail |
| first_strobe_after_reset | start low, then standby, written on the first edge out of reset | pass, ring off while start is low, loop closes at dly 0x0ff both times, lock at 13 428 cycles, edges within 10.3 ps |
| startup_waits_for_enable | R12 | pass |
| hop_schedule | six ordered pairs, three standby exits | pass, hops 10 to 22 cycles, exits 16 to 24 cycles |

Each cold-start case requires lock within 48 000 cycles, a converged calibration, lock held
afterwards, and the four edges within 15 ps of their mean over 64 cycles, within 40 windows of
lock. A hop must relock within 80 cycles (2 µs) and a standby exit within 40 (1 µs). The run
(`make logic`) took 2.8 minutes of CPU and 1.4 minutes on two cores, and
`signoff sim signoff/dubra.toml logic --corner tt` printed the same five figures (failures 0,
reset_unknown_outputs 0, cal_fail_flagged 1, hop_pairs 6, standby_exits 3) in 3.2 minutes of CPU.
The hop schedule writes its register sequence to register_sequence.txt in its run folder.

The long standby lasts 7 R C1 with R 25 % and C1 20 % above the fitted values (77.1 cycles,
rounded up). Every standby exit must hold preset with the pump off from the exit edge until a
crystal cycle has shown three or more fb edges. In the rail case the bands, pump codes and trims
of a locked part are written with cal_en low during standby, after the filter has started at the
rail. The first-edge case presents a CTRL write to the 19th strobe edge after enable, the first
out of reset, on which start's reset level also starts the sequencer.

With the fault tests/faults/dly_pattern_edge_swap.patch applied to a copy of the tree, the same
bench gave failures 9 and cal_fail_flagged 0 (every cold start, top_coarse_setting,
detector_offset_150ps, the cal_fail case, the C2 drift and first_strobe_after_reset fail), in
3.4 minutes of CPU.

`python3 tb/relock.py --params FILE` gives the model bench its relock figures. In one run it
starts the logic cold and lets it band-search, calibrate and lock at ratio code 2, then walks the
six ordered ratio pairs, each from 400 cycles of held lock, and then exits standby at each ratio
with the filter starting at 0 V and at vdd. Each standby case starts a new model with the filter
at the rail, writes the bands, pump codes and trims that the cold start found (with cal_en low),
holds standby for 64 cycles, and exits. The cold start is what a part does, and the written
trims are that same part's own calibrated codes, so neither start is better than the part would
be. Each time runs from the edge that takes the write to the first edge with lock set, and lock
must then hold for 400 cycles. On model/nominal_tt.json it printed relock_ratio_us = 0.575 and
relock_standby_us = 0.600, in 0.3 minutes of CPU.

## 10. Additions to the plan

The rules below go beyond the plan's calibration and logic sections. Each was needed by a case
of section 9, and each needs the design review that changes to the architecture get.

| Addition | Reason |
|----------|--------|
| 32 blank cycles before each 256-cycle window | a search step of up to 64 codes moves the loop's mean by hundreds of ps, which the loop takes about 1 µs to follow |
| Second search pass of dly and dcc (16 to 1) | dcc's pattern is zero while the dly error exceeds the dcc error, so with one pass the ε +200 ps case left dcc 28 codes off and locked after 31 447 cycles, against 13 880 with two |
| Probe step of a trim that has not reversed after four windows inside its threshold | without it the 150 ps offset case sat in a limit cycle with dcc on its code and never converged, so lock never rose in 40 000 cycles |
| Windows inside the threshold neither count towards cal_fail nor clear its count | with dly following dcc, dcc's pattern is blind in every other window at its end, and cal_fail never rose in 48 000 cycles |
| Reset released on the 18th strobe edge | two synchronizer stages ahead of the 16 counted cycles |
| start as a level, set at reset | the part starts by itself after enable, and start low parks it with its codes |
| lol cleared when lock returns, at a hop and on leaving RUN | it marks a lock lost by the loss rule, not one cleared on purpose |
| dly follows every dcc step by DCC_TO_FINE_Q4 / 16 fine codes per dcc code | with the fitted fine step under half the dcc step, dcc's search took only its first step, and the cal_fail case had not set cal_fail after 48 000 cycles |
| dly reset to the cold-start code 0x0ff | a standby written on the first strobe edge out of reset skipped IDLE's load, and the loop closed at dly 0 |
