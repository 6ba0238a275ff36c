# DUBRA design failures

Each entry gives what failed, its cause, the fix and the run that showed it. Runs are block decks
run with `python3 benches/spice.py DECK --corner C` unless another command is named, and every
figure is from the schematic. Run folders lie under build/, which is not kept.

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

## 3. Ring and lsring

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| Fewer than 15 cycles in 30 ns at 0.75 V | A standard-threshold pfet carries about 0.1 µA/µm at 0.75 V at ss, -40 °C | lvt devices in both positions | benches/ring_bare.sp, ss, -40 °C |
| Top band at 781 MHz at ss, 125 °C with twice-minimum length | A 0.70 µm lvt pfet is too weak at 1.35 V | Minimum length (doc/ring_bare.md) | benches/ring_bare.sp, ss, 125 °C |
| lsring's coupled input swung 0.28 V at 29 MHz (ss, -40 °C, band 7, 0.75 V) | 94 kΩ feedback gave RC of 5 ns against a 29 MHz cycle with slow edges | 235 kΩ, RC about 14 ns | benches/ring.sp, ss, -40 °C |
| The ring bench's rate estimate read 0.61 of the true rate | The estimate window fell inside the regulator's recovery from the ring's start | The deck estimates over 15 to 30 ns and repeats at 55 steps a cycle when needed | benches/ring.sp, ss, -40 °C, band 0 |

## 4. Divider and output buffer

| What failed | Cause | Fix | Run |
|-------------|-------|-----|-----|
| The first fb rose 963 ps before the first ck edge after reset | A NAND of ck and rstb let the rstb edge clock the counter when ck was high | Reset moved into the flops (precharge cut, node pulled low) | benches/div.sp, tt |
| fb/fbb skew of 10 to 28 ps | The pass gate and fbb inverters were unbalanced | Resized; 6 ps or less at tt, ss and ff, 10.6 ps at ss, -40 °C | benches/div.sp, all corners |
| obuf added 1.3 to 2.0 % of duty | The PMOS of the NAND and third stage were weak | PMOS widths raised to 1.3, 3.4, 12 and 32 µm | benches/obuf.sp, tt, ss, ff |
