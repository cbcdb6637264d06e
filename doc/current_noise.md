# Pin-current noise

The currents that a leakage deck reads from its pin sources carry a rounding noise of a few 1e-16 A. It comes from the body resistor network of the sky130_fd_pr FET models, and it sets two figures of the leakage engine: the current floor (4e-15 A) and the lowest abstol of the gmin ladder (1e-16 A).

## Cause

Every card of the seven FETs that the flavours use in `continuous/models_fet.spice` sets `rbodymod = 1` with `rbpb`, `rbpd`, `rbps`, `rbdb` and `rbsb` all 50 ohm. BSIM4 then gives each device three internal body nodes, joined to the bulk terminal and to each other by 20 mS conductances. At DC these nodes sit at the bulk's own potential. Where that potential is the supply, each row of the solved matrix holds terms of 20 mS x 1.8 V, about 0.04 A, whose double-precision rounding is 2^-57 to 2^-56 A (7e-18 to 1.4e-17 A). A few such errors a device add up in the branch current of the bulk pin's source. The noise therefore lands on VPB and grows with the number of PMOS devices on that well. On the 5 V devices the terms are about three times larger, and the measured noise is about twice that of the 1.8 V flavours (table below).

Two probes showed this (ngspice 45, FET model subset, 2026-12-19).

- One pfet_01v8_lvt, W 1.005 um, L 0.355 um, at -40 C with source, drain and bulk at 1.95 V and the gate at 0 V carries no bulk current, yet `op` reads -2.08e-17 A in the bulk source (3 x 2^-57 A).
- The lvt nand3_1 deck at -40 C 1.95 V, state !A&!B&!C, reads -1.18e-16 A on VPB at the first gmin stage. With the circuit moved down by 1.95 V, so that VPWR and VPB sit at the ground node, VPB reads -1.04e-20 A and the same 1.9e-16 A of unbalance appears between VNB and VPWR instead. That form of deck only moves the noise to the other well, and it failed to converge below gmin 1e-14 S, so it is not used.

A current sum that misses zero by such an amount is therefore no fault of the state. The first engine's floor of 1e-16 A lay inside this noise, so lvt nand3_1 at -40 C 1.95 V failed four states (sums of 1.6e-16 to 2.2e-16 A, in the whole deck and alone) and the README's default grid exited 1.

## Measurement

The currents into a cell's pins sum to zero, so the sum that a run reports is its rounding. `char` writes that sum for every state as `i_sum_a` in `leakage.csv`, and for each flavour and supply it reports the largest sum among states whose pin currents all lie below 1e-11 A. Above that level the sum also holds the relative convergence error of the operating point. That error was under 8.7e-7 of the largest pin current in every state above 1e-8 A on the run below, which puts it under 1e-17 A at 1e-11 A.

The run is `idle-leakage-lib char`, the default grid, in a fresh clone on 2026-12-19 (8 workers, 54.3 s wall and 402 s of ngspice CPU, with the 53 cell-corners of the CI sample already stored by the `.ci/run` before it). It holds every flavour that `char` builds: std, lvt and hvt with all eight cells, and g5v0 with inv_1, buf_1, nand3_1, nor2_4 and ebufn_2, at -40, 25, 100 and 125 C on each flavour's supplies. That is 348 cell-corners, all of which passed every state rule. The figures are from its `report.json`.

| Flavour | Supply (V) | Largest sum (A) | Where |
|---|---|---|---|
| hvt | 1.62 | 4.96e-16 | 25 C, nor2_4, !A&B |
| hvt | 1.80 | 5.46e-16 | 25 C, nor2_4, !A&!B |
| hvt | 1.95 | 3.27e-16 | -40 C, mux2i_1, A0&!A1&S |
| lvt | 1.62 | 3.35e-16 | -40 C, nor2_4, !A&!B |
| lvt | 1.80 | 3.52e-16 | -40 C, nor2_4, !A&!B |
| lvt | 1.95 | 4.35e-16 | -40 C, nor2_4, A&B |
| std | 1.62 | 3.49e-16 | 25 C, nor2_4, !A&!B |
| std | 1.80 | 4.68e-16 | -40 C, nor2_4, !A&B |
| std | 1.95 | 4.56e-16 | -40 C, ebufn_2, A&TE_B with Z high |
| g5v0 | 4.5 | 7.64e-16 | -40 C, ebufn_2, A&TE_B with Z high |
| g5v0 | 5.0 | 1.13e-15 | -40 C, nor2_4, !A&!B |
| g5v0 | 5.5 | 1.62e-15 | -40 C, nor2_4, !A&!B |

The figures of the 1.8 V flavours and of g5v0 at 4.5 V equal those of the first study, which ran the same cells without g5v0's nor2_4. nor2_4 puts eight PMOS devices on one well, and on the 5 V devices it doubled the largest noise at 5.5 V, from 9.94e-16 A (ebufn_2) to 1.62e-15 A.

## Floor

The current floor is 4e-15 A, over twice the largest noise measured. It was 2e-15 A until nor2_4 joined g5v0 and the largest noise rose to 1.62e-15 A, 81% of that floor, while no state failed. It is the absolute part of the current-sum rule (1% of the largest pin current or the floor, whichever is larger), and a pin current below it is reported as zero and adds no power. A zeroed current is worth at most 7.8 fW at 1.95 V and 22 fW at 5.5 V, far below the 0.5 pW accuracy floor. The gmin stage rule compares the stage powers before any zeroing, so a pin current that crosses the floor between two stages can't fail it.

## abstol

The gmin ladder used to take abstol down with gmin to 1e-22 A. A branch current that is all rounding noise can change by more than that between two Newton iterations, and then no iteration passes the convergence test. hvt a21oi_1 at -40 C 1.80 V, state A1&!A2&B1, did exactly that: at gmin 1e-18 S it failed Newton, gmin stepping and source stepping with abstol 1e-20 or 1e-19 A, fell back to a transient operating point, and failed again when run alone. With abstol 1e-18 A or more it converges at once. abstol now follows gmin down to 1e-16 A and stays there. On the study grid this moved no state by more than 0.53% (three states of that a21oi_1 deck, which had come from the fallback runs) and every other state by under 0.12%, against the 1% stage rule. The figures of the README's sample did not change in their fourth digit.
