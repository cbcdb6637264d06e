# idle-leakage-lib

idle-leakage-lib characterises the state-dependent leakage of small sky130_fd_sc_hd cells in ngspice and writes it as Liberty that OpenSTA and Yosys read. Each cell is read from the kit's CDL, retargeted onto one threshold flavour of the sky130_fd_pr models, and simulated at every input state. Every leakage and capacitance figure in a written library comes from the project's own ngspice runs, either directly or, in a library that `predict` writes at a point the grid lacks, as leakage interpolated between them. Cell area is read from the kit's LEF, and the units, thresholds and derate of the header from the kit's tt_025C_1v80 Liberty.

The command is `idle-leakage-lib` with the subcommands `char`, `predict`, `check` and `compare`. `predict` reports each flavour's doubling temperature, runs the midpoint gate (`--against-runs`) and writes a library at a point the grid lacks (`--temp` and `--vdd`). `check` maps a design onto one written library and holds OpenSTA's report_power leakage against ngspice runs of the whole mapped transistor netlist. `check --paths` times a fixed chain of a library's cells in OpenSTA against an ngspice transient of the transistor chain. `compare` holds one flavour and corner against the kit's shipped tt Liberty and names the extreme states and the corner that leaks most. `signoff/pending` lists everything of the specification that is still open.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (Python 3.11, the sky130A kit under `$PDK_ROOT`, or under `/opt/pdk` where that is unset, the tools below on PATH):

    make sample      # venv, install, char on the embedded CI sample, the CI grid and the predicted library
    make test        # the above, then the unit tests, alu4 mapped onto every library written, check, and signoff

The specification's command lines run as written from the checkout, once the package is installed (`make .venv/bin/idle-leakage-lib`, with `.venv/bin` on PATH):

    idle-leakage-lib char --cells cells/flavours.yaml --temps -40,25,100,125 --vdd 1.62,1.8,1.95 --out build/lib
    idle-leakage-lib predict build/lib --temp 85 --vdd 1.7
    idle-leakage-lib check build/lib/std_025C_1v80.lib --design tests/cases/alu4.v --duty tests/cases/alu4_duty.txt

The first runs hvt, lvt and std on the 1.8 V supplies (g5v0's grid, 4.5 to 5.5 V, holds none of them, so it is named and left out), refined as the default grid is and without playback. The second, a library at a point, needs the midpoint gate of the same folder first, `idle-leakage-lib predict build/lib --against-runs`. The third checks alu4 on a library that the first writes. Every library that these command lines write is timed (Timing, below). Run so in a fresh clone of dae722f on 2026-12-22, with an empty HOME, no stored runs and the default 8 workers pinned to 5 cores while CI held 2 others, `char` exited 0 in 3891 s after a 20 s install and wrote 34 libraries over 288 cell-corners with 18,877.6 s of ngspice CPU (hvt at 25 C and 100 C 1.80 V left unwritten by the kit median, below), every timing group within the unseen-point bound (worst 0.95 of it, lvt ebufn_2's enable with A high at 25 C 1.62 V); the library at the point before the midpoint gate exited 1 naming it; the midpoint gate exited 0 in 108 s with none of 9,320 states at 233 midpoints over its bound; the library at the point then exited 0 in 335 s with hvt, lvt and std at 85 C 1.70 V, every cell timed (worst 0.88, the same lvt group); and the check exited 0 in 30 s at +0.04% (below). `idle-leakage-lib char` with no option at all, the default grid with g5v0, then ran in the same clone, with the stored runs of the first and the default 8 workers pinned to 6 cores: exit 0 in 805 s, 348 cell-corners, 3376.1 s of ngspice CPU for the g5v0 runs it added, 46 libraries written, every timing group within the bound (worst 0.95 as above; g5v0 0.84, nor2_4 at -40 C 5.5 V). `idle-leakage-lib predict build/lib --against-runs` on it exited 0 in 60 s with none of 12,260 states at 380 midpoints over its bound.

`make sample` runs

    idle-leakage-lib char --corners hvt:25:1.80 hvt:100:1.80 hvt:125:1.95 lvt:-40:1.62 lvt:125:1.95 \
        std:25:1.80 g5v0:25:5.0 --playback --out build/lib

then `make grid` and `make predicted` (Grid and predict, below), and writes one library a corner (for example `build/lib/lvt_n40C_1v62.lib`), each with leakage, pin capacitance and NLDM timing of every cell (Timing, below), the measurement table `leakage.csv`, the playback table `playback.csv`, the retargeted netlists under `netlists/` and `report.json`, and the timing-only reference libraries of the kit's corners, `build/reference/hvt_025C_1v80.lib` and `hvt_100C_1v80.lib` (Kit median, below). Without `--corners` it runs the default grid: -40, 25, 100 and 125 C on each flavour's own supplies from the cell file, which is 48 corners, one library each; refinement adds grid lines for `predict`, which are measured for leakage and written into no library (Grid and predict, below). The cell file, with the committed timing indices, ships inside the package (`idle_leakage_lib/flavours.yaml`), so a plain `pip install .` runs `char` from any folder, and `--cells` gives another. In the checkout `cells/flavours.yaml` is a link to that file, so `--cells cells/flavours.yaml` reads the same cell file. `--temps` and `--vdd` narrow that grid instead, and it is refined in the same way. Each takes a comma list, a space list or both (`--temps -40,25 100,125`), a value that begins with a minus sign is a value (`--temps -40,25,100,125`), and a value given twice is refused. Each flavour takes the values of `--vdd` that lie between its lowest and highest supply, and a flavour with none there is named and not characterised. `-j` sets the number of ngspice workers (default: the number of cores). The command exits non-zero when any run, state, playback or library fails, and a library of the run's grid that fails is removed, so no library of an earlier run is left at its path.

Every ngspice run gets its own folder, `build/runs/NAME@KEY`, which keeps the deck and its log. `leakage.csv` and `playback.csv` name each state's run that way. A stored log is reused when the deck, the ngspice version and every file it loads are unchanged, and it is judged again by the current log and state rules each time. `--no-cache` runs every deck again. One run of `char` or `predict` at a time may use a build folder for its runs, and a second one refuses to start.

CI runs `.ci/run`, which checks for the tools and runs `make test`. On a clean clone of bc3833a (every library of the sample timed, 256 vectors of alu4 and the comparator in `make check`), with an empty HOME, pinned to 2 cores with the machine otherwise idle, it passed in 63 min 4 s (3784 s) on 2026-12-22: `make sample` 1722.7 s wall (3387.2 s of ngspice CPU), the grid 218.2 s, the predicted library 337.5 s (659.6 s), `pytest` 263.6 s (1099 passed, 5 listed misses), `check` and `check --paths` about 16 minutes, and signoff on eight configurations about 3 minutes (the planted faults 142 s). That is past the hour that CI may take, so `make check` now draws 64 vectors of alu4 and of the comparator instead of 256 (`CHECK_VECTORS`) and runs a vector that a draw holds more than once only once. On dae722f, the same product, pinned the same way while `char` held 5 of the other cores, it had passed in 57 min 39 s (3459 s), `make sample` taking 1599.4 s. On the libraries of `make sample JOBS=3` of 2026-12-22, `make check JOBS=3` took 408.4 s of ngspice CPU for alu4, prienc and the comparator that way, against 1758.0 s with 256 vectors, about 11 minutes less on 2 cores (an estimate from those two runs, not a CI run). Before every library was timed, it passed in 30 min 56 s (1856 s) on 2026-12-22 at commit cea6a25, pinned the same way, with the netlists at the kit's sizes, while other runs held the machine's other 6 cores: `make sample` 809.4 s wall (1589.6 s of ngspice CPU), the grid 194.7 s, the predicted library 256.8 s (502.8 s), `pytest` 180.9 s (1095 passed, 5 listed misses), and signoff on six configurations the rest (the planted faults 106 s); at c5b7d52, the same code, it took 32 min 35 s (1955 s). It passed in 41 min 57 s (2517 s) on 2026-12-21 at commit d1d8c03, with `check` on the priority encoder and the tied pins and the chain through ebufn_2 both ways, while other runs held the machine's other 6 cores: `make sample` 1077.8 s wall (2118.9 s of ngspice CPU), the grid 299.6 s, the predicted library 346.4 s (677.7 s), `pytest` 217.8 s (1086 passed, 4 listed misses), and mapping, `check`, `check --paths` and signoff on six configurations the rest. Before that, it passed in 38 min 42 s (2322 s) on 2026-12-21 at commit 7144e37, the first with windows from neighbours and with hvt 100 C 1.80 V timed again: `make sample` 1022.0 s wall (2007.0 s of ngspice CPU, 23,818 timing points), the grid 253.8 s, the predicted library 336.0 s (656.8 s, 8,417 timing points), `pytest` 251.3 s, and signoff on six configurations. At d84b8ea, with a coarse pass at every point and hvt 100 C untimed, it had taken 43 min 55 s (2635 s): `make sample` 1090.3 s (2130.7 s, 17,371 points) and the predicted library 510.8 s. Before that, it passed in 40 min 27 s (2427 s) at commit cec0307, with `check` on alu4 and the bus, and `check --paths`; at c5da171, before them, it had taken 39 min 45 s (2385 s) with every cell of the predicted lvt library timed, while the release run held the other 6 cores; the budget table below splits that run. At 08c5de3, with five of the predicted library's cells timed, it had taken 42 min 47 s (2567 s). Its timing cost 0.141 s of CPU a table point, against 0.113 s in the run of c5da171, and at that rate the run of c5da171 would have taken about 46 minutes, so the margin under the plan's 45 minutes rests on a cost a point that varies from run to run. With hvt timed at both of the kit's corners it had taken 50 min 51 s, past the plan's 45 minutes, so hvt 100 C 1.80 V's timing moved to the release run (41 min 23 s after the move); with the refined grid added it took 56 min 18 s, so lvt -40 C 1.62 V's timing moved there too, and lvt's arcs are judged in CI on the predicted lvt library at 85 C 1.70 V.

`make release` is the release run, outside CI: the default grid refined at every third point, with playback and every named corner timed, the whole midpoint gate, the predicted library from that grid, then the mapping and signoff on every configuration. lvt -40 C 1.62 V, timed in the release run alone from 2026-12-21, is timed in CI again since every written library carries timing, and `signoff/lvt.toml` judges it on every landing, as `signoff/hvt_100C.toml` does the kit's 100 C tables.

