# DUBRA design failures

Each entry gives what failed, its cause, the fix and the run that showed it. Runs are block decks
run with `python3 benches/spice.py DECK --corner C` unless another command is named, and every
figure is from the schematic but those of the drawn ring, which come from its layout. Run folders
lie under build/, which is not kept. Rows that name a crossing (ss_cold, ff_hot_low, ss_rc_low,
ff_rc_high) come from `make crossings`, whose corners are listed in the crossings datasheet (DUBRA
block decks at the crossings, section 1).

## 1. Bias

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| The V-to-I sense node stuck near 1.0 V instead of 1.4 V | A long pfet_01v8 has a threshold of about 1.06 V and cannot carry 10 µA in the headroom left | lvt PMOS in every bias mirror | benches/bias.sp, tt |
| vref_q moved 67 mV from 1.71 to 1.89 V | The start-up pull-down was weak against its pull-up, so the start node reached 0.57 V at 1.9 V | The pull-down is a copy of the core NMOS; the move is now 14 mV | benches/bias.sp, tt at both supplies |
| ib_cp came out 11 % low at ss, -40 °C | A fixed cascode bias left the copies 0.15 V and put them in triode | Cascode gates from a replica diode at the cascodes' current density | benches/bias.sp, ss, -40 °C |
| Slow tail after enable, and currents that moved 3 % with the time step | A 60 nA cascode-gate sink, and trap ringing on a 0 V source's current | 0.15 µA sink with the V-to-I PMOS 1.5 % wide; the deck reads currents across 1 kΩ | benches/bias.sp, tt |
| Enable took 2.2 µs at ss, -40 °C | A 2 pF Miller capacitor slewed the sense node to -0.29 V | 1 pF Miller; the longer mirrors that followed needed a 20 kΩ nulling resistor for 65 to 79° | benches/bias.sp, ss, -40 °C |

