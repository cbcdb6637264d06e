import argparse
import itertools
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from idle_leakage_lib.cells import minterm, retarget
from idle_leakage_lib.compare import kit_leakage, median, state_errors, vector_key
from idle_leakage_lib.kit import Kit
from idle_leakage_lib.leakage import Corner, characterise, model_lines, written_states
from idle_leakage_lib.spice import Runner

BASES = ["inv_1", "buf_1", "nand3_1", "nor2_4", "a21oi_1", "mux2i_1", "xor2_1", "ebufn_2"]
KIT_CORNERS = {"tt_025C_1v80": 25.0, "tt_100C_1v80": 100.0}
TEMPERATURES = [-40, 0, 25, 40, 55, 70, 85, 100, 115, 125, 140, 150]


def percent(value):
    return f"{value:.1%}" if value is not None else "-"


def errors_of(name, ours, kit, inputs, kit_inputs, rename=None):
    """Per-state errors with the kit's whens read through rename (kit pin -> (our pin, inverted))."""
    if rename:
        relabelled = {}
        for when, value in kit.items():
            vector = {rename[pin][0]: bit ^ rename[pin][1] for pin, bit in vector_key(when, kit_inputs)}
            relabelled[minterm(inputs, vector)] = value
        kit, kit_inputs = relabelled, list(inputs)
    return [error.error for error in state_errors(name, inputs, ours, kit_inputs, kit)]


# RUNS

def measure(kit, cells, runner, temps, jobs):
    params, _ = kit.section("tt")
    files = kit.subset_includes()
    models = model_lines(params, files)
    tasks = [(cell, Corner(float(t), 1.8)) for t in temps for cell in cells]

    def work(task):
        cell, corner = task
        figures = characterise(runner, cell, corner, models, files)
        failed = [f.state.label for f in figures if f.failures]
        if failed:
            raise SystemExit(f"{cell.name} at {corner.name}: states {failed} failed")
        return figures

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(work, tasks))
    found = {}
    for (cell, corner), figures in zip(tasks, results):
        found[(cell.name, corner.temp)] = figures
    return found


# TABLES

def pins_table(kit_cells, measured, cells):
    lines = ["| Pins summed | 25 C against tt_025C_1v80 | 100 C against tt_100C_1v80 |", "|---|---|---|"]
    ways = {"VPWR and VPB (written)": lambda f: f.power,
            "VPWR alone": lambda f: f.pin_power("VPWR") + sum(f.pin_power(p) for p in f.state.held),
            "VPB alone": lambda f: f.pin_power("VPB") + sum(f.pin_power(p) for p in f.state.held)}
    for label, power in ways.items():
        row = [label]
        for corner, temp in KIT_CORNERS.items():
            values = []
            for cell in cells:
                figures = measured[(cell.name, temp)]
                states = {}
                for figure in figures:
                    states.setdefault(figure.state.when, []).append(power(figure))
                ours = {when: sum(v) / len(v) for when, v in states.items()}
                kit_inputs, kit = kit_cells[corner][cell.name]
                values += errors_of(cell.name, ours, kit, cell.inputs, kit_inputs)
            row.append(percent(median(values)))
        lines.append("| " + " | ".join(row) + " |")
    return lines


def temperature_table(kit_cells, measured, cells, temps):
    lines = ["| Our temperature (C) | median against tt_025C_1v80 | median against tt_100C_1v80 |", "|---|---|---|"]
    for temp in temps:
        row = [f"{temp:g}"]
        for corner in KIT_CORNERS:
            values = []
            for cell in cells:
                kit_inputs, kit = kit_cells[corner][cell.name]
                values += errors_of(cell.name, written_states(measured[(cell.name, float(temp))]), kit, cell.inputs,
                                    kit_inputs)
            row.append(percent(median(values)))
        lines.append("| " + " | ".join(row) + " |")
    return lines


def relabellings(inputs):
    """Every permutation of the kit's pins onto ours, each pin read either way."""
    for order in itertools.permutations(inputs):
        for flips in itertools.product((0, 1), repeat=len(inputs)):
            yield {kit_pin: (ours, flip) for kit_pin, ours, flip in zip(inputs, order, flips)}


