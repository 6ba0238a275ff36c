# Ring channel length from the bare ring

## 1. Design

The ring is three inverters on the regulated supply vreg_r (0.75 to 1.35 V). Each stage has an nfet_01v8_lvt of 5 µm and a pfet_01v8_lvt of 15 µm, three times the nfet for equal edges. Both devices are low-threshold, because a standard pfet_01v8 barely conducts at 0.75 V at ss and -40 °C and would make K at the lock point steep. The kit's minimum lengths are 0.15 µm for nfet_01v8_lvt and 0.35 µm for pfet_01v8_lvt.

The top band must reach 1008 MHz (960 MHz with 5 % margin) at vreg_r = 1.35 V, at ss and both ends of the temperature range, after extraction. An extracted ring runs at 0.45 to 0.8 of its bare schematic. Twice the minimum length lowers flicker noise and is used only if the ring still reaches that frequency.

## 2. Testbench

benches/ring_bare.sp holds two bankless rings with the ring cell's stage widths and wire loads, one at minimum length (0.15 and 0.35 µm) and one at twice minimum (0.30 and 0.70 µm). Each ring is fed from 1.35 V through 1 Ω and drives its own lsring, which in turn drives the divider (ratio 6) and the enabled output buffer into 200 fF, as in the full ring bench. The figure is the frequency at the lsring output over five cycles after 40 ns, with 5 ps steps.

## 3. Results

The table below gives the bare-ring frequencies from the schematic (no extraction) at vdd = 1.71 V.

| Corner | Temperature | Minimum length | Twice minimum | Run |
|--------|-------------|----------------|---------------|-----|
| ss     | -40 °C      | 3052 MHz       | 1018 MHz      | `--corner ss --temp -40 --vdd 1.71 --dir build/work/ring/bare_ss-40` |
| ss     | 125 °C      | 2420 MHz       | 781 MHz       | `--corner ss --vdd 1.71 --dir build/work/ring/bare_ss125` |

Each run is `python3 benches/spice.py benches/ring_bare.sp` with the options shown.

## 4. Choice of length

At twice minimum the bare ring reaches 1018 MHz at ss and -40 °C, 1 % above the 1008 MHz that the top band needs, before the bank loads it and before extraction slows it. At ss and 125 °C it reaches only 781 MHz. Twice minimum therefore cannot hold the top band, and the ring uses minimum length at both devices.

At minimum length, ss and 125 °C is the slower end at 1.35 V. The bare ring runs there at 2.40 times 1008 MHz. The bank's off-state load takes about 10 % of that (section 5), which leaves the top band above 1008 MHz for an extracted ring down to about 0.46 of its schematic.

## 5. Top band with the bank

The table below gives the top band (code 0) at vctrl = 1.35 V, with the ring on its regulator and bias in benches/ring.sp (settling time 40 ns), from the schematic at vdd = 1.71 V.

| Corner | Temperature | vreg_r  | Band 0   | Ratio to 1008 MHz | Run |
|--------|-------------|---------|----------|-------------------|-----|
| ss     | -40 °C      | 1.354 V | 2683 MHz | 2.66              | build/work/ring/recheck/ss-40_vdd1.71_b0_v1.35 |
| ss     | 125 °C      | 1.359 V | 2182 MHz | 2.16              | build/work/ring/sweep/ss125_vdd1.71_b0_v1.35 |

The worst case, 2.16 at 125 °C, is the headroom that extraction may use.
