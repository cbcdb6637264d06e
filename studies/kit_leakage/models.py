import argparse
import csv
import datetime
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from idle_leakage_lib.cells import retarget, size_text
from idle_leakage_lib.compare import kit_leakage, median, state_errors
from idle_leakage_lib.kit import Kit, card_bin, spice_lines
from idle_leakage_lib.leakage import (ABSTOL_FLOOR, ABSTOL_PER_GMIN, GMIN_LADDER, Corner, characterise,
                                      model_lines, written_states)
from idle_leakage_lib.spice import ITERATION_LIMITS, Runner

BASES = ["inv_1", "buf_1", "nand3_1", "nor2_4", "a21oi_1", "mux2i_1", "xor2_1", "ebufn_2"]
SHOWN = ["inv_1", "nand3_1", "nor2_4"]
CORNERS = [Corner(25, 1.8), Corner(100, 1.8)]
DEVICES = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8_hvt"}
PROBES = [("sky130_fd_pr__nfet_01v8", 0.65, 0.15), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]
PROBE_TEMPS = (25, 100)
BUILD = Path("build/study/models")
BOUND = 0.25
PAIRS = [("tt_leak", "tt_leak_discrete"), ("leak", "leak_discrete")]

# The kit's ngspice tree keeps these corner files beside the sections of sky130.lib.spice, which
# load only corners/tt.spice of them. Each variant takes from its file exactly the lines that load
# nfet_01v8 and pfet_01v8_hvt, with the file's own nonfet.spice. corners/tt/discrete.spice is left
# out because its tt.corner.spice files include the same tt.pm3.spice cards as corners/tt.spice.
CORNER_FILES = {
    "tt": "corners/tt.spice",
    "tt_leak": "corners/tt/leak.spice",
    "tt_leak_discrete": "corners/tt/leak_discrete.spice",
    "leak": "corners/leak.spice",
    "leak_discrete": "corners/leak/discrete.spice",
}

DEVICE_DECK = Template("""\
* kit_leakage study: one $model, W = $w um, L = $l um, $variant models
$limits
$models
.temp $temp
x1 d g s b $model w=$w l=$l
vd d 0 $vd
vg g 0 $off
vs s 0 $vs
vb b 0 $vb

.control
$ladder
let gidl = @m.x1.m$model[igidl]
let junction = @m.x1.m$model[ibd]
print gidl
print junction
alter vg $on
op
let on_d = i(vd)
print on_d
echo ngspice-done
.endc
.end
""")


@dataclass
class Variant:
    name: str
    origin: str
    params: list
    includes: list
    files: list = field(default_factory=list)   # every file loaded, for the run cache

    @property
    def text(self):
        return model_lines(self.params, self.includes)


# VARIANTS

def included_files(paths):
    """The given files and every file they include, in load order."""
    found = []

    def walk(path):
        path = Path(os.path.normpath(path))
        if path in found:
            return
        found.append(path)
        for line in spice_lines(path.read_text(errors="replace")):
            if line.lower().startswith(".include"):
                walk(path.parent / line.split(None, 1)[1].strip().strip('"\''))

    for path in paths:
        walk(path)
    return found


def all_spice_head(kit):
    """The scale option and dlc_rotweak parameters of all.spice, without the models it loads."""
    text = (kit.root / "libs.tech" / "ngspice" / "all.spice").read_text()
    lines = []
    for line in spice_lines(text):
        lower = line.lower()
        if lower.startswith(".option") or (lower.startswith(".param") and "dlc_rotweak" in lower):
            lines.append(line)
    return lines


def typical_variant(kit):
    params, _ = kit.section("tt")
    includes = kit.subset_includes()
    return Variant("typical", "libs.tech/combined/sky130.lib.spice section tt, the project's subset",
                   params, includes, included_files(includes))


def kit_variant(kit, name, corner_file):
    path = kit.root / "libs.tech" / "ngspice" / corner_file
    wanted = [f"{device}__" for device in DEVICES.values()]
    includes = []
    for line in spice_lines(path.read_text()):
        if not line.lower().startswith(".include"):
            continue
        target = (path.parent / line.split(None, 1)[1].strip().strip('"\'')).resolve()
        if any(target.name.startswith(prefix) for prefix in wanted) or target.name == "nonfet.spice":
            includes.append(target)
    params = all_spice_head(kit) + [".param mc_mm_switch=0 mc_pr_switch=0"]
    return Variant(name, f"libs.tech/ngspice/{corner_file}", params, includes, included_files(includes))


def variants(kit):
    found = [typical_variant(kit)]
    for name, corner_file in CORNER_FILES.items():
        found.append(kit_variant(kit, name, corner_file))
    return found


