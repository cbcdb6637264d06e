import argparse
import csv
import json
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from .cells import device_sizes, retarget
from .kit import Kit, KitError, pg_pins, read_kit_cells
from .leakage import (Corner, characterise, check_size, model_lines, written_states, CURRENT_FLOOR,
                      GMIN_LADDER)
from .liberty import CellView, LibertyError, write_library
from .spice import Runner, RunError
from .timing import pin_capacitances

DEFAULT_TEMPS = [-40.0, 25.0, 100.0, 125.0]


class ConfigError(Exception):
    pass


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idle-leakage-lib",
                                     description="State-dependent leakage of sky130 cells, as Liberty.")
    commands = parser.add_subparsers(dest="command", required=True)
    char = commands.add_parser("char", help="characterise the cells and write one Liberty per flavour and corner")
    char.add_argument("--cells", default="cells/flavours.yaml", help="cell list, flavours and supply grids")
    char.add_argument("--temps", type=float, nargs="+", default=DEFAULT_TEMPS, help="temperatures, C")
    char.add_argument("--vdd", type=float, nargs="+",
                      help="supplies, V; each flavour takes those inside its own grid (default: its grid)")
    char.add_argument("--out", default="build/lib", help="output folder")
    char.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice workers")
    char.add_argument("--kit", help="kit name under $PDK_ROOT (default: the cell file's)")
    char.add_argument("--no-cache", action="store_true", help="run every deck again")
    args = parser.parse_args(argv)
    try:
        return run_char(args)
    except (ConfigError, KitError, LibertyError, RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"cell file {path} not found")
    try:
        config = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise ConfigError(f"cell file {path} is not YAML: {error}") from error
    for key in ("kit", "library", "header", "flavours"):
        if not isinstance(config, dict) or key not in config:
            raise ConfigError(f"cell file {path} has no '{key}'")
    for name, flavour in config["flavours"].items():
        if not flavour.get("cells") or not flavour.get("supplies"):
            raise ConfigError(f"flavour {name} in {path} needs 'cells' and 'supplies'")
    return config


def corners_for(flavour, temps, vdds):
    grid = [float(v) for v in flavour["supplies"]]
    supplies = grid if not vdds else [v for v in vdds if min(grid) <= v <= max(grid)]
    return [Corner(t, v) for v in supplies for t in temps]


