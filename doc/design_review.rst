.. ============================================================================
.. design_review.rst  Review findings, fixes and covering runs
.. ============================================================================

================================
DUBRA design review of the plan
================================

1. Review of the plan
=====================

The plan was reviewed before circuit work by reviewers who worked concrete cases through it
at its worst corners. Each finding below gives its failing case, its severity, the fix that
the design carries, and the test or run that covers it. Where the covering part is not built
yet, the row of signoff/pending that holds it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A duty corrector after Doubler 1 moves only edges 2 and 4, as the delay trim does, so the
       40 MHz duty error on edges 3 and 4 stays and the two trims fight.
     - serious
     - dcc acts on the 40 MHz pair ahead of Doubler 1 and places ab's rising edge.
     - quad bench: each edge's move per dcc and dly step (dcc moves edges 3 and 4, dly edges 2
       and 4); the logic bench's cold-start cases converge both trims (doc/logic.md, section 9).
   * - R2
     - Preset through R for 100 ns leaves half of C1's droop, so relock after a long standby
       takes 1.18 µs or more.
     - serious
     - preset holds vctrl at vmid through a buffer that sources 0.5 mA for the whole of standby
       and band search; band search waits 5 R C1.
     - cp block deck: preset settling of C1. The relock row waits for the model
       (pending row ``dubra:spec:relock_standby``).
   * - R3
     - With the regulator's lag and 0.5 ns of path delay, zero and pole at six times fc give
       46 to 49° at 10 MHz.
     - serious
     - Zero and pole at fc/8 and 8 fc, fc budget 5.5 to 9 MHz, Icp from vref_q across
       res_high_po, pump code from the measured Kvco.
     - bias deck (ib_cp tracks vref_q / R); loop bench sets the pump code from the ring's
       measured gain. Model bench, CI run of b01d6e7: bandwidth (open-loop unity-gain
       crossover) 6.54 to 7.38 MHz, phase margin 57.62° or more, at tt, ss and ff.
   * - R4
     - A common detector offset above the jitter makes every sign equal and stalls both edge
       trims.
     - serious
     - ofs trims the fb path over ±250 ps in steps of 4 ps or less, driven by the mean pattern.
     - bbpd block deck: offset, ofs range and step; the logic bench's case
       detector_offset_150ps converges from a 150 ps offset.
   * - R5
     - 50 mV at -30 dB PSRR and the loop's peaking at 20 MHz give 44 to 51 ps against 40 ps.
     - serious
     - Ring regulator PSRR of -40 dB or better at 20 MHz, every in-loop share through the closed
       loop, lsref in the vdd share.
     - ldo block deck prints PSRR at 20 MHz, 1.71 V, 1.35 V out, 2 mA. The supply-jitter row
       waits for the model (pending row ``dubra:spec:supply_jitter``).
   * - R6
     - An alpha-power ring has K of 3.6 to 5 /V at 1.05 V, which moves fc near 20 MHz.
     - serious
     - vmid = 1.15 V, K ≤ 3.5 /V at the lock point, Kvco measured at vmid ± 0.1 V and the pump
       code set from it.
     - ring bench prints K at vmid for every band; loop bench picks the pump code from it.
   * - R7
     - The top band and an NMOS-input regulator with a standard pass device top out below the
       window at ss, 1.71 V and -40 °C.
     - serious
     - pfet_01v8_lvt pass device; ring length chosen from a bare-ring run before the bank.
     - bare-ring run (doc/ring_bare.md); ldo deck's reach at -40 °C; ring bench band margin at
       1.71 V and both temperatures.
   * - R8
     - Two 20 ps trim steps and 7 ps of asymmetry give 17 ps against 15 ps, and a
       beta-multiplier delay moves 2.2 times over temperature.
     - serious
     - Steps of 10 ps or less, delay and corrector currents from vref_q across res_high_po,
       dly as 2 coarse and 8 fine bits, dcc 7 bits.
     - quad bench prints both step sizes at every corner it runs; dcc and dbl1 block decks
       sweep range and step at the temperature crossings.
   * - R9
     - clk40 and reference edge 1 come from the same edge, so the edge count and the sign word
       can rotate by one index.
     - serious
     - The word is loaded, and the logic clocked, on strobe, clk40 delayed by about T/8; div
       samples n on its own fb edge and holds on 11.
     - bbpd block deck: strobe margin to the nearest reference edge and the index order of the
       word; div block deck: ratio change on fb and hold on 11.
   * - R10
     - A 3-bit fb count wraps above 1.12 GHz at N = 4 during band search.
     - minor
     - c[3:0], a 4-bit Gray count.
     - bbpd block deck counts; the logic bench's case band_search_above_1p2ghz_at_n4.
   * - R11
     - In standby the mean pattern reads -512 every window and ofs runs to its end.
     - minor
     - Calibration runs only while locked and drops windows that a hop, standby or loss of lock
       touches.
     - the logic bench's case calibration_dropped_over_hops_and_standby.
   * - R12
     - The logic would enable the blocks that make its own clock, so from reset no edge
       arrives.
     - serious
     - The enable pin starts bias, the quadrupler's regulator and the quadrupler directly; the
       logic's reset follows 16 clean strobes.
     - bias deck start-up on a 10 µs supply ramp with en tied to the rail; levels/dubra.sp
       wires the enable pin to bias, the quadrupler's regulator and the quadrupler, and the
       trim search of the quad and loop benches starts them from enable at time zero. The
       supply-ramp bench (``make ramp``, the supply-ramp datasheet) runs the whole IP on a
       10 µs rail at tt, at ss and -40 °C and at ff, 125 °C and 1.71 V: the bias is up 0.06 to
       0.08 µs after the rail and strobe runs clean at each. With enable on the rail the
       logic's 16-cycle gate would release reset 1.2 to 3.7 µs before the bias is up, which is
       open as pending row ``ramp-release``. The logic bench's case startup_waits_for_enable
       and the Icarus reset test cover the logic's reset.
   * - R13
     - A 3 µs transistor loop and a full trim sweep take 10 to 80 and 25 minutes a corner.
     - minor
     - The loop runs 1.5 µs; trims are found by successive approximation and a short linear
       fit; CPU time per bench and corner is recorded.
     - loop and quad benches; CPU time per bench and corner in the README, from ``signoff sim``
       runs of each bench.

