import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np

from .design import CheckError, cell_netlists, chain_target, instance_lines, node, read_netlist, simulate
from .kit import Kit
from .leakage import model_lines
from .library import LibraryError, read_library, unit_scale
from .mapping import MappingError, resolve_cells
from .opensta import marked_sections, run_sta
from .spice import ITERATION_LIMITS, Runner, children_cpu_s, counted_transient, time_point_limit
from .timing import CHGTOL, RELTOL, START, STEP_FRACTION, Thresholds

PATH_RELATIVE = 0.10         # OpenSTA's path delay against the transistor chain
TRANSITION = 50e-12          # s, the Liberty transition of the chain's input
LOAD = 5e-15                 # F, the last stage's load
SDF_DIGITS = 6               # of write_sdf, in the library's time unit
WINDOW_DELAYS = 3            # the transient runs this many of OpenSTA's path delays past the input edge
SETTLE = 200e-12             # s, and this long again
EDGES = ("rise", "fall")     # of the chain's input
CHAIN = Path("tests/cases/chain.v")


# LIBRARY

def library_units(path):
    """The time and capacitance units of a library, in s and F."""
    text = Path(path).read_text(errors="replace")
    time = re.search(r'^\s*time_unit\s*:\s*"([^"]+)"', text, re.M)
    capacitance = re.search(r'^\s*capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(\w+)"?\s*\)', text, re.M)
    if not time or not capacitance:
        raise CheckError(f"{Path(path).name} gives no time_unit or capacitive_load_unit")
    try:
        return unit_scale(time[1], "s"), float(capacitance[1]) * unit_scale(capacitance[2], "F")
    except LibraryError as error:
        raise CheckError(f"{Path(path).name}: {error}") from None


# CHAIN

@dataclass
class Stage:
    instance: str
    cell: str
    pin: str                     # the input on the path
    output: str
    net_in: object
    net_out: object


def chain_stages(design, cells):
    """The stages from the chain's one input to its one output, each with one input on the path."""
    if len(design.inputs) != 1 or len(design.outputs) != 1:
        raise CheckError(f"{design.top} has {len(design.inputs)} inputs and {len(design.outputs)} outputs, and a "
                         f"chain has one of each")
    loads = {}
    for instance in design.instances:
        cell = cells[instance.cell]
        moving = [p for p in cell.inputs if not isinstance(instance.pins.get(p), str)]
        if len(moving) != 1:
            raise CheckError(f"{design.top} stage {instance.name} has {len(moving)} inputs on nets, and a chain stage "
                             f"has one with every other input tied")
        outputs = [p for p in cell.outputs if p in instance.pins]
        if len(outputs) != 1:
            raise CheckError(f"{design.top} stage {instance.name} drives {len(outputs)} nets, not one")
        net_in = instance.pins[moving[0]]
        if net_in in loads:
            raise CheckError(f"{design.top} net {net_in} feeds {loads[net_in].instance} and {instance.name}, and a "
                             f"chain net feeds one stage")
        loads[net_in] = Stage(instance.name, instance.cell, moving[0], outputs[0], net_in,
                              instance.pins[outputs[0]])
    stages, net = [], next(iter(design.inputs.values()))
    while net in loads:
        stages.append(loads.pop(net))
        net = stages[-1].net_out
    if loads or net != next(iter(design.outputs.values())):
        left = ", ".join(s.instance for s in loads.values()) or "none"
        raise CheckError(f"{design.top} does not run from its input to its output through every stage "
                         f"(stages off the path: {left})")
    return stages


def net_edges(design, cells, stages):
    """Each stage output's edge for the chain's rising input, from the logic levels at both input levels."""
    name = next(iter(design.inputs))
    levels = simulate(design, cells, {name: np.array([False, True])}).nets
    edges = {}
    for stage in [None, *stages]:
        net = design.inputs[name] if stage is None else stage.net_out
        low, high = bool(levels[net][0]), bool(levels[net][1])
        if low == high:
            raise CheckError(f"stage {stage.instance} holds its output at {int(low)}, so a side input is tied the "
                             f"wrong way")
        edges[net] = "rise" if high else "fall"
    return edges