def run_char(args):
    config = read_config(args.cells)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    kit = Kit(args.kit or config["kit"], library=config["library"])
    messages = []

    def report(line):
        print(line)
        messages.append(line)

    # FLAVOURS AND CELLS
    discovered = kit.discover_flavours(report=report)
    if "g5v0" in config["flavours"]:
        discovered["g5v0"] = kit.thick_oxide()
    header = kit.header(config["header"])
    areas = kit.areas()
    bases = sorted({b for f in config["flavours"].values() for b in f["cells"]})
    names = [kit.cell_name(b) for b in bases]
    cdl = kit.cdl_cells(names)
    kit_groups = read_kit_cells(kit.liberty_path(config["header"]), names)
    cells = {}
    for flavour_name, flavour in config["flavours"].items():
        if flavour_name not in discovered:
            raise ConfigError(f"flavour {flavour_name} is not offered by section tt of {kit.model_library}")
        cells[flavour_name] = [retarget(kit, cdl[kit.cell_name(b)], discovered[flavour_name])
                               for b in flavour["cells"]]
        folder = out / "netlists" / flavour_name
        folder.mkdir(parents=True, exist_ok=True)
        for cell in cells[flavour_name]:
            (folder / f"{cell.name}.sp").write_text(f"* {cell.name}, written by idle-leakage-lib char\n"
                                                   + cell.netlist())
            for snap in cell.snaps:
                report(f"{flavour_name} {cell.name}: snapped {snap}")

    # DEVICE SIZES
    params, _ = kit.section("tt")
    model_files = kit.subset_includes()
    models = model_lines(params, model_files)
    runner = Runner(out.parent, jobs=args.jobs, use_cache=not args.no_cache)
    sizes = device_sizes([c for group in cells.values() for c in group])
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        checks = list(pool.map(lambda size: check_size(runner, *size, models, model_files), sizes))
    bad_sizes = [(size, failures) for size, (failures, _) in zip(sizes, checks) if failures]
    for (model, w, l), failures in bad_sizes:
        report(f"size check failed: {model} W = {w} um L = {l} um: {'; '.join(failures)}")
    report(f"{len(sizes) - len(bad_sizes)} of {len(sizes)} device sizes pass a one-device operating point")
    if bad_sizes:
        return 1

    # LEAKAGE AND PIN CAPACITANCE
    tasks = [(flavour_name, corner, cell)
             for flavour_name, flavour in config["flavours"].items()
             for corner in corners_for(flavour, args.temps, args.vdd)
             for cell in cells[flavour_name]]
    if not tasks:
        raise ConfigError("no flavour has a supply inside the requested --vdd")
    done, lock = [0], threading.Lock()

    def work(task):
        flavour_name, corner, cell = task
        figures = characterise(runner, cell, corner, models, model_files)
        capacitance, cap_run = pin_capacitances(runner, cell, corner, models, model_files)
        with lock:
            done[0] += 1
            print(f"decks done {done[0]} of {len(tasks)}: {flavour_name} {corner.name} {cell.name}", flush=True)
        return figures, capacitance, cap_run

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(work, tasks))

    # RESULTS
    write_csv(out / "leakage.csv", [f for figures, _, _ in results for f in figures])
    failed, libraries = [], {}
    for (flavour_name, corner, cell), (figures, capacitance, cap_run) in zip(tasks, results):
        failures = [f"{f.state.label}: {'; '.join(f.failures)}" for f in figures if f.failures]
        if capacitance is None:
            failures.append(f"pin capacitance run {cap_run.run_id}: {'; '.join(cap_run.failures)}")
        if failures:
            failed.append((flavour_name, corner, cell.name, failures))
            for line in failures:
                report(f"FAILED {flavour_name} {corner.name} {cell.name}: {line}")
            continue
        group = kit_groups[kit.cell_name(cell.base)]
        view = CellView(
            name=cell.name, base=cell.base, inputs=cell.inputs, outputs=cell.outputs,
            functions={o: cell.function(o) for o in cell.outputs},
            three_states={o: cell.three_state(o) for o in cell.outputs},
            area=areas[kit.cell_name(cell.base)], pg_pins=pg_pins(group),
            leakage=written_states(figures),
            capacitance={c.pin: (c.rise, c.fall) for c in capacitance})
        libraries.setdefault((flavour_name, corner), []).append(view)
    written = []
    for (flavour_name, corner), views in sorted(libraries.items(), key=lambda item: (item[0][0], item[0][1].name)):
        name = f"{flavour_name}_{corner.name}"
        comment = [f"{name}: leakage and pin capacitance from ngspice runs of idle-leakage-lib char,",
                   f"process tt, {corner.temp:g} C, {corner.vdd:g} V; header conventions read from "
                   f"{kit.liberty_path(config['header']).name}. No timing arcs are characterised yet."]
        try:
            write_library(out / f"{name}.lib", name, header, corner, views, comment)
            written.append(name)
            report(f"wrote {out / (name + '.lib')} with {len(views)} cells")
        except LibertyError as error:
            report(f"not written: {name}: {error}")
            failed.append((flavour_name, corner, "library", [str(error)]))
    write_report(out, kit, cells, discovered, sizes, messages, written, failed)
    return 1 if failed else 0


def write_csv(path, figures):
    pins = ["VPWR", "VPB", "VGND", "VNB"]
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "corner", "temp_c", "vdd_v", "cell", "state", "held"]
                        + [f"i_{p}_a" for p in pins] + ["i_other_a", "p_VPWR_w", "p_VPB_w", "p_held_w",
                                                        "power_w", "gmin_s", "run", "alone", "failures"])
        for f in figures:
            others = ";".join(f"{p}={f.reported_current(p):.6g}" for p in f.currents if p not in pins)
            held = sum(f.pin_power(p) for p in f.state.held)
            writer.writerow([f.flavour, f.corner.name, f"{f.corner.temp:g}", f"{f.corner.vdd:g}", f.cell,
                             f.state.when, " ".join(f"{p}={v}" for p, v in f.state.held.items())]
                            + [f"{f.reported_current(p):.6g}" for p in pins]
                            + [others, f"{f.pin_power('VPWR'):.6g}", f"{f.pin_power('VPB'):.6g}", f"{held:.6g}",
                               f"{f.power:.6g}", f"{GMIN_LADDER[-1]:.0e}", f.run_id, int(f.alone),
                               " | ".join(f.failures)])


def write_report(out, kit, cells, discovered, sizes, messages, written, failed):
    flavours = {}
    for name, group in cells.items():
        flavours[name] = {
            "nfet": discovered[name].nfet,
            "pfet": discovered[name].pfet,
            "kit_devices": all(c.name == kit.cell_name(c.base) for c in group),
            "cells": {c.name: [str(s) for s in c.snaps] for c in group},
        }
    data = {
        "kit": kit.name,
        "flavours": flavours,
        "device_sizes": [{"model": m, "w_um": w, "l_um": l} for m, w, l in sizes],
        "written": written,
        "failed": [{"flavour": f, "corner": c.name, "cell": n, "reasons": r} for f, c, n, r in failed],
        "current_floor_a": CURRENT_FLOOR,
        "messages": messages,
    }
    (out / "report.json").write_text(json.dumps(data, indent=1) + "\n")


if __name__ == "__main__":
    sys.exit(main())