The release run of 2026-12-21, at commit c5da171, was `make release JOBS=6` in a fresh clone with an empty HOME, as a new user would run it, pinned to 6 cores while the pinned CI run held the other 2 (and the specification's `char` command ran beside it for its last minutes). It exited 0 in 40 min 41 s (2441 s), of which `char` took 1408.5 s wall and 7945.9 s of ngspice CPU over 1,116 cell-corners. Every configuration ended in SIGNOFF PASS: `hvt`, `hvt_hot` (6 of 6 planted faults caught), `std`, `g5v0`, `predicted`, `hvt_release` and `lvt`. signoff's reference check gave a median of 9.41% over 11,148 entries at tt_025C_1v80 (buf_1 furthest, at 12.2%) and 9.93% over 11,436 entries at tt_100C_1v80 (nor2_4 furthest, at 12.4%), against 25%. lvt's arcs at -40 C 1.62 V passed 236 of 236, with the indices of nor2_4 and ebufn_2 refined on that day (worst unseen point 0.57 and 0.66 of the bound). The whole midpoint gate judged 12,260 states at 380 midpoints, none over the bound.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every measurement; each run folder gets a `.spiceinit` with `set num_threads=1` |
| OpenSTA (`sta`) | reads every written library; report_power in `check` (`idle_leakage_lib/tcl/report_power.tcl`), the report_power probes and the case-analysis timing tests |
| Yosys with ABC | maps `tests/cases/alu4.v` onto every library the sample writes, and writes the mapped netlist as JSON for `check` |
| Icarus Verilog | runs the kit's Verilog models in the function test, and the mapped alu4 against its RTL |
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| git and `patch` | the fault test checks that each planted fault's patch applies at its own lines (`.ci/run` installs them where they are missing) |

Python packages, from PyPI: liberty-parser (the kit Liberty header, pg_pin groups and the written libraries), numpy and scipy (the interpolant of refinement and `predict`, with scipy's piecewise cubic Hermite, and the logic simulation and interval of `check`), PyYAML (the cell file) and, for the tests, pytest. In the tests `pytest.approx` carries no absolute tolerance unless a test names one (`tests/conftest.py`), because its default of 1e-12 is a whole pW or ps in the SI units that the tests use, and more than any capacitance. With that default, the textbook inverter of `tests/test_check.py` had passed against 43.2 pW where OpenSTA gives 43.16 pW, the unrounded figure of the text.

## Cells and flavours

| Flavour | NMOS | PMOS | Cells | Supplies (V) |
|---|---|---|---|---|
| hvt | nfet_01v8 | pfet_01v8_hvt | inv_1, buf_1, nand3_1, nor2_4, a21oi_1, mux2i_1, xor2_1, ebufn_2 | 1.62, 1.80, 1.95 |
| lvt | nfet_01v8_lvt | pfet_01v8_lvt | the same eight | 1.62, 1.80, 1.95 |
| std | nfet_01v8 | pfet_01v8 | the same eight | 1.62, 1.80, 1.95 |
| g5v0 | nfet_g5v0d10v5 | pfet_g5v0d10v5 | inv_1, buf_1, nand3_1, nor2_4, ebufn_2 | 4.5, 5.0, 5.5 |

The hvt cells keep the kit's names, because their devices are the kit's own. The netlists are the CDL's, with no drain or source areas and no wiring, so the figures leave out a laid-out cell's junction leakage, which grows with temperature, and its wiring capacitance. The others are named `ill_FLAVOUR__BASE`. Each device keeps the kit's W and L wherever a bin of its flavour's model holds them, a bin's edges included, as the kit's own devices sit on them. Where no bin holds them (pfet_01v8_lvt has none below L = 0.35 um, and the g5v0 devices none below 0.5 um), W and L snap up to 5 nm or more inside a bin, and each snap is printed, written as a comment in the netlist and kept in `report.json`.

g5v0 carries nor2_4 beside its four specified cells. ABC maps every two-input AND of a design onto a library cell, and it stops on an assertion in its mapper ("ABC failed with status 6") when no cell is a two-input gate of the AND kind, which is the case for inv_1, buf_1 and nand3_1 with ebufn_2. The writer therefore refuses a library that lacks an inverter, a buffer, a two-input AND, NAND, OR or NOR gate, or three combinational cell classes, and says which. ABC leaves ebufn_2 out of mapping, as it does every three-state cell.

## How a state is measured

- One deck holds every input state of a cell as its own instance with its own sources, so the models load once.
- The deck reaches each operating point through a two-point `.dc` sweep and reads currents with `.measure dc ... at=0`.
- gmin steps down from 1e-12 to 1e-20 S, and abstol follows it down to 1e-16 A.
- Each deck sets its iteration counts (`itl1=100 itl2=50 itl4=10 gminsteps=10 srcsteps=10`), so a run that can't converge ends the same way on every machine. Every transient (timing and pin capacitance) is also bounded by a count of time points, below. A run still going after 3600 s is stopped by a guard against a hung process and fails, but no result depends on it: the counts end every run first.
- A log that shows a stepping failure, a transient-op fallback, a measure line that does not read as a number, a missing measure or no final line fails the whole deck.
- A state is used only if its outputs sit within 1% of the expected rail, its pin currents sum to zero within 1% of the largest or 4e-15 A, and the last two gmin stages agree within 1% or 0.005 pW.
- A pin current below 4e-15 A is rounding noise and is reported as zero. The note "Pin-current noise" (in `doc/`) gives its cause and the run that measured it.
- A failing state is re-run alone. If it fails again, the cell is not written at that corner.
- The written `leakage_power` value is the power drawn through VPWR and VPB together, with `related_pg_pin : "VPWR"`, because OpenSTA 3.1.0 counts only the groups of the primary power pin.
- An output that a state leaves floating (ebufn_2's Z with TE_B high) is held at each rail by a source, and its V x I is added to the state's power, because the driver of the net supplies that current. The written value is the mean of the two levels, and `leakage.csv` keeps both.

`leakage.csv` has a row for every state and held level, with its role (a `grid` corner or a refinement `third point`), the current into each pin, the power of each level, the value written into the library (`written_w`, blank where the cell was left out) and the run.

Pin capacitance is charge over swing: a 100 ps full-swing ramp up and down on the pin, with the current integrated over 1.5 ns from each edge. ebufn_2's Z is measured the same way with the driver off (TE_B high), once for each level of A. The library holds the larger, because a bus driver sees the worst of them, and its comment names that state beside the other. `report.json` keeps every figure under `capacitance`. With A high, MMP1 turns on once Z rises past its threshold, and its channel then couples Z to its gate, which A holds at 0 V. That adds most in lvt, whose PMOS devices are snapped up to L = 0.355 um against std's 0.15 um, the kit's own (the note "Three-state arcs").

## Grid and predict

Without `--corners`, `char` refines its grid before writing. Every interval of each flavour's temperatures is run at its one-third and two-thirds points in 1/T, and every interval of its supplies at its third points in V, at every grid line of the other axis; a point is rounded to a whole degree and to 10 mV. Where the interpolant of the grid misses a state there by more than half the gate's bound (2.5% or 0.25 pW, whichever is larger), the worst point of that interval becomes a grid line. An added line is grid data for `predict`: its corners are measured for leakage alone, kept in `leakage.csv` as grid rows and written into no library, and a library that an earlier run wrote there is removed. `predict --temp --vdd` writes a timed library at any point of the grid. Rounds repeat until no third point misses, up to 12 temperatures and 7 supplies a flavour (`MOST_TEMPS` and `MOST_SUPPLIES`). Where an axis has room for fewer lines than it has intervals that miss, the worst misses take the room, and an axis at its limit prints the misses it could not take. `report.json` records each flavour's final grid under `grid`, with every added line and the third point that added it.

`idle-leakage-lib predict build/lib` reads that grid from `report.json` and the grid rows of `leakage.csv`, and refuses a folder whose grid is incomplete, garbled, from a `--corners` run, or that holds a timing-only reference library, naming what is wrong. It interpolates ln(P) of each state along temperature with a piecewise cubic Hermite in 1/T at each grid supply, then linearly in V. That form was chosen by measurement against linear ln(P) in 1/T and in T; the note "Leakage between grid corners" (in `doc/`) gives the table of misses of each. `predict` prints each flavour's doubling temperature, ln 2 over the slope of ln(P) in T from 25 to 125 C at the flavour's nominal supply (`nominal` in the cell file), as a median over states with its quartiles and range. It is a reported figure, never a pass mark. Where it can't be formed, `predict` prints why: the cell file names no nominal supply, the nominal supply is not a grid supply, or the grid lacks 25 or 125 C.

`predict --against-runs` is the midpoint gate. It runs every state of every cell at every temperature midpoint (in 1/T) at every grid supply, every supply midpoint at every grid temperature, and the centre of every grid cell, none of which refinement or fitting used, and holds the interpolant to 5% or 0.5 pW, whichever is larger. `--midpoints nominal` runs the fixed subset of CI instead: the temperature midpoints at the nominal supply and the supply midpoints at the coldest and hottest grid temperature. A cell that misses anywhere is named with its worst midpoint and is left out of every library that `predict` writes at a point for that flavour (below), and it must stand on the list given by `--listed` as `ill:predict:FLAVOUR/BASE`, or `predict` exits non-zero. A midpoint run that fails leaves its cell out with its failure line and its other midpoints unjudged, and `predict` fails. A flavour with nothing checked fails it too. `midpoints.csv` holds every checked state with each form's prediction, and `predict.json` the summary. It records whether the gate ran whole (`whole`) and whether it passed (`passed`), and for each flavour its grid lines and a digest of its values, so that a library at a point can tell which grid the gate judged.

The whole refinement and gate on the default grid cost 5749.4 CPU-s for `char` (with playback) and 1184.7 CPU-s for the gate in the default grid run of 2026-12-21 (the note "Leakage between grid corners"), about 58 minutes on 2 cores, which CI can't hold. CI therefore runs `make grid`, a fixed subset on every flavour and cell: the named temperatures at each flavour's lowest and nominal supply (`--vdd 1.62 1.80 4.5 5.0`, which hold the point that `make predicted` writes), `char --refine nominal --no-libraries` taking third points along temperature at the nominal supply and along supply at the coldest and hottest temperature and measuring leakage alone (no pin capacitance, no library), and `predict --against-runs --midpoints nominal --listed signoff/pending` judging the same subset of midpoints. With the three supplies of the default grid, the same subset took 591 s of `char` in the pinned 2-core `.ci/run` of the refined grid's commit; with the nominal and highest supply, 381.7 s. `make release` runs the whole refinement and gate.

### A library at a point the grid lacks

`idle-leakage-lib predict build/lib --temp 85 --vdd 1.70` writes one library a flavour of the folder whose grid holds the point, named as `char` names its own, for example `build/predicted/lvt_085C_1v70.lib`. Without `--flavour`, a flavour whose grid does not hold the point is named and skipped, and with it only that flavour is written. `--out` moves the folder, and an `--out` that is the char folder itself is refused. It runs `char`'s own code at the point, corner by corner as `char --corners` would, and then replaces each cell's leakage by the interpolant of the grid, as the midpoint gate proved it:

- Leakage is interpolated and pin capacitance is run at the point. Every cell is timed at the point with the flavour's committed indices and the same unseen-point gate as `char`. The library comment says which figures are interpolated and which simulated, and the header carries the point's temperature and supply.
- The midpoint gate of the same folder must run first (`predict build/lib --against-runs`). `predict.json` must show that it ran whole, that it passed, and that it judged the grid the folder holds now, with the same lines and the same values, or the library is refused with the reason. A `predict` without `--against-runs` prints the doubling temperature and leaves `predict.json` as it is. A cell that the gate left out, or that the grid lacks, stays out. Where the point is a corner the kit ships and the flavour has the kit's devices, the kit gate acts on the interpolated leakage as it does in `char` (design review R17), and a library it leaves unmappable is not written.
- `--against-runs` holds every state's interpolant to the direct run of that state at the point, 5% or 0.5 pW, whichever is larger. A cell that misses is left out, named with the first of its states over the bound (`report.json` lists every one under `failed`), and `predict` exits non-zero. `--playback` plays back every written state as `char --playback` does.
- Before it reads the folder, `predict` removes every earlier library of the point from its `--out` folder, of every flavour, with or without `--flavour`. A timing-only reference library in the folder, a point that no flavour's grid holds (or, with `--flavour`, outside that flavour's grid), a point that is a grid corner (`char` characterises it), a folder without `leakage.csv` or `report.json`, a flavour the folder lacks, a garbled or incomplete `leakage.csv` and a midpoint gate that is missing or refused each fail with a message that names it, so no library is left at the path, not even an earlier one.

`make sample` predicts lvt at 85 C 1.70 V from the CI grid (`make grid`), with `--against-runs` and `--playback`; `signoff/predicted.toml` judges it at corner tt_085C_1v70, and `make map` maps alu4 onto it.

## Timing

Every library that `char` or `predict` writes holds NLDM timing of every cell, at its flavour's committed indices. OpenSTA propagates a duty only along timing arcs, so on a library without them every net that a cell drives gets a duty of 0.5, and report_power's leakage of a design with skewed or fixed inputs misses the whole netlist by far more than 10% (Check, below). A corner whose library is not written is not timed, except at the kit's own corners, where every cell is timed into the reference library (Kit median, below). `--no-libraries` measures leakage alone and times nothing.

- Arcs. The switch-level evaluation gives every input, output and side vector under which the output follows or inverts the input. Each such side state is run on its own.
- Deck. One ngspice process runs every point of one arc, side state and corner (`idle_leakage_lib/decks/timing.sp`), with `alter` on the input source's PWL and on the load. Every output edge is its own transient and starts from the operating point of its initial input vector, as a table assumes: at each point the rising input edge and then the falling one. The fine pass of an edge, whose figures the table takes, has a largest step of 1/50 of that edge's output transition and a window that follows its delay and transition; both are estimated from the point's neighbours in the table where it has them (below), and from a coarse transient of the edge over a fixed 8 ns where it does not. Each point's vectors live in a plot of their own (`setplot new`), which `destroy all` ends with the point: a vector made with no plot open goes into ngspice's const plot, which nothing empties, and each later `let` searched it (1,000 loops of two lets and a destroy took 0.59 CPU-s, 4,000 took 13.95, probe of 2026-12-21). The input is a straight full-swing ramp of t x derate / (80% - 20%), from the kit header's slew thresholds and derate, and delays are taken at its 50% points. The output's delay and transition are taken at its last crossing of each level: at the input edge an output can dip past a slew threshold and come back before its own edge, and lvt xor2_1 B to X with A low at 125 C 1.62 V, B falling in 5 ps into 0.5 fF, dipped to 1.2958 V, under 80% of 1.62 V, so that its first crossing read a fall_transition of 121.66 ps against 22.87 ps at the last (2026-12-22). `tests/test_timing.py` holds that point against an edge from DC, and a hand-made output of each edge with such a dip against its hand figures. Every measured transition, the disable tables' included, becomes a table value in one place (`Thresholds.table_transition`), as the time between the slew thresholds divided by the derate.
- Windows from neighbours. A point whose table already holds neighbours takes its fine pass's window and step from their figures, kept in ngspice variables as the deck runs (`neighbour_guesses` in `idle_leakage_lib/timing.py`): a centre or any point inside a run grid cell is bilinear from the cell's corners; a grid point is extrapolated linearly in load from the two nearest smaller loads of its row, or, with one, takes that load plus the step between the same loads at the row before; the first point of a row is extrapolated linearly in transition from the two rows before. The first point of each table has no neighbour and takes the coarse pass. After the fine pass the deck checks that its window held the edge: the output ended within 2% of the supply from its final rail (for a disable edge, it moved past the last level measured by 2% of the supply), and the estimated output transition is no more than 10% over the measured one, so the largest step is at most 1.1/50 of the transition. Where either fails, the log says `window missed` with the point and edge, the coarse and the fine pass run again, and the same edge of the next point takes the coarse pass too. The fine pass from neighbours is a counted transient like any other. `report.json` gives, under `timing_cost`, the edges that took their window from neighbours, the windows missed, the edges with the coarse pass alone and the time points of every transient. In a `make sample` of 2026-12-21 with this change (6 workers, no stored timing runs), 31,182 of the 31,474 edges of `char` took their window from neighbours, 79 missed it and 213 had the coarse pass alone, and 15,174 of the 15,316 edges of the predicted library, with 46 missed and 96 alone. Over the CI sample's 25,788 table points a point took 964 time points, against 1,309 in the stored runs of `make sample` at d84b8ea, where every point had a coarse pass and the coarse passes took 28.6% of the time points.
- What the window moved. The coarse pass's output transition is the figure that set the step before, and it is far from the edge's own where the coarse step (a quarter of the ramp, at least 20 ps) is coarse against the edge: at slow inputs and light loads it was up to 13 times the fine pass's transition, so those points were stepped at up to 13 times the step rule. There the new form moves table values by more than 0.1% or 0.1 ps, and towards a run of the same point at a quarter or an eighth of the step rule set from its own transition (`benchmarks/table_moves.py` on the libraries of `make sample` before and after, 2026-12-21):

| Flavour (libraries) | Values | Moved past 0.1% or 0.1 ps | Largest move | At 1/8 of the step rule |
|---|---|---|---|---|
| g5v0 (g5v0_025C_5v00) | 5,740 | 0 | nand3_1 A to Y rise_transition, 243.1705 to 242.9572 ps (0.88 of the limit) | |
| hvt (hvt_125C_1v95, reference hvt_025C_1v80) | 17,424 | 38 | mux2i_1 S to Y when A0&!A1 fall_transition at 1.5 ns and 1.012 fF, 37.0339 to 36.6548 ps (3.79) | 36.6488 ps |
| std (std_025C_1v80) | 11,100 | 12 | buf_1 A to X fall_transition at 1.5 ns and 0.5 fF, 31.6952 to 31.2788 ps (4.16) | 31.2760 ps |
| lvt (predicted lvt_085C_1v70) | 16,512 | 26 | ebufn_2 TE_B to Z three_state_enable when !A fall_transition at 1.314 ns and 0.5 fF, 26.5275 to 25.8674 ps (6.60) | 25.8630 ps |

  In each case the new figure is within 0.02% of the eighth-rule run and the old one 1.0 to 2.6% from it. nor2_4 hvt 125 C 1.95 V at 1.5 ns and 0.5 fF (design review R9) reads cell_fall -27.2794 ps with its window from neighbours against -27.3373 ps with a coarse pass, 0.21% apart, and -27.2630 ps at a quarter of the step rule; `tests/test_timing.py` holds that point, whose 0.1% test stands as the listed miss `ill:tests:r9-both-forms`. Every unseen-point gate of the sample still passed. The fine pass ends 3 output transitions after the delay, not 4: on its own that moved no table value of the CI sample by more than 0.72 of 0.1% or 0.1 ps (predicted lvt xor2_1 B to X cell_rise, 297.1758 to 296.9628 ps).
- Edges from DC. Until 2026-12-20 one transient carried a rising and then a falling input edge, and the second output edge saw internal nodes that the first had left unsettled. std mux2i_1 A0 to Y with A1 and S low read rise_transition 49.20 ps at 5 ps and 0.5 fF, against 53.88 ps from DC. `tests/test_timing.py` holds that point and one of xor2_1 A to X with B high against a deck written in the test, one edge from DC at a fixed 1 ps step, within 1%. On 2026-12-20 mux2i_1's four figures agreed within 0.09% (rise_transition 53.879 against 53.879 ps) and xor2_1's at 130.2 ps and 4.555 fF within 0.006%. With the netlists at the kit's sizes (2026-12-22) they agree within 0.09% and 0.007% (mux2i_1's rise_transition 51.980 against 51.981 ps), and the test holds the independent deck's 53.88 ps on a copy of mux2i_1 at the sizes it was run on, every pfet_01v8 at L = 0.155 um (53.879 ps). The two-edge form read mux2i_1's rise_transition 8.7% fast and xor2_1's cell_rise 1.4% fast (141.09 against 143.04 ps), and `tests/test_char_speed.py` keeps the first of these as a check that the benchmark's two-edge deck still shows it. Between the libraries of `make sample` in the two forms, the largest move of any table value was 6.1% in hvt 125 C 1.95 V (nor2_4 A to Y cell_rise at 5 ps and 0.5 fF), 3.0% in lvt -40 C 1.62 V (xor2_1 B to X when A, cell_rise) and 9.5% in std 25 C 1.80 V (mux2i_1 A0 rise_transition), from `studies/edge_from_dc/table_moves.py` on the two runs of 2026-12-20. Three-state decks already made one edge a transient and are unchanged.
- Counted transients. Each transient is bounded by a count of time points, `stop after 12000` at the head of the deck's `.control` section, which ngspice applies to each transient afresh. After every transient the deck checks that its last time point reached the stop time, and a transient that ends short fails the run with a line naming its point and edge. ngspice stops a transient at the 12,000th point. One that ends exactly there still leaves a pause that stops the next transient at its first point, so a transient must also take fewer than 12,000 points, or it fails with a line of its own. The count is about twice the largest that the CI sample needed: 5,836 time points, in lvt -40 C 1.62 V ebufn_2 TE_B to Z enable with A low, in `make sample` of 2026-12-20 with chgtol 1e-16 (`timing_cost` in `report.json` records the largest and its run). With chgtol 1e-14 and g5v0 timed the largest is 3,712 (std ebufn_2 enable with A low), so a retry at 0.7 of the step, about 1.4 times the points, stays well within the count. With chgtol 1e-16 the median transient took 353 points, and the charge transient of pin capacitance takes 3,070. `itl5` is ignored by ngspice 45, and `itl4` bounds the iterations at one time point only. The count also bounds the CPU that a stuck point burns.
- Three-state arcs. ebufn_2 gets `three_state_enable` and `three_state_disable` groups from TE_B to Z, one for each level of A with its `when`, in their own deck form (`idle_leakage_lib/decks/three_state.sp`). An enable deck holds Z at the opposite rail with a switch that opens before the TE_B edge. The disable figure is the time for Z to move 10% of the supply towards a resistive pull to the opposite rail. That pull holds Z at mid-supply against the enabled driver, and each library's comment states it. The disable deck has no load, so its tables are indexed by input transition alone. The note "Three-state arcs" (in `doc/`) gives the reasons and how much the figure moves with the pull.
- Groups. Side states of one pin, output and sense share a `timing` group where all their tables agree within 2.5% or 1 ps at every point. A group's table is the slowest of its states at each point, and its `when` is the union of their side minterms. A group that holds every side state of its pin has no `when`. Every group with a `when` also carries `sdf_cond`, the same condition in SDF's Verilog operators (`!A1 && !A2`). Without it OpenSTA's `write_sdf` writes one unconditioned IOPATH line a group, and `read_sdf` applies the last of them to every group of the arc with no warning (design review R19).
- Indices. Each cell's index vectors are committed under its flavour's `timing:` in the cell file, with the command that chose them. `python -m idle_leakage_lib.refine` chooses them: 8 geometric input transitions from 5 ps to `default_max_transition` and 8 geometric loads from 0.5 fF to the load at which the output transition reaches `default_max_transition` at the slowest corner it is given. By default it writes them into the package's cell file, and through the link where `--cells cells/flavours.yaml` names it, so the checkout keeps one cell file. Each grid cell's one-third points are run directly, and where the table misses one by more than 2.5% or 1 ps a point is added on that axis at the worst third point, up to 20 an axis (`MOST_POINTS`). The largest load follows the combinational arcs. A disable table, which has no load axis, is judged at the third points of the transition axis alone. A cell whose third points still miss once its axes are full, or where an interval is too narrow to split, is not committed, and refine names each miss and exits non-zero. With `--listed signoff/pending` such a cell is committed with its misses written beside its indices, but only where the list holds its row `ill:refine:FLAVOUR/BASE`; lvt nor2_4, a21oi_1 and ebufn_2 stand there, each with the kink or zero crossing that its full axis does not follow within half the bound. Refinement judges third points along the grid lines and the unseen-point gate judges the centres of the grid cells, at every corner a library is written at, so indices refined at a few corners can still miss the gate at another. Every library is timed, so each cell's indices were refined at the named corners of the default grid where its earlier indices missed the gate, or at all twelve of its flavour (2026-12-22): hvt inv_1 (all twelve, 13 transitions by 14 loads), lvt inv_1 (17 by 15), buf_1 (10 by 8), nand3_1 (16 by 12) and a21oi_1 (all twelve, 20 by 14), std nor2_4 (all twelve, 16 by 13) and ebufn_2 (17 by 20), and g5v0 ebufn_2 (17 by 18). `max_capacitance` is the last load.
- Unseen-point gate. Before writing, every table is compared at the arithmetic centre of every grid cell with a direct run, interpolated bilinearly as OpenSTA does. The worst error must be within 5% or 2 ps, whichever is larger. A group that misses is left out and named with its error, and `char` fails. Refinement never uses these centres.
- Solver settings. Timing decks set reltol 1e-4 and ngspice's default chgtol of 1e-14, and the print step of `tran` is twice its largest step. With chgtol 1e-16, which char used before g5v0 was timed, the g5v0 devices (charge model capMod 2) stalled at 5 V just past the input's corner: Newton failed on a branch current of an ideal source (a supply or a held input) and the step swung between 1e-24 and 1e-17 s until the count ended the transient. The note "g5v0 timing: a deck form that ends every point" (in `doc/`) gives the forms tried, the points each left stalled on a dense g5v0 grid, and what each moved in the other flavours' tables. A stall can still come, rarely, and whether it does changes with small changes of the step and of the points run before it in the same deck. So a deck in which a transient stalls, or stops with ngspice's "Timestep too small" on a branch current of a source (lvt nor2_4 B to Y at -40 C 1.62 V, on VPWR), is run again whole with the largest step at 0.8, then 0.9, then 0.7 of its share (`STEP_RETRIES`), and fails only when every share stalls. Each retry is finer, so a transient that simply needs more time points than the count still fails, and halving the step moves no figure by more than 0.07%. `report.json` names each deck that stalled under `stalled_runs`, and the char log prints it. The input stays a straight ramp, so signoff needs no `[models] waveform`.
- Step rule. The plan bounds the step by the input ramp as well. With edges from DC, tying the step to the ramp moved no figure by more than 0.009% at the four corners of nor2_4's hvt 125 C 1.95 V table, and halving the step moved none by more than 0.066% (`tests/test_timing.py`, 2026-12-20), so the step follows the output transition alone. `make benchmark` prices the tied step (table below), and design review R15 gives 1.7 times on xor2_1 std 25 C and nor2_4 hvt 125 C.

## Playback

`char --playback` reads every library it has just written and runs each leakage state again, alone, in a deck of its own form (`idle_leakage_lib/decks/playback.sp`). The state's input vector is taken from the `when` string, parsed as a boolean expression, and a three-state output whose `three_state` holds there is held at each rail in turn. The deck includes the netlist file that `char` wrote, solves one `op` at gmin 1e-20 S, and forms the power inside ngspice from the solved pin voltages. It also checks each driven output against the rail that the written `function` gives.

A state passes when the written value is within 5% or 0.5 pW of the played-back power, whichever is larger. A cell also fails where a `when` is not one input vector, where the groups do not cover each vector exactly once, or where `cell_leakage_power` is not the mean of its states. A cell that misses is left out of its library, which is written again without it, and `char` names it with its measured error and exits non-zero. `playback.csv` holds every played state.

## Kit median

The hvt flavour uses the kit's own devices, so at the corners the kit ships a tt Liberty for (25 C and 100 C, 1.80 V, named under `kit_corners` in the cell file) `char` holds each hvt cell against it before writing. Each of our states is paired with the kit's state of the same minterm, both `when` strings parsed as boolean expressions, and its error is |ours - kit| / kit. A cell whose median error exceeds 25% is left out of the product library whole, never written without its leakage, because OpenSTA reads a cell with no leakage groups as 0 W with no warning. A library that the gate leaves unmappable is not written. What the gate leaves out is listed as `ill:kit-median:FLAVOUR/CORNER`, with each cell's median and the median over every state, and `char` still exits 0. A kit Liberty that is missing or can't be read fails `char`, and so does any other refusal of the writer at such a corner. The median over every state of the kept cells is reported and needs no gate of its own, because it can't exceed 25% when each kept cell's median is within 25%. A flavour takes part only where every cell keeps the kit's name, which `report.json` records as `kit_devices`.

The timing of these corners is judged against the kit's own tables. At a kit corner `char` writes every cell, timed whatever the gate made of its leakage, into a timing-only reference library, `build/reference/hvt_025C_1v80.lib` and `hvt_100C_1v80.lib` (`--reference` moves the folder). It holds timing and pin data and no leakage, its comment says so and why, and `report.json` lists it under `reference`, apart from `written`. The Liberty reader of the other commands refuses it by its library-level `comment`. A cell whose timing misses the unseen-point gate is left out of it, named with its error, and `char` fails.

## Mapping

`make map` takes every library that `build/lib/report.json` and `build/predicted/report.json` list as written. OpenSTA must read it with no warning, and then it runs Yosys (`synth -flatten`, `abc -liberty`, `opt_clean -purge`, `write_verilog -noattr -noexpr`) on `tests/cases/alu4.v`, a 4-bit ALU of 11 inputs, for each library. `-purge` removes the wires that the mapping leaves unconnected, among them the `wire signed [31:0]` that Yosys keeps for a loop over an `integer`, which OpenSTA's Verilog reader stops on (error 171, a syntax error). `tests/cases/prienc.v`, a priority encoder written with such a loop over an 8-bit request bus and a width parameter, maps and is read by OpenSTA, and `tests/test_mapping.py` simulates it against its RTL over all 256 vectors. The mapping fails on a Yosys error, an ABC failure, a missing netlist or any cell left that is not in the library. Yosys runs with `TMPDIR=/tmp` and `TERM` set, because ABC hangs where TMPDIR is long and TERM is unset. `tests/test_mapping.py` also simulates a mapped alu4 against its RTL over all 2048 input vectors.

## Check

`check LIB --design FILE.v --duty FILE.txt` maps the design onto one written library with the mapping of `make map` (`map_design` in `idle_leakage_lib/mapping.py`, which both use), or takes it as it is where it is already a structural netlist of the library's cells, each named by its own name or its base name (`ebufn_2`), which is renamed to the library's. The mapped design, its logic simulation and its transistor instances are in `idle_leakage_lib/design.py`, which `check` and `check --paths` share, and OpenSTA runs through `idle_leakage_lib/opensta.py`. `check` refuses a timing-only reference library, a library in which a mapped cell has no leakage groups or whose `when` strings do not cover each input vector once, a design that Yosys can't read, and a library whose folder lacks `report.json` or `netlists/FLAVOUR/`. The duty file holds one `PIN DUTY` line for each primary input, bus bits written `a[3]`, and `#` starts a comment. An input named twice or not at all, an unknown pin, a duty outside [0, 1] and a garbled line fail with the line number.

OpenSTA runs `idle_leakage_lib/tcl/report_power.tcl`: read_liberty, read_verilog, link_design, one `set_power_activity -input_port P -duty D -density 0` a primary input, one `set_power_activity -pins INSTANCE/PIN -duty 0|1 -density 0` for every cell pin tied to a constant, `report_power -digits 6` and `report_power -instances`. The leakage column of the Total row and of every instance is read. A line the reader does not know, a warning, a tied pin that is not one pin of the design, or an instance list that differs from the netlist fails the check. A pin on a constant would otherwise get OpenSTA's default activity, a duty of 0.5, and its cell's states would be weighted as if the pin moved (design review R30): `tests/cases/tied.v`, a nand3_1 and an a21oi_1 with one input each tied high, reads 806.726 pW without those lines on std 25 C 1.80 V against a reference of 1209.643 pW, and 1209.643 pW with them (2026-12-22, OpenSTA's script of `make check` run again with an empty pin list).

The reference is formed in two parts.

- The library part is exact. Logic simulation of the mapped netlist, from the written functions and three_state conditions, gives every instance's state for every input vector, and the written values are weighted by each vector's probability, the product of each input's duty or its complement. Above 20 inputs a fixed-seed draw of 2^20 vectors replaces the enumeration, and its 95% interval is added to the reference's.
- The netlist part is run. ngspice solves the mapped netlist, built from the subcircuits that `char` wrote under `netlists/FLAVOUR/` in the library's folder, with VPWR, VPB, VGND and VNB on sources of their own, every primary input and constant on an ideal source, and the power taken through VPWR and VPB as in `char`. A fixed-seed draw of 256 vectors from the duty distribution (`--vectors`), or every vector at its probability where the design has no more, is split into one deck a worker, and each deck steps its vectors with `alter` on the input sources. The reference is the draw's mean netlist power less b times the draw's mean library power less the library part, with b the regression coefficient of netlist on library power over the draw, and its 95% interval comes from the regression residuals (Student's t). A library scaled by 3 gets b near 1/3 and the same interval, so it fails by value and not as undecided (design review R24).

Each vector is solved at the last two stages of `char`'s gmin ladder, 1e-18 and 1e-20 S, and must pass `char`'s state rules: every net that a cell drives within 1% of the supply from the level that the logic simulation gives, the source currents balanced within 1% or the current floor, the two stages within 1% or 0.005 pW, and a positive power. Each `op` starts afresh, so the ladder's earlier stages move no figure of its last two. On 6 vectors of alu4 on std 25 C 1.80 V the five-stage and the two-stage decks printed the same figures, and the five stages cost 1.23 CPU-s a vector against 0.63. ngspice has no control command that sets a node guess, so the logic simulation's levels are given as `.nodeset` for the first vector of each deck, and a vector that fails is run again alone with its own. A vector that fails alone fails the check, and no figure stands in for it. The figures of a deck's log are matched to its vectors by their place, so a log that prints more or fewer figures than the deck asks for fails every vector of that deck, and each is run again alone. The decks use ngspice's default sparse solver, not KLU.

The report has one row a design and library: report_power's total, the reference with its interval, the library part, b, the residual (the reference less the library part), and the two parts of the difference. The first part is the library part against the reference. It holds the written values and cell isolation, because in the netlist an internal net's gate leakage is drawn from its driver's VPWR, while in `char` the input sources supply it. The second is report_power against the library part, which holds OpenSTA's independence assumption and its duty wiring. OpenSTA propagates a duty only along timing arcs. A net driven by a cell without timing arcs gets a duty of 0.5, so an inverter after an inverter with a duty of 0.3 on its input is weighted at 0.5, and at 0.7 once the first inverter has an arc (`tests/test_check.py`). `check` names the mapped cells that have no timing arc. The gate is report_power within 10% of the reference, and a 95% interval wider than 2% of the reference fails as undecided. `check` exits non-zero on either and names it. `--json FILE` writes the row, and the work folder `build/check/TOP_LIBRARY/` keeps the mapped netlist, OpenSTA's script and log, `vectors.csv` and `row.json`.

`make check` runs alu4 with `tests/cases/alu4_duty.txt`, which gives each of its 11 inputs a different duty, on every library that the sample writes, a draw of 64 vectors in CI (`CHECK_VECTORS`), and the release run enumerates all 2048. A vector that a draw holds more than once is run once. The rows below give std 25 C 1.80 V and the predicted lvt 85 C 1.70 V library in full, from a `make check JOBS=3` of 2026-12-22 that drew 256 vectors on the libraries of `make sample JOBS=3` of the same day, with the netlists at the kit's sizes; the table after them gives every library.

| | std 25 C 1.80 V | predicted lvt 85 C 1.70 V |
|---|---|---|
| report_power | 19,749.330 pW | 4,158,239 pW |
| reference, 256 vectors | 19,740.915 pW, 95% interval 0.007 pW | 4,200,737 pW, 95% interval 14.5 pW |
| library part, exact over 2048 vectors | 19,740.796 pW | 4,171,396 pW |
| b | 1.00000 | 1.00743 |
| residual | +0.119 pW | +29,341 pW |
| library part against the reference | -0.001% | -0.698% |
| report_power against the library part | +0.043% | -0.315% |
| report_power against the reference (bound 10%) | +0.04% | -1.01% |
| ngspice CPU of the reference | 114.4 s | 90.1 s |

The largest difference between one instance's report_power figure and its exact weighting on these two libraries is nand3_1 `_080_` in both (792.8 against 626.3 pW on std), where an input's true duty is far from OpenSTA's 0.5. As a second simulation, `tests/test_check.py` runs one alu4 vector on std 25 C 1.80 V, characterised afresh, as a whole netlist and cell by cell: 27,644.011 pW against 27,643.568 pW for the sum of the instances' single-cell runs (2026-12-22). It also works one whole row by hand, `tests/cases/reconverge.v` (inv_1, nand3_1 and a21oi_1 on four inputs, one of them reconverging) with 12 of its 16 vectors drawn so that the regression runs: from the written values, the duties and the netlist figures of `vectors.csv`, the test forms the library part, b, the reference, its interval, the residual and both parts of the difference, and holds check's row to them. The weights of every vector where all are run, a draw that follows each input's duty rather than its complement, the reference's interval on a population of six vectors (Student's t at 4 degrees of freedom, the term of the draw's mean against the library part, and the library part's own interval), and the 2^20 draw's interval above 20 inputs are each held to a hand figure.

