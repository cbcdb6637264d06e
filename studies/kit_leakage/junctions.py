import argparse
import datetime
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from idle_leakage_lib.cells import Cell, retarget, size_text
from idle_leakage_lib.compare import kit_leakage, median, state_errors
from idle_leakage_lib.kit import Kit, read_subckts, spice_lines, spice_number
from idle_leakage_lib.leakage import Corner, characterise, model_lines, written_states
from idle_leakage_lib.spice import ITERATION_LIMITS, Runner

BASES = ["inv_1", "buf_1", "nand3_1", "nor2_4", "a21oi_1", "mux2i_1", "xor2_1", "ebufn_2"]
CORNERS = [Corner(25.0, 1.8), Corner(100.0, 1.8)]
SHOWN = ["inv_1", "nand3_1", "nor2_4"]
FORMS = {
    "cdl": "CDL devices, no diffusion geometry (the project's hvt netlist)",
    "kit_spice": "(a) the kit's SPICE netlist as it is, no diffusion geometry",
    "cdl_area": "(b) CDL devices with the CDL's area and perim as ad, as, pd and ps",
    "extracted": "(c) the layout extracted by signoff extract (Magic)",
}
BUILD = Path("build/study/junctions")
EXTRACT_CONFIG = Path("studies/kit_leakage/extract.toml")


@dataclass
class TextCell(Cell):
    """A cell whose subcircuit is given as text; devices, pins and states still come from the dataclass."""
    text: str = ""

    def netlist(self):
        return self.text