## 2. Regulator

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| PSRR of -13 to -25 dB at 20 MHz | A plain output capacitor leaves the pass gate free of the supply | A 12 kΩ and 10 pF lead from the pass gate to vdd, and 80 Ω in series with the 60 pF output capacitor | benches/ldo.sp, tt |
| vdd ripple on vctrl at -37 dB, costing 6 dB of ring PSRR | The 100/0.5 input pair coupled pass-gate ripple back into its input | 40/0.5 input pair, now -45 dB | benches/ldo.sp, tt |
| The quadrupler copy's PSRR limited to -30.3 dB | Ripple coupled back onto vref_q | The smaller input pair, with vref_q kept at 4 pF; now -38 to -41 dB | benches/ldo.sp, tt |
| Ring-copy PSRR of -32.5 to -39 dB against -40 dB, and bandwidth of 13 to 52 MHz at 0.2 mA when hot | The pass device's own conductance at 0.36 V of headroom, against the loop gain left at 20 MHz; at light load and 125 °C the pass gate sits 0.13 V below vdd | Not fixed in the first cut; the figures stand in the regulator's table of the datasheet | benches/ldo.sp, ss and ff at 1.71 V, 125 °C |
| In place at the lock points, with the filter on vctrl and the running ring as load, the ring copy rejected 20 MHz by -37.0 dB at ss, -38.1 dB at tt and -39.4 dB at ff | The pass device's Cgd ties the gate to vout, so the OTA had to supply that current with an input error of about ωCgd/gm; the 40 µm input pair's Cgd also put vdd ripple on vctrl at -45 dB | A 0.13 pF MIM capacitor from the mirror node to vss balances the gate's capacitance to quiet nodes, and a 20 µm input pair; now -46.7 dB at ss, -47.9 dB at tt, -48.4 dB at ff, -45.8 dB at ss, -40 °C and -43.0 dB at ff, 125 °C, 1.71 V | `python3 benches/ldo_inplace.py --corner ss`, and tt, ff and both crossings |
| Closed-loop bandwidth of 12 to 29 MHz and 14 to 27° of lag at 7 MHz with 0.2 mA at 125 °C (tt, and ff at 1.71 V) | The hot lvt pass device carries 0.2 mA with about 0.15 V of gate drive, so the mirror device XM4 left saturation and the OTA lost its gain | A 250 µA PTAT bleeder on vout and a 140 µm mirror near weak inversion; 79.6 MHz and 4.5° at worst | `python3 benches/spice.py benches/ldo.sp --corner ff --temp 125 --vdd 1.71` |
| With the balance capacitor, the phase margin at 2 mA and -40 °C fell to 55 to 58° | The mirror pole and the output's 2 pF with the ESR, near the 200 to 300 MHz crossover | 1 pF at the output; 63.4° at worst | benches/ldo.sp, ss |
| The regulator took 65 to 110 ns to start after en | The 10 µA bias line charges every mirror gate, and the wider tail and the bleeder tripled that capacitance | Tail, bleeder and bias mirrors at 0.5 µm length; 25 to 29 ns | benches/ldo.sp, tt |
| After the ring's start the fb period took over 300 ns to settle within 1 % at -40 °C, with vreg_r creeping up 16 mV | The doublet of Rz and the 10 pF Cz, a 150 ns tail after any load step | Cz of 2 pF, zero near 5 MHz; 67 ns at tt and 88 ns at ss | benches/ring_start.sp at tt, -40 °C, stopped at 400 ns |
| The first in-place runs held 974 MHz where 960 MHz was wanted | The two-point exponential fit of the tuning curve misses its bend by about 7 mV | A secant from vmid to a run near the lock point; within 0.3 % | `python3 benches/ldo_inplace.py --corner tt` |
| The in-place rejection moved by up to 1.4 dB with the start of its fit window | The regulator's answer to the ripple's onset lasts about 100 ns | The fit starts at 100 ns and spans three 20 MHz cycles; windows from 100 to 200 ns agree within 0.1 dB | `python3 benches/ldo_inplace.py --corner tt`, refitted over several windows |
| At the top of the window (1.35 V, 2 mA, 1.71 V) the plain copy still rejects only -31.9 dB at ff, 125 °C and -33.9 to -36.0 dB at ss | With 0.36 V of headroom the pass device sits near triode and its gds is large | Not fixed; the ring copy's budget is judged at the lock points in place | benches/ldo.sp, ss and ff at 1.71 V |
| The quadrupler copy rejects -32.2 to -38.7 dB at 20 MHz against -40 dB | vref_q carries -39.4 to -42.7 dB of the rail's ripple from the bias cell, which the follower passes at unity. With 0.31 V of headroom the pass device's gds also limits the copy's own rejection, which from a clean 1.40 V reference is -32.8 dB at ff, 125 °C, 1.71 V, -36.1 dB at ss and -43.3 dB at tt | Not fixed; three sizes of pass device (800/0.5, 800/0.7, 960/0.6 µm) gave -31.4, -31.6 and -32.6 dB at worst | benches/ldo.sp, every corner and ff at 1.71 V, 125 °C |
| The quadrupler copy's own rejection at 1 mA, from a reference on a quiet rail (psrr_quad_own), is -33.2 dB at ff, 125 °C, 1.71 V, -34.5 dB at ss, 125 °C and -37.1 dB at ss, -40 °C, against -39.9 to -44.3 dB at 1.8 and 1.89 V | With its gate held quiet the pass device passes -16.1 dB of the rail at ff, 125 °C, 1.71 V. The Cz path and the OTA mirror's supply path cancel all but 14 % of it there, against 6 to 7 % at tt and ff. The remainder follows the pass device's gds/gm (0.10 at 0.33 V of drop and 125 °C, 0.04 at ff), and the OTA's gain at 20 MHz is set by the pass device's 1.8 pF Cgs, so a wider device loses in gate impedance what it gains in gds/gm. An ideal in-phase transconductance from the rail into vout, used only as a probe in a scratch deck, nulls the remainder to -45.0 dB at ff, 125 °C, 1.71 V with 0.9 mS, but wants 0.3 mS at tt and ff and reaches only -38.6 dB at ss, -40 °C | Not fixed after the three attempts below. A feedforward would have to track the pass device's gds and carry a quadrature part | benches/ldo.sp at tt, ss, ff and ff at 1.71 V, and a split-supply copy of the cell under build/ |
| Attempt 1: a low-pass on vref_q in the bias cell (res_high_po and MIM) | With the V-to-I input on the filtered node, XMo2's Cgs couples its tail (-8.6 dB of the rail) onto vref_q, which stayed at -39.7 dB. With the V-to-I on the raw node and 2 pF on each side of 80 kΩ, vref_q fell to -50.8 dB, but the bias then took 1.97 µs from enable instead of 1.20 µs, because the extra charge outlasts the start-up kick. With 1 pF on each side of 160 kΩ the start was 1.50 µs and the regulator's kickback left vref_q at -44.8 dB. A 500 kΩ res_high_po in front of XMo2 alone left vref_q at -40.9 dB, so most of its ripple comes through XMpr's drain junction and overlap | Not kept. The copy reached -33.0 dB at ff, 125 °C, 1.71 V with the 2 pF filter, so the own rejection still limits | benches/ldo.sp at ff, 125 °C, 1.71 V, and benches/bias.sp at ss, -40 °C, 1.71 V |
| Attempt 2: pass devices of 1200/0.6, 1600/0.6 and 1200/0.8 µm | As above, Cgs grows with the width | Not kept. Own rejection at ff, 125 °C, 1.71 V of -33.5, -32.7 and -32.0 dB, and at ss of -35.9, -35.3 and -33.1 dB | the split-supply copy at ff, 125 °C, 1.71 V and ss |
| Attempt 3: the gate network and a feedforward | XCn 20 and 40 % larger gave -33.6 and -34.0 dB at ff, 125 °C, 1.71 V. Rz and Cz at the same zero (12 kΩ with 2.5 pF, 10 kΩ with 3 pF, 20 kΩ with 1.5 pF) gave -32.8, -32.5 and -33.5 dB. A 40/0.5 input pair gave -34.7 dB. A 0.02 to 0.06 pF MIM from vdd to the bleeder's gate, fed from ib through 100 kΩ, cancels a fixed share of the residue, so it helps when hot and hurts when cold: -35.5 to -38.1 dB at ff, 125 °C, 1.71 V, but -36.0 to -37.3 dB at ss, -40 °C, 1.71 V and -39.1 to -43.6 dB at ff | Not kept. The best worst case over the five points is -36.7 dB (0.04 pF feedforward) | the split-supply copy at tt, ss, ff and both crossings |
| The regulator draws 1.23 mW of its own at tt (0.39 mW before), so the ring copy takes about 1.5 mW at 960 MHz against its 0.9 mW share | The 300 µA OTA tail and the 250 µA bleeder that the bandwidth at 0.2 mA and 125 °C needs; with 200 µA of tail or of bleeder it fell to 69 to 72 MHz | Not fixed; the power row keeps about 6 mW of room | `python3 benches/spice.py benches/ldo.sp --corner tt` |
| vctrl dipped 10 to 57 mV in the first tens of ns of the first transistor loop runs | Not the regulator: with the regulator, ring, lsring, divider and filter alone vctrl moves 0.1 mV. With the PFD and pump added, vctrl dips 4.4 to 5.9 mV at the first reference edge while the pump is still disabled, and after the release the pump's dump node strays 88 to 112 mV and its sink node 230 to 350 mV from vctrl, so every switching shares charge into vctrl | Fixed in the pump (section 7): its legs are biased and parked on the dump node while en is low. At tt vctrl now dips 4.87 mV at the first reference edge with the pump held, and the dump and sink nodes stray 18.8 and 75.7 mV, against 88 to 112 and 230 to 350 mV before | `python3 benches/spice.py benches/vctrl_start.sp --corner tt`, and ss and ff; after the fix `signoff sim signoff/dubra.toml vctrl_start --corner tt` |
| At 125 °C the ring copy at 0.75 V and 0.2 mA kept 58.2° of its own phase margin at ss_rc_low, against 60°, and 73.9 MHz of bandwidth with ff devices, high passives and 1.89 V, against 75 MHz | Not traced. The 0.75 V copy's margin falls where the passives are low (65.0° at ff_hot_low, 58.2° at ss_rc_low) and its bandwidth where they are high (79.6 and 73.9 MHz), so the loop's compensation moves with the passives against the devices | Not fixed. Bandwidth and margin move against each other with the passives, and the copy's rejection rows with them | `make crossings`, benches/ldo.sp at ss_rc_low and ff_rc_high, whose 125 °C figures the deck runs itself |
| The quadrupler copy rejects 20 MHz by -29.1 dB at 1 mA and -33.3 dB at 0.3 mA at ss_rc_low, and -30.0 dB at -40 °C with the same devices and passives, below the corners' worst of -32.2 dB | Not traced at the crossing; it is the copy of the three attempts above | Not fixed | `make crossings`, benches/ldo.sp at ss_rc_low |
| In place at the 960 MHz lock point at tt the ring copy takes 1.49 mW against its 0.9 mW share | The 300 µA tail and the bleeder (0.31 mA at 25 °C, from the PTAT ib) draw 0.66 mA from vdd, 1.19 mW, and the ring's 0.442 mA through the 0.67 V drop adds 0.30 mW. The bleeder serves light loads only: without it the bandwidth at 0.2 mA is 63 MHz at 25 °C and 18 to 50 MHz at 125 °C, but with 0.4 mA of load and the 300 µA tail it is 97 MHz at 25 °C. In place the ring draws 0.38 to 0.50 mA at its lock points, so a floor on the pass current would be off there where a fixed bleeder is not. A smaller fixed tail and bleeder (200 and 125 µA) still took 0.96 mW at the lock point's bias and left 47 MHz at ff_rc_high, 125 °C | Analysis for the two attempts below | `signoff sim signoff/dubra.toml ldo_inplace --corner tt` (ldo_power_mw_ratio6), and op and AC of a parameterised copy of the cell at tt and the crossings |
| At 125 °C and 0.2 mA the ring copy keeps 73.9 MHz at ff_rc_high and 58.2° at ss_rc_low | The bandwidth follows the pass device's gm. At ff, hot the pass gate sits only 0.25 V below vdd, where XM4's output conductance is 169 µS and takes most of the OTA's gain, and ib (with the tail and bleeder) is 13 % below tt where res_high_po is high, so ff_rc_high needs about 0.55 mA of pass current for 75 MHz. The margin follows the ESR zero, which low passives move up toward the 70 to 100 MHz crossover, and at 0.75 V the tail has only 0.11 V of room. Both rows need more loop gain per µA at light load, which a 20/0.5 µm input pair cannot give: at a 200 µA tail a 30/0.35 or 20/0.25 µm pair gives 19 to 31 % more bandwidth | Analysis for the two attempts below | op and AC of a parameterised copy of the cell at ss_rc_low and ff_rc_high, 125 °C |
| Attempt 1: a floor on the pass current in place of the fixed bleeder (a 1/80 replica of XMp against a 7 µA copy of ib, the shortfall through 200 kΩ and 2 pF to the bleeder's gate), a 200 µA tail, a 30/0.35 µm input pair, and 70 pF with 95 Ω of ESR | 0.742 mW in place at 960 MHz, tt, and every ring-copy bandwidth and margin met at tt, ss and ff (99.5 MHz and 61.9° at worst). The in-place rejection at tt fell from -47.8 to -45.8 dB, and vctrl's own from -52.8 to -49.0 dB, because the wider pair's Cgd puts more ripple on vctrl | Not kept | `signoff sim signoff/dubra.toml ldo --corner tt`, ss and ff, and `signoff sim signoff/dubra.toml ldo_inplace --corner tt` and ss |
| Attempt 2: attempt 1 with a 20/0.25 µm input pair and XCn of 0.145 pF | 0.740 mW in place at 960 MHz, tt (1.49 mW before). Ring copy at least 91.6 MHz and 62.7° at tt, ss and ff, and 79.98 MHz (ff_rc_high, 0.2 mA at 1.15 V, 125 °C) and 63.3° (ss_rc_low, 0.75 V, 125 °C) at the crossings. vctrl's rejection is back to -52.5 dB. The lock points now pass 0.47 mA where the bleeder made it 0.75 mA, so the loop gain at 20 MHz is lower and the in-place rejection is -46.3, -46.3 and -46.2 dB at tt, ss and ff (-47.8, -46.7 and -48.4 dB before), -44.3 dB at ss, -40 °C (-45.8) and -42.8 dB at ff, 125 °C, 1.71 V (-43.0). The model's supply jitter at tt is 37.28 ps (38.68 ps before), and the whole IP locks at tt and takes 4.79 mW at 960 MHz (6.12 mW before). The 0.59 mW of that drop beyond the ring copy's own is the quadrupler copy's, which uses the same cell. The quadrupler copy's worst rejection improves from -29.1 to -31.5 dB (ss_rc_low), but at tt and ff, -40 °C it is 0.3 to 0.9 dB worse | Not kept. With 0.2 mA of load the floor holds 0.48 mA at tt, 25 °C and 0.52 to 0.68 mA at 125 °C, and it follows ib's PTAT slope only. The quadrupler copy shares the cell, and the sign-off run of the merged tree gave the quad bench 136.9 ps after trim (483.3 ps before) at ss, sample 2, 0.4 V pk-pk, against 15 ps, where the fixed bleeder gives 3.56 to 10.53 ps over the five samples; the cause was not traced in time, so the fixed bleeder was restored | `signoff sim signoff/dubra.toml ldo --corner tt`, ss and ff, `python3 benches/crossings.py --only ldo`, `signoff sim signoff/dubra.toml ldo_inplace --corner tt`, ss, ff, ss at -40 °C and ff at 1.71 V, 125 °C, `signoff sim signoff/dubra.toml model --corner tt`, `signoff sim signoff/dubra.toml loop --corner tt`, and the quad bench of `.ci/run` on a clean clone of commit 1a5d6c7 |

## 3. Ring and lsring

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| Fewer than 15 cycles in 30 ns at 0.75 V | A standard-threshold pfet carries about 0.1 µA/µm at 0.75 V at ss, -40 °C | lvt devices in both positions | benches/ring_bare.sp, ss, -40 °C |
| Top band at 781 MHz at ss, 125 °C with twice-minimum length | A 0.70 µm lvt pfet is too weak at 1.35 V | Minimum length (doc/ring_bare.md) | benches/ring_bare.sp, ss, 125 °C |
| lsring's coupled input swung 0.28 V at 29 MHz (ss, -40 °C, band 7, 0.75 V) | 94 kΩ feedback gave RC of 5 ns against a 29 MHz cycle with slow edges | 235 kΩ, RC about 14 ns | benches/ring.sp, ss, -40 °C |
| The ring bench's rate estimate read 0.61 of the true rate | The estimate window fell inside the regulator's recovery from the ring's start | The deck estimates over 15 to 30 ns and repeats at 55 steps a cycle when needed | benches/ring.sp, ss, -40 °C, band 0 |
| The first drawn ring failed LVS before any device was compared | The schematic still held its estimated wire loads, which are ideal capacitors that no layout can match | The Cw lines are removed from cells/ring.sp, since the extraction now gives the wiring | `signoff run build/ring_scratch.toml --only drc,lvs,pex`, a scratch configuration on signoff/ring.limits.toml |
| The first drawn ring had 12 via3 outside met4 (m4.3, KLayout) and 9 via2 within 0.1 µm of capm (capm.8, Magic) | The met4 strips stopped 0.3 µm inside the lowest capacitor while its via3 rows start 0.15 µm in, and Magic measures via2 with its 0.04 µm surround, so 0.12 µm drawn reads as 0.08 µm | Strips run to the capacitor's edge, and each tab's via2 sits 0.16 µm from capm | the same command |
| The nodes' mutual wiring capacitances differed, 1.39 fF for n2 to n3 and n3 to osc against 1.12 fF for osc to n2 | Neighbouring banks share about 0.3 fF across each column edge, and the two end banks have no neighbour outside | A met4 vss line at every column edge, so each bank sees ground on both sides; now 1.09 to 1.10 fF for each pair | `signoff extract build/ring_scratch.toml ring` |
| The whole CI run took 207.6 CPU-minutes against 200 once the ring was extracted and signed off on its own | ringcell added about 10 CPU-minutes, and the extracted ring made the ring bench and the loop's IP runs slower, while the model bench's cuts saved about 9 | The ring bench measures each band at the window's two ends only (16 points a run, not 32), since its gain near vmid was printed and judged nowhere. At tt it takes 3.5 CPU-minutes for both temperatures against about 7.7, with the same band margins | `.ci/run` on a clean clone of 0005ece; `signoff sim signoff/dubra.toml ring --corner tt -j 2` after the cut |
| The whole CI run took 346 CPU-minutes against 200 and 97.1 minutes of wall time on 8 cores, against CI's 120-minute limit | The flow bench (12.8 CPU-minutes on commit 1a5d6c7) and the random jitter estimate (about 3 a model run at tt, in the model bench and in the lpf_half_resistor fault) account for about 19 of the 138 above the run of 0005ece; the rest is not traced, since the sign-off report gives no CPU time per bench, and was not measured bench by bench on this machine | Not fixed (pending row ci-cpu) | `.ci/run` on a clean clone of b01d6e7 with an empty HOME |
| The lasting phase shift of a charge kick, read against the period of the same run before its first kick, came out up to 0.49 ps per kick in a run whose kicks carried no charge | The unkicked period still moved by 1.7 × 10⁻⁴ over 60 ns after the start as the loads settled, and the error grows with the distance from the stretch that gave the period | Each kicked run is read crossing by crossing against a run with the same pulses at zero charge, which takes the same breakpoints. The delays within a window now spread by 1.0 to 1.5 % of the rms shift | scratch runs of the kick transient at tt (band 2, extracted ring), then `python3 benches/ring_noise.py --corner tt` |
| One kick read 0.23 ps of spread among the crossings of its window | Its pulse overlapped a rising osc crossing, which took part of the kick's shift, and the window closed at the kick's centre | Windows close 10 ps before each kick starts | the same scratch runs at tt |

## 4. Divider and output buffer

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| The first fb rose 963 ps before the first ck edge after reset | A NAND of ck and rstb let the rstb edge clock the counter when ck was high | Reset moved into the flops (precharge cut, node pulled low) | benches/div.sp, tt |
| fb/fbb skew of 10 to 28 ps | The pass gate and fbb inverters were unbalanced | Resized; 6 ps or less at tt, ss and ff, 10.6 ps at ss, -40 °C | benches/div.sp, all corners |
| obuf added 1.3 to 2.0 % of duty | The PMOS of the NAND and third stage were weak | PMOS widths raised to 1.3, 3.4, 12 and 32 µm | benches/obuf.sp, tt, ss, ff |
| At 1.71 V and -40 °C the divider fails at the top of band 0 with vctrl at 1.35 V: 3144 MHz at tt, 2657 MHz at ss and 3701 MHz at ff. The div deck at that ck gets every ratio wrong at 40, 50 and 60 % duty, and in place at ratio 6, fed by lsring, fb lasts 9 ck cycles instead of 6 at tt. At 125 °C it divides right at the top (2482, 2154 and 2872 MHz), and band 0 at vmid, where band search counts it (2294, 1861 and 2789 MHz at -40 °C), divides right in place | The divider was sized for 2 GHz at ss, and the ring is fastest when cold. With 40, 50 and 60 % duty it works to 2.25 GHz at tt, 1.8 GHz at ss and 2.5 GHz at ff at -40 °C, and fails at 2.5, 2.0 and 2.75 GHz | Not fixed. The ring's top is 1.40 to 1.48 times the highest ck that the divider takes, which is beyond a resize, and wants a faster first stage or a limit on the ring's reach in band 0 | `make crossings` (ring_top and the div deck with ftop at tt_cold, ss_cold and ff_cold); the limits from `signoff sim build/crossings/crossings.toml div --corner C --at ftop=F` |
| With the extracted ring the top of band 0 at 1.35 V and 1.71 V is lower: 2396, 1990 and 2863 MHz at tt, ss and ff at -40 °C, and 1964, 1682 and 2298 MHz at 125 °C. In place, fed by lsring at ratio 6, none of eight fb periods is wrong at any of the six points. The div deck at that ck still gets one of its three duties (40, 50 and 60 %) wrong at every ratio when cold, and divides right at every duty when hot | The wiring of the drawn ring slows band 0 by 0.60 to 0.72, which brings the top within the divider's reach in place, where lsring gives the duty that the divider sees. The deck's duty sweep is harder than lsring's output | Not fixed. The divider in place works at the ring's top at every point, and the block deck's duty sweep stays open (budget-div-top) | `python3 benches/crossings.py -j 2 --only ring div_top` on the extracted ring; 26.6 CPU-minutes |
| The missed duty is 60 % (62.5 to 63.3 % at ck after the deck's two source inverters), at every ratio and all three cold points: ratios 4, 5 and 6 divide by 5, 6 and 8. At 40 and 50 % every ratio divides right | The short phase at 60 % is the clock-low phase, 152 ps at tt and 2396 MHz. In it each flop's y node must precharge through two 1 µm PMOS in series (clock and reset). After a discharge y1 reached 1.07 V and y2 0.65 V, so q1 rose late, x2 was still high at the next edge and flop 2 kept its old state. lsring cannot give this duty there: at the top of band 0 when cold its ck is high for 48.4, 47.8 and 49.1 % at tt, ss and ff, so the clock-low phase is the longer one (215, 262 and 178 ps). The architecture still allows lsring 50 ± 10 %, which the deck's sweep covers | Attempts 1 and 2 below | a copy of benches/div.sp printing each duty, `python3 benches/spice.py COPY --corner C --temp -40 --vdd 1.71` with ck at 2396, 1990 and 2863 MHz for tt, ss and ff; lsring's duty from the ck of `signoff sim build/crossings/crossings.toml ring_top --corner tt_cold` (and ss_cold, ff_cold) |
| Attempt 1: the six precharge PMOS (XMb1p1 to XMb3p2) from 1 to 2 µm, the reset device with its drain shared on y | The y nodes now reach 1.34 to 1.78 V and ratios 4 and 5 divide right at 60 %, but ratio 6 divides by 7 at all three points. At ratio 6 x1 rises from q3b through the three-high stack XMa1p4, XMa1p5 and XMa1p6, and reached 1.07 V by the clock's rise (1.48 V at 50 %) | Kept, with attempt 2 | the same copy at tt, ss and ff, 1.71 V, -40 °C |
| Attempt 2: attempt 1 with XMa1p6 at 4 µm (drain shared on x1) and XMa1p4, XMa1p5 at 3 µm | x1 now charges within the clock-low phase | Kept. Every duty divides right at every ratio at the six top points, the deck's other rows pass at tt, ss, ff and the crossings, and lsring's load is unchanged. The price is 28 µW at ratio 6 and 960 MHz (242 to 270 µW at tt) and 8 ps more ck-to-fb delay (282 to 290 ps at tt). At 1.1 times the top every duty still divides right at tt and ss, while at ff (3150 MHz) ratio 6 divides by 7 at 60 %. Reverted on commit 622e363: with it and the pump's input filter, and the fixed-bleeder regulator, the transistor loop at tt missed lock (`signoff sim signoff/dubra.toml loop --corner tt` on commit 9881e8e, lock 0), where the signed-off cells lock | `python3 benches/crossings.py -j 2 --only div div_top` on the extracted ring, 35.4 CPU-minutes (the crossings datasheet, sections 4 and 5.14), and `signoff sim signoff/dubra.toml div --corner C` at tt, ss and ff; the runs at 1.1 times the top with the copy above |

## 5. Quadrupler front: sqbuf, dcc and lsref

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| sqbuf duty error of -618 and -417 ps at tt with feedback from its own output | The input settles at the mean of a rail-to-rail output, so duty follows the inverter's switching point | Input biased through res_high_po from a replica inverter; -23 and -18 ps | benches/sqbuf.sp, tt |
| sqbuf still 49 ps off 1 µs after start (100 kΩ bias), or 40 ps of duty shift from ripple (50 kΩ) | Bias time constant against ripple on the replica node | 70 kΩ with a MIM on the replica node | benches/sqbuf.sp, ss |
| sqbuf duty error up to +1025 ps at 0.4 V pk-pk with mismatch | About 15 mV σ offset against a 0.05 V/ns input slope | Units of four times the area and a four-unit replica; ±220 ps remains at ss with mismatch | benches/sqbuf.sp, tt and ss, seeds 1 to 3 |
| A differential-pair squarer gave +1518 ps, then -122 ps | Single-ended drive moves the tail; resistor-loaded stages take 1 ns each | Abandoned for the replica-biased inverter | benches/sqbuf.sp variants, tt |
| dcc's a-to-ab 52 to 57 ps above ck's high time at code 64 | The phase-split inverter ahead of ab | The a ramp's bank fixed at code 72; +3 ps at tt | benches/dcc.sp, tt |
| lsref drew 2 to 33 µA with its input high | A standard input PMOS with 0.56 V between vdd and vq | hvt input PMOS; 34 nA to 3.2 µA | benches/lsref.sp, tt, ss, ff at 125 °C |
| The quadrupler's edges still moved by a few ps 500 ns after enable, which doubled the length of every trim run | The 70 kΩ and 2 pF input bias settles in about 500 ns | 20 kΩ and 4 pF settle in about 150 ns with the same settled edges at tt | a 650 ns run of benches/corner.py's quadrupler deck with each size, tt |
| At ss with mismatch the duty error reached -218 ps (seed 1, 1.2 V pk-pk) and -216 ps (seed 2, 0.4 V pk-pk), against ±200 ps before trim. Without mismatch it is -89 and -100 ps at ss | Two parts. Mismatch adds +272, -127 and +119 ps at 0.4 V pk-pk and a third as much at 1.2 V, as an input offset does: the gain stage and the replica differ by about 4.8 mV σ in trip point (the kit's Vth mismatch gives 5.0 mV on each nfet and 4.6 mV on each pfet), and the duty moves by twice the offset over the slope at in (47 mV/ns at 0.4 V pk-pk). The rest is a delay asymmetry that is the same at both amplitudes and follows temperature. At tt the crossing of in itself falls 42 to 54 ps short of half a period, and the first driver, whose standard nfet and lvt pfet trip away from the replica's level on o2's slow edges, shortens the high time by another 20 ps at -40 °C and 82 ps at 125 °C | Analysis; the three attempts are the row above with units of four times the area (±220 ps) and the two rows below | `python3 benches/spice.py benches/sqbuf.sp --corner ss`, and with `--seed N`, N = 1 to 3; a probe of each node's crossings at tt, -40 and 125 °C (scratch deck under build/) |
| Attempt 2: gain stage, replica and slicer in units of twice the width and length (four times the area at the same current), with Cc of 2 pF and Rb of 10 kΩ to hold the division at in and the bias time constant | At ss the offset halves: -26 and -85 ps without mismatch, +127/-146, -104/-76 and +38/-96 ps with seeds 1 to 3, +36/-21 ps at tt and +79/+9 ps at ff. At ss_cold the error went to +508 and +269 ps, nearly alike at both amplitudes, so it is a delay asymmetry of the chain and not an offset. It appeared with the slicer's fourfold gate on o1 at the lowest current of the set (19.7 µW for both copies) and was not traced further | Not kept | `python3 benches/spice.py benches/sqbuf.sp --corner ss [--seed N]`, `signoff sim signoff/dubra.toml sqbuf --corner tt` and ff, `python3 benches/crossings.py -j 1 --only sqbuf` (ss_cold and ff_hot_low, -56/-136 ps, run before it was stopped) |
| Attempt 3: 16 units of the first unit size in the gain stage and the replica, the one-unit slicer kept, Cc of 2 pF and Rb of 10 kΩ | The offset halves as in attempt 2 and ss_cold holds at -91 and -92 ps, but the stronger gain stage moved the chain's asymmetry by -116 ps at ss and by -185 to -218 ps at ss_cold, so ss gives -205 ps with no mismatch. The spread between the two temperatures halved (216 to 114 ps), so a re-centred first driver could bring both within about ±60 ps. A first-driver nfet 4 µm wide in place of 2 µm moved ss by +50 ps only (-153 and -160 ps), and the two copies draw 253 µW at ss against 67 µW | Not kept. The budget stays open after three attempts | `python3 benches/spice.py benches/sqbuf.sp --corner ss` and `--corner ss --temp -40 --vdd 1.71`; the driver probe on a scratch copy of the cell under build/ at ss |

## 6. Bang-bang detector

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| Word latches s2 and s4 stuck high | A 0.26 ns load pulse was shorter than the pass gate needs to overpower the keeper | Long-L pulse inverters and an L = 2 keeper | benches/bbpd.sp, tt |
| ofs steps of 26 to 29 ps at the major carries | Each bit on its own RC stage, and per-unit sensitivity differs from stage to stage | Every bit spread over three stages, with a fixed fourth stage | benches/bbpd.sp, tt |
| A 6.2 ps step at code 63 to 64 | The bit-6 node bounced with the lines' switching current | Each bit's driver scaled with its capacitance | benches/bbpd.sp, tt |
| Detector offset of +152 ps, then +262 ps | The clock driver and the comparator's own delay sit in the ref path | A reference replica one stage shorter than the fb lines | benches/bbpd.sp, tt |
| An 11 ps step at ss where the lines moved 5.4 ps | The comparator decided 130 ps after the clock on slow input edges | Two sharpening inverters after the lines | benches/bbpd.sp, ss |
| ofs range of ±201 to ±212 ps at ff and steps of 4.3 to 5.5 ps at tt and ss, against ±250 ps and 4 ps | The step follows the poly resistor's corner spread, +20 % at ss and -17 % at ff | Not fixed in the first cut; the figures stand in the detector's table of the datasheet | benches/bbpd.sp, all corners |
| strobe rose 2.5 ns after reference edge 1 at tt, 0.6 ns ahead of the midpoint between edges 1 and 2 | Its RC does give 3.1 ns after clk40, as its comment said (a hand estimate of 2 ns left out the driver and the slow input stage), but through dbl1, dbl2 and lsref edge 1 trails clk40 by 0.47 to 0.80 ns, where the deck had put 0.3 ns | res_high_po of 36 µm in place of 28 µm: 3.74 ns after clk40 and 3.1 ns after edge 1 at tt. The deck now puts clk40 0.45 ns ahead of edge 1, under the least lead that the dbl1 deck measures, so strobe's time after edge 1 is read on the late side. Doubler 1's shortest ΔT1 exceeds it by 1.45 ns or more at every corner | benches/bbpd.sp and benches/dbl1.sp (edge1_after_clk40_ns), tt, ss, ff and both crossings |
| ngspice stopped with "timestep too small" where several pulse sources' breakpoints met | A 2 ps time step under .control | 1 ps print step with a 10 ps maximum step | benches/bbpd.sp, tt |
| At ss_rc_low ofs code 63 to 64 moved the detector's offset by -0.73 ps, so the trim goes backwards at its major carry, where the other crossings step 3.6 to 5.0 ps | Not traced. The bits are RC-weighted, and only this crossing pairs slow devices with low passives | Not fixed | `make crossings`, benches/bbpd.sp at ss_rc_low |
| With seven bits the ofs trim cannot hold its range and its step together unless the step is held within 0.8 % over every corner | The deck takes the range from code 64, so 64 steps down and 63 steps up must each cover 250 ps, a mean step of at least 3.97 ps on the upper side, while no step may exceed 4 ps. The step must therefore lie between 3.97 and 4.00 ps at every corner and crossing. It spreads by 1.46 between ss (4.80 ps) and ff (3.28 ps). Most of that is the stage resistor: the kit's res_high_po body runs from 277 to 370 Ω/sq between its low and high corners with +0.05 %/°C, about 1.40 from ff at -40 °C to ss at 125 °C. A current from vref_q across res_high_po does not take this out. It cancels R only where the figure is the product of that current and a matched resistor (the pump's current into the filter's R), whereas a delay made from it is C·V/I = R·C·V/vref_q. Doubler 1's fine step, built that way, spreads from 4.43 to 8.33 ps over the crossings (the crossings datasheet, section 5.6), because the kit's res and cap corners move together | Attempts 1 to 3 below | the kit's res_high_po model; the ofs section of benches/bbpd.sp at ss and ff |
| Attempt 1: stage resistor 5.1 µm long in place of 3.9 µm, to reach 250 ps at ff | The step does not scale with R alone, since the driver's share stays, and the spread is unchanged (5.39 ps at ss against 3.74 ps at ff, a ratio of 1.44) | Not kept. Range at ff 244.6 ps low and 230.9 ps high, mean step at ss 5.39 ps | the ofs section of benches/bbpd.sp on a copy of the cell, `python3 benches/spice.py COPY --corner ff` and `--corner ss` |
| Attempt 2: each trim stage a current-starved inverter with no resistor, starved by 240 µA mirrored from a vref_q / res_high_po current of the bias cell (ib_dcc in the test copy), so that the step follows that current | The step is C·V/I with I = vref_q/R, so it keeps R's spread. The mean step was 2.96 ps at tt, 3.60 ps at ss and 2.52 ps at ff, a ratio of 1.43. The stages' unequal starving also broke the mid carry at ss (-1.43 ps at code 63, 9.72 ps at code 64) | Not kept. The current sets only the scale, which attempts 1 and 3 show cannot fit, and the spread is the same as the RC line's | the ofs section on a copy with an ib port and the bias cell in the testbench, tt, ss and ff |
| Attempt 3: stage resistor 3.0 µm long, to bring the step at ss down to 4 ps | As attempt 1, the other way | Not kept. Mean step at ss 4.36 ps, and the range at ff falls to 191.2 ps low and 182.1 ps high. The spread is 4.36 to 2.94 ps, a ratio of 1.48 | as attempt 1, ss and ff |
| Not met after three attempts. Best figures are those of the cell as it stands: range 214.0 and 202.2 ps at ff, mean step 4.80 ps at ss and 3.28 ps at ff, and -0.26 ps and 5.48 ps at the mid carry at ss | A step that holds 0.8 % must be ratioed to the crystal's period, for example a delay line locked to the reference or a current from a switched capacitor clocked by clk40 (then Δt = (ΔC/C_sc)·T), which is a new block. An eighth ofs bit is the smaller change: 255 steps of at most 4 ps allow a spread of 255 × 4 / 500 = 2.04 against the 1.46 measured. With the unit set for about 2.1 ps at ff, the range at ff would be about ±267 ps and the step at ss about 3.1 ps. The mid carry, which at ss moves the offset by -0.26 ps, needs its own fix either way | Not built. An eighth bit changes the detector's ports, the logic's TRIM register and calibrator, the IP netlist and the model | the runs of attempts 1 to 3 and the cell's own at ss and ff |

## 7. Phase detector, pump and filter

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| PFD reset width of 888 ps and ref-to-up of 341 ps | The state node carried the output load, and its pull-up fought the evaluation stack | Separate drive inverter, a cut device, arm cleared before the pull-up | benches/pfd.sp, tt |
| The PFD's arm node rose to 0.5 V when reset released with ref high | Charge sharing from a precharged series node | Reset PMOS on the rail side of the arm node | benches/pfd.sp, tt |
| up and upb misaligned by 19 to 50 ps at ss, -40 °C | A standard-threshold pass gate is slow with a PMOS threshold of 1.1 V | lvt pass gate | benches/pfd.sp, ss, -40 °C |
| 47 ps path skew at ss | Unequal pump switch gates | Equal-area switches and identical drivers | benches/pfd.sp, ss |
| PFD and pump slope near zero error of 1.30 to 1.41 times Icp (34.6 µA near lock against 25.0 µA beyond 400 ps at tt) | Two causes, each about half. The late input's pulse ended up to 10 ps early, because reset, tapped at the state node, began while the slow pass-gate node ahead of upb (200 ps to settle) was still rising; the NAND's slower coincident edge is common to both pulses and cancels. In the pump, dump moved by Icp Δt / 1 pF during a one-sided pulse, and the 0.2 pF switch node shared that step into vctrl at the next switching, so one side's charge fell by 0.13 fC when the other led by 100 ps | Reset tapped two stages down identical inverter chains with no pass gate, keeper gated from the first stage; per-leg cascodes and 4 pF on dump. Linearity from ±5 to ±400 ps is 4.1 to 4.4 % at tt, ss, ff and the crossings | benches/pfd.sp at every corner; the split came from runs that held the switch nodes at fixed voltages and that drove the pump from ideal-edged pulses, tt |
| Wider pass gate before upb: up 30 ps later and the pulse-width error grew to 15 ps over 0 to 400 ps | The drive inverter then carried the upb inverter's gate through the pass gate | Pass gate removed | benches/pfd.sp variant, tt |
| Up path of four inverters against three for dn: 26 ps skew at tt, 18 ps at ss, and sizing could not hold it over corners | upb must be active low and dn active high, one inversion apart | The pump steers the down current on dnb (dump switch off first), so both timing outputs are active low at the same stage of identical chains; 1.7 to 2.9 ps at every corner | benches/pfd.sp, tt and ss |
| A cross-coupled pair to align the two polarities left 11 to 22 ps of skew and 2.4 ps of width error | The pair kept state from the previous edge | Abandoned for the dnb timing above | benches/pfd.sp variant, tt and ss |
| Reset width 270 to 320 ps at ss with the reset tapped late | Each tap stage adds its delay to the width | Reset NAND 10 µm, state pull-up 9 µm; 161 to 286 ps over corners | benches/pfd.sp, ss |
| For the first ten comparisons after en the pump gave 9, 4, 4, 2, 1, -0.4, -2.2, -0.7, -0.9 and 19 fC against 27 fC, then up to 52 fC (the first loop's start, L11) | en switched 0.9 pF of leg gates from the rails onto vbp and ib: vbp rose from 0.75 to 0.93 V and ib fell from 0.64 to 0.58 V, and the 0.42 µm pass devices took about 60 ns to slew the gates | Leg gates stay on vbp and ib; a leg is switched at its cascode gate | benches/pump_start.sp on the pump as it was before the change, tt |
| Cutting the legs at their cascodes instead still gave 24 % more charge in the first comparison and a 10 % drift over 100 ns | A stopped leg's drain rose to vdd, and at enable its 60 fF emptied into vctrl while its channel charge kicked vbp | A selected leg never stops: with en low a second cascode parks its current on dump. First whole comparison within 3 to 8 % of settled at every corner | benches/pump_start.sp, tt |
| Linearity fell from 4.1 to 4.7 % at tt once the cascode gates were switched | 0.42 µm pass devices between vcasp and the gates let psource's steps move each gate | 4 µm pass devices; 4.0 % at tt | benches/pfd.sp, tt |
| Preset levels 11 to 15 mV low at tt | The level copy's PMOS mirror at l = 2 saw 1.1 V on its diode and 0.55 V at its output | l = 4 and a string 0.6 % long; every level within 3.4 mV over corners | benches/cp.sp, tt and the corners |
| The preset levels missed 10 mV with ib from the bias cell (10.3 mV at ff and at ss, -40 °C, and 20.3 mV at ff, 125 °C, 1.71 V), while the cp_preset deck with an ideal 1.40 V reference gave 1.1 to 1.5 mV | Each level is vref_q times a resistor ratio, and vref_q spreads from 1.386 V (ff) to 1.410 V (ss), 1.7 % or ±10.7 mV at 1.25 V on its own. The V-to-I copy adds -0.6 to +0.3 % and up to 5 mV of OTA offset at ss, -40 °C. | The deck now takes ib from the bias cell. Not fixed in the circuit: a string 0.5 % longer gave -14.2 to +13.5 mV, a 1/13.4 µm cascode-diode tap in the bias gave -33.9 to +11.7 mV, and Rp 4.6 % shorter cut the vref_q spread to 1.55 % but left -35.8 to -9.5 mV. The level needs a reference within about ±0.5 % | `signoff sim signoff/dubra.toml cp_preset --corner ff`, and at ss, -40 °C and ff, 125 °C, 1.71 V. The attempts ran an operating-point deck of bias, cp, lpf and ldo (not kept) at tt, ss, ff and both crossings |
| vctrl stuck about 200 mV high in preset | The idle buffer pair joined the two stage nodes through its floating tail | One gate of the idle pair grounded | benches/cp.sp, tt |
| vmid kicked to 1.36 V at a 0 V start | The preset tail coupled into vmid | 1 pF on vmid | benches/cp.sp, tt |
| Matching loop took 240 ns for 20 mV | 2 pF on the replica node | 0.2 pF | benches/cp.sp, tt |
| Up and down mismatch of 1.7 to 5.2 % with the kit's mismatch models, two of five seeds at tt over 3 % | The replica loop matches only the replica; a single 16 µm² P unit (code 0) strays from it by up to 4.7 % | P units of 32/2 in place of 16/1, the replica and the vbp diode with them; 1.4 to 2.5 % over seeds 1 to 5, code 0 the worst | `python3 benches/spice.py benches/cp.sp --corner tt --seed N`, N = 1 to 5 |
| The preset buffer sourced 0.4998 mA at ss_rc_low and 0.504 mA at ss, against 0.5 mA | The transmission gate from dump to vctrl dropped 0.51 V at 0.5 mA, which left XMo 0.30 V of drain voltage, in triode. XMos sinks 64 times ib from the same node, and with low passives ib is 14 % high | XMtp 10 µm wide in place of 8 µm: 0.555 mA at ss_rc_low, and 0.92, 0.56 and 1.51 mA at tt, ss and ff (0.84, 0.50 and 1.39 mA before). Every other figure of the cp, cp_preset and vctrl_start decks at tt, ss and ff stays within 1 %, and each pump_start charge within 1.6 % | `make crossings`, benches/cp.sp at ss_rc_low; node voltages from an operating-point copy of the deck under build/ at ss_rc_low and ss; `signoff sim signoff/dubra.toml BENCH --corner C` before and after for cp, cp_preset, pump_start and vctrl_start at tt, ss and ff |
| The preset levels miss by 29.6 mV at ss_rc_low and 30.0 mV at ff_rc_high, against 10 mV | vref_q follows the passives against the devices: 1.435 V at ss_rc_low and 1.363 V at ff_rc_high, ±2.6 % against the 1.7 % of the corners, and each level is vref_q times a resistor ratio | Not fixed (the three attempts above) | `make crossings`, benches/cp_preset.sp and benches/bias.sp at ss_rc_low and ff_rc_high |
| The PFD and pump's charge at zero error came to 44.0 ps at ff_hot_low and 36.6 ps at ff_rc_high, against 25 ps | Not traced; at the corners and crossings alike it is largest with fast devices | Not fixed | `make crossings`, benches/pfd.sp at ff_hot_low and ff_rc_high |
| Trace of the charge at zero error (45.7 ps at ff_hot_low, 13.1 ps at tt, in ps of Icp) | The terms, in ps, at tt, ss, ff, ss_cold, ff_hot_low, ss_rc_low and ff_rc_high: dump held by an ideal source moves it by 0.5 at most, up and down current mismatch 0.2 to 0.5 % of the reset width (under 1.5), upb against dnb pulse width 3.7 to 7.2, XMup's charge beyond Ip times the upb pulse -12.8 to +47.9 and XMdn's beyond In times the dnb pulse -15.2 to +16.8. psource and nsink sit within 1 mV of the same voltage in both steering states, so plain charge sharing gives about 1.5. The switch terms are gate kicks: each switch gate's edge moves psource by up to 0.25 V (nsink by 0.2 V), and while XMup is the only path the kick drains into vctrl. At the end of an up pulse upb rises 30 ps before up falls, and the fast hot lvt XMup stays on longer as psource rises | Attempts 1 to 4 below | A zero-error copy of benches/pfd.sp with each pump device's vctrl terminal on its own 0 V source and the conduction current of each switch saved (scratch, under build/), at every corner and crossing |
| Attempt 1: follower inverters XMuon, XMuop, XMdon and XMdop two and three times wider | A shorter follower delay shortens the kick on psource but leaves the hot fast XMup's longer conduction | Not kept: 1.0 and -7.2 ps at tt, 34.0 and 28.4 ps at ff_hot_low | the scratch copy at tt and ff_hot_low |
| Attempt 2: capacitance on psource and nsink, 25 to 100 fF ideal, then 0.1 pF MIM on each with upb and dnb drivers twice as wide and the followers 0.85 times | The charge at zero error came to -11.1 to +11.6 ps over the corners and crossings, but linearity fell to 8.2 % at tt and 8.9 % at ff_hot_low. XMdn works in triode at about 2.3 kOhm with 0.2 V of gate drive, so 0.14 pF on nsink refills in about 0.3 ns and the down charge of a short pulse depends on its length | Not kept | the scratch copy at every corner and crossing; `python3 benches/spice.py benches/pfd.sp --corner tt` and at ff, 125 C, 1.71 V |
| Attempt 3: 20 fF MIM on psource alone (original PFD) | The charge at zero error met 25 ps everywhere (3.96, 8.84 and 6.77 ps at tt, ss and ff, 21.25, 17.97, 17.03 and 15.8 ps at the four crossings), but the gain near zero rose about 1 % against large errors and linearity reached 5.20 % at ff_rc_high (4.65 % before). 25 to 100 fF, with the original or wider drivers, spread the charge from -36 to +16 ps, worst at ss_rc_low and ss_cold | Not kept | `signoff sim signoff/dubra.toml pfd --corner C` at tt, ss and ff, `python3 benches/crossings.py --only pfd`, and the scratch copy for the other sizes |
| Attempt 4: up and dn aligned with upb and dnb, from chain3 through two inverters, or dn from chain2 through one | Two inverters came 45 to 50 ps after upb (30 ps before), giving 48.9 ps at tt and 87.0 ps at ff_hot_low. dn from chain2 loaded the dn chain, so dnb fell 13 ps after upb, and the charge was 16 to 71 ps | Not kept. Aligned complements need both polarities from one stage of each chain, which is a new output stage in the PFD and new switch drivers in the pump | the scratch copy at tt, ff_hot_low, ss_cold, ss_rc_low and ff_rc_high |
| With the pump on vctrl the ring path rejected 20 MHz on vdd by -34.4 dB at tt and -35.7 to -36.3 dB at ss, against -40 dB, where the regulator alone in place gives -43.0 to -48.4 dB | At tt 5.70 µA of 20 MHz current per volt of vdd reaches a held vctrl, 4.46 µA of it through the gate of the run pair's XMip. dump follows vdd by 1.14 and tail_run by 0.48, and XMip's gate capacitance carries the tail's ripple into vctrl. The rest is the off preset gate (0.56 µA), the regulator's input (0.65 µA), the idle preset pair (0.43 µA), XMup (0.34 µA) and the matching amplifier (0.16 µA). With the filter on vctrl this is -34.0 dB on vctrl and -33.0 dB on vreg_r | XMip's gate fed from vctrl through 150 kOhm of res_high_po with 0.3 pF of MIM (3.5 MHz). The model bench now gives -45.36, -45.81 and -45.82 dB in place at ratios 4, 5 and 6 at tt, and supply_jitter 25.13 ps (38.68 ps on main). benches/ldo_inplace.py with the pump added (scratch) gives -43.05, -42.77 and -43.41 dB at ss (ff and the crossings not run in transient). The AC copy gives -43.2, -42.4, -41.5 and -42.8 dB on vreg_r at tt, ss, ff and ss_cold (-33.0, -34.9, -34.8 and -32.5 dB before). Reverted on commit 622e363: with it and the pump's input filter, and the fixed-bleeder regulator, the transistor loop at tt missed lock (`signoff sim signoff/dubra.toml loop --corner tt` on commit 9881e8e, lock 0), where the signed-off cells lock | The AC copy: the pump with each device's vctrl terminal on its own 0 V source, the bias cell, the regulator on a 1.1 kOhm load and the filter (scratch, under build/); `signoff sim signoff/dubra.toml model --corner tt` |
| The filter on XMip's input: with 200 kOhm and 0.5 pF the settled charge per comparison in the pump_start deck fell 3.2 % at tt, and with 100 kOhm and 0.3 pF the scratch copy gave -40.3 dB at ff | dump now follows vctrl one time constant late, so while the filter ramps psource shares the lag into vctrl at each switching | 150 kOhm and 0.3 pF: the settled charge falls 2.0, 2.3 and 1.5 % at tt, ss and ff, and the first comparison is 6.2, 7.0 and 5.9 % below settled (7.3, 7.7 and 6.0 % before) | `signoff sim signoff/dubra.toml pump_start --corner C` at tt, ss and ff, before and after; the scratch copy at ff |

## 8. Doublers

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| At ss with mismatch, ΔT1 was still moving by 170 ps a crystal cycle 200 ns after enable, and the trim search read 284 to 362 ps of edge error | dbl1's ib line carried about 30 pF of mirror gates, a time constant near 180 ns at ss, and the operating point could start with the ramp discharged, which kicked the line by 70 mV | The main ramp source uses 195 units of length 2 in place of 646 of length 8, which cuts the line's gate area by 58 % and its time constant to about 95 ns | `signoff sim signoff/dubra.toml quad --corner ss`, then a 300 ns run of benches/corner.py's quadrupler deck at ss, seed 1, with ib_dly probed |
| After that fix the trim search still read 4.8 to 43 ps at ss with mismatch, and its fitted steps varied by a factor of two between seeds | An unselected trim unit's drain fell to 0 V, so every code change took units in and out of saturation and kicked the ib line again | Unselected units are steered to nd, held near nc by a copy of the cascode; a fine or dcc change now settles within one crystal cycle, and the quad bench reads 2.3 to 5.9 ps over five seeds at ss | `signoff sim signoff/dubra.toml quad --corner ss`, before and after |
| A carry between dly's coarse and fine codes could not keep ΔT1 within a few fine steps: at tt the coarse step came to 150 to 198 fine codes, depending on the carry and its direction | dly8 added ramp capacitance and dly9 cut the reference current, so each coarse step scaled a delay that the fine code sets as 1 / (901 - code) | The coarse bits steer 150 and 300 units of the fine units' own device, so a carry that moves the fine code 150 the other way leaves the ramp current as it was. The coarse step is 150.05 to 150.09 fine codes over the corners and 149.95 to 151.24 at ss with mismatch, and a carry moves ΔT1 by 1.55 fine steps at most | benches/dbl1.sp, tt, on the earlier cell (its 64-code sweep); benches/dbl1.sp at tt, ss, ff, both crossings and ss, seeds 1 to 5, on the new one |
| ΔT1 at the longest code reached 10.5 ns at ss and 10.7 ns at ss, -40 °C, against 9 ns, while ff at 125 °C and 1.71 V reached only 7.2 ns | The delay follows res_high_po times the MIM ramp capacitor, and the kit moves both high at ss and both low at ff, a spread of 1.48 between the crossings. A range that reaches 6.25 ns at the fast end then passes 9 ns at the slow end | The ramp capacitor is lvt gate oxide, which the kit's corners leave as it is. The spread is 1.29, and the longest code gives 6.57 ns at ff, 125 °C, 1.71 V and 8.46 ns at ss, -40 °C | a four-code probe of benches/dbl1.sp at tt, ss, ff and both crossings, with the earlier and the new capacitor |
| With no mismatch the step into dly7 was 40 % longer than its neighbours, and with mismatch the fine step had reached 11.1 ps at that carry | nc falls 10 to 20 mV during the ramp, and the units give back charge from capacitance that did not follow their weight (one switch per bit, whose size and wire did not scale). Binary weights also swap 127 units for 128 at dly7 | One switch pair and one share of wire per unit, vcas held by 16 x 16 µm of MIM, and dly7 to dly5 as seven 32-unit segments, so no step swaps more than 31 units for 32. Over every segment, dly4 and dly3 carry of the longest coarse setting the worst step is 8.44 ps at ss with seeds 1 to 5 | steps around codes 127 and 255 of coarse 3 from benches/dbl1.sp, tt; every such carry of coarse 3 at ss, seeds 1 to 5 |
| A carry at ff, 125 °C, 1.71 V moved ΔT1 by 1.2 fine steps with no mismatch, though the ramp currents on both sides of it agreed in DC | The switch-gate lines of the 150 and 300-unit groups came from minimum inverters and bounced with nc during the ramp, each with its own time constant | Every switch-gate driver is sized with its load (up to 4 and 8 µm for the 300-unit group). A carry is now within 0.11 fine steps at every corner | benches/dbl1.sp at ff, 125 °C, 1.71 V, with the ramp current probed in DC and during the ramp |
| The dump switches took their dly bit at vdd level, while the switches into the ramp took it through an inverter on vq, so a unit's two switches had unlike gate drive | The dump path was wired straight to the pins when the steering was added | Every trim switch takes its bit through two inverters on vq | reading of the cell; benches/dbl1.sp at every corner after the change |
| The first ΔT1 after rstb rose was 0.8 ns short at ss, -40 °C, where the next one was right | With rstb low g follows a, so the ramp ran down to vss. nc and every unit's drain fell with it and kicked ib, and the larger unit array made the line slower to return | The restore switch is driven from a NAND of g and rstb, so the ramp stays at vq while rstb is low. The first ΔT1 after release is within 80 ps of the next at every corner and seed | the start-up run of benches/dbl1.sp, every corner |
| ΔT1 at the longest code reached 9.05 ns at ff_rc_high, against 9 ns. Over the crossings it spans 6.50 ns (ss_rc_low) to 9.05 ns | The delay follows res_high_po, and the crossings pair fast devices with high passives and slow devices with low ones, so the spread is 1.39 against the 1.29 of the corners | Not fixed. A smaller ramp capacitor centres the range with about 1.7 % to spare at each end, which leaves little room for the reach of 6.25 ns with mismatch; it wants the quad bench at the fast end with mismatch first | `make crossings`, benches/dbl1.sp at ff_rc_high and ss_rc_low |
| Analysis of the 9.05 ns at ff_rc_high against 6.50 ns at ss_rc_low | At the longest code the ramp takes XMmain alone, a length-2 source on the length-8 diode of ib. Between the two crossings ib moves by 1.308 (res_high_po's corner and its +0.05 %/K), XMmain's ratio to ib by 1.146 (8.90 to 10.19) and the ramp's gate capacitance by 1.021, 1.53 on the ramp time. The fixed delay of the comparator, clock, divider and mux (about 1.5 to 1.7 ns) brings the whole to 1.39. XMmain's ratio moves because a short device and a long one do not share a threshold, and because its drain sits at nc while the diode's sits at its gate voltage | Analysis; the attempts follow | an operating-point probe of the ramp mirror (140 kΩ res_high_po to ib, nc at 0.45 V) at tt, ss, ff and the four crossings, under build/ |
| Attempt 1: XMmain mirrors its own length-2 diode (XMmref), fed by a length-8 copy of ib (XMcopy, 0.6 ib) through an lvt PMOS mirror, with a cascode (XMmcas, XMcas scaled to its current) that holds the diode's drain at nc | XMmain's ratio to ib now spans 9.66 to 9.95 over the corners and crossings. Without the cascode the diode's own drain voltage left 14.84 to 15.74 of the 16.1 intended. The longest delay spans 6.51 ns (ss_rc_low) to 8.17 ns (ff_rc_high) over the crossings and 6.31 ns (ff) to 8.38 ns (ss) over the corners (7.26 ns at tt), so the fast end is now the ff corner, with 1.0 % above 6.25 ns | Not kept as it stood; centred in attempt 2 | `python3 benches/crossings.py -j 1 --only dbl1`, `signoff sim signoff/dubra.toml dbl1 --corner C` for tt, ss and ff |
| Attempt 2: attempt 1 with XMmain at 280 devices in place of 290, 3.4 % less current at the longest code, to centre the longest delay between ff and ss | Longest delay 6.49 ns at ff, 7.47 ns at tt and 8.62 ns at ss, and 6.69 to 8.40 ns over the crossings, 3.8 % inside 6.25 ns and 4.2 % inside 9 ns. Fine step 6.91 ps at most, overlap 0.24 ns or more, no missequence or reversal, and the shortest ΔT1 is 1.38 ns or more past strobe at the crossings. The copy branch adds 10 to 25 µW, and ΔT1's move with vq changes by +0.24 to +0.43 ps/mV at the crossings (1.65 against 1.33 ps/mV at ff_hot_low, the largest), since the PMOS mirror's output sees vq (0.825 to 1.151 ps/mV at tt). With the change the quad bench at ss gives 1.90 to 11.4 ps after trim and 85.8 to 259.9 ps before trim over its five samples. The model bench gives supply_jitter of 39.26 ps at tt and 38.75 ps at ss against 40 ps, up from the 38.68 and 37.87 ps of the datasheet's sign-off run, so the added vq sensitivity costs 0.6 to 0.9 ps of that row's margin; a cascoded PMOS mirror would take it back and was not tried. dbl1_fine_overlap is 189.1 and 219.9 ps | Not kept in the product: it moves the binding supply_jitter row to within 0.74 ps of its limit for a block budget missed at one crossing by 0.05 ns, and the cell stays as before. The budget stays open after three attempts (the row above and attempts 1 and 2) | `signoff sim signoff/dubra.toml dbl1 --corner C` for tt, ss and ff, `python3 benches/crossings.py -j 1 --only dbl1`, the earlier cell at tt under build/, `signoff sim signoff/dubra.toml quad --corner ss`, and `signoff sim signoff/dubra.toml model --corner C` for tt and ss |

## 9. Loop and quadrupler benches

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| The quadrupler's figure run from time zero still moved by tens of ps between its last two cycles at ss | The squaring buffer's bias and the delay's ib line settle over several hundred ns after enable | The trim search saves every node voltage of its own transient at a crystal boundary, and the figure run and both loop runs start from that state | `signoff sim signoff/dubra.toml quad --corner ss`, whose final run moved 84 to 86 ps between its last two cycles |
| Settling run at typical judged unlocked, with per-cycle mean phase error moving 16 ps over the last 0.5 µs | Reference edges 2 and 4 carried about 8 ps rms of numerical jitter with 50 ps steps, since the doubler's slow ramp crossing sets no step of its own | 20 ps maximum step, as in the trim search | `python3 benches/corner.py loop --corner tt` |
| The settling run locked about 5 mV below the vctrl that the ring runs gave for 960 MHz | The fitted oscillator took vctrl as its supply, while the regulator's output sits 5 to 11 mV above vctrl | The ring runs record vreg_r, and the oscillator is fitted to it | `python3 benches/corner.py loop --corner tt` |
| The ten-cycle run judged the pump's correction wrong at ss and ff | The transistor ring ran about 1.5 % faster than the ring runs predict at vlock, so fb went from lagging to leading within two cycles and the first error's sign no longer said which way the pump should act | The plate step over the run is compared with the sum of the phase errors, which C1 integrates; both corners now agree in sign | the saved ten-cycle runs of `python3 benches/corner.py loop` at ss and ff |
| At ss the settling run's mean phase error still moved 7.9 ps over the last 0.5 µs of a 1.2 µs run | A tail of about 0.7 µs after a 1.6 ns excursion | The settling run is 1.5 µs long, as planned, and the drift is now 2.3 ps | `python3 benches/corner.py loop --corner ss`, then `signoff sim signoff/dubra.toml loop --corner ss` |
| The crossover rule gave pump code 8 at tt, for a crossover near 10 MHz | It took the PFD and pump as delivering Icp per unit of phase, while the PFD deck measures 1.30 to 1.41 times Icp near zero error | The rule divides by a slope of 1.38 and gives code 5 | benches/pfd.sp at every corner, then `python3 benches/corner.py loop --corner tt` |
| The transistor ring in the IP ran 1 to 1.5 % faster than the ring runs predicted at vlock | The first suspect, lsring loaded by 10 fF, was not the cause: with div and obuf as its load the chord through vmid ± 0.1 V still gave 1.1571 V at tt. ln f bends over the window, and the ring's own 960 MHz point is 8.5 mV lower | The ring deck loads lsring with div and obuf, and the loop bench finds the lock point by a parabola through the three levels and a secant search on the ring at the point itself. The whole IP then settles within 0.16 % of vlock at tt | `python3 benches/corner.py loop --corner tt` |
| The first fb edge of the whole-IP run rose 1473 ps after its reference edge, where 1000 ps was placed | The PFD latched up at the first reference edge while the divider was held, and the pump's switches, though disabled, pulled vctrl down by 34 mV. The ring ran 3 % slow for about 15 ns | The run starts from the trim search's PFD state, whose up is already latched with fb held low, as the IP's is while the divider is held. The step now measures 1001 to 1004 ps | `python3 benches/corner.py loop --corner tt`, a 100 ns run |
| The first fb edge was placed from a fixed divider delay of 0.4 ns, while the divider took 208 to 357 ps from ck | A constant of the plan | The ring deck measures, at the lock point of each corner, the time from a release half a ck cycle after a ck edge to the first fb edge (740 to 898 ps, of which 220 to 376 ps from ck) | `python3 benches/corner.py loop` at tt, ss and ff |
| vctrl stood 3.9 mV above vlock at tt and 3.4 mV at ss when the pump was enabled 1 ns after the first fb edge | The PFD's reset at the first fb edge kicks vctrl through the disabled pump, and the kick passes to C1 with R C2 (2.9 ns at tt, 3.8 ns at ss) | The pump is enabled 1 ns before the next reference edge; vctrl is then 1.5 mV off at tt | `python3 benches/corner.py loop` at tt and ss |
| The first ten comparisons after the pump's enable delivered −8 to +15 fC into the filter, against 18 to 31 fC from Icp times the phase error, at every corner (finding L11 of the design review) | Not in the bench: the charge is read from C1 and C2 in the whole IP, so it lies in the PFD and the pump after their enable | Fixed in the pump (section 7), whose legs are now biased and parked on dump while en is low. The first comparison now gives 21.97 fC against 23.43 fC at tt, 19.35 against 20.29 fC at ss and 25.31 against 27.01 fC at ff, and the bench prints each comparison's charge beside its expected value | `python3 benches/corner.py loop` at tt, ss and ff |
| The quad bench took 40.8 CPU minutes for five mismatch samples at ss, against 20 | Each amplitude ran eight steps of successive approximation and a three-point fit, the second amplitude repeated the whole search and re-ran the codes it had just settled at, and two trials measured dly's coarse step and fine range, which benches/dbl1.sp already prints | A root search on each code's own edge pair, a fit from the trials near the roots, the second amplitude started from the first one's model, and a figure run of the one measured cycle. Sample 5 now takes 36 crystal cycles of search against 75, and 230 s of CPU against 460 s | `signoff sim signoff/dubra.toml quad --corner ss --samples 5`; sample 5 alone with benches/corner.py quad at ss, seed 5 |
| The second amplitude's search landed 18 fine codes off, with 29.1 ps of edge error at ss, seed 5 | Its start took the move between the two amplitudes at mid codes (fine 128) as equal at every fine code, but the move differs by tens of ps at fine 177 | Only dcc is taken from that move, and the fine code starts at the first amplitude's; the same sample reads 10.1 ps | benches/corner.py quad at ss, seed 5 |
| The whole IP was judged unlocked at tt and ff: every one of the last ten cycles held four fb edges and win = 1, but their mean phase error moved 7.9 ps at tt and 5.2 ps at ff against 5 ps (8.1 and 5.1 ps in the runs before), while ss moved 1.0 ps | The simulator's time step. At the IP run's 20 ps limit (about 50 steps a ring cycle) the ring's period at tt varies by about 0.2 ps from one crystal cycle to the next, so fb wanders about 3 ps each way while ref stays within 1 ps. The same run at a 10 ps limit settles smoothly, with cycle means that move 2.75 ps over the last ten cycles at tt and 0.39 ps at ff (locked), and 36.4 and 32.3 CPU-minutes for its IP run against 21.4 and 22.0 | Not fixed in CI. A run in two parts, settling at 20 ps and the last twelve cycles at 10 ps from the first part's node voltages, was tried at tt and ff: the ring ran about 1 ps a period faster at 10 ps than at 20 ps, a step of 0.1 % in frequency that the loop then took longer than the window to absorb (drift 13.5 ps at tt). The whole run at 10 ps exceeds 30 CPU-minutes a corner and CI's budget, so the specification's two-run form at 10 ps is what remains. A run with reltol 1e-4 at 20 ps was stopped after 41 CPU-minutes of its IP run, before its lock window. `make loop-fine CORNER=C` runs the whole IP at 10 ps | `signoff sim signoff/dubra.toml loop --corner tt` and `--corner ff` at 20 ps; the same at tt with a 10 ps limit (39.8 CPU-minutes for the bench); `make loop-fine CORNER=ff` (36.7 CPU-minutes); the two-part runs at tt and ff |

## 10. Lock detector

Rows marked "cell alone" come from a window search on lockdet by itself, driven by inverters with the
PFD's pulse shape, at tt, ss, ff and the two crossings (a scratch script under build/, not kept).

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| Window 230 to 449 ps over the five corners, with the ramp on a 2 by 2 µm MIM cap and a standard-threshold detector | The small MIM cap moves +22 and −19 % with the cap corners, in step with the resistor, and a standard inverter at 1.71 V and −40 °C has almost no overdrive | Gate-oxide cap, whose oxide is thicker at ss, and an lvt threshold pair | cell alone, five corners |
| Window 62 ps wider for a leading fb than for a lagging one (297 and 359 ps) | The single restore stack had dn's device on the rail side, so a leading dn left pull_a on the ramp and coupled its edge onto it | Two mirrored restore stacks, and no restore while both inputs are high | benches/lockdet.sp, tt |
| lockdet drew 18.4 µW at tt | Long-l clear stages with 5 to 10 fF gates and a clock buffer at 40 MHz took 5.9 µW, inverters driving 1.5 µm switches and a second restore stack 4.4 µW | Minimum clear logic, the TSPC flop clocked by strobe itself, one restore path; 10.9 µW in a clean cycle | benches/lockdet.sp, tt, lockdet's supply split by stage |
| With the resistor under the switches the window spread 328 to 441 ps | The switches' sources rose to 0.7 V, so they took 40 % of the drop and carried the MOS corners | Resistor above the switches, with the inside-driven device next to it so the ramp shares little charge once the path opens | cell alone, five corners |
| Window 197 to 297 ps while the flag had to set within the reset width | The detector needed 50 to 140 mV of overdrive to flip the flag in time, most at ss | The ramp and the lvt inverter form one latch, which has until the next comparison to settle | cell alone, five corners |
| win stayed 0 after a clean cycle | A 150 ps clear lifted the ramp to 0.75 V only, under the latch's trip, and XMhold pulled it back | 2 µm clear device, clear bounded by a slow stage | benches/lockdet.sp, tt |
| The same at ss, −40 °C, with a 130 ps clear | An l = 1 pull-down is fast at −40 °C | A series l = 4 device, squared by two inverters; the clear lasts 220 to 540 ps | benches/lockdet.sp, ss, −40 °C |
| A clear ended by late itself, with a 1 µm device, left the flag set at ff and at ss, −40 °C | It ended as the ramp crossed the trip and left the latch to decide against XMhold | Fixed clear length, and a 2 µm device that holds the ramp over 1.5 V against XMhold | a 32 ns run of the deck's first transient at each corner |

## 11. Model bench

The rows below come from the model bench (`signoff sim signoff/dubra.toml model --corner C`), whose
block runs lie in its run folder, and from short runs of its decks where the row says so.

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| Supply-induced jitter of 42.3 ps at tt and 48.5 ps at ss against 40 ps (29.5 ps at ff) | lsring, the divider and obuf move by -0.36, -0.26 and -0.19 ps per mV of vdd at tt (-0.38, -0.37 and -0.25 at ss), which alone gives 33 to 46 ps against their 8 ps share; the ring path gives 16 to 22 ps and the quadrupler path 9 to 18 ps | The divider's and obuf's sensitivities are now taken from a short run in which they are clocked from a driver on the rippled supply,, and the rejection copies leave obuf out (commit 7a6cd7b). The row then gives 37.86, 37.20 and 31.74 ps at tt, ss and ff, met with under 6 % of margin | model bench at tt, ss and ff, with each path run alone through the model |
| The ring regulator rejects 20 MHz in place by only -35.7 dB at tt and -33.4 to -34.0 dB at ss, against the -40 dB that K × PSRR ≤ 0.035 /V needs | With the pump on vctrl (enabled, switches off) vctrl itself carries -35.0 dB of the rail's ripple; without the pump the same copy rejects -48.4 dB | A filter on the pump's run-pair input fixed it, and was reverted for the loop's lock at tt (section 7) | model bench's rejection run at tt, then one copy at ratio 6 with and without the pump |
| The quadrupler's edges move by 0.3 to 1.0 ps per mV of vdd at tt (up to 1.3 at ff), the same at 0.4 and 1.2 V pk-pk | The move does not follow the crystal's slope, so it is not the squaring threshold; vref_q from the bias cell carries -39 to -43 dB of the rail's ripple (section 2) and sets the ramp currents | Not fixed | model bench's quadrupler run at tt, ss and ff |
| The pump's charge for one phase error read up to 0.1 fC apart from one comparison to the next | The pump's charge follows the previous comparison's | Each error is held for two comparisons and the second is taken; near zero error the two then agree within 0.01 fC | the model bench's charge run at tt, four comparisons at each error |
| 50 mV pk-pk at 20 MHz on the PFD's supply moved the pump's charge per comparison by up to 0.1 fC, some 3 ps of phase error near lock | The PFD's output levels drive the pump's switch gates | Not fixed; the model takes the PFD's supply sensitivity on its delays only, and the charge run keeps the PFD on a clean supply | the charge run at tt with and without ripple on the PFD's supply |
| With the reworked regulator, vreg_r still moved 2 mV within a ring window at the bottom of the tuning range at ss | The regulator's load-step tail (its lead zero near 5 MHz) at a tenth of the ring's current at vmid | Levels settle 25 ns, band changes at 0.75 V 40 ns, and frequency and vreg_r are averaged over the same ring cycles, so a pair stays consistent; a window that moves more than 5 mV fails | `signoff sim signoff/dubra.toml model --corner ss`, before and after |
| After the crystal's amplitude changed between 1.2 and 0.4 V pk-pk, ε moved by 260 ps and settled over several crystal cycles | The squaring buffer's bias, with a time constant of about 1.4 crystal cycles | Four cycles of settling, and the 0.4 V pk-pk figures taken from the later trial at settled codes | the model bench's quadrupler run at tt |
| After a move of dly by a hundred fine units or more, ΔT1 drifted by 4 to 6 ps a crystal cycle for several cycles | dbl1's bias line recovers slowly from a large change of the steered units | The first trial at the calibrator's codes waits two more cycles | 26 cycles of the model bench's quadrupler session at tt and ss with coarse and fine changes |
| The model bench took 8.7 to 11.5 CPU-minutes a corner against the 6 that CI's budget allows | Each run is bound by its largest time step. The quadrupler session runs 36.5 crystal cycles at 20 ps, the three rejection copies run 80 ns at 10 ps with a 206-device pump each, and the ring session runs 0.92 µs at 10 ps | Three cuts that change no figure take about 2 % of the CPU time. Not met, with the attempts in doc/model.md, section 6 | `/usr/bin/time signoff sim signoff/dubra.toml model --corner C`, tt, ss and ff |
| A regulator step record of 20 ns in place of 30 ns raised the fitted dc gain from 1.005 to 1.023, moved every pump code at tt to 5 and bandwidth_min from 5.75 to 5.48 MHz | The shorter record cuts off the regulator's slow tail (its lead zero near 5 MHz) | The record stays 30 ns | `signoff sim signoff/dubra.toml model --corner tt`, before and after |
| Ratio 6's pump code at tt moves between 6 and 5 when the regulator's fitted dc gain moves by 0.12 % (1.0050 to 1.0062), which the order of the ring session's lock points alone does. bandwidth_min is then 5.75 or 5.44 MHz | D for ratio 6 is 103 or 104, one count from the boundary of the logic's pump rule | Not fixed. Both codes meet bandwidth_low, and the figures in doc/model.md are at code 5 | `signoff sim signoff/dubra.toml model --corner tt` before and after the lock order changed, and model_pump_code on both parameter files |
| In place, with the string's current from the bias cell, the preset levels are 7.8 to 10.3 mV low at ff and 7.2 to 8.1 mV high at ss, so lvl 10 misses the 10 mV of P3 at ff by 0.28 mV | All three levels move together by 0.6 to 0.8 %. Traced in section 7: each level is vref_q times a resistor ratio, and vref_q runs from 1.386 V at ff to 1.410 V at ss | Not fixed after three attempts (section 7); pump_preset_error and preset_level_error stay open at ff | `signoff sim signoff/dubra.toml model --corner C`, tt, ss and ff |
| The model bench's relock run failed at ff in the sign-off run with the logic's fitted PUMP_GAIN of 797: the model's cold start stopped at 60.4 µs with "ring phase crossing did not converge (0.0381 cycles off)", so relock_ratio and relock_standby were not printed | The crossing search was Newton's method for at most 8 steps. Within the segment the gained phase jumps by 0.04 cycles, so no step could meet the 1e-6 cycle tolerance | Newton's step is kept inside a bracket and replaced by the midpoint when it leaves it, for at most 60 steps, and a bracket narrowed to 1 fs takes its late end as the crossing. The relock run on the same ff parameter file gives 0.575 and 0.600 µs, and the tt and ss files give the same figures as before | `make check` on a clean clone (model bench at ff), then `python3 tb/relock.py --params` on that run's params.json at tt, ss and ff |
| Every deck of the model bench but the quadrupler's was solved with SPARSE 1.3, though the earlier CPU attempts took KLU for the default of this ngspice | ngspice-45 here uses SPARSE unless a deck names klu, and only the quadrupler's deck did | Every deck names klu. The rejection deck at 20 ps gives the same figures to six digits in 71 s against 98 s | the logs of `signoff sim signoff/dubra.toml model --corner tt`, and that run's rejection deck with and without klu |
| At 0.75 V the ring session's windows ran 65 to 110 ns, where six ring cycles take 30 to 40 ns | With one or two ck edges in the first 10 ns of a window, the run was extended as if one edge came every 10 ns | A short window is extended by the last ring period, and the 0.75 V windows take about 45 ns | the ck waveform of the ring session, `signoff sim signoff/dubra.toml model` at tt and ss |
| A copy of the ring path without the pump, tried for lsring's supply sensitivity at 10 ps, read it 0.4 to 1.1 % below the rejection copy at the same lock point, 2.5 times its fit error at ff, and moved supply_jitter by about 0.1 ps | The pump couples the rail onto vctrl, so vreg_r and with it the ring's edges carry -34 to -36 dB of the ripple with the pump and -43 to -48 dB without | The rejection copy at ratio 6 keeps its pump and runs alone at 10 ps, and gives the rejection and lsring of the three-copy run to four digits | that copy at tt, ss and ff against the rejection runs of 65fcb2c, then `signoff sim signoff/dubra.toml model` at 40594c4 |
| The model bench still takes 7.8 to 9.4 CPU-minutes a corner against 6 | The quadrupler session takes 211 to 262 s alone: 36 crystal cycles at a 20 ps step, and every settling cycle in it is needed | Not met. The cuts of doc/model.md, section 6, take 25 to 31 % of the CPU time, and the attempts that did not hold the figures are listed there | `signoff sim signoff/dubra.toml model --corner C` at 65fcb2c and 40594c4, run in pairs at tt, ss and ff |

## 12. Control logic

The rows below come from the logic bench on the model's test parameters
(tests/cases/model_params_tt.json), with no corner, run as `python3 tb/logic_bench.py --only CASE`.

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| With standby written on the first strobe edge out of reset and cleared 120 cycles later, the loop closed at dly 0x000 instead of the cold-start code 0x0ff, and phase lock took 27 538 cycles against 15 154 | dly was reset to 0 and took its cold-start code only on an edge that left IDLE with start high and standby low. start is high from reset, so on that first edge the standby write sent the sequencer straight to STANDBY and the load never happened | dly is reset to 0x0ff, and IDLE still reloads it when start returns before calibration has finished | first_strobe_after_reset |
| On the fitted typical parameters, the case with ε 100 ps beyond dcc's range did not set cal_fail within 48 000 cycles, and the ε +200 ps cold start locked with an edge 40.7 ps off, needing 18 more windows to reach 15 ps | dcc's pattern is blind while the ΔT1 error exceeds ε, and the three-to-one loop holds the ΔT1 error at ε. After each dcc step dly had to follow one fine step a window, and the fitted fine step (2.76 ps) is under half the dcc step (5.96 ps), where the earlier test file had 8.9 against 7 ps. The search took only its first dcc step, and tracking then moved ε about 2.8 ps a window | Every dcc step moves dly by DCC_TO_FINE_Q4 / 16 fine codes per dcc code (35, from dcc_step_s / fine_step_s), in the search and in tracking. cal_fail now sets at 16 761 cycles, and every cold start is within 15 ps at lock | cal_fail_flagged_and_standby_relock and cold_start_edge_errors_high, on model/nominal_tt.json |
| After the fit moved to the extracted ring, standby_during_band_search failed before its slow-ring part started: its set-up needs band 0 at twice the rate of the stored band, and N = 6's band 2 now sits only 1.68 times below band 0. With the set-up relaxed to three fb edges a cycle, the logic saw about 2.4 edges a cycle, took some cycles as three and resumed without a search | The extracted ring's bands lie closer together than the schematic's near the top, so the case's construction no longer held at N = 6. The logic was right both times: fb that gives three edges in a cycle is running | The slow-ring part uses N = 4, whose band 5 lies 2.7 times below band 0, with the original set-up of at most two edges a cycle. The case passes | `make logic` on model/nominal_tt.json from the extracted ring |

## 13. Supply ramp

The rows below come from the supply-ramp bench (`make ramp CORNER=C`, benches/ramp.py), the whole
IP on a rail that rises over 10 µs with the enable pin on it and the codes that the logic holds in
reset (the supply-ramp datasheet, section 1).

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| The ramp was estimated at about four hours of CPU, from the quadrupler with the detector at about 1.5 s a simulated ns | The quad and loop benches limit the step to 20 ps for edges to the ps. With every block running the deck takes 0.50 s a ns at a 50 ps limit and 0.24 s a ns at 200 ps, and the strobe periods scatter alike at both limits (0.24 and 0.22 ns at worst) | A 200 ps limit, no print step of its own, and only the ten vectors that are measured saved. The whole 12 µs run took 2014 s of CPU at tt (0.17 s a ns), since nothing switches until the rail passes about 1.2 V | short runs of the deck with a 0.1 µs rise to 1.6 µs at 200 and 50 ps, tt; `make ramp CORNER=tt` |
| With the enable pin on the rail the logic would leave reset on the 18th strobe edge at 7.43 µs at tt, with the rail at 1.34 V, 2.62 µs before the bias is up (10.06 µs) and 2.05 µs before vreg_q is within 1 % (9.49 µs). At ss, −40 °C it would leave at 8.91 µs, with the rail at 1.52 V, 1.16 µs before the bias is up (10.07 µs), and at ff, 125 °C, 1.71 V at 6.41 µs, with the rail at 1.09 V, 3.67 µs before the bias is up (10.08 µs) | The quadrupler and strobe start once the rail passes about 1.2 V at tt and 1.4 V at ss, −40 °C, and strobe is clean within three cycles, so 16 clean cycles pass well before the rail, the bias and the regulator reach their values. The count of strobe cycles is the only gate on the logic's release | Not fixed. The gate lies in the logic, which would have to count past the rest of the ramp (about 120 cycles from the first steady strobe edge at tt, 60 at ss, −40 °C) or wait for a supply or bias monitor. Band search would otherwise begin its counts with vref_q and the preset levels still low | `make ramp CORNER=tt`, `make ramp CORNER=ss TEMP=-40`, `make ramp CORNER=ff TEMP=125 VDD=1.71` |
| At ff, 125 °C, 1.71 V strobe ran fast while vreg_q came up: after one edge at 2.85 µs (rail 0.49 V) and a gap of 3.16 µs, its periods from 6.01 µs were 37.5, 21.1, 21.9, 22.9, 23.4, 23.9, 24.2 and 24.4 ns, and it was clean only from 6.21 µs. The logic would count nine edges ahead of the clean cycles, seven unclean cycles among the 16 | vreg_q rose from 0.59 to 0.92 V over those 200 ns, and the quadrupler's and strobe's delays shrink by 1 to 4 ns a cycle as it rises. The logic's gate counts edges and does not look at their spacing | Not fixed, for the same reason as the release gate above. The counted cycles are never shorter than 21 ns, which the logic's timing takes | `make ramp CORNER=ff TEMP=125 VDD=1.71` |
| At ss, −40 °C strobe gave one full-swing pulse of 0.21 µs at 5.38 µs, with the rail at 0.92 V and the quadrupler still off (vreg_q 3 mV), then nothing until 8.51 µs. The logic would count it, so three edges come ahead of the clean cycles and one unclean cycle falls among the 16 that it counts | Not traced in full. Until the rail reaches about 0.95 V clk40 sits at 0.3 to 0.45 V with its input low, and it falls to 0 V by 5.59 µs, where strobe falls too. The likely cause is the hvt input PMOS of clk40's level shifter, which cannot pull the middle node up below its threshold at ss, −40 °C, while strobe's standard devices resolve from clk40's level first | Not fixed. The count's two synchronizer edges absorb most of it, and the release gate above is the larger fault. A keeper on lsref's middle node would change the ref path's edges, which the quadrupler's trims are fitted to | `make ramp CORNER=ss TEMP=-40` |
| With the enable pin on the rail the logic's asynchronous reset, enable low, is never asserted, so its flops power up in an unknown state | The logic has no power-on reset of its own, and a pin that follows the rail is high at every rail voltage | Not fixed. The enable pin must be held low until the rail is up, or the logic needs a power-on reset | reading of the logic's reset against the deck |

## 14. Random-jitter estimate

The rows below come from the noise decks of the model bench (benches/noise.py), run at tt through
`python3 benches/noise.py --corner tt` or a scratch script that calls its `measure_sources` on the
loop of model/nominal_tt.json, and at the end through `signoff sim signoff/dubra.toml model
--corner tt`.

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| The reference path takes 4.73 ps of random jitter against its 3.5 ps share, at 0.4 V pk-pk (4.64 ps of total at 1.2 V pk-pk) | The squaring buffer's gain stage sees the crystal at 0.047 V/ns (3.29 ps), dbl1's comparator meets its ramp at 0.14 V/ns with 30 nV/√Hz and flicker below 1 MHz (2.66 ps with the ramp), and dcc's two ramps add 1.5 ps each | Not fixed; no circuit was changed for the estimate. Halving the noise power of the comparator, the gain stage and the two ramps would bring the share to about 3.5 ps. The total, 5.53 ps, meets 10 ps and the 7 ps stretch | `signoff sim signoff/dubra.toml model --corner tt` on b61cafc |
| Every DC sweep point and operating point of a frozen deck fell back to gmin stepping, so a sweep of dbl1 took 25 to 30 s | The bias cell's operating point does not converge by Newton alone; a deck of the bias cell by itself showed the same | rshunt of 1 Gohm, which adds no noise in ngspice and sits below 1 kHz on any node of 0.2 pF or more; the switching point is found from a slow transient sweep and a few operating points | scratch decks of the bias cell and of dbl1_clock at tt |
| A frozen stage's operating point read frz at 0 V after its level was set, and the divider's clock stage read 0.82 and 1.80 V at inputs 1 nV apart | When gmin and source stepping fail, ngspice falls back to a transient operating point, which takes the source's PWL value at time 0, not its DC value | The PWL is set to the level with the DC value, and a point whose frz is not at the level fails | the div_clock deck at tt |
| Some frozen points of dbl1 and the divider took 10 to 600 s each, in the transient operating point | With a clock at mid swing, the latches and flops downstream of the frozen stage are metastable | Their data are held at fixed levels in every frozen deck of dbl1 and the divider, with data and hold agreeing on one state; with the two in conflict a point still took three times longer | the dbl1_slave, dbl1_clock_gate and div_q1b decks at tt |
| The squaring buffer's gain stage read 58.7 ps a switching at 0.4 V pk-pk | ngspice refers the output's noise to the crystal source through the coupling, whose 20 kohm bias network blocks it at low frequencies (gain 0.07 at 10 kHz) | A self-biased stage refers its output's noise through the peak of its gain from the source, the gain that the signal sees; 5.14 ps | the sqbuf_gain deck at tt, both amplitudes |
| dbl1's comparator read 55 ps a switching from its output's noise over its output slope | The comparator slews through its switching point, so its frozen gain of 47 and its 22 to 25 MHz pole count noise that its edge never sees | Below 1 / (2π T) the noise referred to the input over the input's slope, above it the output's noise over the switching interval T; 6.7 ps | the dbl1_compare deck at tt |
| The noise decks took 124 to 144 CPU-seconds at tt against the 120 allowed | dbl1's frozen decks with a latch in conflict needed three times longer a point, and the sweep through the clock's mid swing took 8 s of a deck | Data and hold of the held latches agree (the row above); 101.7 to 119.5 s | scratch runs of measure_sources, then the model bench at tt |

## 15. Control logic through the OpenROAD flow

The rows below come from `python3 flow/run.py` (or the ORFS `make ... finish` that it wraps) on
rtl/dubra_ctrl.sv, with the settings of flow/config.mk at the time. Slacks include the 5 % derate.

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| After clock tree synthesis the worst setup slack at ss_100C_1v60 was -3.80 ns, on the calibrator's window-end path from s[1] to dly[7] | The platform's adder map turns every adder into a ripple of the kit's full- and half-adder cells (0.4 to 1.1 ns each at that view), and the path from the sign counts through the three patterns and the dcc step into dly chains about twenty of them | The adder map is left out and ABC builds the adders. The same path met setup by 3.65 ns after synthesis | ORFS `finish` with the platform's adder map, the whole library, CORE_UTILIZATION 40 and PLACE_DENSITY 0.60 |
| Detailed routing stood at 748 violations after its third iteration, at about 2.5 CPU-minutes an iteration, and the run was stopped | Ten pins had no access point (stdCellPinNoAp = 10), all on the full- and half-adder cells | Fixed with the row above. Every pin has had an access point since | the same run |
| The flow took 23.9 CPU-minutes against about 5, 19 of them in routing: pin access three times at 105 to 135 s, five router passes from 2135 violations, and a second routing pass for one antenna | Cells abut, and the global router loaded met1 as fully as the layers above, so the detailed router's first pass shorted met1 over 2000 times | A site of padding on each side of every cell (12.6 CPU-minutes), then 85 % of met1 kept from the global router (6.8 CPU-minutes at ss_100C_1v60). Two sites of padding (14.2), 45 % utilisation (5 CPU-minutes in the first router pass alone), and 50, 70 and 95 % of met1 kept (10.5, 9.0 and 8.0) did no better. With the slow corner moved to ss_n40C_1v60 (row below) the flow took 12.6 CPU-minutes in `signoff sim signoff/dubra.toml flow` (7.5 of them in detailed routing), so the budget of about 5 is not met | `python3 flow/run.py --dir build/flow/tryB` to `tryH` |
| With the slow corner at ss_100C_1v60, the routed block had -2.23 ns of setup slack at ss_n40C_1v60 | At 1.60 V the kit's cells are slower cold than hot, so the hot view did not bound the IP's cold end | The slow corner is ss_n40C_1v60, and the flow repairs against it: +0.19 ns there and +2.30 ns at ss_100C_1v60 | `python3 flow/run.py`, timed again at ss_n40C_1v60 |
| The codes settle 5.40 ns after strobe at ss_n40C_1v60, 4.37 ns at ss_100C_1v60, 2.36 ns at tt and 1.57 ns at ff, measured at the block's pins. Reference edge 2 follows strobe by 2.1 to 3.5 ns at the crossings, so at the slow views a code step lands after edge 2 and can fall near its comparison | The clock tree takes 1.3 to 1.6 ns at slow, a dfstp_1 1.3 ns from clock to output, and the output buffer and wire 1.5 ns | Not fixed. The outputs are timed with the inputs' 20 % of the period, and the plan's statement that no code reaches the analog side near a comparison holds at tt and ff only | `python3 flow/run.py`, outputs timed at four of the kit's views |