# BINS

def model_bins(files):
    """{subcircuit: [Bin]} of the device subcircuits that these files define."""
    bins = {}
    for path in files:
        current = None
        for line in spice_lines(path.read_text(errors="replace")):
            lower = line.lower()
            if lower.startswith(".subckt"):
                current = line.split()[1]
            elif lower.startswith(".ends"):
                current = None
            elif lower.startswith(".model") and current in DEVICES.values():
                card = card_bin(line)
                if card:
                    bins.setdefault(current, []).append(card)
    return bins


def bin_cover(variant, sizes):
    """For each device size, the count of bins holding it and its distance to their nearest edge."""
    bins = model_bins(variant.files)
    cover = {}
    for model, w, l in sizes:
        holding = [b for b in bins.get(model, []) if b.holds(l, w, margin=0)]
        edge = min((min(l - b.lmin, b.lmax - l, w - b.wmin, b.wmax - w) for b in holding), default=None)
        cover[(model, w, l)] = (len(holding), edge, len(bins.get(model, [])))
    return cover


# ONE DEVICE

def device_deck(variant, model, w, l, temp, vdd=1.8):
    nmos = model.removeprefix("sky130_fd_pr__").startswith("n")
    bias = ({"vd": vdd, "vs": 0.0, "vb": 0.0, "off": 0.0, "on": vdd} if nmos
            else {"vd": 0.0, "vs": vdd, "vb": vdd, "off": vdd, "on": 0.0})
    ladder = []
    for stage, gmin in enumerate(GMIN_LADDER):
        ladder += [f"option gmin={gmin:.0e} abstol={max(gmin * ABSTOL_PER_GMIN, ABSTOL_FLOOR):.0e}", "op"]
        for pin in "dsb":
            ladder += [f"let off{stage}_{pin} = i(v{pin})", f"print off{stage}_{pin}"]
    deck = DEVICE_DECK.substitute(model=model, w=size_text(w), l=size_text(l), variant=variant.name,
                                  limits=ITERATION_LIMITS, models=variant.text, temp=f"{temp:g}",
                                  ladder="\n".join(ladder), **{k: f"{v:g}" for k, v in bias.items()})
    expected = [f"off{s}_{p}" for s in range(len(GMIN_LADDER)) for p in "dsb"] + ["gidl", "junction", "on_d"]
    return deck, expected


def probe_device(runner, variant, model, w, l, temp):
    deck, expected = device_deck(variant, model, w, l, temp)
    short = model.removeprefix("sky130_fd_pr__")
    name = f"device_{variant.name}_{short}_w{w:g}_l{l:g}_{temp:g}C".replace(".", "p")
    result = runner.run(name, deck, variant.files, expected)
    last = len(GMIN_LADDER) - 1
    # a source's current runs from its + node through it, so the device takes the negative
    into = {pin: -result.measures[f"off{last}_{pin}"] for pin in "dsb" if f"off{last}_{pin}" in result.measures}
    previous = result.measures.get(f"off{last - 1}_d")
    return {"run": result.run_id, "failures": result.failures, "into": into,
            "previous_drain": -previous if previous is not None else None,
            "gidl": result.measures.get("gidl"), "junction": result.measures.get("junction"),
            "on": abs(result.measures["on_d"]) if "on_d" in result.measures else None}


# CELLS

def measure_cell(runner, variant, cell, corner):
    figures = characterise(runner, cell, corner, variant.text, variant.files)
    failures = [f"{f.state.label}: {'; '.join(f.failures)}" for f in figures if f.failures]
    return {"figures": figures, "failures": failures,
            "states": written_states(figures) if not failures else None}


def compare_cell(cell, states, kit_cells, kit):
    kit_inputs, kit_states = kit_cells[kit.cell_name(cell.base)]
    return state_errors(cell.name, cell.inputs, states, kit_inputs, kit_states)


# TABLES

def picowatts(value):
    return f"{value * 1e12:.4g}"


def percent(value):
    return f"{value:.1%}"


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return "\n".join(lines)


def bin_table(found, sizes):
    header = ["Variant"] + [f"{m.removeprefix('sky130_fd_pr__')} {w:g}/{l:g}" for m, w, l in sizes]
    rows = []
    for variant, cover in found:
        row = [variant.name]
        for size in sizes:
            count, edge, total = cover[size]
            row.append(f"{count} of {total}, edge {abs(edge) * 1000:.0f} nm" if count else f"none of {total}")
        rows.append(row)
    return markdown(header, rows)


