# Leakage against the kit's shipped Liberty

The hvt flavour uses exactly the kit's devices (nfet_01v8 and pfet_01v8_hvt at the kit's sizes), so its figures can be held against the kit's shipped `sky130_fd_sc_hd__tt_025C_1v80.lib` and `tt_100C_1v80.lib`. The specification bounds the median per-state error at 25%. `char` applies that bound before writing, at the two corners the kit ships, and this note records what we ran to find out why our figures and the kit's differ.

## The gate in char

For a flavour whose cells all keep the kit's names (the devices equal the kit's, as `report.json` records under `kit_devices`), at a corner whose tt Liberty the kit ships, `char` pairs each of our states with the kit's state of the same minterm, both `when` strings parsed as boolean expressions. The error of a state is |ours - kit| / kit. A cell whose median over its own states exceeds 25% is left out of that library whole and named with its median. A library that then lacks an inverter, a buffer, a two-input AND-kind gate or a third combinational class is not written, and its corner is named. The median over every state of the kept cells is reported beside it. It needs no gate of its own, because at least half the states of each kept cell lie within 25%, and where exactly half do, the two middle states of that cell average within 25%, so the middle of their union does too (`tests/test_char.py` tries the closest case and 5,000 random draws).

With the default models and netlists, the `make sample` run of 2026-12-19 gives:

| Corner | Median, all eight cells | Cells within 25% | Library |
|---|---|---|---|
| tt_025C_1v80 | 43.2% | a21oi_1 (20.5%) | not written, since a21oi_1 alone can't be mapped |
| tt_100C_1v80 | 95.9% | none | not written |

Every cell is kept at hvt 125 C 1.95 V, which the kit does not ship, and in the other flavours, whose devices differ from the kit's. The two corners stand on `signoff/pending` as `ill:kit-median:hvt/tt_025C_1v80` and `ill:kit-median:hvt/tt_100C_1v80`, each with its cells' medians. Their timing is written into timing-only reference libraries with no leakage, which signoff compares with the kit's tables (README, Kit median).

## Studies

Each hypothesis below was run with the project's leakage engine on the eight hvt cells at 25 C and 100 C, 1.80 V, and compared with the kit's Liberty of the same corner. The scripts are in `studies/kit_leakage/`, and each writes its tables to `build/study/NAME/tables.md`. All runs were made on 2026-12-19 with ngspice 45.

| Study | Run | Wall time |
|---|---|---|
| model variants | `.venv/bin/python studies/kit_leakage/models.py -j 3 --no-cache` | 34.6 s, 3 workers |
| junction geometry | `.venv/bin/python studies/kit_leakage/junctions.py -j 3` | 19.2 s, 3 workers |
| pins, temperature, labels, the kit's numbers | `.venv/bin/python studies/kit_leakage/setup.py -j 2` | 31 s, 2 workers |

Each baseline repeats the gate's figures, 43.2% and 95.9%.

### Leakage model variants

The kit keeps leakage variants of its FET models in `libs.ref/sky130_fd_pr/spice` (`*__tt_leak*`, `*__leak*`). No section of `sky130.lib.spice` loads them. They are reached through the corner files in `libs.tech/ngspice`, and `models.py` takes from each corner file the lines that load nfet_01v8 and pfet_01v8_hvt. The `.corner.spice` forms (discrete bins) gave the same figures as the `.pm3.spice` forms to within 5e-6, so they are not shown. Every kit size lies in a bin of every variant.

Off-current of one device, Vgs = 0 and |Vds| = 1.8 V, in pA:

| Variant | nfet_01v8 0.65/0.15, 25 C | 100 C | pfet_01v8_hvt 1.0/0.15, 25 C | 100 C |
|---|---|---|---|---|
| typical (combined, the default) | 0.1232 | 8.463 | 1.514 | 7.167 |
| tt | 0.1100 | 7.942 | 0.8353 | 20.22 |
| tt_leak | 0.2713 | 16.07 | 0.4861 | 247.1 |
| leak | 6.984 | 659.8 | 4.839 | 1173 |

