Design review
=============

The plan was read before any code existed, by three readings that each hunted one kind of failure across the whole design: normal operation, limits and errors, and budgets. A second reading later listed five more cases from the plan alone. Each finding is kept here with the fix we made, or the reason there is none yet, and the test or run that covers it. Where the part is not built, the row names the pending item that holds it.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The state checks reject good states. In the first reading's probe, hvt nand3_1 with A high and B, C low at 25 C read 0.09306 and 0.09205 pW at gmin 1e-16 and 1e-18 S, which is 1.1% apart, and at -40 C 1.62 V most states differed by 1.4 to 2.5%. The current sum sits on rounding noise.
     - high
     - The last two gmin stages must agree within 1% or 0.005 pW. The current sum must be within 1% or the current floor, and a pin current below the floor is reported as zero. The floor was 1e-16 A at first, which lay inside the solver's rounding noise and failed the default grid, and it is now 4e-15 A from the noise measured over the default grid of every flavour (the note "Pin-current noise"). The ladder goes down to 1e-20 S, and abstol follows it down to 1e-16 A.
     - ``tests/test_leakage.py``: cases just inside and just past each limit, with the current sum off in both signs, the largest current on VPB, and outputs expected low and high. Both R1 corners run in ngspice, where every state passes. In the ``make sample`` run of 2026-12-19, deck ``leak_hvt_025C_1v80_sky130_fd_sc_hd__nand3_1@20f357e536`` reads that state at 0.09303, 0.09208 and 0.09207 pW at 1e-16, 1e-18 and 1e-20 S. In the default grid run of the same day, deck ``leak_hvt_n40C_1v62_sky130_fd_sc_hd__nand3_1@d48f1d8d08`` gives stage differences of 1.4 to 2.9% between 1e-16 and 1e-18 S and at most 0.83% between the last two.
   * - R2
     - Yosys' ABC crashes on a library without a buffer and refuses one with fewer than three combinational classes, so the first cell list could not be mapped.
     - high
     - buf_1 and inv_1 are in every flavour. ABC also stops on an assertion in its mapper (``Nf_ManCutMatch``, "ABC failed with status 6") when no cell is a two-input gate of the AND kind, as with g5v0's inv_1, buf_1 and nand3_1 with ebufn_2, so g5v0 also gets nor2_4. The writer refuses a library without an inverter, a buffer, a two-input AND, NAND, OR or NOR gate and three combinational classes, and writes nothing.
     - ``tests/test_liberty.py`` (nand3_1 with ebufn_2 alone is refused, inv_1, buf_1 and nand3_1 are refused with and without xor2_1, each missing class is named). ``tests/test_mapping.py`` maps alu4 onto a written library and simulates it against the RTL over all 2048 vectors. ``make map`` maps alu4 onto every library that the CI sample writes.
   * - R3
     - Leaving out every hvt cell that misses the kit's figures empties the hvt libraries, which then cannot be mapped or signed off.
     - high
     - The kit comparison acts inside ``char`` at the corners the kit ships, before writing, on the flavour whose cells keep the kit's names. A cell whose median misses 25% is left out and named, and an unmappable library is not written and its corner named. The studies of the kit's set-up are in the note "Leakage against the kit's shipped Liberty". None reproduces the kit, so hvt at 25 C and 100 C, 1.80 V, is not written, and hvt keeps 125 C 1.95 V, where the planted faults now live. The timing of the two kit corners goes into timing-only reference libraries (R14).
     - ``tests/test_compare.py`` (minterms paired by expression, 24.9% kept and 25.1% left out in both orders, a hand check of inv_1 with A high) and ``tests/test_char.py`` (a library that loses its only inverter is not written and is listed, other flavours are not judged). ``signoff/pending`` holds ``ill:kit-median:hvt/tt_025C_1v80`` and ``ill:kit-median:hvt/tt_100C_1v80`` with each cell's median (R13).
   * - R4
     - CI overruns 60 minutes on 2 cores: loading the whole model section in every deck, timing tables refined in CI, and whole-netlist decks that never finish.
     - high
     - Leakage decks include only the FET parameter and model files. Timing decks load the same subset and build each table in one pass at committed indices. The whole-netlist decks of ``check`` step a fixed draw of 256 vectors with ``alter`` inside one ngspice process a worker, at 0.63 CPU-s a vector of alu4 after about 3.8 s of set-up (the README's section Check).
     - ``tests/test_models_subset.py`` compares the subset with the whole section for every device of every flavour, on and off, at 25 and 125 C. One nfet_01v8 operating point took 0.13 CPU-s with the subset (``doc/probes/model_load.sp``), 7.65 CPU-s through ``.lib`` of the whole tt section (``model_load_whole.sp``) and 0.28 CPU-s with every file of that section included directly (``model_load_files.sp``), each the median of three runs on 2026-12-19 with the same drain current. ``benchmarks/char_speed.py`` (``make benchmark``) gives the timing budget from a sample run's report, and the README's table of CI parts names the run.
   * - R5
     - This ngspice runs two OpenMP threads a process and ignores ``OMP_NUM_THREADS``, so parallel workers slow each other down.
     - high
     - Every run folder gets a ``.spiceinit`` with ``set num_threads=1``.
     - ``tests/test_spice.py``.
   * - R6
     - Discovery finds pfet_01v8_mvt, an RF device with two discrete bins, and the plan states that ngspice rejects W = 1.0 um snapped onto its bin edge at 1.675 um.
     - medium
     - A flavour needs a continuous model, so mvt is excluded with a printed reason. The rejection did not reproduce: ``doc/probes/mvt_bin_edge.sp`` converges at W = 1.675 um with 455 uA in ngspice 45 (2026-12-19), while the same deck with W = 1.674 or 1.0 um stops with "could not find a valid modelname". A device keeps the kit's W and L wherever a bin of its model holds them, edges included, and a size that no bin holds moves up to 5 nm or more inside one. Each distinct size gets a one-device operating point before any cell runs. A 5 nm margin on every changed model had moved std's PMOS and lvt's NMOS to L = 0.155 um and halved std's leakage.
     - ``tests/test_kit.py``: discovery gives std, lvt and hvt with the exclusions printed; W = 1.675 um on pfet_01v8_mvt is kept and 1.674 um moves to 1.68 um; the kit's L = 0.15 um is kept on pfet_01v8 and nfet_01v8_lvt. ``tests/test_models_subset.py``: every device of every flavour that is moved off the kit's size has a model that refuses that size.
   * - R7
     - No interpolant of ln(P) meets 5% or 0.5 pW at the midpoints of the four named temperatures, because a flat junction floor meets an activated term between 25 and 100 C.
     - high
     - ``char`` refines its grid: each interval's one-third and two-thirds points, in 1/T for temperature and in V for supply, and a grid line where the interpolant misses one by more than half the bound, up to 12 temperatures and 7 supplies a flavour. ``predict --against-runs`` holds the cubic in 1/T to 5% or 0.5 pW at the midpoints of the final grid, which neither refinement nor fitting uses. On the default grid of 2026-12-21 it missed none of 12,260 states at 380 midpoints, where linear ln(P) in 1/T missed 108 and linear in T 544 (the note "Leakage between grid corners"). CI runs the fixed subset (``make grid``).
     - ``tests/test_interpolate.py``: the cubic written out from the method off the grid in both axes and in the last interval of a table whose corners all differ, the linear forms against a hand bilinear, two temperatures by hand. ``tests/test_grid.py``: a third point just past half the bound adds a line and one just inside does not, the worst point in either order, an axis at its limit. ``tests/test_predict.py``: the gate just inside and just past 5% and 0.5 pW, the worst midpoint in either order, a missing, garbled or incomplete ``leakage.csv``, and a refined grid end to end.
   * - R8
     - ``set_power_activity ... -activity`` stops OpenSTA with error 307 on a design without a clock.
     - high
     - Duties are set with ``-duty D -density 0``, in ``idle_leakage_lib/tcl/report_power.tcl``, the one script through which ``check`` runs report_power.
     - ``tests/test_check.py``: through that script, a lone inverter of a library written in the test, with 45.8 and 19.4 pW and a duty of 0.1 on A, reports 43.2 pW, the example of "Power Analysis in VLSI" (section Leakage power), and a lone kit-named nand3_1 with duties 0.9, 0.8 and 0.3 reports the hand-weighted sum over its eight states, which the library part of ``check`` also gives. ``tests/test_opensta_probe.py`` uses the same form.

Second reading
--------------

Each case is a deck in ``doc/probes/``, run in ngspice 45 on 2026-12-19 at 25 C and 1.80 V on the kit's SPICE netlists with the FET model subset, at gmin 1e-18 S for the operating points.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - Case, as run
     - Fix
     - Covered by
   * - S1
     - A disabled ebufn_2 with Z held high passes 0.23 pA from Z to VGND through its off NMOS stack (A low, 0.065 pA with A high), which the driver of the net supplies. On a bus of one enabled ebufn_2 driving Z high and one disabled one, the sum of the two cells' VPWR and VPB figures, the enabled cell's taken with Z free, missed the bus's supply power by 6.7% (disabled A low) and 1.4% (A high). With V(Z) x I(Z) of the disabled cell added, both came within 0.006%. Where the enabled cell's figure is taken with Z held as well, its own V(Z) x I(Z) must be added too, and the sum then also comes within 0.006% (``doc/probes/ebufn_bus.sp``).
     - The leakage engine adds V x I of every held output to the state's power.
     - ``tests/test_leakage.py`` compares g5v0 ebufn_2's disabled state with a hand calculation, the mean of its two held levels with V(Z) x I(Z) in each, and shows that swapping the levels changes it. ``char --playback`` runs each held level again in its own deck. The report_power comparison on a two-driver bus is pending as ``ill:check:ebufn-bus``.
   * - S2
     - xor2_1 with a 100 ps ramp and 5 fF load: A to X falling takes 135 ps with B low and 67 ps with B high (``doc/probes/xor2_delay.sp``). One non_unate group keeping the slower entry would give the one-stage path twice its delay.
     - Non-unate inputs get one timing group per sense, each with its ``when``, and the timed chains include xor2_1 with its side input tied each way.
     - ``tests/test_sta_timing.py``: OpenSTA with B tied low and high reports the group of that state, within 5% of a direct run, and the other group's delay lies outside 5%. ``tests/test_timing.py`` checks that xor2_1 A has two side states of opposite sense.
   * - S3
     - signoff accepts a library without timing arcs and only notes them as left out, so leakage-only corners pass its configurations and std timing written later would never be judged.
     - Every library that ``char`` and ``predict`` write is timed (row Arcs). Only refinement's added grid lines stay leakage measurements for ``predict``, and they write no library.
     - ``make sample`` times every cell at all seven of its corners, and signoff judges every library it writes. g5v0 was leakage only until its transients ended with chgtol at ngspice's default (the note "g5v0 timing: a deck form that ends every point").
   * - S4
     - The CI timing sample is sized from a guessed cost. One xor2_1 transient of 3 ns took 0.59 CPU-s in all, of which 0.34 s was loading the models and the kit's cell netlists (``doc/probes/xor2_cost.sp`` and ``xor2_cost_models.sp``, medians of five runs).
     - The CI sample is sized from the arc count and this measured cost, with each arc timed at least once.
     - ``benchmarks/char_speed.py`` measures CPU-s a point in one process and one process a point, and the timing CPU of the sample, which the README's budget table takes.
   * - S5
     - Nothing in the plan checks the retargeted netlists against an independent source, so a wrong W or m would be the same in ``char`` and in signoff's playback. Junction areas matter less than feared: in nand3_1 with all inputs high, 4.50 of the 4.53 pA into VPB is gate-induced drain leakage, and giving every device drain and source areas of W x 0.29 um lowered it by 0.6% (``doc/probes/nand3_vpb.sp``).
     - The kit's SPICE netlists carry no diffusion areas and neither do ours. Every retargeted netlist is compared device by device with the kit's SPICE netlist, allowing only the snaps that ``char`` lists.
     - ``tests/test_cells.py``, for all eight cells in all four flavours, with a case showing that a doubled nor2_4 length is seen.

Timing reading
--------------

The design review of the architecture lists three faults of the timing plan, R9 to R11, R12 for the three-state arcs, R13 and R14 for the kit corners' listing and timing, R15 for the budget of the deck form, R16 for g5v0's cell set and R17 for predict at a kit corner. Each has its test here.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R9
     - A time step tied to the input ramp alone is far too coarse at the slow-input, light-load corner of nor2_4 at 125 C 1.95 V.
     - The largest step is 1/50 of the output transition of a coarse pass, edge by edge. Tying it also to the input ramp, as the plan has it, changed no figure by more than 0.07% on nine points each of inv_1 lvt -40 C 1.62 V, xor2_1 std 25 C and nand3_1 g5v0 5.0 V, and cost 1.6 to 3.6 times the CPU, so it is not done.
     - ``tests/test_timing.py``: at the four corners of nor2_4's committed hvt 125 C 1.95 V table, with every edge from DC, halving the step moves no delay or slew by more than 0.5% (0.066% at most on 2026-12-20), and tying the step to the ramp moves none by more than 0.5% (0.009%).
   * - R10
     - The CI timing sample was sized from guessed costs.
     - Five timed libraries, with the unseen points at the arithmetic centres of every grid cell, and the costs measured.
     - ``benchmarks/char_speed.py`` and the README's budget table.
   * - R11
     - Merging side states into the slowest group over-states a21oi_1 B1 with A1 and A2 low.
     - One group per side state with its ``when``, merged only within 2.5% or 1 ps everywhere.
     - ``tests/test_sta_timing.py``: a21oi_1 B1 with A1 and A2 tied low and with A1 tied high, and xor2_1 A with B tied each way. ``tests/test_timing.py`` checks the merging limit in both orders. ``make paths`` times ``tests/cases/chain.v``, which runs through a21oi_1 B1 with A1 and A2 tied low and through xor2_1 A with B tied each way, against the transistor chain on every timed library of CI (the README's section Whole timed paths). ``tests/test_paths.py``: a chain with xor2_1 B tied the other way moves the path in OpenSTA as in ngspice, and the stage that moved most is the xor2_1.
   * - R12
     - A toggled enable never starts Z at the opposite rail.
     - Enable arcs get their own deck: a switch holds Z at the opposite rail and opens at 5 ps, before the TE_B edge, and each transient makes one output edge. Disable arcs are the time for Z to move 10% of the supply towards a resistive pull to the opposite rail, with the pull that holds Z at mid-supply against the driver and no load, in a table of input transition alone (the note "Three-state arcs").
     - signoff's arcs check on the enable groups at every timed corner of ebufn_2. ``tests/test_three_state.py``: one point of each side state against a deck written in the test, an enable deck whose pull never opens fails, and the disable time at pulls a factor of 2 apart (one listed miss at 5 ps with A high).
   * - R13
     - A cell that the kit median leaves out was to be listed as ``hvt:liberty:CELL/CORNER/present`` while its library is written. signoff raises no failing item under such a row, since the cell is simply absent, so it fails the row itself ("nothing fails under the pending row"), and hvt would end in SIGNOFF FAIL on every landing.
     - The kit median's outcome stands under the project's own key, one row a corner, ``ill:kit-median:FLAVOUR/CORNER``, whose reason begins "left out of the product library" and gives each cell's median and the median over every state. The pending check accepts a row naming a gate only in that form. signoff's corner rows went once both kit corners had a reference library.
     - ``tests/test_char.py``: the row and its reason where the gate leaves a library mappable and where it does not, and at a corner where every cell misses. ``tests/test_pending.py``: that row passes, and rows that name the median in any other form fail. ``signoff run signoff/hvt.toml`` in CI.
   * - R14
     - A cell written without its leakage groups reads as 0 W in OpenSTA's report_power with no warning. At 100 C 1.80 V every hvt cell misses the kit, so a library holding them without leakage would report 0 W for any design, and the kit median there would be a median over no state.
     - A cell whose leakage misses is left out of the product library whole. At a kit corner that is timed, ``char`` writes every timed cell into ``build/reference/``, a timing-only reference library with no leakage groups and a library-level ``comment`` that says so, listed under ``reference`` in ``report.json``. signoff's reference check reads it through ``signoff/hvt.toml``, and the Liberty reader of the other commands refuses it by that comment.
     - ``tests/test_char.py``: hvt at 100 C 1.80 V, where every cell misses, writes its reference library with inv_1 timed, with no ``leakage_power`` or ``cell_leakage_power``; OpenSTA reads it with no warning; the reader refuses it; a cell just inside 25% is kept and one just past is left out, in both orders, and both are in the reference set; a missing or garbled kit Liberty fails ``char``. ``tests/test_liberty.py`` and ``tests/test_library.py``: the writer and the reader on their own. signoff's reference check at 25 C 1.80 V in CI (``signoff/hvt.toml``) and at 100 C 1.80 V in the release run (``signoff/hvt_release.toml``).
   * - R15
     - The CI budget priced the step rule at the ramp term, which costs 1.7 times and moves no figure by more than 0.04%, and left hvt 100 C out of the count. hvt 100 C was not timed until its reference library existed (R14). With both kit corners timed, ``.ci/run`` pinned to 2 cores took 3051 s (50 min 51 s, 2026-12-21), so hvt 100 C's timing moved to the release run (``make release``), as the plan orders when CI passes 45 minutes.
     - The step follows the coarse output transition alone. Every output edge is its own transient from the operating point of its initial vector, which costs about 0.8 times the two-edge form, and every transient is bounded by a count of time points (``stop after 12000``), not by seconds.
     - ``benchmarks/char_speed.py`` gives CPU a point of each edge from DC, of two edges a transient and of the step tied to the ramp, side by side in one run, and the README's budget table takes it. ``tests/test_timing.py``: one point each of std mux2i_1 A0 and xor2_1 A against a deck of one edge from DC at a 1 ps step, within 1%; a deck whose transient needs more time points than its count fails and names the point, and one just within passes; halving the step at nor2_4's hvt 125 C 1.95 V corners. ``tests/test_spice.py``: a transient that reaches its count exactly fails too.
   * - R16
     - The plan's g5v0 set (inv_1, buf_1, nand3_1, ebufn_2) can't be mapped: ABC stops with "ABC failed with status 6" because no cell is a two-input gate of the AND kind.
     - g5v0 carries nor2_4, and the writer refuses a library without an inverter, a buffer, a two-input AND, NAND, OR or NOR gate and three combinational classes. g5v0 is timed in CI with all five cells, nor2_4 among them.
     - ``tests/test_liberty.py``: g5v0's cell set from the cell file and the kit's netlists maps, and without nor2_4 the writer refuses it and leaves no library at the path. ``make map`` maps alu4 onto g5v0 25 C 5.0 V in CI.
   * - R17
     - ``predict build/lib --temp 100 --vdd 1.8`` on a grid without 100 C would write hvt_100C_1v80.lib with every cell's leakage, though every cell misses the kit there by 53 to 98%, and nothing would be listed.
     - ``predict`` writes a library at a point through ``char``'s own code with the leakage replaced by the interpolant before the kit gate, so the gate acts at a corner the kit ships exactly as in ``char``: a cell that misses is left out and listed, and a library it leaves unmappable is not written.
     - ``tests/test_predict_point.py``: a made-up hvt grid of 25 and 125 C, flat at the kit's own 100 C figures for inv_1 and at three times them for buf_1, nor2_4 and nand3_1, predicted at 100 C 1.80 V, leaves those three out at 200.0%, lists ``ill:kit-median:hvt/tt_100C_1v80`` and writes no library.

Check and compare reading
-------------------------

The design review of the architecture lists R19 and R21 for ``check --paths`` and the bus case, R22 for ``compare`` and R24 for the reference of ``check``. R8, the duty form, is in the first reading, and R11, the side states of a timed path, in the timing reading.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R24
     - A control variate with its coefficient fixed at 1 turns a gross library error into an undecided check. With values three times high, the spread of netlist less library power over 256 vectors leaves an interval wider than 2% of the reference.
     - The coefficient b is fitted by regression of netlist on library power over the draw and reported, so the interval is never wider than plain sampling's, and a library far off fails by the 10% gate.
     - ``tests/test_check.py``: on a population with alu4's measured spread (library power 8.8 nW, standard deviation 1.23 nW, as in the std 25 C 1.80 V draw), the library as it is and scaled by 3 each give the netlist mean within 0.01%, b of 1 and 1/3, an interval within 2%, and a decided check that passes and fails by value. With b fixed at 1 the scaled library's interval is past 2%. The gate just inside and just past 10%, and the interval just inside and just past 2%.
   * - R19
     - Timing groups split by ``when`` without ``sdf_cond``: OpenSTA's ``write_sdf`` writes one unconditioned IOPATH line a group, and ``read_sdf`` applies the last to every group of the arc with no warning, so a path timed from the SDF differs from the library's, and a read-back check of "no warning" alone passes it.
     - Every timing group with a ``when`` carries ``sdf_cond``, the same condition in SDF's Verilog operators. ``check --paths`` writes the chain's SDF, reads it back, times the chain again and requires each path delay to equal the first within half a unit of the SDF's sixth digit a stage.
     - ``tests/test_paths.py``: every split group of a written xor2_1 carries its condition; a chain through xor2_1 with B tied high gives the same paths from the SDF, and a copy of the library without ``sdf_cond`` moves them and the check names both edges. On std 25 C 1.80 V without ``sdf_cond``, the CI chain read 589.470 ps from the library and 598.199 ps from the SDF (rising input), and 630.076 against 667.793 ps (falling). ``make paths`` in CI on every timed library.
   * - R21
     - On a bus, the current that a disabled driver sinks through Z comes from the enabled driver's supply, which a figure of the pg pins alone would miss.
     - A disabled state's figure includes the held source's V x I (``p_held_w`` in ``leakage.csv``). The bus case of ``check`` reports the part of its difference that the level the bus holds makes, from both levels in ``leakage.csv``.
     - ``tests/test_check.py``: the held-level part of a two-driver bus against a hand-weighted sum, a bus with two drivers enabled or none fails, and bad held-level rows fail. ``make check`` runs ``tests/cases/ebufn_bus.v`` at data duties 0.5 and 0.9 on every CI library that holds ebufn_2. At 0.9 the held level makes the whole difference, and four libraries miss the 10% gate, listed by name with their errors (the README's section Three-state bus).
   * - R22
     - ``compare`` refused every corner the kit does not ship, so g5v0 and every lvt corner of the CI sample would get no extreme states or leakiest corner, and the hot and cold fault's own test could not run.
     - Only the kit histogram and median need a kit corner. The extremes and the leakiest corner are given at every corner, written or not, with a plain line where no kit comparison was made.
     - ``tests/test_compare.py``: the most and least leaky state and the highest and lowest corner, each with unequal values in both orders, on three written libraries whose corners all differ; the CI sample's lvt libraries at -40 C 1.62 V and 125 C 1.95 V, where ``compare`` must name for every cell the corner whose ``cell_leakage_power`` is larger, which is the ``hot_cold`` ``[[fault]]`` of ``signoff/hvt_hot.toml``; hvt at both kit corners, unwritten, against the medians that ``char`` listed.


Repairs of check, paths and compare
-----------------------------------

The design review of the architecture lists R27 for a chain through ebufn_2 and R30 for pins tied to constants, from its fifth reading. The other findings of that reading belong to internal power and ``check --power``, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R27
     - A chain through an enabled ebufn_2 reads 16 to 43% slow on that stage in OpenSTA, because OpenSTA adds the capacitance of every pin on a net to its driver's load, Z's own included, while the tables take the load index as the external load, as signoff's arcs check drives it and as the kit writes its own. A negative ``set_load`` is refused, so the script can't take it back.
     - ``tests/cases/chain_ebufn.v`` runs on every timed library that holds ebufn_2 twice. As written it stands on ``signoff/pending`` as ``ill:paths:chain_ebufn/LIBRARY``, whose reason begins with ``tool:`` and records each input edge's error, and ``check --paths --listed`` fails where either edge moves more than one point from it, where the chain meets the gate, or where the SDF read-back moves. With ``--three-state-capacitance-zero`` the chain is timed on a copy of the library whose three-state outputs have capacitance 0, which must meet the 10% gate. The written library and its tables are not changed.
     - ``make paths`` on the hvt 25 C and 100 C reference libraries, hvt 125 C 1.95 V, std 25 C 1.80 V, g5v0 25 C 5.0 V and the predicted lvt 85 C 1.70 V library, both ways. ``tests/test_paths.py``: the copy differs from the library in those attributes alone and leaves the library's bytes as they were, its ebufn_2 stage loses Z's capacitance and meets the gate, a library without a three-state output is refused, and a listed row just inside and just past one point on both sides of each edge's figure, a listed chain that meets the gate, a row without its figure or without ``tool:`` and an SDF that moves each fail.
   * - R30
     - A pin tied to a constant in Verilog gets OpenSTA's default activity, duty 0.5, and report_power weights that cell's leakage states as if the pin moved. On std 25 C 1.80 V ``tests/cases/tied.v`` (nand3_1 and a21oi_1, one input of each tied high) read 360.850 pW against a reference of 541.805 pW, 33.4% low.
     - ``report_power.tcl`` gives every cell pin on a constant ``set_power_activity -pins`` with its level as the duty and density 0, and fails where the pin is not one pin of the design.
     - ``tests/test_check.py``: ``tied.v`` on std cells characterised in the test passes ``check``, its pin list is ``u0/C 1`` and ``u1/A2 1``, and the same netlist without those lines reads more than 10% from the reference. ``make check`` runs ``tied.v`` on std 25 C 1.80 V and the predicted lvt 85 C 1.70 V library. ``check --power`` will set the same pins when it is built.
   * - Arcs
     - On untimed libraries OpenSTA gives every cell-driven net a duty of 0.5: a comparator with fixed inputs read +124.7%.
     - Every library is timed; refinement's added lines write none.
     - ``make check``: ``cmp4.v`` on every written library.