def probe_table(probes, all_variants):
    header = ["Variant"]
    for model, w, l in PROBES:
        short = model.removeprefix("sky130_fd_pr__")
        header += [f"{short} {w:g}/{l:g} off {t} C (pA)" for t in PROBE_TEMPS]
        header += [f"{short} on 25 C (uA)"]
    rows = []
    for variant in all_variants:
        row = [variant.name]
        for model, w, l in PROBES:
            for temp in PROBE_TEMPS:
                probe = probes[(variant.name, model, temp)]
                if probe["failures"]:
                    row.append("failed")
                    continue
                # the off current is the one that enters the drain (NMOS) or leaves it (PMOS)
                row.append(f"{abs(probe['into']['d']) * 1e12:.4g}")
            on = probes[(variant.name, model, 25)]["on"]
            row.append(f"{on * 1e6:.4g}" if on is not None else "failed")
        rows.append(row)
    return markdown(header, rows)


def pin_table(probes, all_variants):
    header = ["Variant", "Device", "Temp (C)", "into drain (pA)", "into source (pA)", "into bulk (pA)",
              "GIDL (pA)", "drain junction (pA)", "drain at gmin 1e-18 (pA)"]
    rows = []
    for variant in all_variants:
        for model, _, _ in PROBES:
            for temp in PROBE_TEMPS:
                probe = probes[(variant.name, model, temp)]
                if probe["failures"]:
                    continue
                into = probe["into"]
                rows.append([variant.name, model.removeprefix("sky130_fd_pr__"), temp,
                             f"{into['d'] * 1e12:.4g}", f"{into['s'] * 1e12:.4g}", f"{into['b'] * 1e12:.4g}",
                             f"{abs(probe['gidl']) * 1e12:.4g}", f"{abs(probe['junction']) * 1e12:.4g}",
                             f"{probe['previous_drain'] * 1e12:.4g}"])
    return markdown(header, rows)


def median_table(corner, cells, all_variants, errors):
    header = ["Cell"] + [v.name for v in all_variants]
    rows = []
    for cell in cells:
        row = [cell.base]
        for variant in all_variants:
            found = errors.get((variant.name, corner, cell.base))
            row.append(percent(median([e.error for e in found])) if found else "failed")
        rows.append(row)
    library, ratio, within = ["library (all states)"], ["median ours / kit"], ["within 25%"]
    for variant in all_variants:
        states = [e for cell in cells for e in errors.get((variant.name, corner, cell.base), [])]
        complete = all((variant.name, corner, c.base) in errors for c in cells)
        value = median([e.error for e in states])
        library.append(percent(value) + ("" if complete else " (cells missing)"))
        ratio.append(f"{median([e.ours / e.kit for e in states]):.3g}")
        within.append("yes" if complete and value <= BOUND else "no")
    return markdown(header, rows + [library, ratio, within])


def state_table(corner, base, all_variants, errors):
    header = ["State", "kit (pW)"] + [f"{v.name} (pW)" for v in all_variants]
    reference = errors.get(("typical", corner, base)) or next(
        errors[(v.name, corner, base)] for v in all_variants if (v.name, corner, base) in errors)
    rows = []
    for state in reference:
        row = [state.when, picowatts(state.kit)]
        for variant in all_variants:
            found = {e.when: e for e in errors.get((variant.name, corner, base), [])}
            row.append(picowatts(found[state.when].ours) if state.when in found else "failed")
        rows.append(row)
    return markdown(header, rows)


def pair_line(pair, errors):
    """How far the discrete form of a variant lies from its pm3 form over every state of both corners."""
    first, second = pair
    differences = []
    for (variant, corner, base), found in errors.items():
        if variant != second or (first, corner, base) not in errors:
            continue
        ours = {e.when: e.ours for e in errors[(first, corner, base)]}
        differences += [abs(e.ours / ours[e.when] - 1) for e in found]
    if not differences:
        return f"{second} against {first}: no state to compare."
    return (f"{second} against {first}: largest relative difference {max(differences):.2g} "
            f"over {len(differences)} states.")


def write_states(path, errors):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["variant", "corner", "cell", "when", "kit_when", "ours_w", "kit_w", "error"])
        for (variant, corner, base), found in sorted(errors.items(), key=lambda item: (item[0][0], item[0][1].name,
                                                                                          item[0][2])):
            for e in found:
                writer.writerow([variant, corner.kit_name, base, e.when, e.kit_when, f"{e.ours:.7g}",
                                 f"{e.kit:.7g}", f"{e.error:.5f}"])


# RUN

