# Three-state arcs

ebufn_2 drives Z from A while TE_B is low and leaves it floating while TE_B is high. Its timing therefore has three kinds of group on Z: the combinational A to Z arc with TE_B low, and `three_state_enable` and `three_state_disable` arcs from TE_B. This note gives the deck forms of the two three-state kinds, the pull of the disable deck, and what was measured of it. The arcs come from the switch-level function: an input whose edge takes an output between high impedance and a driven level gives an enable and a disable arc in each state of the other inputs (`three_state_arcs` in `idle_leakage_lib/timing.py`).

## Liberty form

| Group | `timing_sense` | `when` | Tables | Index |
|---|---|---|---|---|
| TE_B to Z, `three_state_enable` | negative_unate (TE_B falling enables) | A | `cell_rise`, `rise_transition` (Z to 1) | input transition x load |
| TE_B to Z, `three_state_enable` | negative_unate | !A | `cell_fall`, `fall_transition` (Z to 0) | input transition x load |
| TE_B to Z, `three_state_disable` | positive_unate (TE_B rising disables) | A | `cell_fall`, `fall_transition` (1 to Z) | input transition |
| TE_B to Z, `three_state_disable` | positive_unate | !A | `cell_rise`, `rise_transition` (0 to Z) | input transition |

The edges follow OpenSTA 3.1.0's reading of these timing types: Z to 1 and 0 to Z are rise, Z to 0 and 1 to Z are fall. Each side state is its own group with its `when`, since the two levels of A give different output edges. OpenSTA warns on a group with a delay and no transition of the same edge, so every group has both.

## Enable deck

`idle_leakage_lib/decks/three_state.sp`, built by `build_enable_deck`. A switch of 1 ohm holds Z at the rail opposite its driven level while TE_B is high, and opens at 5 ps, before TE_B starts to fall at 20 ps. Each transient makes one output edge, from that rail, so the figure is the driver turning on into a load that starts at the other rail. Design review R12 records why: a rising and then falling TE_B in one transient never makes an enable edge, because Z keeps its level while floating. As in the combinational deck, each point gets a fine transient whose largest step is 1/50 of the output transition and whose window follows the delay, both estimated from the point's neighbours in its table, or from a coarse transient for the first point, after a window that missed its edge, and where the check of the window fails (README, Timing, Windows from neighbours). A disable window held its edge where Z moved past the last level measured, 30% of the supply, by 2% more. Delays are taken from TE_B at 50% to Z at 50%, and transitions between the header's 20% and 80%.

## Disable deck

`build_disable_deck` measures the time from TE_B at 50% to Z moving 10% of the supply, from its level before the edge, towards a resistive pull to the opposite rail. The pull is the resistance that holds Z at mid-supply against the enabled driver. An operating point of the same deck finds it: a switch holds Z at vdd/2, and the pull is vdd/2 over the driver's current. The switch then opens and the resistor takes that value. The deck has no load but Z's own capacitance, so the table is indexed by input transition alone.

Why this pull, and no load:

- A weak pull leaves Z at its rail, but once the driver is off Z moves only at the pull's RC. The figure then grows with the pull and the load, and that is the pull's RC rather than the driver turning off.
- A strong pull fights the driver. It sets Z away from the rail before the edge, and Z moves 10% as soon as the driver weakens a little.
- Between the two, the figure passes through an extreme against the pull, where it depends least on it. The pull that holds Z at mid-supply lies there.
- Any added load slows Z by the pull's RC. The driver turns off as its gate moves, whatever the load, so no load is added.

The transition of a disable group is Z's move from 10% to 30% of the supply towards the pull, written as the time that the header's 20% to 80% span takes at that rate (three times the 10% to 30% time). OpenSTA propagates it as the slew of the 1 to Z or 0 to Z edge, so it is the slew of a net that a pull of that strength takes over.

Each library states the pulls in its comment, for example for `std_025C_1v80` from `make sample` on 2026-12-20:

    ill_std__ebufn_2 TE_B to Z three_state_disable when !A: pull 2826 ohm to VPWR
    ill_std__ebufn_2 TE_B to Z three_state_disable when A: pull 6723 ohm to VGND

The pull-up path of ebufn_2 is a series pair of PMOS, weaker than the NMOS pair, hence the larger pull with A high. TE_B drives the PMOS enable device directly, while the NMOS enable device sees it through an inverter. So Z high (A high) starts to move while TE_B is still rising. With slow ramps, that disable delay is negative: -651 ps at 1.5 ns for hvt at 125 C 1.95 V.

## How much the figure moves with the pull

`studies/three_state/pull.py` runs each disable side state at 0.71, 1 and 1.41 times the mid-supply pull, at every transition of ebufn_2's committed index, for hvt 125 C 1.95 V, lvt -40 C 1.62 V and std 25 C 1.80 V. Its output, with the runs, is `studies/three_state/pull.md` (run on 2026-12-20). The two outer pulls are a factor of 2 apart. They agree within 5% at 49 of 90 points, and within 5% or 2 ps at 53:

- A low (0 to Z, through the inverter and the NMOS pair): within 5% from 5 ps to about 300 ps everywhere. For hvt the figures are within 2.1% up to 500 ps. At slower ramps the figure falls through zero, so a relative bound means little there. lvt's worst is 9.9 ps apart at 1.5 ns (14.98 against 5.10 ps).
- A high (1 to Z, the PMOS turned off directly): within 5% from 294 ps to 1.5 ns for hvt and std, and from 582 ps for lvt. At fast ramps the PMOS is off within the ramp, and Z then moves through the pull and its own capacitance. Below 294 ps the two pulls differ by 2.2 to 5.2 ps for hvt, 2.9 to 4.0 ps for std and 5.4 to 12.2 ps for lvt. For hvt at 5 ps that gives 13.38 ps against 15.57 ps, 16% apart.
- With slow ramps the figure at the mid-supply pull itself is the most negative of the three, for example -651.09 ps against -599.95 and -615.76 ps for hvt A high at 1.5 ns. This case is a listed miss in `tests/test_three_state.py` and on `signoff/pending` (`ill:tests:ebufn_2-disable-pull-fast-ramp`).

The test of the specification's bound, "at two pull resistances a factor of 2 apart the disable time differs by less than 5%", runs at one point, 300 ps at hvt 125 C 1.95 V, for both levels of A. It passes: -105.77 against -102.16 ps with A high, and 30.23 against 30.28 ps with A low.

## Output capacitance with the driver off

Z's capacitance is measured by charge over swing, as each input's is, in every input vector that floats it: TE_B high with A low and with A high (`measured_pins` in `idle_leakage_lib/capacitance.py`). The two states differ a great deal (2.122 fF with A low and 5.129 fF with A high for lvt at -40 C 1.62 V), and a bus driver sees the worst of them, so the library holds the state with the largest mean of rise and fall. `written_capacitances` makes that pick, and `capacitance_comment` gives the library comment line that names it, for example:

    ill_lvt__ebufn_2 Z capacitance, driver off: largest of its disabled states, 5.129 fF at A&TE_B (2.122 fF at !A&TE_B)

`capacitance_report` gives a row for every state, with the written one marked, for `report.json`. `pin_capacitances` fails the run on a figure that is missing, non-finite or not positive, and `written_capacitances` refuses figures where a state is missing or repeated.

Each state from the project's deck (`pin_capacitances`, run on 2026-12-20), in fF:

| Corner | A low | A high, rise | A high, fall | A high, mean |
|---|---|---|---|---|
| lvt -40 C 1.62 V | 2.122 | 5.160 | 5.098 | 5.129 |
| std 25 C 1.80 V | 2.503 | 3.269 | 3.120 | 3.194 |
| hvt 25 C 1.80 V | 2.555 | 3.175 | 2.996 | 3.085 |
| hvt 125 C 1.95 V | 2.672 | 3.545 | 3.400 | 3.472 |
| g5v0 25 C 5.0 V | 2.928 | 3.899 | 3.830 | 3.865 |

A high is the larger at each of these corners. The figures came from this command, with the corners as arguments:

    .venv/bin/python - lvt:-40:1.62 std:25:1.8 hvt:25:1.8 hvt:125:1.95 g5v0:25:5.0 <<'EOF'
    import sys
    from idle_leakage_lib.capacitance import pin_capacitances
    from idle_leakage_lib.cells import retarget
    from idle_leakage_lib.kit import Kit
    from idle_leakage_lib.leakage import Corner, model_lines
    from idle_leakage_lib.spice import Runner
    kit = Kit("sky130A")
    flavours = {**kit.discover_flavours(report=lambda line: None), "g5v0": kit.thick_oxide()}
    params, _ = kit.section("tt")
    models = model_lines(params, kit.subset_includes())
    netlist = kit.cdl_cells([kit.cell_name("ebufn_2")])[kit.cell_name("ebufn_2")]
    with Runner("/tmp/ebufn_2_z", jobs=2, use_cache=False) as runner:
        for corner in sys.argv[1:]:
            flavour, temp, vdd = corner.split(":")
            figures, _ = pin_capacitances(runner, retarget(kit, netlist, flavours[flavour]),
                                          Corner(float(temp), float(vdd)), models, kit.subset_includes())
            for figure in figures:
                print(corner, figure.pin, figure.state, figure.rise, figure.fall)
    EOF

### Why lvt with A high is large

With TE_B high both enable devices are off, and Z connects to two pairs of devices: the NMOS pair MMN0 (gate net35, source sndA) and the PMOS pair MMP1 (gate net35, drain sndTEB). A sets net35 through the inverter MI5/MI6, so A high holds net35 at VGND and MMP1 turns on as soon as Z rises past its threshold. A low holds net35 at VPWR and turns MMN0 on instead.

