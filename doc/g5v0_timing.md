# g5v0 timing: a deck form that ends every point

g5v0 25 C 5.0 V was characterised for leakage only until 2026-12-20, because ngspice 45 did not end some of its transients. This note gives what stalls, the forms of the timing deck that were tried, and why char now uses ngspice's default charge tolerance with a finer retry of any deck that still stalls. Every table below comes from `studies/g5v0_timing/forms.py`, run on 2026-12-20 with every edge started from DC and the count of 12,000 time points, as the command above each table gives it; the refinement's stalls come from its own log, and the nand3_1 probe is named where it is used.

## What stalls

The g5v0 devices (nfet_g5v0d10v5 and pfet_g5v0d10v5) use the charge model capMod 2. At 5 V, on the time point that lands on a corner of the input's PWL, Newton fails on a branch current of an ideal source (VPWR, a held side input or the input itself), and the step then swings between about 1e-24 and 1e-17 s without recovering until the count of time points ends the transient. Most of it is at the fastest inputs of nor2_4 (5 to 11 ps), at the corner where the input reaches its rail, though a stall also came at 32.64 ps on nand3_1 and at 486 and 664 ps on ebufn_2. Whether a point stalls comes and goes with small changes: the step, the temperature, and the points run before it in the same deck. g5v0 ebufn_2 A to Z at 485.9 ps and 1.111 fF stalled as the tenth point of a refinement deck and ends when run alone.

## The stalled points

`forms.py cases BUILD FORM...`: the eight g5v0 points that stalled in earlier runs, each alone at 25 C 5.0 V. `char` is the deck as char writes it now (chgtol 1e-14); the other forms are char's deck with chgtol 1e-16, as it was, and the change named.

| Point | chgtol 1e-16 (before) | chgtol 1e-14 (char) | gear, maxord 2 | 1 ohm at the input | 1 ohm at every source | xmu 0.4 | rounded corners, 10% |
|---|---|---|---|---|---|---|---|
| buf_1 A to X, 130.2 ps and 4.034 fF | ends | ends | ends | ends | ends | ends | ends |
| nor2_4 A to Y with B low, 5 ps and 267 fF | stalls | ends | ends | ends | stalls | ends | ends |
| nor2_4 B to Y with A low, 5 ps and 0.5 fF | stalls | ends | ends | stalls | stalls | ends | ends |
| nor2_4 B to Y with A low, 5 ps and 3 fF | stalls | ends | ends | stalls | stalls | ends | ends |
| nor2_4 B to Y with A low, 5 ps and 109 fF | stalls | ends | ends | stalls | ends | ends | ends |
| nor2_4 B to Y with A low, 5 ps and 267 fF | stalls | ends | ends | ends | stalls | ends | ends |
| nor2_4 A to Y with B low, 29.08 ps and 26.88 fF | ends | ends | ends | ends | ends | ends | ends |
| nor2_4 B to Y with A low, 998.1 ps and 0.5 fF | ends | ends | ends | ends | ends | ends | ends |

## A dense grid of every g5v0 arc

`forms.py survey BUILD 25 5.0 0.02 FORM...`: every arc of the five g5v0 cells (12 arcs, 1,160 points with the centres) on 8 transitions from 5 ps to 1.5 ns by 8 loads from 0.5 to 300 fF. `BASES=nor2_4 I1="5e-12 6e-12 8e-12 1.1e-11" NLOADS=16` narrows it to nor2_4's fastest inputs (218 points).

| Form | Dense grid, 1,160 points | nor2_4's fastest inputs, 218 points |
|---|---|---|
| chgtol 1e-16 (before) | 6 do not end | 30 do not end |
| chgtol 1e-14 (char) | 0 | 0 |
| gear, maxord 2, chgtol 1e-16 | 4 | 24 |
| gear, maxord 2, chgtol 1e-14 | 0 | not run |
| rounded corners (10%), chgtol 1e-16 | 19 (at 479 ps to 1.5 ns) | 1 |

A rounded input corner (a parabola over 10% of the ramp each side) ends nor2_4's fast points, but stalls elsewhere, at 479 ps to 1.5 ns, and it moves the other flavours' slow corners by up to 0.93% (below). gear with maxord 2 moves little, but with chgtol 1e-16 it leaves 24 of the 218 fast points stalled; with chgtol 1e-14 it ends the dense grid as chgtol 1e-14 alone does, so it adds nothing that the tolerance does not.