2. Second review of the plan
============================

A second reading of the plan and the specification, with nothing simulated, gave the five
findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Leaving standby with the ring 2 % fast and the pump dead gives 4.08 fb edges a crystal
       cycle. A detector that only counts sets lock after eight good cycles, and lol never rises.
     - serious
     - lockdet gives win from the phase error itself, with a ramp that discharges only while
       exactly one of up and dn is high. lock needs eight cycles with four fb edges and win = 1,
       after the calibration has converged. lock and flock are cleared at every hop and whenever
       the sequencer leaves RUN.
     - lockdet deck: window of 320 to 323 ps at tt, 355 to 364 ps at ss and 286 to 289 ps at ff,
       fb late and early. Logic bench case fast_ring_dead_pump_never_locks (no lock in 4000
       cycles). Relock figures are timed to the logic's lock bit (tb/relock.py in the model
       bench). The loop bench reads win from lockdet, 1 in each of the last ten cycles at tt, ss
       and ff. The model bench's rows lockdet_window_lag and lockdet_window_lead (250 to 400 ps)
       give 317.9 and 319.6 ps at tt, 353.0 and 356.5 ps at ss, 284.5 and 286.2 ps at ff.
   * - P2
     - dly's coarse bits are set before the ring runs, with nothing to measure. A setting that
       spans 3.5 to 6.0 ns leaves 6.25 ns out of reach and every edge 125 ps off, while the
       scripted benches pass.
     - serious
     - The coarse bits steer 150 and 300 units of the fine units' own device, so one coarse step
       is 150.05 to 150.09 fine codes, inside the 255-code fine range. From cold start the
       COARSE phase holds fine at 255 and steps the coarse code up while the pattern asks for a
       longer ΔT1, and the fine search follows. cal_fail marks dly held at 0, or at coarse 3 with
       fine 255.
     - dbl1 deck at tt, ss, ff, both crossings and ss with seeds 1 to 5, which prints the
       coarse step and the fine range. The model bench's row dbl1_fine_overlap (above 0) gives
       185.0, 200.0 and 167.1 ps at tt, ss and ff. Logic bench cases top_coarse_setting and
       cold_start_edge_errors_high end at coarse 3, and COARSE_STEP is 150 (C2).
   * - P3
     - cp has one preset level, so Kvco cannot be measured and the pump keeps a default code. A
       part with K = 2 /V in place of 3 /V crosses at 4.7 MHz, under the 5 MHz row, while the
       model bench with its fitted Kvco passes.
     - serious
     - lvl1 lvl0 select vmid − 0.1 V, vmid and vmid + 0.1 V. Band search counts the chosen band
       at both outer levels, and the logic sets each ratio's pump code from the difference. The
       model bench takes the bands and pump codes that the logic chose in its own cold start.
     - Logic bench cases pump_code_k2 and pump_code_k3. PUMP_GAIN (804) comes from the fitted
       typical parameters (model/nominal_tt.json). The model bench gives 6.64 to 7.57 MHz and
       57.1° or more at tt, ss and ff. The rows preset_level_error (cp_preset deck with the bias
       cell) and pump_preset_error (model bench) hold each level within 10 mV. Both miss at ff
       (10.28 mV), because the levels scale with vref_q, which spreads 1.7 % over the corners.
       They are open in pending.
   * - P4
     - On standby exit the pump charges the filter until the ring runs (24 µA into 49 pF for
       0.15 µs adds 74 mV, about 22 % in frequency). No bench timed the ring's start, and the
       model's regulator started in nanoseconds.
     - serious
     - WAKE holds preset with the ring regulator on until a crystal cycle shows three or more fb
       edges, then releases preset and enables the pump. After 16 cycles without one, band
       search restarts. The model holds the ring for the measured start time after ring_en.
     - ring_start deck, 50 ns from enable to a running fb at tt, at -40 and 125 °C. The model
       bench's row ring_start (150 ns or less) gives 50 ns at tt, ss and ff, and relock_standby
       gives 0.600, 0.700 and 0.600 µs. The logic bench's case standby_exit_filter_at_rails
       checks that preset holds until a cycle shows three fb edges.
   * - P5
     - At 0.4 V pk-pk the crystal crosses the squaring threshold at 50 mV/ns. With -30 dB from
       the quadrupler's regulator the supply jitter comes to about 41 ps, where a bench at
       1.2 V pk-pk shows under 4 ps.
     - serious
     - Every quadrupler figure is taken at 0.4 and 1.2 V pk-pk and the worse is used. The
       quadrupler regulator reaches -32.2 to -38.0 dB at 20 MHz, not the -40 dB of the plan
       (three attempts in the design failures log, section 2).
     - Quad and model benches at both amplitudes. The model bench gives 38.37 ps at tt,
       37.87 ps at ss and 31.97 ps at ff against 40 ps, the worse amplitude at each. The
       regulator's budget is open in pending (``budget-ldo-quad-psrr``).