def flipped(edge):
    return "fall" if edge == "rise" else "rise"


# OPENSTA

@dataclass
class StaPath:
    delay: float                 # s, the data arrival time
    stages: dict                 # instance -> (delay s, input slew s, output slew s, load F)


@dataclass
class StaChain:
    library: dict                # input edge -> StaPath, from the library
    sdf: dict                    # input edge -> StaPath, from the SDF read back


PATH_ROW = re.compile(r"^\s*(?P<numbers>(?:-?\d+\.\d+\s+)+)(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
CHAIN_MARKS = ("paths: library read", "paths: design linked", "paths: rise from the library",
               "paths: fall from the library", "paths: sdf written", "paths: sdf read", "paths: rise from the sdf",
               "paths: fall from the sdf", "paths: done")


def time_chain(library, netlist, design, transition, load, folder):
    """OpenSTA's rise and fall path delays and stage delays, from the library and from its SDF read back."""
    time_unit, cap_unit = library_units(library)
    sdf = Path(folder).resolve() / f"{design.top}.sdf"
    sdf.unlink(missing_ok=True)
    settings = {"library": Path(library).resolve(), "netlist": Path(netlist).resolve(), "top": design.top,
                "input": next(iter(design.inputs)), "output": next(iter(design.outputs)),
                "transition": f"{transition / time_unit:.6g}", "load": f"{load / cap_unit:.6g}", "sdf": sdf}
    text, log = run_sta("chain.tcl", settings, folder)
    return parse_chain_report(text, design, time_unit, cap_unit, log)


def parse_chain_report(text, design, time_unit, cap_unit, where="the report"):
    sections = marked_sections(text, CHAIN_MARKS, where)
    paths = [parse_path(sections[k], design, time_unit, cap_unit, where) for k in (2, 3, 6, 7)]
    return StaChain(dict(zip(EDGES, paths[:2])), dict(zip(EDGES, paths[2:])))


def parse_path(text, design, time_unit, cap_unit, where):
    """One report_checks path: the arrival time and, at each stage's output, its delay, slew and load."""
    instances = {i.name for i in design.instances}
    arrival, stages, slews = None, {}, {}
    for line in text.splitlines():
        found = ARRIVAL.match(line)
        if found:
            if arrival is not None:
                raise CheckError(f"report_checks gives two arrival times in one path ({where})")
            arrival = float(found[1]) * time_unit
            continue
        row = PATH_ROW.match(line)
        if not row or "/" not in row["pin"]:
            continue
        numbers = [float(n) for n in row["numbers"].split()]
        instance = row["pin"].rsplit("/", 1)[0]
        if instance not in instances:
            raise CheckError(f"report_checks names {row['pin']}, which is not in {design.top} ({where})")
        # a stage's input pin comes first, with slew, delay and time, then its output pin with the load too
        if instance not in slews and len(numbers) == 3:
            slews[instance] = numbers[0] * time_unit
        elif instance in slews and instance not in stages and len(numbers) == 4:
            stages[instance] = (numbers[2] * time_unit, slews[instance], numbers[1] * time_unit,
                                numbers[0] * cap_unit)
        else:
            raise CheckError(f"report_checks line not understood: {line.strip()!r} ({where})")
    if arrival is None or set(stages) != instances:
        raise CheckError(f"report_checks gives no whole path through {design.top} ({where})")
    return StaPath(arrival, stages)


# NGSPICE

def chain_deck(target, design, cells, stages, edges, rising, thresholds, load, window, step, models):
    """One transient of the transistor chain from the operating point of its initial input level."""
    vdd = target.corner.vdd
    source = next(iter(design.inputs.values()))
    ramp = thresholds.ramp(TRANSITION)

    def level(net, kind):
        edge = edges[net] if rising else flipped(edges[net])
        share = getattr(thresholds, f"{kind}_{edge}")
        return f"v({node(net)}) val={vdd * share:.6g} {edge}=1"

    where = f"chain {design.top}, {'rising' if rising else 'falling'} input"
    steps = [time_point_limit()]
    steps += counted_transient("chain", f"{2 * step:.6g}", f"{START + ramp + window:.6g}", f"{step:.6g}", where)
    output = stages[-1].net_out
    steps.append(f"meas tran path trig {level(source, 'input')} targ {level(output, 'output')}")
    for k, stage in enumerate(stages):
        steps.append(f"meas tran s{k} trig {level(stage.net_in, 'input')} targ {level(stage.net_out, 'output')}")
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    template = Template(resources.files("idle_leakage_lib.decks").joinpath("chain.sp").read_text())
    deck = template.substitute(
        top=design.top, library=target.name, corner=target.corner.name, edge="rising" if rising else "falling",
        limits=ITERATION_LIMITS, models=models,
        includes="\n".join(f'.include "{p}"' for p in sorted({str(cells[i.cell].netlist) for i in design.instances})),
        temp=f"{target.corner.temp:g}", reltol=f"{RELTOL:g}", chgtol=f"{CHGTOL:g}", vdd=f"{vdd:.6g}",
        input=node(source), start=f"{start:.6g}", begin=f"{START:.6g}", finish=f"{START + ramp:.6g}",
        end=f"{end:.6g}", output=node(output), load=f"{load:.6g}", instances="\n".join(instance_lines(design, cells)),
        steps="\n".join(steps))
    return deck, ["path"] + [f"s{k}" for k in range(len(stages))]


@dataclass
class SpicePath:
    delay: float                 # s
    stages: dict                 # instance -> delay, s
    run_id: str


def run_chain(runner, target, design, cells, stages, edges, thresholds, sta, models, model_files, jobs):
    """The transistor chain's path and stage delays for each input edge, a transient each."""
    files = list(model_files) + sorted({c.netlist for c in cells.values()})

    def run(edge):
        path = sta.library[edge]
        window = WINDOW_DELAYS * path.delay + SETTLE
        step = STEP_FRACTION * min(slew for _, _, slew, _ in path.stages.values())
        deck, expected = chain_deck(target, design, cells, stages, edges, edge == "rise", thresholds, LOAD, window,
                                    step, models)
        result = runner.run(f"chain_{design.top}_{target.name}_{edge}", deck, files, expected)
        if result.failures:
            raise CheckError(f"ngspice run {result.run_id} of the chain with a {edge} input failed: "
                             f"{'; '.join(result.failures[:3])}")
        return SpicePath(result.measures["path"], {s.instance: result.measures[f"s{k}"]
                                                   for k, s in enumerate(stages)}, result.run_id)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(EDGES)))) as pool:
        return dict(zip(EDGES, pool.map(run, EDGES)))


