import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np

from .design import (CheckError, cell_netlists, chain_target, instance_lines, listed_reason, node, read_netlist,
                     simulate, zero_three_state_capacitance)
from .kit import Kit
from .leakage import model_lines
from .library import LibraryError, read_library, unit_scale
from .mapping import MappingError, resolve_cells
from .opensta import marked_sections, run_sta
from .pending import PendingError, recorded_error
from .spice import ITERATION_LIMITS, Runner, children_cpu_s, counted_transient, time_point_limit
from .timing import CHGTOL, RELTOL, START, STEP_FRACTION, Thresholds

PATH_RELATIVE = 0.10         # OpenSTA's path delay against the transistor chain
LISTED_MOVE = PATH_RELATIVE / 10  # a listed miss's error against the figure its pending row records
TRANSITION = 50e-12          # s, the Liberty transition of the chain's input
LOAD = 5e-15                 # F, the last stage's load
SDF_DIGITS = 6               # of write_sdf, in the library's time unit
WINDOW_DELAYS = 3            # the transient runs this many of OpenSTA's path delays past the input edge
SETTLE = 200e-12             # s, and this long again
EDGES = ("rise", "fall")     # of the chain's input
EDGE_LABELS = {"rise": "rising input", "fall": "falling input"}
ZERO_COPY = "three_state_capacitance_0"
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
    timed_library: str = ""
    copy: str = ""               # how the timed library differs from the written one, or empty
    listed: str = ""             # the pending row that lists this chain's miss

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
        where = f"{row.library}'s copy" if row.copy else row.library
        log(f"path {row.chain} on {where}, {row.edge} input: OpenSTA {row.opensta_s * ps:.3f} ps, ngspice "
            f"{row.ngspice_s * ps:.3f} ps, {row.error:+.2%} (bound {PATH_RELATIVE:.0%}); from the SDF "
            f"{row.sdf_s * ps:.3f} ps: {word}")
        for stage in row.stages:
            log(f"  {stage['instance']:6s} {stage['cell']:24s} {stage['pin']:4s} OpenSTA "
                f"{stage['opensta_s'] * ps:9.3f} ps  ngspice {stage['ngspice_s'] * ps:9.3f} ps  "
                f"{stage['error']:+7.2%}")


def sdf_failures(rows):
    return [f"the SDF read back moves the {row.edge} path of {row.chain} on {row.library} from "
            f"{row.opensta_s * 1e12:.4f} to {row.sdf_s * 1e12:.4f} ps" for row in rows if not row.sdf_equal]


def verdicts(rows):
    """The reasons the chain fails; an empty list passes."""
    failures = []
    for row in rows:
        if abs(row.error) > PATH_RELATIVE:
            failures.append(f"the {row.edge} path of {row.chain} on {row.library} is {row.error:+.2%} from ngspice, "
                            f"past {PATH_RELATIVE:.0%}")
        failures += sdf_failures([row])
    return failures


def paths_key(chain, library):
    """The pending row that lists a chain's miss on one library: ill:paths:CHAIN-FILE-STEM/LIBRARY."""
    return f"ill:paths:{Path(chain).stem}/{library}"


def listed_verdicts(rows, key, reason):
    """The reasons a chain whose miss its pending row lists fails; an empty list passes as a listed miss. The
    reason must begin with tool: and record each input edge's error, which the chain must hold within LISTED_MOVE."""
    failures = sdf_failures(rows)
    if all(abs(row.error) <= PATH_RELATIVE for row in rows):
        failures.append(f"{rows[0].chain} on {rows[0].library} meets the {PATH_RELATIVE:.0%} gate on both input "
                        f"edges, so its row {key} must leave the pending list")
    if not reason.startswith("tool:"):
        failures.append(f"the reason of {key} does not begin with 'tool:': {reason}")
    for row in rows:
        label = EDGE_LABELS[row.edge]
        try:
            recorded = recorded_error(reason, label)
        except PendingError as error:
            failures.append(f"{key}: {error}")
            continue
        if abs(row.error - recorded) > LISTED_MOVE:
            failures.append(f"the {row.edge} path of {row.chain} on {row.library} is {row.error:+.2%} from ngspice, "
                            f"{(row.error - recorded) * 100:+.2f} points from the {label} {recorded:+.2%} that {key} "
                            f"records, past {LISTED_MOVE * 100:.0f} point")
    return failures


def copy_change(zeroed, cap_unit):
    """How a copy with its three-state outputs at capacitance 0 differs from the written library."""
    pins = []
    for pin in zeroed:
        figures = ", ".join(f"{name} {value * cap_unit * 1e15:.3f} fF" for name, value in pin.written.items())
        pins.append(f"{pin.cell} {pin.pin} ({figures or 'none written'})")
    return (f"capacitance, rise_capacitance and fall_capacitance at 0 on every pin with a three_state attribute, "
            f"where the written library gives {'; '.join(pins)}")


# COMMAND

def check_paths(args, log=print):
    zero = getattr(args, "three_state_capacitance_zero", False)
    if zero and getattr(args, "listed", None):
        raise CheckError("--three-state-capacitance-zero times a copy that must meet the gate, so it takes no --listed")
    target = chain_target(args.library)
    chain = Path(args.chain)
    if not chain.is_file():
        raise CheckError(f"chain {chain} is missing")
    folder = Path(args.out) / (f"paths_{chain.stem}_{target.name}" + (f"_{ZERO_COPY}" if zero else ""))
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
    time_unit, cap_unit = library_units(target.path)

    # copy with three-state outputs at 0
    timed, copy = target.path, ""
    if zero:
        if not any(cells[name].three_states.get(pin) for name in used for pin in cells[name].outputs):
            raise CheckError(f"{chain.name} uses no cell with a three-state output, so a copy of {target.name} with "
                             f"those outputs at capacitance 0 would time it as written")
        timed = folder / f"{target.name}_{ZERO_COPY}.lib"
        copy = copy_change(zero_three_state_capacitance(target.path, timed), cap_unit)
        log(f"timing {chain.name} on a copy of {target.name}, {timed}, with {copy}; {target.path} is unchanged")

    sta = time_chain(timed, netlist, design, TRANSITION, LOAD, folder)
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
    key = paths_key(chain, target.name)
    reason = listed_reason(args, key)
    for row in rows:
        row.timed_library, row.copy, row.listed = str(timed), copy, key if reason is not None else ""
    print_rows(rows, log)
    log(f"  ngspice {len(rows)} transients, {children_cpu_s() - cpu_before:.1f} CPU-s")
    report = [dict(asdict(row), sdf_equal=row.sdf_equal, passes=row.passes) for row in rows]
    (folder / "paths.json").write_text(json.dumps(report, indent=1) + "\n")
    if args.json:
        Path(args.json).parent.mkdir(parents=True, exist_ok=True)
        Path(args.json).write_text(json.dumps(report, indent=1) + "\n")

    failures = verdicts(rows) if reason is None else listed_verdicts(rows, key, reason)
    for failure in failures:
        log(f"FAILED {failure}")
    if reason is not None and not failures:
        log(f"LISTED MISS {chain.name} on {target.name}: "
            f"{', '.join(f'{EDGE_LABELS[row.edge]} {row.error:+.2%}' for row in rows)}, each within "
            f"{LISTED_MOVE * 100:.0f} point of the figure that {key} records")
    if reason is None and getattr(args, "listed", None) and any(abs(row.error) > PATH_RELATIVE for row in rows):
        log(f"  the pending list has no row {key}")
    return 1 if failures else 0