3. Review of the first loop
===========================

The first transistor loop was read as a whole (netlists, benches and waveforms), with the ldo
deck rerun at ss and the pfd deck at ff. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ten-cycle run passed with a plate step of 0 whenever the summed error was negative,
       which it was at every corner, and the settling run wired its own copy of the IP.
     - serious
     - The loop bench runs the whole IP of levels/dubra.sp on transistors at every corner from a
       1 ns step. The pump is enabled 1 ns before the reference edge that follows the first fb
       edge. The two-run form and its sign check are removed.
     - Loop bench at tt, ss and ff (loop design document, section 5). Every one of the last
       ten cycles has four fb edges and win = 1 at each corner, but the cycle means move 7.9 ps
       at tt and 5.2 ps at ff against 5 ps, so lock is 1 only at ss. The wander is the 20 ps
       step's; at 10 ps tt and ff lock with 2.75 and 0.39 ps, in 39.8 and 36.7 CPU-minutes. Open in pending
       (``dubra:spec:lock_typical``, ``dubra:spec:lock_corners``).
   * - L2
     - The PFD and pump gave 1.40 Icp within ±20 ps and about 1.0 Icp beyond at ff, so after a
       hop the loop crossed near 4.8 MHz.
     - serious
     - Reset tapped two stages down identical inverter chains with no pass gate, a cascode per
       leg and 4 pF on dump. The model uses the measured charge curve.
     - pfd deck, charge linear within 4.4 % from ±5 to ±400 ps at tt, ss, ff and both
       crossings. The model bench prints charge_slope_ua.
   * - L3
     - The ring regulator's PSRR was quoted from a copy outside the IP. Fed through the filter
       it rejected -31.9 dB at ss, 1.71 V, 125 °C, about 48 ps of supply jitter in all.
     - serious
     - A 0.13 pF MIM from the OTA's mirror node to vss and a 20 µm input pair. Rejection is
       measured in place, with the filter on vctrl and the running ring as load.
     - benches/ldo_inplace.py, -43.0 to -48.4 dB at 20 MHz over the corners and crossings. The
       model bench's rejection run keeps the pump on vctrl and gives only -35.7 dB at tt and
       -33.4 to -34.0 dB at ss, because the pump couples vdd onto vctrl at -35.0 dB. The
       supply-jitter row includes it and is met. The in-loop figure is open in pending
       (``budget-ring-psrr-in-loop``).
   * - L4
     - The two-run form saved 15 % of CPU, while the whole loop fits in 30 minutes.
     - serious
     - The two-run form is dropped. The whole-IP run lasts 805 to 1291 ns after the pump's
       enable.
     - Loop bench, IP run of 21.4 min at tt, 24.0 min at ss and 22.0 min at ff, and 24.1 to
       26.9 min for the whole bench, on a shared machine.
   * - L5
     - The settling run's divider delay was removed by phase0, and its ring load was a resistor
       with about a third of the ring's small-signal load.
     - moderate
     - The settling run is gone (L4). The model puts the lsring and divider delays in the phase
       path and fits the regulator's response with the ring as its load.
     - Loop bench, model_error_pct of 2.39 % at tt, 2.90 % at ss and 1.76 % at ff against
       20 %, the model run from the bench's own figures at each corner.
   * - L6
     - The ring bench loaded lsring with 10 fF, and the IP's ring ran 1 to 1.5 % fast.
     - moderate
     - lsring is loaded with div and obuf. Most of the error was the bend of ln f across the
       window, so the loop bench finds vlock by a secant search on the ring at the point itself.
     - Loop bench vlock_agreement_pct, 0.055 % at tt, 0.068 % at ss and 0.039 % at ff, against
       0.3 %.
   * - L7
     - The top band reaches 1.56 GHz or more at ss, while div was shown to 1.5 GHz.
     - moderate
     - div deck searches each ratio's top speed from 1 GHz up to 2.0 GHz.
     - div deck, fmax_mhz_n4 to fmax_mhz_n6 at each corner. ``make crossings`` runs band 0 of the
       extracted ring at 1.35 V and 1.71 V at both temperatures (1682 to 2863 MHz) and the
       divider there, in place at ratio 6 and in the div deck at 40, 50 and 60 % duty. In place
       it divides right at all six points. The deck misses one duty at every ratio when cold,
       listed as pending row ``budget-div-top``.
   * - L8
     - Test mutants survived (drift doubled, drift signed, edge 1 ignored), and the quad bench did
       not call the tested edge-error function.
     - moderate
     - Known-answer tests of drift and edge error in both orders, and the quad bench calls
       measure.edge_error.
     - tests/test_measure.py.
   * - L9
     - The pending list left out the band margin that is met on the schematic only, and the
       short run's start.
     - minor
     - The band margin row is judged on the extracted ring in the ring bench, and the ring alone
       in signoff/ring.toml's ringcell bench. The short run no longer exists.
     - signoff/pending.
   * - L10
     - ΔT1 was allowed down to 3.5 ns while strobe lands about 3 ns after clk40, so edge 2 could
       arrive before strobe and the word mis-sequences.
     - moderate
     - strobe's resistor is 36 µm (3.74 ns after clk40 and 3.1 ns after edge 1 at tt), and dbl1's
       shortest ΔT1 must exceed strobe's delay after edge 1 by 0.5 ns.
     - bbpd and dbl1 decks (edge1_after_clk40_ns) at tt, ss, ff and both crossings. The shortest
       ΔT1 exceeds strobe by 1.45 ns or more.
   * - L11
     - For 60 to 90 ns after its enable the pump gave kicks of about 8 mV each way and no net
       correction, and the phase error grew to 1353 ps at tt and 1807 ps at ss.
     - serious
     - Leg gates stay on vbp and ib, and a selected leg never stops. With en low a second
       cascode parks its current on dump.
     - pump_start deck, first whole comparison within 3 to 8 % of a settled one at every corner.
       In the vctrl_start deck at tt vctrl dips 4.87 mV with the pump held, and dump and the sink
       node stray 18.8 mV and 75.7 mV from vctrl (88 to 112 mV and 230 to 350 mV before). In
       the loop bench the first comparison gives 21.97 fC against 23.43 fC at tt, 19.35 against
       20.29 fC at ss and 25.31 against 27.01 fC at ff (loop design document, section 5).