def labels_table(kit_cells, measured, cells):
    lines = ["| Cell | Kit corner | Median as labelled | Best relabelling | Its median |", "|---|---|---|---|---|"]
    for corner, temp in KIT_CORNERS.items():
        for cell in cells:
            kit_inputs, kit = kit_cells[corner][cell.name]
            ours = written_states(measured[(cell.name, temp)])
            plain = median(errors_of(cell.name, ours, kit, cell.inputs, kit_inputs))
            best = min(((median(errors_of(cell.name, ours, kit, cell.inputs, kit_inputs, r)), r)
                        for r in relabellings(sorted(kit_inputs))), key=lambda item: item[0])
            text = ", ".join(f"{k}->{'!' if flip else ''}{o}" for k, (o, flip) in sorted(best[1].items())
                             if (o, flip) != (k, 0)) or "as labelled"
            lines.append(f"| {cell.base} | {corner} | {percent(plain)} | {text} | {percent(best[0])} |")
    return lines


def consistency_table(kit_cells):
    lines = ["| Cell | State | tt_025C_1v80 (pW) | tt_100C_1v80 (pW) | 100 C over 25 C |", "|---|---|---|---|---|"]
    for name in sorted(kit_cells["tt_025C_1v80"]):
        inputs, cold = kit_cells["tt_025C_1v80"][name]
        _, hot = kit_cells["tt_100C_1v80"][name]
        hot_by_vector = {vector_key(w, inputs): v for w, v in hot.items()}
        for when, value in sorted(cold.items()):
            warm = hot_by_vector[vector_key(when, inputs)]
            lines.append(f"| {name.split('__')[-1]} | {when} | {value * 1e12:.4g} | {warm * 1e12:.4g} | "
                         f"{warm / value:.3g} |")
    return lines


def our_rise(measured, cells):
    ratios = []
    for cell in cells:
        cold, hot = written_states(measured[(cell.name, 25.0)]), written_states(measured[(cell.name, 100.0)])
        ratios += [(hot[when] / cold[when], cell.base, when) for when in cold]
    low, high = min(ratios), max(ratios)
    return [f"Ours, 100 C over 25 C: from {low[0]:.3g} ({low[1]} {low[2]}) to {high[0]:.3g} ({high[1]} {high[2]})."]


def main():
    parser = argparse.ArgumentParser(description="The kit's leakage set-up: pins summed, temperature, "
                                                 "state labels and the kit's own consistency, for hvt at 1.80 V.")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--build", default="build/study/setup")
    args = parser.parse_args()
    started = time.monotonic()

    kit = Kit("sky130A")
    flavours = kit.discover_flavours(report=lambda line: None)
    names = [kit.cell_name(b) for b in BASES]
    cdl = kit.cdl_cells(names)
    cells = [retarget(kit, cdl[kit.cell_name(b)], flavours["hvt"]) for b in BASES]
    assert all(c.name == kit.cell_name(c.base) for c in cells), "hvt devices differ from the kit's"
    extra = ["sky130_fd_sc_hd__nor2_1"]
    kit_cells = {corner: kit_leakage(kit.liberty_path(corner), names + extra) for corner in KIT_CORNERS}

    with Runner(Path(args.build), jobs=args.jobs) as runner:
        measured = measure(kit, cells, runner, TEMPERATURES, args.jobs)

    out = ["## Pins summed", ""] + pins_table(kit_cells, measured, cells)
    out += ["", "## Temperature", ""] + temperature_table(kit_cells, measured, cells, TEMPERATURES)
    out += ["", "## State labels", ""] + labels_table(kit_cells, measured, cells)
    out += ["", "## The kit's own numbers", ""] + consistency_table(kit_cells) + [""] + our_rise(measured, cells)
    text = "\n".join(out) + "\n"
    Path(args.build).mkdir(parents=True, exist_ok=True)
    (Path(args.build) / "tables.md").write_text(text)
    print(text)
    print(f"{len(cells)} cells at {len(TEMPERATURES)} temperatures in {time.monotonic() - started:.0f} s "
          f"with {args.jobs} workers")


if __name__ == "__main__":
    main()