Median per-state error against the kit:

| Cell | 25 C typical | 25 C tt | 25 C tt_leak | 25 C leak | 100 C typical | 100 C tt | 100 C tt_leak | 100 C leak |
|---|---|---|---|---|---|---|---|---|
| inv_1 | 43.6% | 43.4% | 120.5% | 3169% | 53.2% | 55.6% | 78.6% | 3577% |
| buf_1 | 135.8% | 69.8% | 37.0% | 2550% | 84.7% | 69.8% | 49.8% | 2184% |
| nand3_1 | 41.1% | 40.3% | 94.1% | 1304% | 75.8% | 78.1% | 50.8% | 902% |
| nor2_4 | 122.2% | 65.2% | 5.4% | 1486% | 95.5% | 92.2% | 6.4% | 315% |
| a21oi_1 | 20.5% | 47.6% | 64.2% | 505% | 98.1% | 96.1% | 49.7% | 113% |
| mux2i_1 | 35.3% | 45.2% | 81.6% | 494% | 97.5% | 95.4% | 54.2% | 187% |
| xor2_1 | 39.4% | 54.4% | 49.8% | 534% | 97.0% | 94.7% | 46.2% | 224% |
| ebufn_2 | 37.5% | 23.5% | 31.9% | 1571% | 96.6% | 94.0% | 52.7% | 402% |
| all states | 43.2% | 47.6% | 62.4% | 1060% | 95.9% | 92.8% | 49.8% | 347% |