4. Review of the changed plan
=============================

The plan's changes for P1 to P5 and L1 to L9 were reviewed by hand from the specification and
the plan alone. Findings C1 to C5 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Trims change only at window ends, so in a quiet loop each count is 0 or 256. The mean
       pattern is inside ±32 only with two counts at 256 and the three-to-one pattern never is.
       With 5 ps of detector jitter about 0.5 % of parts never see lock rise, and cal_fail stays
       clear.
     - serious
     - Converged means each trim has reversed its step direction once in TRACK. Trims written
       with cal_en low count as converged.
     - Logic bench cases cold_start_quiet and cold_start_detector_jitter (5 ps rms), lock at
       15 032 and 15 320 cycles.
   * - C2
     - A carry that restarts the fine code from its short end drops ΔT1 by 1.27 ns, every edge
       misses lockdet's window and phase lock never returns.
     - serious
     - The calibrator runs on flock. A carry moves the fine code the other way by COARSE_STEP.
     - Logic bench case dt1_drift_across_coarse_boundary (carry up to dly 662 and down to 363,
       lock held). COARSE_STEP is 150 in rtl/dubra_ctrl.sv, from the fitted typical parameters,
       as dbl1's coarse bits steer 150 and 300 fine units. The model still treats the fine code
       as linear with its mean step, so its own carries are less exact than the cell's.
   * - C3
     - With cal_fail set, lock after 64 good cycles takes 0.15 + 1.6 µs after standby, against
       1 µs.
     - moderate
     - After cal_fail, lock and its loss use the count alone and ignore win.
     - Logic bench case cal_fail_flagged_and_standby_relock, relock 14 cycles (0.35 µs) after
       standby.
   * - C4
     - Standby during band search, at a band 1.5 times too slow, leaves fb at 2.7 edges a cycle,
       and the wait for the ring never ends.
     - moderate
     - Standby abandons band search, a ratio without a band is searched first on exit, and
       WAKE gives up after 16 cycles and searches again.
     - Logic bench case standby_during_band_search.
   * - C5
     - With τ of about 155 ns, each mV of preset error adds 96 ps to the tail, so a 3 mV error
       over the last ten cycles of a 0.85 µs run breaks the 5 ps rule.
     - moderate
     - Filter nodes start within ±3 mV of the lock point, and the run length follows from the
       measured τ.
     - Loop bench prints start_error_vctrl_mv (1.72, 2.69 and 1.35 mV at tt, ss and ff),
       start_error_plate_mv and run_length_ns. The cycle means still move by more than 5 ps
       over the last ten cycles at tt and ff (L1).