`make check` also runs three designs of the project's own. `tests/cases/prienc.v` is an RTL priority encoder written with a loop over an `integer`, an 8-bit request bus and a width parameter, with `prienc_duty.txt` giving each bit its own duty. `tests/cases/cmp4.v` is a 4-bit comparator (`gt = a > b`, `eq = a == b`, `par = ^{a, b}`, width parameter `N`), run with skewed duties (`cmp4_skewed.txt`: a[0] 0.10, a[1] 0.30, a[2] 0.70, a[3] 0.90, b[0] 0.85, b[1] 0.60, b[2] 0.40, b[3] 0.15) and with every input fixed at its likelier level (`cmp4_fixed.txt`). Both run on every written library, as alu4 does. `tests/cases/tied.v` ties a pin of each of its two cells, on std 25 C 1.80 V and the predicted lvt 85 C 1.70 V library. The comparator is drawn as alu4 is (64 vectors in CI, all 256 in the release run), and prienc and tied run every vector. From the same run of 256 vectors (alu4 a draw of 256, the comparator and prienc all 256):

| Library | Design | report_power against ngspice | Library part against ngspice | report_power against the library part |
|---|---|---|---|---|
| std_025C_1v80 | alu4 | 19,749.330 against 19,740.915 pW, +0.04% | -0.001% | +0.043% |
| std_025C_1v80 | prienc | 6043.032 against 6043.049 pW, -0.00% | -0.000% | -0.000% |
| std_025C_1v80 | cmp4, skewed | 9657.034 against 9543.193 pW, +1.19% | +0.002% | +1.191% |
| std_025C_1v80 | cmp4, fixed | 5524.618 against 5524.398 pW, +0.00% | +0.004% | -0.000% |
| g5v0_025C_5v00 | alu4 | 2489.540 against 2453.853 pW, +1.45% | -0.323% | +1.783% |
| g5v0_025C_5v00 | prienc | 835.286 against 835.068 pW, +0.03% | +0.026% | -0.000% |
| g5v0_025C_5v00 | cmp4, skewed | 4581.077 against 4508.943 pW, +1.60% | -0.297% | +1.902% |
| g5v0_025C_5v00 | cmp4, fixed | 4837.708 against 4851.993 pW, -0.29% | -0.294% | -0.000% |
| hvt_125C_1v95 | alu4 | 6338.431 against 6340.312 pW, -0.03% | -0.006% | -0.023% |
| hvt_125C_1v95 | prienc | 1876.022 against 1876.010 pW, +0.00% | +0.001% | -0.000% |
| hvt_125C_1v95 | cmp4, skewed | 4025.879 against 4005.634 pW, +0.51% | +0.001% | +0.504% |
| hvt_125C_1v95 | cmp4, fixed | 3593.248 against 3593.186 pW, +0.00% | +0.002% | +0.000% |
| lvt_n40C_1v62 | alu4 | 856.675 against 860.297 pW, -0.42% | -0.039% | -0.382% |
| lvt_n40C_1v62 | prienc | 237.880 against 237.873 pW, +0.00% | +0.003% | -0.000% |
| lvt_n40C_1v62 | cmp4, skewed | 450.265 against 445.493 pW, +1.07% | -0.019% | +1.090% |
| lvt_n40C_1v62 | cmp4, fixed | 264.549 against 264.619 pW, -0.03% | -0.027% | +0.000% |
| lvt_125C_1v95 | alu4 | 19,993,210 against 20,052,963 pW, -0.30% | +0.002% | -0.300% |
| lvt_125C_1v95 | prienc | 5,542,802 against 5,542,849 pW, -0.00% | -0.001% | -0.000% |
| lvt_125C_1v95 | cmp4, skewed | 10,735,920 against 10,628,398 pW, +1.01% | +0.001% | +1.011% |
| lvt_125C_1v95 | cmp4, fixed | 6,768,610 against 6,768,708 pW, -0.00% | -0.001% | -0.000% |
| lvt_085C_1v70 (predicted) | alu4 | 4,158,239 against 4,200,737 pW, -1.01% | -0.698% | -0.315% |
| lvt_085C_1v70 (predicted) | prienc | 1,155,639 against 1,163,767 pW, -0.70% | -0.698% | -0.000% |
| lvt_085C_1v70 (predicted) | cmp4, skewed | 2,221,264 against 2,213,937 pW, +0.33% | -0.689% | +1.027% |
| lvt_085C_1v70 (predicted) | cmp4, fixed | 1,377,134 against 1,386,213 pW, -0.65% | -0.655% | -0.000% |
| std_025C_1v80 | tied | 1209.643 against 1209.643 pW, -0.00% | -0.000% | -0.000% |
| lvt_085C_1v70 (predicted) | tied | 232,188 against 233,800 pW, -0.69% | -0.689% | -0.000% |