tt_leak reproduces nor2_4 at both corners, its odd A&B state included (0.409 pW against the kit's 0.433 pW at 25 C, 237.9 against 265.2 pW at 100 C). It leaves the other cells 32 to 121% off, and it underestimates states with the output low behind an off PMOS by 2 to 12 times (inv_1 with A high: 0.875 pW against 10.46 pW at 25 C, 444.8 against 2300 pW at 100 C).

### Junction geometry

The kit's SPICE netlists, and ours, carry no diffusion areas. `junctions.py` runs three more forms: the kit's SPICE netlist as shipped, the CDL's `area` and `perim` given to every device as `ad`, `as`, `pd` and `ps`, and the layout that `signoff extract studies/kit_leakage/extract.toml` extracts with Magic. Every device of these cells carries `area=0.063 perim=1.14` in the CDL whatever its W, which is the gate of a 0.42/0.15 device rather than a junction, so form (b) is a guess at best.

| Cell | 25 C no geometry | 25 C CDL area | 25 C extracted | 100 C no geometry | 100 C CDL area | 100 C extracted |
|---|---|---|---|---|---|---|
| inv_1 | 43.6% | 39.2% | 39.4% | 53.2% | 50.5% | 53.1% |
| buf_1 | 135.8% | 132.8% | 132.9% | 84.7% | 83.6% | 81.7% |
| nand3_1 | 41.2% | 49.0% | 47.9% | 75.8% | 37.5% | 22.2% |
| nor2_4 | 122.2% | 125.1% | 125.0% | 95.5% | 95.0% | 93.8% |
| a21oi_1 | 20.5% | 35.4% | 35.4% | 98.1% | 97.9% | 96.8% |
| mux2i_1 | 35.3% | 36.0% | 35.9% | 97.5% | 97.3% | 97.1% |
| xor2_1 | 39.4% | 40.3% | 40.3% | 97.0% | 96.7% | 96.2% |
| ebufn_2 | 37.5% | 35.1% | 35.1% | 96.6% | 96.1% | 95.7% |
| all states | 43.2% | 49.0% | 47.9% | 95.9% | 95.3% | 94.8% |

Geometry moves the small NMOS-stack states most. A junction with zero area and perimeter gets a fixed saturation current of 1e-14 A in ngspice's BSIM4, which does not follow temperature. An off nfet_01v8 with its drain reverse-biased by 1.8 V draws 1.015e-14 A of bulk current with no geometry and 1.48e-16 A with a token 1e-6 geometry at 25 C. That lifts our smallest 25 C states (nand3_1 with all inputs low: 0.0559 pW without geometry, 0.0100 pW extracted, 0.0226 pW in the kit). The large misses are untouched. The VPB current of an off pfet_01v8_hvt is gate-induced drain leakage, 1.499 of its 1.509 pA, the same at 25 and 100 C, and geometry does not change it.

### Pins summed

| Power of a state | 25 C | 100 C |
|---|---|---|
| VPWR and VPB (written) | 43.2% | 95.9% |
| VPWR alone | 95.3% | 96.7% |
| VPB alone | 100.0% | 99.9% |

### Temperature

Our figures at each temperature against the kit's two corners:

| Our temperature (C) | against tt_025C_1v80 | against tt_100C_1v80 |
|---|---|---|
| -40 | 72.6% | 99.7% |
| 0 | 72.3% | 99.7% |
| 25 | 43.2% | 99.4% |
| 40 | 69.2% | 99.4% |
| 55 | 194.3% | 99.2% |
| 70 | 318.3% | 98.7% |
| 85 | 645.5% | 98.0% |
| 100 | 1411.6% | 95.9% |
| 115 | 3401.4% | 91.2% |
| 125 | 6268.9% | 89.0% |
| 140 | 15743.6% | 80.9% |
| 150 | 25880.7% | 75.5% |

Against tt_025C_1v80 our own 25 C fits best. Against tt_100C_1v80 the error falls as our temperature rises, yet at 150 C it is still 75.5%, so no temperature of ours stands for the kit's 100 C.

### State labels

For each cell, every permutation of the kit's input pins onto ours, with each pin read either way, was tried on the kit's `when` strings. The best relabelling at 25 C gains at most 7.2 points (nor2_4, from 122.2% to 115.0%), and none brings a missing cell within 25%. At 100 C the best gain is 6.9 points (nor2_4 again). The labels are therefore as the kit states them. a21oi_1 alone shows a pattern that looks like a swap: the kit gives A1&A2&!B1 2.709 pW and A1&A2&B1 0.287 pW, and we give 0.278 and 2.72 pW. Its other states match in pattern, so this is no relabelling of a pin.

### The kit's own numbers

- nor2_4 has four times the widths of nor2_1, yet the kit's nor2_4 states are 0.9 to 6.9 times nor2_1's at 25 C (A&B 0.433 against 0.303 pW, !A&B 4.01 against 4.25 pW). Ours scale as the widths do.
- In our runs nor2_4 with only B high leaks exactly four times inv_1 with A high, both being off PMOS devices of W = 1 um above a low output. In the kit, inv_1 with A high is 10.46 pW against 4.01 / 4 = 1.0 pW a device in nor2_4 at 25 C, and 2300 against 476 pW at 100 C. The kit's cells can't all come from one PMOS model.
- The kit's figures rise 63 to 787 times from 25 to 100 C, state by state. Ours rise 1.5 to 69 times, and least where an off PMOS sets the state, because the typical model's off PMOS current is gate-induced drain leakage that does not follow temperature.

## What the evidence supports

- No set-up we can run reproduces the kit within 25% at either corner. The closest library medians are 43.2% at 25 C (the default) and 49.8% at 100 C (tt_leak).
- nor2_4 was very likely characterised with the tt_leak models. No other cell was, and inv_1 against nor2_4 shows that the kit's cells were not made with one PMOS model. The evidence does not say which set-up made each of the others.
- Junction geometry, the pins summed, the temperature and the state labels do not explain the gap.
- No option is offered. A model set that passes one cell of eight would not make the hvt libraries agree with the kit. The default stays the models that signoff simulates, and the bound stays at 25%.
- The hvt libraries at 25 C and 100 C, 1.80 V, are therefore not written, and hvt keeps its other corners.
