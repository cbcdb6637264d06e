import csv
import json
import math
import resource
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

from .capacitance import pin_capacitances
from .cells import device_sizes, retarget
from .kit import Kit, pg_pins, read_kit_cells
from .leakage import (Corner, characterise, check_size, current_noise, model_lines, written_states,
                      CURRENT_FLOOR, GMIN_LADDER)
from .liberty import CellView, LibertyError, write_library
from .spice import Runner

PINS = ["VPWR", "VPB", "VGND", "VNB"]


class ConfigError(Exception):
    pass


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
    corners = [Corner(float(t), v) for v in supplies for t in temps]
    names = {}
    for corner in corners:
        other = names.setdefault(corner.name, corner)
        if other != corner:
            raise ConfigError(f"corners {other.temp:g} C {other.vdd:g} V and {corner.temp:g} C {corner.vdd:g} V "
                              f"would share the library name {corner.name}")
        if not corner.named_exactly():
            raise ConfigError(f"corner {corner.temp:g} C {corner.vdd:g} V can't be named exactly "
                              f"({corner.name}); give supplies in steps of 10 mV and whole degrees")
    return corners


class Char:
    """One char run: kit cells retargeted onto each flavour, measured at each corner, written as Liberty."""

    def __init__(self, args):
        self.args = args
        self.config = read_config(args.cells)
        self.out = Path(args.out)
        self.kit = Kit(args.kit or self.config["kit"], library=self.config["library"])
        self.messages = []
        self.failed = []
        self.written = []

    def report(self, line):
        print(line, flush=True)
        self.messages.append(line)

    def run(self):
        self.out.mkdir(parents=True, exist_ok=True)
        started, cpu_before = time.monotonic(), children_cpu_s()
        self.tasks = self.plan()
        self.remove_planned_libraries()
        params, _ = self.kit.section("tt")
        self.model_files = self.kit.subset_includes()
        self.models = model_lines(params, self.model_files)
        with Runner(self.out.parent, jobs=self.args.jobs, use_cache=not self.args.no_cache) as runner:
            self.runner = runner
            if not self.check_sizes():
                self.write_report(time.monotonic() - started, children_cpu_s() - cpu_before, [])
                return 1
            results = self.measure()
        figures = [f for state_figures, _, _ in results for f in state_figures]
        write_csv(self.out / "leakage.csv", figures)
        self.write_libraries(results)
        wall, cpu = time.monotonic() - started, children_cpu_s() - cpu_before
        self.report(f"{len(self.tasks)} cell-corners in {wall:.1f} s wall with {self.args.jobs} workers, "
                    f"{cpu:.1f} s ngspice CPU")
        self.write_report(wall, cpu, figures)
        return 1 if self.failed else 0

    # FLAVOURS AND CELLS

    def plan(self):
        config, kit = self.config, self.kit
        self.discovered = kit.discover_flavours(report=self.report)
        if "g5v0" in config["flavours"]:
            self.discovered["g5v0"] = kit.thick_oxide()
        self.header = kit.header(config["header"])
        self.areas = kit.areas()
        bases = sorted({b for f in config["flavours"].values() for b in f["cells"]})
        names = [kit.cell_name(b) for b in bases]
        cdl = kit.cdl_cells(names)
        self.kit_groups = read_kit_cells(kit.liberty_path(config["header"]), names)
        self.cells = {}
        for flavour_name, flavour in config["flavours"].items():
            if flavour_name not in self.discovered:
                raise ConfigError(f"flavour {flavour_name} is not offered by section tt of {kit.model_library}")
            self.cells[flavour_name] = [retarget(kit, cdl[kit.cell_name(b)], self.discovered[flavour_name])
                                        for b in flavour["cells"]]
            folder = self.out / "netlists" / flavour_name
            folder.mkdir(parents=True, exist_ok=True)
            for cell in self.cells[flavour_name]:
                (folder / f"{cell.name}.sp").write_text(f"* {cell.name}, written by idle-leakage-lib char\n"
                                                       + cell.netlist())
                for snap in cell.snaps:
                    self.report(f"{flavour_name} {cell.name}: snapped {snap}")
        tasks = [(flavour_name, corner, cell)
                 for flavour_name, flavour in config["flavours"].items()
                 for corner in corners_for(flavour, self.args.temps, self.args.vdd)
                 for cell in self.cells[flavour_name]]
        if not tasks:
            raise ConfigError("no flavour has a supply inside the requested --vdd")
        return tasks

    def planned_libraries(self):
        return sorted({(f, c) for f, c, _ in self.tasks}, key=lambda fc: (fc[0], fc[1].name))

    def remove_planned_libraries(self):
        """A library of this run's grid that an earlier run wrote must not outlive a failure here."""
        for flavour_name, corner in self.planned_libraries():
            (self.out / f"{flavour_name}_{corner.name}.lib").unlink(missing_ok=True)

    # DEVICE SIZES

    def check_sizes(self):
        sizes = device_sizes([c for group in self.cells.values() for c in group])
        self.sizes = sizes
        with ThreadPoolExecutor(max_workers=self.args.jobs) as pool:
            checks = list(pool.map(lambda size: check_size(self.runner, *size, self.models, self.model_files),
                                   sizes))
        bad = [(size, failures) for size, (failures, _) in zip(sizes, checks) if failures]
        for (model, w, l), failures in bad:
            self.report(f"size check failed: {model} W = {w} um L = {l} um: {'; '.join(failures)}")
        self.report(f"{len(sizes) - len(bad)} of {len(sizes)} device sizes pass a one-device operating point")
        return not bad

    # LEAKAGE AND PIN CAPACITANCE

    def measure(self):
        done, lock = [0], threading.Lock()

        def work(task):
            flavour_name, corner, cell = task
            figures = characterise(self.runner, cell, corner, self.models, self.model_files)
            capacitance, cap_run = pin_capacitances(self.runner, cell, corner, self.models, self.model_files)
            with lock:
                done[0] += 1
                print(f"decks done {done[0]} of {len(self.tasks)}: {flavour_name} {corner.name} {cell.name}",
                      flush=True)
            return figures, capacitance, cap_run

        with ThreadPoolExecutor(max_workers=self.args.jobs) as pool:
            return list(pool.map(work, self.tasks))

    # LIBRARIES

    def write_libraries(self, results):
        kit, libraries = self.kit, {}
        for (flavour_name, corner, cell), (figures, capacitance, cap_run) in zip(self.tasks, results):
            failures = [f"{f.state.label}: {'; '.join(f.failures)}" for f in figures if f.failures]
            if capacitance is None:
                failures.append(f"pin capacitance run {cap_run.run_id}: {'; '.join(cap_run.failures)}")
            if failures:
                self.failed.append((flavour_name, corner, cell.name, failures))
                for line in failures:
                    self.report(f"FAILED {flavour_name} {corner.name} {cell.name}: {line}")
                continue
            view = CellView(
                name=cell.name, base=cell.base, inputs=cell.inputs, outputs=cell.outputs,
                functions={o: cell.function(o) for o in cell.outputs},
                three_states={o: cell.three_state(o) for o in cell.outputs},
                area=self.areas[kit.cell_name(cell.base)], pg_pins=pg_pins(self.kit_groups[kit.cell_name(cell.base)]),
                leakage=written_states(figures),
                capacitance={c.pin: (c.rise, c.fall) for c in capacitance})
            libraries.setdefault((flavour_name, corner), []).append(view)

        for flavour_name, corner in self.planned_libraries():
            name = f"{flavour_name}_{corner.name}"
            views = libraries.get((flavour_name, corner), [])
            comment = [f"{name}: leakage and pin capacitance from ngspice runs of idle-leakage-lib char,",
                       f"process tt, {corner.temp:g} C, {corner.vdd:g} V; header conventions read from "
                       f"{kit.liberty_path(self.config['header']).name}. No timing arcs are characterised yet."]
            try:
                write_library(self.out / f"{name}.lib", name, self.header, corner, views, comment)
            except LibertyError as error:
                self.report(f"not written: {name}: {error}")
                self.failed.append((flavour_name, corner, "library", [str(error)]))
                continue
            self.written.append(name)
            self.report(f"wrote {self.out / (name + '.lib')} with {len(views)} cells")

    # REPORT

    def write_report(self, wall, cpu, figures):
        flavours = {}
        for name, group in self.cells.items():
            flavours[name] = {
                "nfet": self.discovered[name].nfet,
                "pfet": self.discovered[name].pfet,
                "kit_devices": all(c.name == self.kit.cell_name(c.base) for c in group),
                "cells": {c.name: [str(s) for s in c.snaps] for c in group},
            }
        measured = [f for f in figures if all(map(math.isfinite, f.currents.values()))]
        groups = {}
        for figure in measured:
            groups.setdefault((figure.flavour, figure.corner.vdd), []).append(figure)
        noise = []
        for (flavour, vdd), group in sorted(groups.items()):
            worst = current_noise(group)
            if worst is None:
                continue
            total, figure = worst
            noise.append({"flavour": flavour, "vdd_v": vdd, "largest_sum_a": total, "corner": figure.corner.name,
                          "cell": figure.cell, "state": figure.state.label, "run": figure.run_id})
            self.report(f"current-sum noise {flavour} {vdd:g} V: {total:.3g} A at {figure.corner.name} "
                        f"{figure.cell} {figure.state.label}, floor {CURRENT_FLOOR:.3g} A")
        data = {
            "kit": self.kit.name,
            "flavours": flavours,
            "device_sizes": [{"model": m, "w_um": w, "l_um": l} for m, w, l in self.sizes],
            "written": self.written,
            "failed": [{"flavour": f, "corner": c.name, "cell": n, "reasons": r} for f, c, n, r in self.failed],
            "current_floor_a": CURRENT_FLOOR,
            "current_noise": noise,
            "workers": self.args.jobs,
            "wall_s": round(wall, 1),
            "ngspice_cpu_s": round(cpu, 1),
            "messages": self.messages,
        }
        (self.out / "report.json").write_text(json.dumps(data, indent=1) + "\n")


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_csv(path, figures):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "corner", "temp_c", "vdd_v", "cell", "state", "held"]
                        + [f"i_{p}_a" for p in PINS] + ["i_other_a", "i_sum_a", "p_VPWR_w", "p_VPB_w", "p_held_w",
                                                        "power_w", "gmin_s", "run", "alone", "failures"])
        for f in figures:
            others = ";".join(f"{p}={f.reported_current(p):.6g}" for p in f.currents if p not in PINS)
            held = sum(f.pin_power(p) for p in f.state.held)
            writer.writerow([f.flavour, f.corner.name, f"{f.corner.temp:g}", f"{f.corner.vdd:g}", f.cell,
                             f.state.when, " ".join(f"{p}={v}" for p, v in f.state.held.items())]
                            + [f"{f.reported_current(p):.6g}" for p in PINS]
                            + [others, f"{f.current_sum:.6g}", f"{f.pin_power('VPWR'):.6g}",
                               f"{f.pin_power('VPB'):.6g}", f"{held:.6g}", f"{f.power:.6g}",
                               f"{GMIN_LADDER[-1]:.0e}", f.run_id, int(f.alone), " | ".join(f.failures)])