Every library is timed, so OpenSTA carries each input's duty through the cells, and every row is within 1.6% of its reference. With CI's draw of 64 vectors (`make check JOBS=3` on the same libraries, 2026-12-22) no error of alu4 or the comparator moved by more than 0.002 points (g5v0 alu4, +1.456% against +1.454%), and each 95% interval was within 0.004% of its reference. The largest second part, report_power against the library part, is g5v0 cmp4 with skewed inputs, +1.90%, which holds OpenSTA's independence assumption and its duty wiring (above).

### Whole timed paths

`check LIB --paths --chain FILE.v` times a fixed chain of the library's cells. A chain is a structural netlist of cells named by their base names (`inv_1`), which `check` renames to the library's own, with one input, one output, and every side input tied to a constant so that each stage passes the edge on. `tests/cases/chain.v` runs through inv_1, nand3_1, nor2_4, xor2_1 A with B tied low and then high, a21oi_1 B1 with A1 and A2 tied low, mux2i_1 A0 and buf_1. `chain_g5v0.v` runs through the combinational cells that g5v0 carries, which has no a21oi_1, mux2i_1 or xor2_1, so that no stage is ever skipped. `--paths` reads timing alone, so it takes the timing-only reference library, whose netlists are those of the run whose `report.json` lists it.

