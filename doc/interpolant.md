# Leakage between grid corners

`predict` gives leakage at a temperature and supply that the grid lacks by interpolating ln(P), first along temperature at each grid supply and then linearly in V across supplies (`idle_leakage_lib/interpolate.py`). Its gate is the specification's: at the midpoints of the final grid, which neither refinement nor fitting uses, every state within 5% or 0.5 pW, whichever is larger, of a direct run. This note records how the form along temperature was chosen and what refinement did to the grid.

## Why the named temperatures are not enough

Leakage is a near-flat junction floor plus a thermally activated term whose knee lies between 25 and 100 C. With only -40, 25, 100 and 125 C, every form misses: at the one-third and two-thirds points in 1/T of each interval, at every named supply, `studies/predict_interpolant/named_grid.py` on the default grid run below counts the states over the gate's bound:

| Flavour | State points | cubic in 1/T | linear in 1/T | linear in T | Worst (cubic in 1/T) |
|---|---|---|---|---|---|
| hvt | 720 | 219 | 177 | 179 | nand3_1 A&B&C at 71 C 1.80 V: 10.97 pW run, 16.93 pW, +54.3% |
| lvt | 720 | 24 | 150 | 381 | nand3_1 A&B&!C at 46 C 1.95 V: 10.11 pW run, 9.029 pW, -10.7% |
| std | 720 | 205 | 156 | 306 | xor2_1 A&B at -22 C 1.95 V: 19.27 pW run, 31.08 pW, +61.3% |
| g5v0 | 360 | 119 | 103 | 150 | nand3_1 A&B&C at 71 C 5.5 V: 36.56 pW run, 52.18 pW, +42.7% |

The worst misses of the linear forms are about twice the cubic's (hvt nand3_1 A&B&C at 71 C: +109.5% linear in 1/T, +93.3% linear in T). The design review's probe found the same on six hvt cells (R7).

## Refinement

`char` on a grid (without `--corners`) runs every interval of both axes at its one-third and two-thirds points, temperatures in 1/T rounded to a whole degree and supplies in V rounded to 10 mV, and judges every state there against the interpolant of the current grid. In each interval where one misses by more than half the bound (2.5% or 0.25 pW, whichever is larger), the worst of its points becomes a grid line, at every supply or temperature, with pin capacitance and a written library like the named corners. Rounds repeat until no third point misses, up to 12 temperatures and 7 supplies a flavour; each round judges every third point of the current grid, running only those that no earlier round ran. `report.json` lists each added line under `grid` with the third point that added it, and `leakage.csv` keeps the third points as rows of role `third point`.

The default grid run of 2026-12-21 (`idle-leakage-lib char -j 6 --playback`, then `idle-leakage-lib predict build/lib --against-runs -j 6`, both pinned to 6 cores) refined with the cubic in 1/T; a new user's run of the same commands with 5 workers in a fresh clone, later that day, gave the same grids and the same figures throughout. The std and lvt netlists took the kit's sizes on 2026-12-22 (std's PMOS and lvt's NMOS at L = 0.15 um, no longer 0.155 um), and their rows in this note are from `idle-leakage-lib char` and `idle-leakage-lib predict build/lib --against-runs` of that day in a fresh clone (8 workers pinned to 6 cores), whose hvt and g5v0 figures equal those of the earlier run:

| Flavour | Temperatures, C | Supplies, V | Rounds | Third points run |
|---|---|---|---|---|
| hvt | -40, 25, 34, 54, 71, 80, 100, 108, 125 | 1.62, 1.68, 1.80, 1.95 | 4 | 162 |
| lvt | -40, 0, 25, 46, 100, 125 | 1.62, 1.80, 1.95 | 2 | 66 |
| std | -40, -34, -22, -3, 7, 13, 25, 32, 46, 62, 100, 125 | 1.62, 1.74, 1.80, 1.95 | 5 | 229 |
| g5v0 | -40, -24, -15, 0, 8, 25, 54, 71, 80, 100, 108, 125 | 4.50, 4.83, 5.00, 5.17, 5.50 | 4 | 290 |

std and g5v0 reached 12 temperatures. g5v0 still has one third point over half the bound, nor2_4 !A&B at 44 C 5.17 V (10.06 pW run, 10.48 pW interpolated, 1.64 of half the bound), which `char` prints as an axis at its limit; it lies within the gate's whole bound, and the midpoints around it passed.

## The form, chosen by measurement

On that refined grid, `predict --against-runs` ran every state at every temperature midpoint at every grid supply, every supply midpoint at every grid temperature and the centre of every grid cell, and judged all three forms against the same runs (`midpoints.csv` holds each form's prediction):

| Flavour | Midpoints | States checked | cubic in 1/T | linear in 1/T | linear in T | Worst of the cubic, share of the bound |
|---|---|---|---|---|---|---|
| hvt | 83 | 3,320 | 0 | 62 | 33 | xor2_1 A&B at 90 C 1.88 V: 14.15 pW run, 14.54 pW, +2.79%, 0.56 |
| lvt | 37 | 1,480 | 0 | 0 | 310 | nor2_4 !A&!B at 12 C 1.71 V: 8.626 pW run, 8.452 pW, -2.01%, 0.35 |
| std | 113 | 4,520 | 0 | 19 | 68 | a21oi_1 A1&A2&B1 at 19 C 1.88 V: 9.645 pW run, 9.861 pW, +2.24%, 0.43 |
| g5v0 | 147 | 2,940 | 0 | 33 | 21 | ebufn_2 A&TE_B at 39 C 5.34 V: 11.70 pW run, 12.19 pW, +4.25%, 0.85 |

The cubic in 1/T is the only form with no miss, so `predict` uses it (`CHOSEN` in `interpolate.py`). The grid was refined with the cubic, which favours it; the two linear forms were judged on that grid, and not on grids refined with themselves, which were not run. On the named grid alone the linear form in 1/T misses fewer third points than the cubic in hvt and std but by up to twice as much at its worst (table above).

## Doubling temperature

ln 2 over the slope of ln(P) against T from 25 to 125 C at the nominal supply, over every state, from the same run. "The Other Half of the Design Equation" (section Temperature and Voltage Sensitivity) says that leakage doubles every 10 C; these cells double more slowly. It is a reported figure, not a pass mark.

| Flavour | Supply | States | Median | Quartiles | Range |
|---|---|---|---|---|---|
| hvt | 1.80 V | 40 | 18.1 C | 13.3 to 22.1 C | 11.9 to 47.0 C |
| lvt | 1.80 V | 40 | 16.1 C | 14.7 to 16.2 C | 13.7 to 16.2 C |
| std | 1.80 V | 40 | 14.7 C | 13.5 to 15.0 C | 10.9 to 17.6 C |
| g5v0 | 5.0 V | 20 | 15.1 C | 14.6 to 15.2 C | 11.6 to 28.0 C |