# JUDGEMENT

@dataclass
class PathRow:
    library: str
    chain: str
    edge: str                    # of the chain's input
    opensta_s: float
    ngspice_s: float
    error: float                 # OpenSTA against ngspice, relative to ngspice
    sdf_s: float                 # OpenSTA from the SDF read back
    sdf_tolerance_s: float
    stages: list = field(default_factory=list)
    run: str = ""

    @property
    def sdf_equal(self):
        return abs(self.sdf_s - self.opensta_s) <= self.sdf_tolerance_s

    @property
    def passes(self):
        return abs(self.error) <= PATH_RELATIVE and self.sdf_equal


def path_error(opensta, ngspice):
    return (opensta - ngspice) / ngspice if ngspice > 0 else math.inf


def sdf_tolerance(stages, time_unit):
    """The read-back path may differ from the library's by half a unit of the SDF's last digit a stage."""
    return len(stages) * 0.5 * 10.0 ** -SDF_DIGITS * time_unit


def largest_stage_change(before, after):
    """The stage whose delay moved most between two runs of a chain, each a {instance: delay}."""
    return max(sorted(before), key=lambda name: abs(after[name] - before[name]))


def path_rows(target, chain, stages, sta, spice, time_unit):
    rows = []
    for edge in EDGES:
        path, run = sta.library[edge], spice[edge]
        row = PathRow(target.name, chain, edge, path.delay, run.delay, path_error(path.delay, run.delay),
                      sta.sdf[edge].delay, sdf_tolerance(stages, time_unit), run=run.run_id)
        for stage in stages:
            delay, slew_in, slew_out, load = path.stages[stage.instance]
            measured = run.stages[stage.instance]
            row.stages.append({"instance": stage.instance, "cell": stage.cell, "pin": stage.pin,
                               "opensta_s": delay, "ngspice_s": measured, "error": path_error(delay, measured),
                               "input_slew_s": slew_in, "output_slew_s": slew_out, "load_f": load})
        rows.append(row)
    return rows