OpenSTA runs `idle_leakage_lib/tcl/chain.tcl` with an input transition of 50 ps and a last-stage load of 5 fF, and reports the path from a rising and from a falling input with each stage's delay, slew and load. Wires are ideal, so each stage's load is the next stage's pin capacitance as written. It then writes the chain's SDF, reads it back with no warning and times the chain again, and each path delay must equal the first within half a unit of the SDF's sixth digit a stage. ngspice runs the transistor chain built from the netlists of `char`, with the same ramp (a 20 to 80% transition t is a full-swing ramp of t / 0.6) and load, one transient for each input edge from its operating point, with `char`'s tolerances and the largest step 1/50 of the smallest output slew that OpenSTA reports on the path. Delays run from the input threshold of a stage's input to the output threshold of its output. The gate is OpenSTA's path delay within 10% of ngspice's, for each input edge.

`make paths` runs it on every library of the CI sample, the reference library at 25 C 1.80 V and the predicted lvt library. The figures below are from `make paths JOBS=3` on 2026-12-22, on the libraries of `make sample JOBS=3` of the same day, with the netlists at the kit's sizes. Every path read back from its SDF equal to the figure before it. On the libraries of 40b05aa itself, written without `sdf_cond`, the read-back moved std's paths, with a chain that still held ebufn_2, from 589.470 to 598.199 ps (rising input) and from 630.076 to 667.793 ps (falling).

| Library | Chain | Rising input: OpenSTA, ngspice | Falling input: OpenSTA, ngspice |
|---|---|---|---|
| hvt_025C_1v80 (reference) | chain.v | 571.359, 554.617 ps (+3.02%) | 597.635, 574.921 ps (+3.95%) |
| hvt_125C_1v95 | chain.v | 493.608, 478.510 ps (+3.16%) | 543.460, 521.631 ps (+4.18%) |
| lvt_n40C_1v62 | chain.v | 667.560, 672.993 ps (-0.81%) | 691.519, 681.461 ps (+1.48%) |
| lvt_125C_1v95 | chain.v | 663.092, 657.902 ps (+0.79%) | 714.173, 690.497 ps (+3.43%) |
| std_025C_1v80 | chain.v | 474.310, 462.022 ps (+2.66%) | 519.319, 502.498 ps (+3.35%) |
| g5v0_025C_5v00 | chain_g5v0.v | 312.931, 300.517 ps (+4.13%) | 428.453, 412.264 ps (+3.93%) |
| lvt_085C_1v70 (predicted) | chain.v | 743.373, 743.610 ps (-0.03%) | 790.139, 771.429 ps (+2.43%) |

OpenSTA reads slow on most stages, by a few percent, and every path stays within the bound. `tests/test_paths.py` holds the read-back through `sdf_tolerance` itself, half a unit of the sixth digit a stage, 1.5 fs for three stages of 1 ns units, just inside and just past it, and holds each edge of `tests/cases/chain_skewed.v` (xor2_1 with B tied high, whose output falls in about half the time it rises) to OpenSTA's own edge within the bound and to the other edge by more than three times it, so an exchanged edge shows by about 50%.

A chain through an enabled ebufn_2, `tests/cases/chain_ebufn.v` (inv_1, ebufn_2 A to Z, buf_1), is timed twice on every timed library that holds ebufn_2. OpenSTA adds the capacitance of every pin on a net to the load of its driver, Z's own included, while the tables take their load index as the external load, as signoff's arcs check applies it and as the kit writes its own (design review R27). Z's written capacitance is that of the driver off, the larger of its disabled states, for the bus that the cell may sit on. As written the chain reads 10 to 19% slow, its ebufn_2 stage 16 to 43%, and stands on `signoff/pending` as `ill:paths:chain_ebufn/LIBRARY`, whose reason begins with `tool:` and records each input edge's error (`rising input +N.NN%`, `falling input +N.NN%`). `check --paths --listed signoff/pending` accepts it while each edge stays within one point of its figure and the SDF reads back equal, and fails where the chain meets the bound on both edges, so the row must go. With `--three-state-capacitance-zero` the chain is timed on a copy of the library in the run's work folder whose pins with a `three_state` attribute have `capacitance`, `rise_capacitance` and `fall_capacitance` at 0, and the copy must meet the 10% bound like any chain. The written library is never changed, and the tables are not shifted to fit OpenSTA, because signoff's arcs check would then fail at every load below Z's capacitance. From the same `make paths JOBS=3` of 2026-12-22 (every SDF read back equal):

| Library | Z written | As written: rising input, falling input | ebufn_2 stage | Z at 0: rising input, falling input | ebufn_2 stage |
|---|---|---|---|---|---|
| hvt_025C_1v80 (reference) | 3.085 fF | 206.202 against 187.725 ps, +9.84%; 241.340 against 206.604 ps, +16.81% | +16.48%, +38.30% | 187.972 ps, +0.13%; 204.156 ps, -1.18% | +1.27%, +0.12% |
| hvt_100C_1v80 (reference) | 3.349 fF | 210.301 against 188.722 ps, +11.43%; 234.221 against 200.916 ps, +16.58% | +19.38%, +37.00% | 188.973 ps, +0.13%; 198.082 ps, -1.41% | +1.33%, -0.11% |
| hvt_125C_1v95 | 3.472 fF | 191.174 against 170.163 ps, +12.35%; 208.992 against 180.079 ps, +16.06% | +20.78%, +35.94% | 170.948 ps, +0.46%; 177.856 ps, -1.23% | +1.43%, -0.22% |
| lvt_n40C_1v62 | 5.129 fF | 258.852 against 229.855 ps, +12.62%; 259.580 against 219.611 ps, +18.20% | +18.17%, +42.59% | 234.545 ps, +2.04%; 210.596 ps, -4.10% | +2.30%, -3.51% |
| lvt_125C_1v95 | 6.470 fF | 266.948 against 229.021 ps, +16.56%; 258.365 against 217.459 ps, +18.81% | +24.15%, +42.45% | 233.815 ps, +2.09%; 209.111 ps, -3.84% | +2.03%, -4.68% |
| std_025C_1v80 | 3.194 fF | 179.244 against 161.199 ps, +11.19%; 199.123 against 171.645 ps, +16.01% | +19.56%, +33.12% | 161.508 ps, +0.19%; 168.765 ps, -1.68% | +1.28%, -0.06% |
| g5v0_025C_5v00 | 3.865 fF | 300.165 against 265.232 ps, +13.17%; 305.757 against 269.991 ps, +13.25% | +21.11%, +28.28% | 269.610 ps, +1.65%; 267.978 ps, -0.75% | +2.11%, -0.33% |
| lvt_085C_1v70 (predicted) | 6.056 fF | 292.168 against 253.775 ps, +15.13%; 286.281 against 239.743 ps, +19.41% | +22.40%, +43.46% | 258.155 ps, +1.73%; 229.322 ps, -4.35% | +2.02%, -4.03% |