@dataclass
class AreaCell(Cell):
    junctions: dict = field(default_factory=dict)    # device -> (area um2, perimeter um)

    def netlist(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            area, perimeter = self.junctions[device.name]
            copies = [device.name] if device.m == 1 else [f"{device.name}_{k}" for k in range(device.m)]
            for copy in copies:
                lines.append(f"X{copy} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                             f"w={size_text(device.w)} l={size_text(device.l)} "
                             f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


# NETLISTS

def subckt_text(text, name):
    """The lines of one subcircuit as written, from .subckt to .ends."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise SystemExit(f"subcircuit {name} not found")


def cdl_junctions(kit, names):
    """{cell: {device: (area, perim)}} from the area= and perim= of the kit's CDL device lines."""
    found, current = {}, None
    for line in spice_lines(kit.cdl_path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1] if words[1] in names else None
            if current:
                found[current] = {}
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("m"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            found[current][words[0]] = (spice_number(params["area"]), spice_number(params["perim"]))
    return found


def text_cell(reference, text, form):
    """A cell of the given subcircuit text, checked against the project's cell of the same base."""
    subckt = read_subckts(text, [reference.name], cdl=False)[reference.name]
    if subckt.ports != reference.ports:
        raise SystemExit(f"{form} {reference.name}: ports {subckt.ports} differ from {reference.ports}")
    cell = TextCell(reference.base, reference.name, form, list(subckt.ports), subckt.devices, text=text)
    if cell.inputs != reference.inputs or cell.outputs != reference.outputs:
        raise SystemExit(f"{form} {reference.name}: pins differ from the CDL's")
    for vector, values in reference.truth_table():
        if {o: cell.evaluate(vector)[o] for o in cell.outputs} != values:
            raise SystemExit(f"{form} {reference.name}: function differs from the CDL's at {vector}")
    return cell


def extract(names, jobs):
    command = ["signoff", "extract", str(EXTRACT_CONFIG), "-j", str(jobs), "--out", str(BUILD / "extract_logs"),
               "--to", str(BUILD / "extracted"), *names]
    print(" ".join(command), flush=True)
    completed = subprocess.run(command, capture_output=True, text=True)
    if completed.returncode != 0:
        raise SystemExit(f"signoff extract failed:\n{completed.stdout}{completed.stderr}")
    return " ".join(command)


def form_cells(kit, jobs):
    flavours = kit.discover_flavours(report=lambda line: None)
    names = [kit.cell_name(b) for b in BASES]
    cdl = kit.cdl_cells(names)
    project = [retarget(kit, cdl[name], flavours["hvt"]) for name in names]
    for cell in project:
        if cell.name != kit.cell_name(cell.base) or cell.snaps:
            raise SystemExit(f"{cell.name}: the hvt flavour no longer keeps the kit's devices")

    junctions = cdl_junctions(kit, names)
    kit_text = kit.spice_path.read_text()
    extract_command = extract(names, jobs)
    forms = {"cdl": project, "kit_spice": [], "cdl_area": [], "extracted": []}
    for cell in project:
        forms["kit_spice"].append(text_cell(cell, subckt_text(kit_text, cell.name), "kit_spice"))
        forms["cdl_area"].append(AreaCell(cell.base, cell.name, "cdl_area", list(cell.ports), cell.devices,
                                          junctions=junctions[cell.name]))
        extracted = (BUILD / "extracted" / f"{cell.name}.spice").read_text()
        forms["extracted"].append(text_cell(cell, subckt_text(extracted, cell.name), "extracted"))
    return forms, junctions, extract_command


# DEVICE PROBES

def device_deck(title, model, geometry, temp, bias, models, printed):
    return "\n".join([
        f"* {title}", ITERATION_LIMITS, models, f".temp {temp:g}",
        f"x1 d g s b sky130_fd_pr__{model} w=1 l=0.15 {geometry}".rstrip(),
        *[f"v{pin} {pin} 0 {volts:g}" for pin, volts in bias.items()],
        ".options gmin=1e-20 abstol=1e-16",
        ".control", "op",
        *[f"let {name} = {expression}" for name, expression in printed.items()],
        "print " + " ".join(printed), "echo ngspice-done", ".endc", ".end", ""])


def probe(runner, name, deck, files, measures):
    result = runner.run(name, deck, files, measures)
    if result.failures:
        raise SystemExit(f"probe {result.run_id}: {'; '.join(result.failures)}")
    return result


def units_probe(runner, models, files):
    """What the BSIM4 instance inside the kit's model subcircuit holds for ad=0.063 pd=1.14."""
    instance = "@m.x1.msky130_fd_pr__pfet_01v8_hvt"
    printed = {p: f"{instance}[{p}]" for p in ("ad", "as", "pd", "ps", "w", "l")}
    deck = device_deck("what pfet_01v8_hvt's BSIM4 instance receives for ad, as, pd and ps", "pfet_01v8_hvt",
                       "ad=0.063 as=0.063 pd=1.14 ps=1.14", 25.0, {"d": 0, "g": 1.8, "s": 1.8, "b": 1.8},
                       models, printed)
    return probe(runner, "units_pfet_01v8_hvt", deck, files, list(printed))


def fallback_probe(runner, models, files):
    """Bulk current of one off device with its drain reverse-biased, with no geometry and with a token one.

    BSIM4 gives a junction whose area and perimeter are both zero a fixed saturation current of
    1e-14 A, not zero, so a token 1e-6 um2 and um shows what the netlists without geometry add.
    """
    biases = {"nfet_01v8": {"d": 1.8, "g": 0, "s": 0, "b": 0}, "pfet_01v8_hvt": {"d": 0, "g": 1.8, "s": 1.8, "b": 1.8}}
    rows = []
    for model, bias in biases.items():
        for corner in CORNERS:
            row = [model, corner.temp]
            for label, geometry in (("none", ""), ("token", "ad=1e-6 as=1e-6 pd=1e-6 ps=1e-6")):
                deck = device_deck(f"bulk current of an off {model}, junction geometry {label}", model, geometry,
                                   corner.temp, bias, models, {"ib": "i(vb)", "id": "i(vd)"})
                result = probe(runner, f"fallback_{model}_{corner.name}_{label}", deck, files, ["ib", "id"])
                row.append((abs(result.measures["ib"]), result.run_id))
            rows.append(row)
    return rows


# MEASUREMENT

def measure(runner, forms, models, files, jobs):
    tasks = [(form, corner, cell) for form, cells in forms.items() for corner in CORNERS for cell in cells]
    done, lock = [0], threading.Lock()

    def work(task):
        form, corner, cell = task
        figures = characterise(runner, cell, corner, models, files)
        with lock:
            done[0] += 1
            print(f"decks done {done[0]} of {len(tasks)}: {form} {corner.name} {cell.name}", flush=True)
        return figures

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return {(form, corner, cell.name): figures for (form, corner, cell), figures
                in zip(tasks, pool.map(work, tasks))}


def compare_all(kit, forms, results):
    """{(form, corner, cell): [StateError]} for every cell whose states all passed, and the failures."""
    errors, failed = {}, []
    for corner in CORNERS:
        reference = kit_leakage(kit.liberty_path(corner.kit_name), [c.name for c in forms["cdl"]])
        for form, cells in forms.items():
            for cell in cells:
                figures = results[(form, corner, cell.name)]
                bad = [f"{f.state.label}: {'; '.join(f.failures)}" for f in figures if f.failures]
                if bad:
                    failed.append((form, corner, cell.name, bad))
                    continue
                kit_inputs, kit_states = reference[cell.name]
                errors[(form, corner, cell.name)] = state_errors(cell.name, cell.inputs, written_states(figures),
                                                                 kit_inputs, kit_states)
    return errors, failed


# TABLES

def percent(value):
    return f"{value * 100:.1f}%"


def median_tables(kit, forms, errors):
    lines = []
    for corner in CORNERS:
        lines += [f"### Median per-state error against {kit.liberty_path(corner.kit_name).name}", "",
                  "| Cell | " + " | ".join(forms) + " |", "|---|" + "---:|" * len(forms)]
        for base in BASES:
            name = kit.cell_name(base)
            row = [percent(median([e.error for e in errors[(f, corner, name)]]))
                   if (f, corner, name) in errors else "failed" for f in forms]
            lines.append(f"| {base} | " + " | ".join(row) + " |")
        row = []
        for form in forms:
            every = [e.error for base in BASES for e in errors.get((form, corner, kit.cell_name(base)), [])]
            complete = all((form, corner, kit.cell_name(b)) in errors for b in BASES)
            row.append(percent(median(every)) + ("" if complete else " (cells missing)"))
        lines += ["| library, all states | " + " | ".join(f"**{r}**" for r in row) + " |", ""]
    return lines


def state_tables(kit, forms, errors, results):
    lines = []
    for corner in CORNERS:
        for base in SHOWN:
            name = kit.cell_name(base)
            lines += [f"### {base} at {corner.kit_name}, pW (error against the kit)", "",
                      "| State | kit | " + " | ".join(forms) + " | VPB share, extracted |",
                      "|---|---:|" + "---:|" * (len(forms) + 1)]
            by_state = {f: {e.when: e for e in errors.get((f, corner, name), [])} for f in forms}
            vpb = vpb_share(results[("extracted", corner, name)])
            for when, first in by_state["cdl"].items():
                row = [f"{by_state[f][when].ours * 1e12:.4g} ({percent(by_state[f][when].error)})"
                       if when in by_state[f] else "failed" for f in forms]
                lines.append(f"| {when} | {first.kit * 1e12:.4g} | " + " | ".join(row) + f" | {vpb[when]} |")
            lines.append("")
    return lines


def vpb_share(figures):
    """The share of each state's power that enters through VPB, held levels averaged."""
    groups = {}
    for figure in figures:
        groups.setdefault(figure.state.when, []).append(figure)
    shares = {}
    for when, group in groups.items():
        total = sum(f.power for f in group)
        shares[when] = percent(sum(f.pin_power("VPB") for f in group) / total) if total > 0 else "-"
    return shares


def junction_lines(junctions):
    pairs = sorted({value for cell in junctions.values() for value in cell.values()})
    return [f"area {a:g} um2, perim {p:g} um" for a, p in pairs]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kit cell leakage against the kit's Liberty, by junction geometry.")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="ngspice workers, at most 3")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 3:
        parser.error("use 1 to 3 workers")
    started = time.monotonic()

    kit = Kit("sky130A")
    params, _ = kit.section("tt")
    files = kit.subset_includes()
    models = model_lines(params, files)
    forms, junctions, extract_command = form_cells(kit, args.jobs)

    with Runner(BUILD, jobs=args.jobs) as runner:
        units = units_probe(runner, models, files)
        fallback = fallback_probe(runner, models, files)
        results = measure(runner, forms, models, files, args.jobs)
        version = runner.version
    errors, failed = compare_all(kit, forms, results)
    wall = time.monotonic() - started

    # REPORT
    command = "cd /work/main && .venv/bin/python studies/kit_leakage/junctions.py " + " ".join(
        argv if argv is not None else sys.argv[1:])
    lines = ["# Kit cell leakage by junction geometry", "",
             f"Run `{command}` on {datetime.date.today().isoformat()}, {version}, subset tt models, "
             f"{args.jobs} workers, {wall:.0f} s wall. Extracted netlists from `{extract_command}`.", "",
             "Forms:", ""]
    lines += [f"- `{form}`: {text}" for form, text in FORMS.items()]
    lines += ["", "CDL geometry values found on the devices of these cells: " + "; ".join(junction_lines(junctions))
              + ".", "",
              f"The BSIM4 instance of pfet_01v8_hvt given ad=0.063 pd=1.14 holds ad = {units.measures['ad']:.4g} m2, "
              f"as = {units.measures['as']:.4g} m2, pd = {units.measures['pd']:.4g} m, ps = {units.measures['ps']:.4g} m "
              f"(run {units.run_id}).", "",
              "### Bulk current of one off device, drain reverse-biased by 1.8 V, W = 1 um", "",
              "| Device | Temp, C | no geometry, A | ad, as, pd, ps of 1e-6, A | Runs |", "|---|---:|---:|---:|---|"]
    lines += [f"| {model} | {temp:g} | {none[0]:.4g} | {token[0]:.4g} | {none[1]}, {token[1]} |"
              for model, temp, none, token in fallback]
    lines.append("")
    lines += median_tables(kit, forms, errors)
    lines += state_tables(kit, forms, errors, results)
    if failed:
        lines += ["### Failed cells", ""]
        for form, corner, name, bad in failed:
            lines += [f"- {form} {corner.name} {name}: {line}" for line in bad]
        lines.append("")
    text = "\n".join(lines)
    (BUILD / "tables.md").write_text(text)
    print(text)
    print(f"wrote {BUILD / 'tables.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