`doc/probes/ebufn_2_z_charge.sp` (`ngspice -b ebufn_2_z_charge.sp` in that folder, with PDK_ROOT set) runs the lvt and std netlists as char writes them at -40 C 1.62 V, with a 0 V source in series with every terminal of MMN0, MMP1 and MMP0, and Z on the project's ramp. The charge into each terminal while Z rises, over the 1.62 V swing:

| Charge over the swing (fF) | lvt, A high | std, A high | lvt, A low |
|---|---|---|---|
| Z in all | 5.160 | 2.948 | 2.122 |
| into MMN0 | 0.430 | 0.521 | 1.750 |
| into MMP1 | 4.729 | 2.428 | 0.372 |
| out of MMP1 through its gate (net35) | 3.077 | 1.037 | 0.040 |
| out of MMP1 through its body (VPB) | 1.351 | 1.042 | 0.332 |
| on from MMP1 into sndTEB and MMP0 | 0.302 | 0.349 | 0.000 |

The node that makes the figure large is MMP1's channel. Once MMP1 turns on, its inversion layer joins Z to sndTEB and images on net35, which MI6 holds at 0 V. 3.08 fF of the 5.16 fF leaves through MMP1's gate, against 1.04 fF for std at the same corner. sndTEB itself follows Z through MMP1 but adds only 0.30 fF, the junction and overlap of MMP0. In the same deck, lvt's sndTEB stays near its DC level of 0.28 V (dipping to 0.17 V) until Z reaches about 1.0 V, and then follows it: 0.43 V at Z = 1.13 V, 0.92 V at 1.30 V and 1.40 V at the ramp's end, and 1.62 V by 1.55 ns. std's sndTEB starts to follow only near Z = 1.2 V (0.58 V at Z = 1.30 V). So the channel is present over about the top 40% of lvt's swing and less of std's.

Two things make lvt's channel charge large. Every lvt PMOS is snapped from L = 0.15 to 0.355 um to reach a model bin, which gives MMP1 2.4 times std's gate area (2 x 1.005 x 0.355 um2 against 2 x 1 x 0.15 um2), and its lower threshold turns it on earlier in the swing. Temperature is not the cause: by the same command, lvt's A high state is 5.723 fF at 25 C 1.80 V and 6.470 fF at 125 C 1.95 V, while std's is 2.834 fF and hvt's 2.697 fF at -40 C 1.62 V.

With A low the roles swap. sndA follows Z through MMN0 from 0 V until MMN0 turns off near vdd - Vt (0.97 V at the ramp's end for lvt, 1.03 V by 1.55 ns), and MMN0's gate takes 1.07 fF. The same turn-off gives the knee of hvt's A-low small-signal curve at 25 C in `tests/test_capacitance.py`, from 3.8 fF at 0 V to 1.0 fF above 1.3 V.

## What checks what

- signoff's arcs check simulates the enable groups at a grid point and between points, with Z starting at the other rail. It does not simulate `three_state_disable`, and its report says so in a note. It also passes an enable group written under the wrong edge, noting only that no input sequence shows it (`ill:tools:three-state-edge` on `signoff/pending`).
- The Liberty writer refuses a three-state group whose edges are not those that the output's function gives where its `when` holds. The planted fault `tests/faults/enable_edge.patch`, which writes each enable table under the other edge, is caught there through `make fault-library`.
- `tests/test_three_state.py` compares one point of each enable side state (100 ps, 30 fF, hvt 125 C 1.95 V) with a deck written in the test, which has a switch of its own and a fixed 1 ps step. It compares one point of each disable side state (300 ps) with a deck that has a plain resistor of the stated pull and a fixed 0.2 ps step, and there it checks that Z sits at mid-supply. The two levels of A are more than 10% apart in each, so an exchanged edge fails. An enable deck whose pull never opens fails, since Z never crosses.
- The unseen-point gate of `char` judges every three-state table at the centres of its grid cells, and along the transition axis for the disable tables, as it does every combinational table. Index refinement includes the three-state tables (`python -m idle_leakage_lib.refine`, run on 2026-12-20 for ebufn_2 at the three timed corners of the CI sample). It runs a disable arc once at each transition.
- `tests/test_capacitance.py` checks the written Z figure of hvt at 25 C 1.80 V against a small-signal capacitance at 1 MHz over the swing, in the state that is written (A high), and the A-low figure the same way. With A high the curve is 1.0 fF up to 0.5 V and climbs to 5.1 fF at 1.7 V. Its mean, 3.099 fF, is within 2.5% of the rise figure and 3.3% of the fall figure, and at mid-rail it reads 3.375 fF, 5.9% and 11.2% from them, within the 15% bound. With A low the mid-rail case misses (3.114 fF against 2.555 fF, 17.9%) and is a listed miss on `signoff/pending`.
