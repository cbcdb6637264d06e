# idle-leakage-lib

idle-leakage-lib characterises the state-dependent leakage of small sky130_fd_sc_hd cells in ngspice and writes it as Liberty that OpenSTA and Yosys read. Each cell is read from the kit's CDL, retargeted onto one threshold flavour of the sky130_fd_pr models, and simulated at every input state. Every leakage and capacitance figure in a written library comes from the project's own ngspice runs. Cell area is read from the kit's LEF, and the units, thresholds and derate of the header from the kit's tt_025C_1v80 Liberty.

The command is `idle-leakage-lib` with the subcommand `char`. `predict`, `check` and `compare` are not built yet, and `signoff/pending` lists them with everything else of the specification that is still open.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (Python 3.11, the sky130A kit under `$PDK_ROOT`, the tools below on PATH):

    make sample      # venv, install, and char on the embedded default sample
    make test        # the above, then the unit tests and signoff on both configurations

`make sample` runs

    idle-leakage-lib char --cells cells/flavours.yaml --temps 25 --vdd 1.8 --out build/lib

and writes `build/lib/hvt_025C_1v80.lib`, `build/lib/lvt_025C_1v80.lib`, the measurement table `leakage.csv`, the retargeted netlists under `netlists/` and `report.json`. Without `--temps` and `--vdd` it runs -40, 25, 100 and 125 C on each flavour's own supply grid from `cells/flavours.yaml`. `-j` sets the number of ngspice workers (default: the number of cores). The command exits non-zero when any run, state or library fails, and a library of the run's grid that fails is removed, so no library of an earlier run is left at its path.

Every ngspice run gets its own folder, `build/runs/NAME@KEY`, which keeps the deck and its log. `leakage.csv` names each state's run that way. A stored log is reused when the deck, the ngspice version and every model file it loads are unchanged, and it is judged again by the current log and state rules each time. One `char` at a time may use a build folder, and a second one refuses to start.

CI runs `.ci/run`, which checks for the tools and runs `make test`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every measurement; each run folder gets a `.spiceinit` with `set num_threads=1` |
| OpenSTA (`sta`) | reads the libraries; the report_power probes in the tests |
| Yosys | reads the libraries |
| Icarus Verilog | runs the kit's Verilog models in the function test |
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |

Python packages, from PyPI: liberty-parser (the kit Liberty header and pg_pin groups), PyYAML and pytest. numpy and scipy join when the fitting code that imports them is written.

## How a state is measured

- One deck holds every input state of a cell as its own instance with its own sources, so the models load once.
- The deck reaches each operating point through a two-point `.dc` sweep and reads currents with `.measure dc ... at=0`.
- gmin steps down from 1e-12 to 1e-20 S, and abstol follows it down to 1e-16 A.
- Each deck sets its iteration counts (`itl1=100 itl2=50 itl4=10 gminsteps=10 srcsteps=10`), so a run that can't converge ends the same way on every machine. A run still going after 3600 s is stopped by a guard against a hung process, and it fails.
- A log that shows a stepping failure, a transient-op fallback, a measure line that does not read as a number, a missing measure or no final line fails the whole deck.
- A state is used only if its outputs sit within 1% of the expected rail, its pin currents sum to zero within 1% of the largest or 2e-15 A, and the last two gmin stages agree within 1% or 0.005 pW.
- A pin current below 2e-15 A is rounding noise and is reported as zero. `doc/current_noise.md` gives its cause and the run that measured it.
- A failing state is re-run alone. If it fails again, the cell is not written at that corner.
- The written `leakage_power` value is the power drawn through VPWR and VPB together, with `related_pg_pin : "VPWR"`, because OpenSTA 3.1.0 counts only the groups of the primary power pin.
- An output that a state leaves floating is held at each rail by a source, its V x I is added to the state's power, and the written value is the mean of the two.

## Results

From `make sample`, run on 2026-12-19 (hvt and lvt at tt, 25 C, 1.80 V). Figures are the sum over VPWR and VPB at gmin 1e-20 S, each from the deck that `leakage.csv` names for its state.

| Cell | hvt mean (pW) | hvt states (pW) | lvt mean (pW) | lvt states (pW) |
|---|---|---|---|---|
| inv_1 | 1.473 | 0.2217 to 2.725 | 2433 | 2.573 to 4863 |
| buf_1 | 2.784 | 2.784 | 4308 | 4308 |
| nand3_1 | 1.141 | 0.05586 to 8.174 | 1824 | 0.1933 to 14590 |

The default grid, `idle-leakage-lib char --cells cells/flavours.yaml --out build/lib` run on 2026-12-19 with 8 workers, wrote all 24 libraries and exited 0. It took 10.4 s wall and 59.7 s of ngspice CPU in a fresh clone, and a rerun from the stored logs took 2.3 s.

signoff ended in SIGNOFF PASS on both configurations in the `make test` run of 2026-12-19. Its leakage and capacitance comparisons are within a factor of 1.35 only, and it finds no timing arcs to judge because none are characterised yet.