The ngspice figures are the same both ways, because the transistor chain does not change. On hvt 25 C the rising input is 0.16 points inside the bound as written, and the row stands for the falling one.

### Three-state bus

`tests/cases/ebufn_bus.v` puts two ebufn_2 on one net, enabled by one input and its inverse through inv_1, so that exactly one drives. The logic simulation takes a bus net's level from its one enabled driver and fails a vector in which two drive it or none does. A disabled ebufn_2 is written at the mean of its two Z levels, and the report adds the part of the difference that the level the bus really holds makes: each disabled instance's figure at that level less the mean of the two, both from `leakage.csv` (a disabled state's figure includes the held source's V x I, design review R21). `make check` runs the bus with the data inputs at a duty of 0.5 and of 0.9 (`ebufn_bus_050.txt`, `ebufn_bus_090.txt`, the enable at 0.3) on every library of the CI sample that holds ebufn_2. A miss stands on `signoff/pending` as `ill:check:TOP/LIBRARY/DUTY` with its measured error (`report_power +N.NN% from ngspice`, given once) and cause, which `check --listed signoff/pending` accepts while the measured error stays within one point, a tenth of the 10% bound, of the row's figure. The cell is not changed to make it pass. A listed case that passes, a row that does not give its figure once, and an error that has moved more than one point each fail, so the row must go or be measured again.

The figures, from the same `make check JOBS=3` of 2026-12-22 (3 workers split the 8 vectors into 3 decks, and with the 2 decks of CI the references can differ in the sixth digit):

| Library | Data duty 0.5: report_power against ngspice | Data duty 0.9 | Held-level part at 0.9 |
|---|---|---|---|
| g5v0_025C_5v00 | 118.401 against 118.387 pW, +0.01% | 109.907 against 113.313 pW, -3.01% | +3.014% |
| hvt_125C_1v95 | 438.834 against 438.834 pW, +0.00% | 458.704 against 423.979 pW, +8.19% | -8.190% |
| lvt_n40C_1v62 | 57.845 against 57.844 pW, +0.00% | 59.371 against 48.898 pW, +21.42%, listed | -21.418% |
| lvt_125C_1v95 | 1,402,097 against 1,402,028 pW, +0.00% | 1,459,466 against 1,212,233 pW, +20.39%, listed | -20.394% |
| std_025C_1v80 | 1148.618 against 1148.614 pW, +0.00% | 977.408 against 833.709 pW, +17.24%, listed | -17.236% |
| lvt_085C_1v70 (predicted) | 291,363 against 293,436 pW, -0.71% | 302,337 against 252,954 pW, +19.52%, listed | -20.379% |

At a data duty of 0.5 the held level's part is zero, as it must be. What remains there is, on the predicted library, its interpolated values against direct runs. At 0.9 the held level makes the whole of each difference, and the four libraries whose disabled Z levels differ most miss the bound.

## Compare

`compare LIB --kit sky130_fd_sc_hd` reads one flavour and corner, named by the library's file name, from `leakage.csv` in its folder, so a cell that the kit median left out and a library that it left unwritten (hvt at 25 C and 100 C 1.80 V) are covered too. The report says which cells the library holds and which it does not. A state that failed in `char`, or whose power is not a positive number, fails `compare` with its line, as it fails `predict`, and so does a `leakage.csv` without the columns that `compare` reads or with a row that does not match its header. Where the library file exists, it must hold exactly what the written column of `leakage.csv` gives, both ways: every written cell and state must be a group of the library, every group of the library a written state, and each value must equal the written one within its seven digits, states matched by their minterm. A library file that is missing where `leakage.csv` gives written values fails too. A kit cell library that the machine lacks (the tests use `nokit`), a timing-only reference library, a name that gives no corner and a folder without `leakage.csv` or `report.json` fail with their messages.

The kit's corners are those that the cell file of the run lists under `kit_corners` (25 C and 100 C, 1.80 V), read from the cell file that `report.json` names, as `char` decides them, and `--kit` must name that cell file's cell library. At such a corner a kit Liberty that is missing fails, and each cell is matched to the kit's cell of its base name and each state to the kit's state of the same minterm, both `when` strings parsed as boolean expressions, every minterm paired exactly once on each side. Each cell gets a text histogram of ours / kit in bins of a factor of 2, labelled by their powers of 2 (`[2^-1, 2^0)` holds ratios from 0.5 up to 1) and aligned, the median of |ours - kit| / kit and the median of the signed error, and the flavour gets the same over every state. Where `report.json` says that the flavour has the kit's devices (`kit_devices`), the 25% median gate applies: a cell that the library holds must be within it on its written values, or `compare` exits non-zero and names it, and the cells that `char`'s kit median left out are listed with their medians. Other flavours get the histograms and a line saying that their devices differ. At every corner, written or not and a kit corner or not, `compare` names the most and the least leaky state of each cell and of the flavour, and, over the written libraries of the same flavour in the folder, each cell's corners of highest and lowest `cell_leakage_power`. At any other corner a plain line says that no kit comparison was made there. `--json FILE` writes the same figures, with the cells written and not written, the cells left out and any failure.

From `compare` on the libraries of `make sample JOBS=6` of 2026-12-22, with the netlists at the kit's sizes:

| Library | Against the kit | Most leaky state | Least leaky state |
|---|---|---|---|
| hvt 25 C 1.80 V (not written) | median 43.2% over every state, a21oi_1 alone within 25% | nor2_4 !A&B, 10.9 pW | nand3_1 !A&!B&!C, 0.05586 pW |
| hvt 100 C 1.80 V (not written) | median 95.9%, no cell within 25% | nor2_4 !A&!B, 121.9 pW | nand3_1 !A&!B&!C, 0.9247 pW |
| hvt 125 C 1.95 V | no kit corner | nor2_4 !A&!B, 430.9 pW | nand3_1 !A&!B&!C, 3.156 pW |
| std 25 C 1.80 V | median 6435% over every state, devices differ, no gate | nor2_4 !A&B, 2018 pW | nand3_1 !A&!B&!C, 0.05586 pW |
| lvt -40 C 1.62 V | no kit corner | nor2_4 !A&B, 71.08 pW | nand3_1 !A&!B&!C, 0.02397 pW |
| lvt 125 C 1.95 V | no kit corner | nor2_4 !A&B, 1.609 uW | nand3_1 !A&!B&!C, 32.38 pW |
| g5v0 25 C 5.0 V | no kit corner | nor2_4 !A&!B, 221.7 pW | nor2_4 A&!B, 0.8508 pW |

The hvt medians equal those that `char` listed for the same corners (`tests/test_compare.py`). In the CI sample every lvt cell leaks most at 125 C 1.95 V and least at -40 C 1.62 V, and the other flavours have one written library each.

## Sign-off