Five further cases of the same review, D1 to D5, are listed below. D1 to D3 do not stand
against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - At the fast corner a cold start from the shortest coarse setting cannot reach the ΔT1
       that the edges need.
     - no fault
     - The COARSE phase steps the coarse code up at fine 255 while the pattern asks for a longer
       ΔT1.
     - dbl1 deck, 6.57 ns at the longest code at ff, 125 °C, 1.71 V. Logic bench case
       top_coarse_setting.
   * - D2
     - A probe step taken while a trim is still climbing counts as a reversal and sets converged
       early.
     - no fault
     - The probe acts only in TRACK and steps in the trim's last direction, so it never counts
       as a reversal.
     - rtl/dubra_ctrl.sv (probe, turned). Logic bench cold-start cases and detector_offset_150ps.
   * - D3
     - lockdet sums the discharge of the four comparisons of a crystal cycle, so four errors
       inside the window add up to a miss.
     - no fault
     - Once up and dn are both low the ramp is restored through XMrl and XMra to XMrd before
       the next comparison.
     - lockdet deck holds win = 1 over clean cycles with fb 100 ps late at every comparison, at
       tt, ss and ff.
   * - D4
     - Standby cases are missing: a standby of one strobe cycle, a standby of 7 R C1 or more
       from lock, and the start level set at reset against the first strobe after reset.
     - moderate
     - The cases were added. The write on the first strobe out of reset failed (dly stayed at
       0x000), and dly now resets to its cold-start code 0x0ff.
     - Logic bench cases standby_one_strobe, standby_long_from_lock, first_strobe_after_reset
       and standby_exit_filter_at_rails, with hop_schedule and tb/relock.py.
   * - D5
     - The quadrupler regulator's PSRR, the PFD and pump's offset and the ring regulator's power
       miss their shares of the plan's budgets.
     - moderate
     - The shares are set again from the block figures (table below).
     - Pending rows ``budget-ldo-quad-psrr``, ``budget-pfd-offset`` and ``budget-ldo-power``.
       The rows themselves are judged by the model and loop benches.