def print_rows(rows, log=print):
    ps = 1e12
    for row in rows:
        word = "PASS" if row.passes else "FAILED"
        log(f"path {row.chain} on {row.library}, {row.edge} input: OpenSTA {row.opensta_s * ps:.3f} ps, ngspice "
            f"{row.ngspice_s * ps:.3f} ps, {row.error:+.2%} (bound {PATH_RELATIVE:.0%}); from the SDF "
            f"{row.sdf_s * ps:.3f} ps: {word}")
        for stage in row.stages:
            log(f"  {stage['instance']:6s} {stage['cell']:24s} {stage['pin']:4s} OpenSTA "
                f"{stage['opensta_s'] * ps:9.3f} ps  ngspice {stage['ngspice_s'] * ps:9.3f} ps  "
                f"{stage['error']:+7.2%}")


def verdicts(rows):
    """The reasons the chain fails; an empty list passes."""
    failures = []
    for row in rows:
        if abs(row.error) > PATH_RELATIVE:
            failures.append(f"the {row.edge} path of {row.chain} on {row.library} is {row.error:+.2%} from ngspice, "
                            f"past {PATH_RELATIVE:.0%}")
        if not row.sdf_equal:
            failures.append(f"the SDF read back moves the {row.edge} path of {row.chain} on {row.library} from "
                            f"{row.opensta_s * 1e12:.4f} to {row.sdf_s * 1e12:.4f} ps")
    return failures


# COMMAND

def check_paths(args, log=print):
    target = chain_target(args.library)
    chain = Path(args.chain)
    if not chain.is_file():
        raise CheckError(f"chain {chain} is missing")
    folder = Path(args.out) / f"paths_{chain.stem}_{target.name}"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        names = list(read_library(target.path, timing_only=True))
        text = resolve_cells(chain.read_text(errors="replace"), set(names))
    except (LibraryError, MappingError) as error:
        raise CheckError(f"{chain.name} on {target.name}: {error}") from None
    top = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    if len(top) != 1:
        raise CheckError(f"{chain.name} holds {len(top)} modules, not one")
    netlist = folder / f"{top[0]}_chain.v"
    netlist.write_text(text)
    try:
        design, cells = read_netlist(netlist, top[0], target.path, folder, timing_only=True)
    except (MappingError, LibraryError) as error:
        raise CheckError(f"{chain.name} on {target.name}: {error}") from None
    used = sorted({i.cell for i in design.instances})
    untimed = [name for name in used if not cells[name].timed]
    if untimed:
        raise CheckError(f"{target.name} holds no timing for {', '.join(untimed)}, which {chain.name} uses")
    stages = chain_stages(design, cells)
    edges = net_edges(design, cells, stages)
    time_unit, _ = library_units(target.path)

    sta = time_chain(target.path, netlist, design, TRANSITION, LOAD, folder)
    kit = Kit(target.kit)
    params, _ = kit.section("tt")
    thresholds = Thresholds.from_header(kit.header())
    model_files = kit.subset_includes()
    netlists = cell_netlists(target, used)
    cpu_before = children_cpu_s()
    with Runner(args.out, jobs=args.jobs, use_cache=not args.no_cache) as runner:
        spice = run_chain(runner, target, design, netlists, stages, edges, thresholds, sta,
                          model_lines(params, model_files), model_files, args.jobs)
    rows = path_rows(target, chain.name, stages, sta, spice, time_unit)
    print_rows(rows, log)
    log(f"  ngspice {len(rows)} transients, {children_cpu_s() - cpu_before:.1f} CPU-s")
    report = [dict(asdict(row), sdf_equal=row.sdf_equal, passes=row.passes) for row in rows]
    (folder / "paths.json").write_text(json.dumps(report, indent=1) + "\n")
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(report, indent=1) + "\n")
    failures = verdicts(rows)
    for failure in failures:
        log(f"FAILED {failure}")
    return 1 if failures else 0