`make signoff` checks `signoff/pending` (`python -m idle_leakage_lib.pending`, which fails on a project row that names an accuracy gate unless the row lists what a gate left out of a written library) and runs signoff on the eight configurations of CI, each of one flavour and corner, so that every library the sample writes is judged: `hvt.toml` and `hvt_100C.toml` (the kit's corners, 25 C and 100 C 1.80 V, each on its timing-only reference library), `hvt_hot.toml` (125 C 1.95 V), `std.toml` (25 C 1.80 V), `g5v0.toml` (25 C 5.0 V), `lvt.toml` (-40 C 1.62 V), `lvt_hot.toml` (125 C 1.95 V) and `predicted.toml` (the predicted lvt library at 85 C 1.70 V). The hvt configurations leave `netlist` unset, so signoff plays back the kit's own SPICE netlists; the others set it to the netlists that `char` or `predict` wrote. signoff judges each timing table at a grid point and between points within 5% or 2 ps, and leakage and capacitance within a factor of 1.35 only. Its reference check compares the hvt tables at the kit's corners with the kit's shipped tables, a median error of at most 25% for plain netlists. `hvt.toml` and `hvt_100C.toml` have no `[models]` section. Their reference libraries hold no leakage groups, so signoff's arcs check has no leakage state to compare there, and declaring leakage under `[models] differs` fails, since signoff then meets no such entry. hvt's leakage is compared in `hvt_hot.toml`, on the product library at 125 C 1.95 V. The kit ships no Liberty for that corner, so the kit median does not judge it.

`hvt_hot.toml` holds the planted faults. Each is a patch in `tests/faults/` that signoff applies to a copy of the project. `tests/test_faults.py` checks that each patch applies to the tree at its own lines, with `git apply --check` and with `patch --dry-run --fuzz=0` and no offset, so a fault that has drifted from the code it breaks fails the unit tests. The two Liberty-writer faults are listed twice: once for signoff's own leakage comparison, after `make fault-library` rewrites the hvt 125 C 1.95 V library without playback, and once for playback, through `make fault-playback`. The nor2_4 length fault and the enable-edge fault are built by `make fault-library` too, which times every cell of that corner: the copy of the build that signoff makes holds the sample's stored runs, so only the decks that a patch changes run again (nor2_4's, for the length fault). The enable-edge fault must be caught by the writer, which writes the library on a clean copy.

| Fault | Patch | Caught by |
|---|---|---|
| the `when` of hvt nand3_1's all-high state names A&B&!C | `when_literal.patch` | signoff arcs on nand3_1's A&B&!C leakage, and playback (237.6 pW written, 41.5 pW played back at 125 C 1.95 V) |
| `leakage_power_unit` written as 1pW while the values stay in nW | `nanowatt_values.patch` | signoff arcs on the first leakage state it compares, and playback of every cell |
| the first PMOS of nor2_4 written with twice its length in the retargeted netlist | `nor2_4_length.patch` | signoff arcs on nor2_4's A to Y rise delay at hvt 125 C 1.95 V, where signoff plays back the kit's netlist (854 ps in the table against 556.8 ps) |
| each `three_state_enable` table written under the other output edge | `enable_edge.patch` | the Liberty writer's edge check, through `make fault-library` (ebufn_2 timed at hvt 125 C 1.95 V): "three_state_enable when !A holds cell_rise, rise_transition, but its function gives the fall edge there". signoff's arcs check passes that library, noting only that no input sequence shows those arcs, and `signoff/pending` holds that as `ill:tools:three-state-edge` |
| compare's worst-corner report names each cell's coolest corner as the one that leaks most, and its hottest as the least | `hot_cold.patch` | `tests/test_compare.py` through `make fault-compare`, on the CI sample's lvt libraries at -40 C 1.62 V and 125 C 1.95 V read through the Liberty reader: "compare names n40C_1v62 as the leakiest corner of ill_lvt__inv_1, where 125C_1v95 leaks more" |
| after a fine pass whose window from its neighbours missed the edge, the same edge of the next point takes its window from neighbours again instead of the coarse pass | `window_after_miss.patch` | `tests/test_timing.py` through `make fault-window`, on hvt inv_1 at 25 C 1.80 V with a planted too-short window at 50 ps and 100 fF: "edge 1 of point 2 took ['near'], not the coarse pass after the missed window" (run by hand on a patched copy, 2026-12-21) |

## Results

From `make sample JOBS=6`, run on 2026-12-22 with the netlists at the kit's sizes: `cell_leakage_power`, the mean over states, in pW. Each state's figure is the sum over VPWR and VPB at gmin 1e-20 S, from the deck that `leakage.csv` names. The hvt libraries at 25 C and 100 C, 1.80 V, are not written, because the kit median leaves out all but a21oi_1 at 25 C and every cell at 100 C (below).

| Cell | hvt 125 C 1.95 V | lvt -40 C 1.62 V | lvt 125 C 1.95 V | std 25 C 1.80 V | g5v0 25 C 5.0 V |
|---|---|---|---|---|---|
| inv_1 | 66.53 | 8.898 | 205002 | 252.3 | 14.42 |
| buf_1 | 113.6 | 15.27 | 368972 | 337.1 | 27.85 |
| nand3_1 | 49.62 | 6.701 | 153592 | 189.3 | 10.26 |
| nor2_4 | 261.5 | 34.65 | 818363 | 725.0 | 57.84 |
| a21oi_1 | 79.88 | 10.78 | 250917 | 240.4 | |
| mux2i_1 | 163.9 | 22.02 | 510210 | 559.7 | |
| xor2_1 | 164.3 | 20.61 | 476833 | 406.8 | |
| ebufn_2 | 188.7 | 26.25 | 639466 | 498.6 | 49.33 |

Kit median of the hvt flavour in the same run, the median over states of |ours - kit| / kit against the kit's shipped tt Liberty:

| Corner | All eight cells | Cells kept (each within 25%) | Median over the kept cells | Library |
|---|---|---|---|---|
| tt_025C_1v80 | 43.2% | a21oi_1 (20.5%) | 20.5% | not written |
| tt_100C_1v80 | 95.9% | none | | not written |

Timing against the kit's tables, from `signoff run signoff/hvt.toml` on the reference libraries of that `make sample` (2026-12-20). signoff's reference check gives the median of |ours - kit| / |kit| over every table entry of a corner, against a 25% bound for plain netlists; `studies/kit_timing/reference_medians.py` splits its `models/reference.CORNER.csv` by cell, and its median over every entry equals signoff's at both corners. The bias is the median of the signed error: every cell's delays and slews are short of the kit's.

| | tt_025C_1v80 median | bias | tt_100C_1v80 median | bias |
|---|---|---|---|---|
| every entry (signoff) | 9.41% (11,148 entries) | -8.00% | 9.93% (11,436 entries) | -9.07% |
| delays | 9.45% | -8.52% | 10.50% | -9.79% |
| slews | 9.39% | -7.43% | 9.34% | -8.37% |
| inv_1 | 11.24% | -2.47% | 11.15% | -3.56% |
| buf_1 | 12.17% | -8.30% | 12.03% | -12.03% |
| nand3_1 | 7.54% | -2.15% | 7.15% | -3.45% |
| nor2_4 | 11.56% | -11.56% | 12.38% | -12.38% |
| a21oi_1 | 8.63% | -8.52% | 10.07% | -10.07% |
| mux2i_1 | 10.36% | -9.84% | 9.74% | -9.28% |
| xor2_1 | 10.24% | -9.89% | 11.49% | -11.49% |
| ebufn_2 | 5.82% | -2.93% | 6.75% | -4.06% |

The same run's arcs check passed 418 of 418 items over the two corners.

The note "Leakage against the kit's shipped Liberty" (in `doc/`) gives each cell's median and the studies of the kit's set-up: its leakage model variants, junction geometry, the pins summed, temperature, state labels and the kit's own consistency. None reproduces the kit within 25%, so no other set-up is offered.

Timing from `make sample JOBS=3` of 2026-12-22, which times every cell at all seven corners of the sample and the predicted library, with the netlists at the kit's sizes and the committed indices. Every side state is its own group, since no two agreed within 2.5% or 1 ps everywhere. The worst unseen point of each cell is given as a share of its bound (5% or 2 ps), from the runs that `report.json` names under `timing`.

| Library | Cell | Arcs | Groups | Worst unseen point | Where |
|---|---|---|---|---|---|
| hvt_025C_1v80 (reference) | inv_1 | 1 | 1 | 0.58 | A to Y, cell_fall |
| hvt_025C_1v80 (reference) | buf_1 | 1 | 1 | 0.56 | A to X, cell_rise |
| hvt_025C_1v80 (reference) | nand3_1 | 3 | 3 | 0.54 | A to Y, cell_fall |
| hvt_025C_1v80 (reference) | nor2_4 | 2 | 2 | 0.62 | B to Y, cell_fall |
| hvt_025C_1v80 (reference) | a21oi_1 | 5 | 5 | 0.51 | B1 to Y when !A1&!A2, cell_fall |
| hvt_025C_1v80 (reference) | mux2i_1 | 6 | 6 | 0.69 | A0 to Y when A1&!S, cell_fall |
| hvt_025C_1v80 (reference) | xor2_1 | 4 | 4 | 0.55 | B to X when A, fall_transition |
| hvt_025C_1v80 (reference) | ebufn_2 | 5 | 5 | 0.40 | TE_B to Z three_state_disable when !A, cell_rise |
| hvt_100C_1v80 (reference) | inv_1 | 1 | 1 | 0.50 | A to Y, cell_fall |
| hvt_100C_1v80 (reference) | buf_1 | 1 | 1 | 0.48 | A to X, cell_rise |
| hvt_100C_1v80 (reference) | nand3_1 | 3 | 3 | 0.49 | A to Y, cell_fall |
| hvt_100C_1v80 (reference) | nor2_4 | 2 | 2 | 0.52 | B to Y, cell_fall |
| hvt_100C_1v80 (reference) | a21oi_1 | 5 | 5 | 0.51 | B1 to Y when !A1&A2, cell_fall |
| hvt_100C_1v80 (reference) | mux2i_1 | 6 | 6 | 0.47 | A0 to Y when A1&!S, cell_fall |
| hvt_100C_1v80 (reference) | xor2_1 | 4 | 4 | 0.51 | B to X when A, cell_fall |
| hvt_100C_1v80 (reference) | ebufn_2 | 5 | 5 | 0.43 | TE_B to Z three_state_disable when A, fall_transition |
| hvt_125C_1v95 | inv_1 | 1 | 1 | 0.51 | A to Y, cell_fall |
| hvt_125C_1v95 | buf_1 | 1 | 1 | 0.56 | A to X, cell_rise |
| hvt_125C_1v95 | nand3_1 | 3 | 3 | 0.47 | A to Y, cell_fall |
| hvt_125C_1v95 | nor2_4 | 2 | 2 | 0.53 | B to Y, rise_transition |
| hvt_125C_1v95 | a21oi_1 | 5 | 5 | 0.54 | B1 to Y when !A1&A2, cell_fall |
| hvt_125C_1v95 | mux2i_1 | 6 | 6 | 0.47 | A0 to Y when A1&!S, cell_fall |
| hvt_125C_1v95 | xor2_1 | 4 | 4 | 0.51 | B to X when A, cell_fall |
| hvt_125C_1v95 | ebufn_2 | 5 | 5 | 0.74 | TE_B to Z three_state_enable when A, cell_rise |
| lvt_n40C_1v62 | inv_1 | 1 | 1 | 0.35 | A to Y, cell_fall |
| lvt_n40C_1v62 | buf_1 | 1 | 1 | 0.43 | A to X, rise_transition |
| lvt_n40C_1v62 | nand3_1 | 3 | 3 | 0.58 | A to Y, cell_rise |
| lvt_n40C_1v62 | nor2_4 | 2 | 2 | 0.56 | B to Y, rise_transition |
| lvt_n40C_1v62 | a21oi_1 | 5 | 5 | 0.53 | B1 to Y when A1&!A2, rise_transition |
| lvt_n40C_1v62 | mux2i_1 | 6 | 6 | 0.47 | A0 to Y when A1&!S, cell_fall |
| lvt_n40C_1v62 | xor2_1 | 4 | 4 | 0.48 | B to X when !A, fall_transition |
| lvt_n40C_1v62 | ebufn_2 | 5 | 5 | 0.66 | TE_B to Z three_state_enable when A, cell_rise |
| lvt_125C_1v95 | inv_1 | 1 | 1 | 0.59 | A to Y, cell_fall |
| lvt_125C_1v95 | buf_1 | 1 | 1 | 0.46 | A to X, cell_rise |
| lvt_125C_1v95 | nand3_1 | 3 | 3 | 0.45 | A to Y, cell_fall |
| lvt_125C_1v95 | nor2_4 | 2 | 2 | 0.58 | B to Y, cell_fall |
| lvt_125C_1v95 | a21oi_1 | 5 | 5 | 0.65 | B1 to Y when !A1&A2, cell_fall |
| lvt_125C_1v95 | mux2i_1 | 6 | 6 | 0.74 | A1 to Y when A0&S, cell_fall |
| lvt_125C_1v95 | xor2_1 | 4 | 4 | 0.64 | B to X when !A, cell_rise |
| lvt_125C_1v95 | ebufn_2 | 5 | 5 | 0.85 | TE_B to Z three_state_enable when A, cell_rise |
| std_025C_1v80 | inv_1 | 1 | 1 | 0.57 | A to Y, cell_fall |
| std_025C_1v80 | buf_1 | 1 | 1 | 0.53 | A to X, cell_rise |
| std_025C_1v80 | nand3_1 | 3 | 3 | 0.72 | A to Y, cell_rise |
| std_025C_1v80 | nor2_4 | 2 | 2 | 0.38 | B to Y, cell_fall |
| std_025C_1v80 | a21oi_1 | 5 | 5 | 0.60 | B1 to Y when !A1&A2, cell_fall |
| std_025C_1v80 | mux2i_1 | 6 | 6 | 0.51 | A0 to Y when A1&!S, cell_fall |
| std_025C_1v80 | xor2_1 | 4 | 4 | 0.63 | B to X when A, cell_fall |
| std_025C_1v80 | ebufn_2 | 5 | 5 | 0.61 | TE_B to Z three_state_enable when A, cell_rise |
| g5v0_025C_5v00 | inv_1 | 1 | 1 | 0.71 | A to Y, cell_fall |
| g5v0_025C_5v00 | buf_1 | 1 | 1 | 0.57 | A to X, cell_rise |
| g5v0_025C_5v00 | nand3_1 | 3 | 3 | 0.59 | A to Y, cell_rise |
| g5v0_025C_5v00 | nor2_4 | 2 | 2 | 0.73 | B to Y, cell_fall |
| g5v0_025C_5v00 | ebufn_2 | 5 | 5 | 0.67 | TE_B to Z three_state_enable when A, cell_rise |
| lvt_085C_1v70 (predicted) | inv_1 | 1 | 1 | 0.48 | A to Y, rise_transition |
| lvt_085C_1v70 (predicted) | buf_1 | 1 | 1 | 0.42 | A to X, rise_transition |
| lvt_085C_1v70 (predicted) | nand3_1 | 3 | 3 | 0.54 | A to Y, cell_rise |
| lvt_085C_1v70 (predicted) | nor2_4 | 2 | 2 | 0.53 | B to Y, cell_fall |
| lvt_085C_1v70 (predicted) | a21oi_1 | 5 | 5 | 0.53 | B1 to Y when A1&!A2, rise_transition |
| lvt_085C_1v70 (predicted) | mux2i_1 | 6 | 6 | 0.48 | A0 to Y when A1&!S, cell_fall |
| lvt_085C_1v70 (predicted) | xor2_1 | 4 | 4 | 0.51 | B to X when !A, fall_transition |
| lvt_085C_1v70 (predicted) | ebufn_2 | 5 | 5 | 0.88 | TE_B to Z three_state_enable when A, cell_rise |

Each three-state group's worst unseen point, as a share of its bound, from the `report.json` of the run that gives its library's rows above (`group_gates` under `timing`):

| Library | Group | Worst unseen point | Where | Pull |
|---|---|---|---|---|
| hvt_125C_1v95 | three_state_enable when A | 0.74 | cell_rise at 1252 ps, 1.647 fF: -22.93 ps in the table against -21.45 ps |  |
| hvt_125C_1v95 | three_state_enable when !A | 0.30 | cell_fall at 93.91 ps, 0.8245 fF |  |
| hvt_125C_1v95 | three_state_disable when A | 0.51 | fall_transition at 41.56 ps | 6662 ohm to VGND |
| hvt_125C_1v95 | three_state_disable when !A | 0.33 | cell_rise at 93.91 ps | 3055 ohm to VPWR |
| lvt_n40C_1v62 | three_state_enable when A | 0.66 | cell_rise at 757 ps, 2.038 fF: 38.97 ps in the table against 40.29 ps |  |
| lvt_n40C_1v62 | three_state_enable when !A | 0.14 | cell_fall at 239.4 ps, 0.809 fF |  |
| lvt_n40C_1v62 | three_state_disable when A | 0.14 | cell_fall at 18.4 ps | 7391 ohm to VGND |
| lvt_n40C_1v62 | three_state_disable when !A | 0.16 | cell_rise at 239.4 ps | 2284 ohm to VPWR |
| lvt_125C_1v95 | three_state_enable when A | 0.85 | cell_rise at 757 ps, 6.739 fF: -41.89 ps in the table against -40.19 ps |  |
| lvt_125C_1v95 | three_state_enable when !A | 0.09 | fall_transition at 106 ps, 6.739 fF |  |
| lvt_125C_1v95 | three_state_disable when A | 0.25 | fall_transition at 39.79 ps | 6938 ohm to VGND |
| lvt_125C_1v95 | three_state_disable when !A | 0.19 | rise_transition at 39.79 ps | 2538 ohm to VPWR |
| std_025C_1v80 | three_state_enable when A | 0.61 | cell_rise at 1376 ps, 0.802 fF: -11.09 ps in the table against -9.86 ps |  |
| std_025C_1v80 | three_state_enable when !A | 0.34 | cell_fall at 93.91 ps, 0.802 fF |  |
| std_025C_1v80 | three_state_disable when A | 0.29 | fall_transition at 8.145 ps | 6533 ohm to VGND |
| std_025C_1v80 | three_state_disable when !A | 0.36 | cell_rise at 93.91 ps | 2826 ohm to VPWR |
| g5v0_025C_5v00 | three_state_enable when A | 0.67 | cell_rise at 581.9 ps, 4.034 fF: -5.00 ps in the table against -3.66 ps |  |
| g5v0_025C_5v00 | three_state_enable when !A | 0.13 | cell_fall at 8.145 ps, 1.68 fF |  |
| g5v0_025C_5v00 | three_state_disable when A | 0.17 | fall_transition at 18.4 ps | 8376 ohm to VGND |
| g5v0_025C_5v00 | three_state_disable when !A | 0.34 | rise_transition at 46.91 ps | 4678 ohm to VPWR |

ebufn_2's Z with the driver off, in each disabled state, from `make sample JOBS=6` of 2026-12-22 with the netlists at the kit's sizes (`capacitance` in its `report.json`, fF, mean of rise and fall):

| Library | !A&TE_B | A&TE_B (written) |
|---|---|---|
| hvt_125C_1v95 | 2.672 | 3.472 |
| lvt_n40C_1v62 | 2.122 | 5.129 |
| std_025C_1v80 | 2.503 | 3.194 |
| lvt_125C_1v95 | 2.431 | 6.470 |
| g5v0_025C_5v00 | 2.928 | 3.865 |

A&TE_B is the larger at every corner of the default grid too, from 2.697 fF (hvt -40 C 1.62 V) to 6.470 fF (lvt 125 C 1.95 V). `tests/test_capacitance.py` checks the written state against a second simulation, a small-signal capacitance of Z at 1 MHz over the swing for hvt at 25 C 1.80 V. With A high the written 3.086 fF (3.175 rising, 2.996 falling) is within 2.5% and 3.3% of the small-signal mean of 3.099 fF, and at mid-rail the small-signal figure, 3.375 fF, is within 5.9% and 11.2% against a 15% bound. With A low, Z's small-signal figure falls from 3.84 fF at 0 V to 1.0 fF above 1.3 V with its knee near 0.9 V. Its mean over the swing, 2.618 fF, is within 2.4% of the charge-over-swing figure of 2.555 fF, but at mid-rail it reads 3.114 fF, 17.9% away against the 15% bound. That case is kept as a listed miss on `signoff/pending`.

The `.ci/run` of 2026-12-21 on a clean clone of the commit that timed hvt at both of the kit's corners, pinned to 2 cores with an empty HOME, passed in 3051 s (50 min 51 s): `make sample` took 2504.6 s wall with 2 workers and 4888.0 s of ngspice CPU over 30,343 timing points, the unit tests 242 s and signoff's five configurations with the faults about 5 minutes. Timing the two kit corners cost about 1,190 s of wall time on 2 cores, so hvt 100 C's timing moved to the release run. The `.ci/run` of 2026-12-20 on a clean clone of the commit that timed g5v0 (chgtol 1e-14, a stalled deck run again at a finer step), pinned to 2 cores with an empty HOME, passed in 1779 s (29 min 39 s). Its `make sample` took 1317.1 s wall with 2 workers and 2567.7 s of ngspice CPU, of which timing took 2433.9 s over 17,449 points, 0.139 s a point; no deck stalled, and the longest transient took 3,712 time points of the 12,000 allowed. The run before it, with every edge from DC but chgtol 1e-16 and g5v0 untimed, took 1960 s and 0.191 s a point over 14,281 points, and the one before that, on the two-edge form, 2014 s and 0.210 s a point. Every state passed playback (180 states), and the worst state against its bound in each flavour was within 0.23% (g5v0 nor2_4 A&B at 25 C 5.0 V, 4.312 pW written and 4.322 pW played back).

`benchmarks/char_speed.py -j 2` on the report of a `make sample` of 2026-12-20 with every edge from DC (6 workers on 8 cores, no stored runs), pinned to 2 cores, on the same day. This was before chgtol went from 1e-16 to 1e-14, which made a CI point about a quarter cheaper (0.139 against 0.191 s in the two 2-core CI runs above), and the benchmark was not run again after it. Each transient row is nine points (5 ps, 0.1 ns and 1.5 ns by 0.5, 5 and 50 fF), run three times each way:

| Figure | CPU |
|---|---|
| loading the FET model subset | 0.136 s a process |
| one operating point (hvt nand3_1, 8 states x 5 gmin stages) | 15.9 ms |

| Transient point, CPU a point | each edge from DC (char) | two edges a transient (before) | step tied to the ramp as well | one process a point |
|---|---|---|---|---|
| hvt inv_1 A to Y, 25 C 1.80 V | 0.091 s | 0.095 s (0.95 times; tables apart by up to 0.03%) | 0.154 s (1.70 times; 0.041%) | 0.256 s |
| std xor2_1 A to X with B low, 25 C 1.80 V | 0.367 s | 0.476 s (0.77 times; 1.80%) | 0.813 s (2.21 times; 0.012%) | 0.653 s |
| hvt nor2_4 A to Y with B low, 125 C 1.95 V | 0.433 s | 0.432 s (1.00 times; 5.76%) | 0.594 s (1.37 times; 0.037%) | 0.703 s |

The ratios are of CPU with each edge from DC over the other form. Over the whole CI sample, timing took 2592.6 CPU-s for 14,281 points (0.182 s a point) with each edge from DC, against 3224.7 CPU-s (0.226 s a point) in the two-edge form's `make sample` of the same day, with the same 6 workers, about 0.8 times. A first run of the new form that day, with a count of 200,000, took 2848.9 CPU-s, so runs of the same decks differ by about 10%.

The window forms, side by side: `benchmarks/char_speed.py -j 2 --report REPORT` on 2026-12-21, on the code of this change, with REPORT the `report.json` of a `make sample` of it in a copy of the tree, pinned to 2 cores while a `pytest` run held 4 others. It runs every point of six arcs at their committed indices, grid and centres as `char` runs them, once with a coarse pass at every point and once with windows from neighbours (both with 3 output transitions of settling), each form's runs measured apart, and gives each arc's largest move between the forms and the same figure run alone at a quarter of the step rule set from that point's own transitions. Both forms used the same 1,751 points:

| Form | CPU a table point | Time points a table point |
|---|---|---|
| a coarse pass at every point | 0.1322 s | 1210 |
| windows from neighbours | 0.1005 s (0.76 times) | 1046 |

| Arc | Time points, coarse pass / neighbours | Windows missed | Largest move, coarse pass to neighbours | At a quarter of the step rule |
|---|---|---|---|---|
| hvt inv_1 25 C 1.80 V A to Y | 350,111 / 261,340 | 2 of 568 edges | rise_transition at 942.7 ps and 0.5 fF, 99.3582 to 99.2483 ps | 99.2411 ps |
| std xor2_1 25 C 1.80 V A to X with B high | 172,460 / 126,255 | 0 of 286 | fall_transition at 942.7 ps and 0.5 fF, 98.4419 to 98.3859 ps | 98.3757 ps |
| hvt nor2_4 125 C 1.95 V A to Y with B low | 502,730 / 363,545 | 0 of 784 | rise_transition at 1221 ps and 0.5 fF, 136.0598 to 135.7025 ps | 135.6730 ps |
| g5v0 nand3_1 25 C 5.0 V A to Y | 198,292 / 118,090 | 0 of 346 | rise_transition at 1500 ps and 0.5 fF, 243.1705 to 242.9572 ps | 242.8597 ps |
| lvt ebufn_2 -40 C 1.62 V three_state_enable when !A | 855,626 / 897,248 | 0 of 722 | fall_transition at 1149 ps and 0.5 fF, 22.3305 to 21.6451 ps | 21.6437 ps |
| lvt ebufn_2 -40 C 1.62 V three_state_disable when !A | 39,511 / 65,293 | 0 of 37 | rise_transition at 1004 ps, 128.2872 to 128.1452 ps | 128.1434 ps |

The enable and disable arcs take more time points with windows from neighbours: their coarse pass overestimated the output transition most (up to 13 times at slow inputs), so the coarse-pass form stepped them far coarser than the step rule.

| CI part (pinned 2-core `.ci/run` of 2026-12-21, commit c5da171) | Count | CPU | Wall on 2 cores |
|---|---|---|---|
| timing in `make sample` | 17,371 points of hvt 25 C, hvt 125 C (four cells), std 25 C and g5v0 25 C | 1968.2 s | 1004.0 s |
| leakage, pin capacitance, size checks and playback in `make sample` | 7 libraries | 103.9 s | 57.6 s |
| `make grid`: the refined leakage grid, lowest and nominal supply, leakage alone | 552 cell-corners and their third points | 562.4 s | 294.8 s |
| `make grid`: the midpoint gate's fixed subset | 1,460 states at 43 midpoints | 98.8 s | 52.7 s |
| `make predicted`: lvt 85 C 1.70 V, every cell timed, against runs and playback | 8,417 timing points | 929.8 s | 482.5 s |
| set-up, unit tests (811 passed and 3 listed misses; the plain install among them), mapping and signoff on five configurations (six planted faults) | | | 493 s, the rest of the 2385 s |

The same parts at 08c5de3, with five cells of the predicted library timed, took 1253.1, 71.8, 366.7, 65.7, 244.7 (3,827 timing points) and 565 s.

The default grid, `idle-leakage-lib char -j 5 --playback` run as a new user (`make .venv/bin/idle-leakage-lib` and then the command, with an empty HOME) in a fresh clone of the commit that added predicted libraries, on 2026-12-21 with no stored runs, pinned to 5 cores while a CI run held 2 others, exited 0 in 1232 s with the install; `char` itself took 1170.1 s wall and 5531.0 s of ngspice CPU. It refined the grid to the temperatures and supplies in the note "Leakage between grid corners", exactly as the run that note names, wrote 160 of the 162 libraries, all but hvt at 25 C and 100 C, 1.80 V, which the kit median leaves unwritten, and played back all 5,200 states of them, every one within its bound (worst g5v0 nand3_1 A&B&C at 0 C 5.0 V, 3.100 pW written and 3.119 pW played back, -0.61%). `idle-leakage-lib predict build/lib --against-runs -j 5` on it then exited 0 in 280.3 s (1155.6 CPU-s): 12,260 states at 380 midpoints, none over the bound, with the same worst states and doubling temperatures as that note.