The budgets of D5 are restated in the table below. The shares come from the block decks by hand,
and the last column gives what the benches measured.

.. list-table::
   :header-rows: 1
   :widths: 18 27 30 25

   * - Figure (limit)
     - Plan shares
     - Shares from block figures
     - Measured
   * - Supply jitter (40 ps pk-pk)
     - ring path 22, quadrupler path 7, vdd-domain delays 8. Total 37 ps.
     - ring path 9 (K × PSRR of 0.015 /V at -43.0 dB in place), quadrupler path 17 (-32.2 dB),
       vdd-domain delays 8. Total 34 ps.
     - Model bench 38.37 ps at tt, 37.87 ps at ss, 31.97 ps at ff. At tt and ratio 4 each
       path alone gives 20.4 ps (ring), 12.5 ps (quadrupler) and 30.4 ps (vdd-domain delays).
   * - Static phase error (200 ps)
     - pump mismatch 10, offset and leakage 10, PFD skew 15, charge sharing 10. Total 45 ps.
     - pump mismatch 7 (2.5 % of a 286 ps reset), offset and leakage 10, PFD and pump charge at
       zero error 44. Total 61 ps.
     - Loop bench 17.6 ps at tt, 35.4 ps at ss, 17.1 ps at ff.
   * - Power at 960 MHz (12 mW)
     - ring regulator 0.9, six other shares 7.0. Total 7.9 mW.
     - ring regulator 1.5. Total 8.5 mW.
     - Loop bench 6.20 mW at tt.

The hand shares for supply jitter do not hold. The model's path runs put the vdd-domain delays
(lsring, the divider and obuf) at about four times their share. The paths do not add in phase,
and the row is met with 4 % of margin at tt.
