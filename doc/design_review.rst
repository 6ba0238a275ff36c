.. ============================================================================
.. design_review.rst  Review findings, fixes and covering runs
.. ============================================================================

================================
DUBRA design review of the plan
================================

1. Findings
===========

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
       and 4). The cocotb convergence case waits for the logic (pending row ``logic``).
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
       measured gain. Margin rows wait for the model (pending rows ``dubra:spec:phase_margin``,
       ``dubra:spec:bandwidth_*``).
   * - R4
     - A common detector offset above the jitter makes every sign equal and stalls both edge
       trims.
     - serious
     - ofs trims the fb path over ±250 ps in steps of 4 ps or less, driven by the mean pattern.
     - bbpd block deck: offset, ofs range and step. The 150 ps convergence case waits for the
       logic (pending row ``logic``).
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
     - bbpd block deck counts; the band-search case waits for the logic (pending row
       ``logic``).
   * - R11
     - In standby the mean pattern reads -512 every window and ofs runs to its end.
     - minor
     - Calibration runs only while locked and drops windows that a hop, standby or loss of lock
       touches.
     - waits for the logic (pending row ``logic``).
   * - R12
     - The logic would enable the blocks that make its own clock, so from reset no edge
       arrives.
     - serious
     - The enable pin starts bias, the quadrupler's regulator and the quadrupler directly; the
       logic's reset follows 16 clean strobes.
     - bias deck start-up on a 10 µs supply ramp with en tied to the rail; levels/dubra.sp
       wires the enable pin to bias, the quadrupler's regulator and the quadrupler, and the
       trim search of the quad and loop benches starts them from enable at time zero. A supply-ramp run to the first clean
       strobe is not built yet (pending row ``ramp-deck``), nor is the logic's reset (pending row
       ``logic``).
   * - R13
     - A 3 µs transistor loop and a full trim sweep take 10 to 80 and 25 minutes a corner.
     - minor
     - The loop runs 1.5 µs; trims are found by successive approximation and a short linear
       fit; CPU time per bench and corner is recorded.
     - loop and quad benches; CPU time per bench and corner in the README, from ``signoff sim``
       runs of each bench.
