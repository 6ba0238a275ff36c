# DUBRA ring layout

The ring and its band bank (cells/ring.sp) are drawn by layout/ring.py, a klayout.db script that
places every shape on the kit's GDS layers. `make layout` writes build/layout/ring.gds with the top
cell ring, `make layout-plot` renders doc/ring_layout.png, and `make layout-wiring` prints the
extracted wiring of each node. The GDS is built from the script and never kept.

## 1. Floorplan

The three stages stand side by side in columns of 10.5 µm, and each column holds the bank of the
node that its stage drives. The ring's nodes run on three met2 tracks that span all columns, each
between vss shields. Every node has one track, one input stub from the gate bar down past the
lowest track, and one output stub from the drains down to its bank's top plates, all on met3. Each
node therefore has the same wire, the same crossings of the other two tracks, and the same bank,
whichever track it takes. A grounded met4 line at every column edge gives each bank the same
neighbours, so the end banks load their nodes like the middle one.

The rows of each column are listed below from the top.

| Row            | Content                                                                        |
|----------------|--------------------------------------------------------------------------------|
| vreg rail      | n tap strip under a 2 µm met1 rail, the nwell's tie                             |
| PMOS           | pfet_01v8_lvt, 4 fingers of 3.75 by 0.35 µm, sources strapped up to the rail    |
| gate bar       | one poly bar for both devices, with the input contact and the joined drains     |
| NMOS           | nfet_01v8_lvt, 2 fingers of 2.5 by 0.15 µm, sources strapped down to the rail   |
| vss rail       | p tap strip under a 2 µm met1 rail                                              |
| node tracks    | osc, n2 and n3 on 0.3 µm met2 at 0.3 µm from four vss shields                   |
| switch rail    | p tap strip and met1, tied to the shields at both ends of the block             |
| switches       | nfet_01v8 of 1, 2 and 4 fingers of 1 by 0.15 µm, each above its capacitor      |
| band lines     | band0, band1 and band2 on met1                                                  |
| top plates     | a met4 bar under the output stub and two met4 strips over the capacitors       |
| capacitors     | cap_mim_m3_1 of 3.72 by 7.6 and 3.72 by 3.72 µm, then 7.6 by 7.6 µm below       |

The junction areas of cells/ring.sp are those of the drawn diffusions (0.29 µm source and drain
lengths), so the schematic kept its devices, sizes and junctions. A capacitor's w is drawn along x
and its l along y, as Magic reads them back.

The ports are labelled on metal in the top cell, each with a pin shape, as listed below.

| Port          | Layer | Place                                  |
|---------------|-------|----------------------------------------|
| vreg          | met1  | left end of the vreg rail              |
| vss           | met1  | left end of the vss rail under the NMOS |
| band0..band2  | met1  | left ends of the band lines            |
| osc           | met2  | left end of the osc track              |

## 2. Checks

`signoff run signoff/ring.toml` checks the drawn ring on its own. The results of the run on this
layout are listed below.

| Check                                         | Result                                         |
|-----------------------------------------------|------------------------------------------------|
| DRC, the kit's KLayout deck (sky130A_mr.drc)  | no violation                                   |
| DRC, Magic's full rules                       | no violation                                   |
| LVS, Magic and netgen                         | 24 devices (fingers merged) and 6 ports match  |
| Extraction, capacitance only                  | 129.7 fF of wiring (ring.wiring_fF)             |
| Area                                          | 1449.3 µm² (ring.area_um2), 34.3 by 42.3 µm     |
| ringcell.band_margin_pct at -40 and 125 °C    | 49.18 % at worst (ff, 125 °C), against 5 %     |

## 3. Wiring per node

The wiring capacitance on each node, summed over every extracted capacitor that touches it, is
listed below (`make layout-wiring`). The spread is the largest less the smallest over their mean.

| Node group           | osc      | n2       | n3       | Spread  |
|----------------------|----------|----------|----------|---------|
| Ring node            | 22.81 fF | 22.42 fF | 22.48 fF | 1.71 %  |
| Bank node, unit      | 3.008 fF | 3.033 fF | 3.033 fF | 0.84 %  |
| Bank node, two units | 4.636 fF | 4.600 fF | 4.621 fF | 0.78 %  |
| Bank node, four units| 8.079 fF | 8.074 fF | 8.083 fF | 0.11 %  |