## What each form moves in the other flavours

`forms.py moves BUILD FORM...`: the four corners of one committed table per other flavour, each form against char's deck (chgtol 1e-14), against a bound of 0.5%.

| Table | chgtol 1e-16 (before) | gear, maxord 2 | xmu 0.45 | rounded, 10% | rounded, 5% | reltol 1e-3 |
|---|---|---|---|---|---|---|
| hvt nor2_4 A to Y, 125 C 1.95 V | 0.191% | 0.219% | 0.350% | 0.253% | 0.048% | 0.445% |
| lvt inv_1, -40 C 1.62 V | 0.075% | 0.070% | 0.340% | 0.934% | 0.260% | 0.677% |
| std xor2_1 A to X, 25 C 1.80 V | 0.134% | 0.057% | 0.157% | 0.122% | 0.114% | 1.578% |
| std mux2i_1 A0 to Y, 25 C 1.80 V | 0.071% | 0.125% | 0.113% | 0.617% | 0.151% | 0.257% |

## The form chosen

chgtol 1e-14 ends every point of the dense grid at 25 C 5.0 V and moves no corner of the other flavours' tables by more than 0.19% against the old 1e-16 (`tests/test_timing.py` holds that bound at 0.5% for hvt nor2_4, lvt inv_1 and std xor2_1). It is not enough alone. At other g5v0 conditions a point still stalls now and then:

`forms.py survey BUILD TEMP VDD SHARE char`, the same dense grid:

| Corner | Step share | Points that do not end |
|---|---|---|
| n40C_5v00 | 1/50 | 1 of 1160 (ebufn_2 A_Z_TE_B0 at 664.1 ps and 3.11 fF) |
| 100C_5v00 | 1/50 | 0 of 1160 |
| 125C_5v00 | 1/50 | 0 of 1160 |
| 025C_4v50 | 1/50 | 0 of 1160 |
| 025C_5v50 | 1/50 | 0 of 1160 |
| 025C_5v00 | 1/100 | 1 of 1160 (inv_1 A_Y at 130.2 ps and 1.247 fF) |
| 025C_5v00 | 1/38 | 0 of 1160 |
| n40C_4v50 | 1/50 | 0 of 1160 |
| 125C_5v50 | 1/50 | 0 of 1160 |

and the g5v0 refinement at 25 C 5.0 V met two stalls over 9,334 points (nand3_1 A to Y at 32.64 ps and 0.5 fF, ebufn_2 A to Z at 485.9 ps and 1.111 fF). nand3_1's point, run alone, stalls with the step at 1/50 of the output transition (`tests/test_timing.py` holds it), and a probe of the same day ended it at 1/40, 1/45, 1/56 and 1/64 with every figure within 0.02%. So a deck in which a transient stalls is run again whole with the step at 0.8, then 0.9, then 0.7 of its share, and fails only when every share stalls. Each retry is finer, so a transient that only needs more time points than the count fails at every share, and halving the step moves no figure by more than 0.07% (`tests/test_timing.py`, nor2_4 hvt 125 C 1.95 V). Both refinement stalls ended at 0.8 of the step.

The input stays a straight ramp, so signoff's arcs check needs no `[models] waveform`.

## Not done

The retry was not run over the dense grid at the other g5v0 conditions. The default grid times g5v0 at all twelve of its named corners: in the default grid run of 2026-12-22 (`idle-leakage-lib char` in a fresh clone of dae722f, after the specification's command lines in the same clone, 8 workers on 6 cores) six g5v0 decks stalled, at 100 C 5.0 V (ebufn_2's disable with A low), 100 C 5.5 V (ebufn_2 A to Z with TE_B low, at the full step and again at 0.8 of it, and ebufn_2's enable with A high) and 125 C 4.5 V (buf_1 A to X; ebufn_2 A to Z with TE_B low, at the full step and at 0.8; ebufn_2's enable with A low). Each ended at a finer share, and every g5v0 group passed its unseen-point gate (worst 0.84 of the bound, nor2_4 at -40 C 5.5 V). capMod 0 or 1, which the reviewer's probe found to end every case while moving delays 1 to 5%, was not tried here.