def main():
    parser = argparse.ArgumentParser(description="hvt cells under the kit's model variants, against the kit's Liberty")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--no-cache", action="store_true")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 3:
        parser.error("use 1 to 3 workers")
    started = time.monotonic()
    command = f"{os.path.relpath(sys.executable)} {' '.join(sys.argv)}"
    date = datetime.date.today().isoformat()

    kit = Kit("sky130A")
    flavour = kit.discover_flavours(report=lambda line: None)["hvt"]
    cdl = kit.cdl_cells([kit.cell_name(base) for base in BASES])
    cells = [retarget(kit, cdl[kit.cell_name(base)], flavour) for base in BASES]
    if any(cell.name != kit.cell_name(cell.base) for cell in cells):
        raise SystemExit("the hvt cells no longer keep the kit's devices")
    sizes = sorted({(d.model, d.w, d.l) for cell in cells for d in cell.devices})
    kit_cells = {corner: kit_leakage(kit.liberty_path(corner.kit_name), [kit.cell_name(b) for b in BASES])
                 for corner in CORNERS}
    all_variants = variants(kit)

    # LOADING
    out = []
    out.append(f"Run: `cd /work/main && {command}`, {date}.\n")
    out.append("## Model text of each variant\n")
    for variant in all_variants:
        out.append(f"{variant.name}, from {variant.origin}:\n")
        out.append("```\n" + "\n".join(line if len(line) < 160 else line[:157] + "..."
                                      for line in variant.text.splitlines()) + "\n```\n")
        loaded = [p.name for p in variant.files if p not in variant.includes]
        if loaded:
            out.append(f"These include in turn: {', '.join(loaded)}.\n")
    out.append("## Bins holding each kit size (bins of the device, distance to the nearest edge)\n")
    out.append(bin_table([(v, bin_cover(v, sizes)) for v in all_variants], sizes) + "\n")
    print("\n".join(out), flush=True)

    with Runner(BUILD, jobs=args.jobs, use_cache=not args.no_cache) as runner:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            probe_tasks = [(v, m, w, l, t) for v in all_variants for m, w, l in PROBES for t in PROBE_TEMPS]
            probe_results = list(pool.map(lambda task: probe_device(runner, *task), probe_tasks))
            probes = {(v.name, m, t): result for (v, m, w, l, t), result in zip(probe_tasks, probe_results)}

            cell_tasks = [(v, c, corner) for v in all_variants for corner in CORNERS for c in cells]
            done, lock = [0], threading.Lock()

            def work(task):
                result = measure_cell(runner, *task)
                with lock:
                    done[0] += 1
                    print(f"decks done {done[0]} of {len(cell_tasks)}: {task[0].name} {task[2].name} "
                          f"{task[1].base}", flush=True)
                return result

            cell_results = list(pool.map(work, cell_tasks))

    # DEVICES
    text = []
    text.append("## One device, Vgs = 0, |Vds| = 1.8 V, source and bulk at their rail\n")
    text.append(probe_table(probes, all_variants) + "\n")
    text.append("Pin currents of the off device at the last gmin stage (1e-20 S), as current into each pin, "
                "with the device's own GIDL and drain junction currents (BSIM4 igidl and ibd):\n")
    text.append(pin_table(probes, all_variants) + "\n")
    for key, probe in probes.items():
        if probe["failures"]:
            text.append(f"FAILED device run {key}: {probe['run']}: {'; '.join(probe['failures'][:3])}\n")

    # CELLS
    errors, failed = {}, []
    for (variant, cell, corner), result in zip(cell_tasks, cell_results):
        if result["failures"]:
            failed.append(f"{variant.name} {corner.name} {cell.base}: {result['failures'][0]}"
                          f" ({len(result['failures'])} states failed)")
            continue
        errors[(variant.name, corner, cell.base)] = compare_cell(cell, result["states"], kit_cells[corner], kit)
    for pair in PAIRS:
        text.append(pair_line(pair, errors) + "\n")
    for corner in CORNERS:
        text.append(f"## Median per-state error against the kit's {corner.kit_name}\n")
        text.append(median_table(corner, cells, all_variants, errors) + "\n")
    for corner in CORNERS:
        for base in SHOWN:
            text.append(f"### {base} at {corner.kit_name}, power through VPWR and VPB\n")
            text.append(state_table(corner, base, all_variants, errors) + "\n")
    if failed:
        text.append("## Failed cells\n")
        text += [f"- {line}" for line in failed]
        text.append("")

    wall = time.monotonic() - started
    text.append(f"{len(probe_tasks)} device runs and {len(cell_tasks)} cell decks in {wall:.1f} s wall "
                f"with {args.jobs} workers ({command}, {date}).\n")
    print("\n".join(text), flush=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "tables.md").write_text("\n".join(out + text))
    write_states(BUILD / "states.csv", errors)
    print(f"wrote {BUILD / 'tables.md'} and {BUILD / 'states.csv'}")
    return 1 if failed or any(p["failures"] for p in probes.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