Each pair of ring nodes shares 1.09 to 1.10 fF. The osc node carries 0.35 fF more to vss than the
others. Both of its stubs sit at an end of the block, while each stub of n2 and n3 faces a stub of
its own node in the next column. With the columns spread to 14.5 µm, in a trial layout, the three
agreed within 1 %.

## 4. Band coverage

The ring bench of signoff/dubra.toml (the ring on its regulator, loaded by lsring, div and obuf,
at 1.71 V) gives the band edges below at tt, from the schematic without wire loads and from the
extracted layout. They come from `signoff sim signoff/dubra.toml ring --corner tt`, with
`--schematic` for the first.

| Band | -40 °C, schematic (MHz) | -40 °C, extracted (MHz) | 125 °C, schematic (MHz) | 125 °C, extracted (MHz) |
|------|-------------------------|-------------------------|-------------------------|-------------------------|
| 0    | 494.0 to 3513           | 297.6 to 2397           | 790.4 to 2726           | 546.1 to 1965           |
| 1    | 284.8 to 2539           | 206.8 to 1868           | 532.1 to 2173           | 409.0 to 1626           |
| 2    | 198.5 to 1868           | 156.8 to 1479           | 396.0 to 1688           | 323.2 to 1331           |
| 3    | 152.7 to 1468           | 127.2 to 1225           | 315.9 to 1350           | 268.7 to 1120           |
| 4    | 123.5 to 1201           | 105.6 to 1030           | 261.7 to 1111           | 227.3 to 948.3          |
| 5    | 104.0 to 1019           | 91.36 to 898.1          | 223.9 to 944.8          | 199.1 to 830.2          |
| 6    | 89.56 to 882.8          | 80.10 to 792.0          | 195.3 to 819.3          | 176.4 to 733.6          |
| 7    | 78.78 to 780.2          | 71.62 to 711.5          | 173.5 to 724.5          | 158.9 to 660.2          |
| margin | 79.33 %               | 78.46 %                 | 58.75 %                 | 57.40 %                 |

The extracted ring runs at 0.60 to 0.72 of the schematic in band 0 and at 0.91 in band 7. The
wiring and the bottom plates' own capacitance weigh most where the bank is switched off.

The band margin of the extracted ring at every corner is listed below. The ring bench runs at
1.71 V at each corner. ringcell forces vreg at the window's ends, with lsring and its loads on the
corner's supply.

| Bench and corner | -40 °C  | 125 °C  |
|------------------|---------|---------|
| ring, tt         | 78.46 % | 57.40 % |
| ring, ss         | 85.06 % | 61.62 % |
| ring, ff         | 67.92 % | 47.81 % |
| ringcell, tt     | 79.05 % | 58.38 % |
| ringcell, ss     | 84.51 % | 62.46 % |
| ringcell, ff     | 66.50 % | 49.18 % |

At tt, 1.8 V and 25 °C, `python3 benches/corner.py ring --corner tt` gives 69.5 % on the schematic
and the extracted ring gives 68.32 %.

## 5. CPU time

The CPU time of each run, one ngspice thread a run, is listed below as user time.

| Run                                                                     | CPU time  |
|-------------------------------------------------------------------------|-----------|
| `signoff extract signoff/ring.toml ring`                                | 1.5 s     |
| `signoff run signoff/ring.toml --only drc,lvs,pex`                      | 6.8 s     |
| ringcell, tt, ss and ff at -40 and 125 °C                               | 2.7, 3.7 and 3.5 min |
| ring bench, extracted, tt, ss and ff at -40 and 125 °C                  | 7.7, 8.8 and 8.5 min |
| ring bench, schematic, tt at -40 and 125 °C                             | 5.2 min   |
| ring bench at tt, 1.8 V, 25 °C, schematic and extracted                 | 3.0 and 3.1 min |

The ringcell times are the lengths of its single-thread runs in the sign-off run, which used
9.9 CPU-minutes in all. The machine was shared during these runs, and repeated runs of the same
bench differed by up to 20 %.
