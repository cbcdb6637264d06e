import csv
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

import numpy as np
from scipy import stats

from .design import (CheckError, bits_of, cell_netlists, evaluate, instance_lines, listed_reason, node,
                     read_netlist, simulate, target_library, tied_pins, vector_bits)
from .expressions import Expression, ExpressionError
from .kit import Kit
from .leakage import ABSTOL_FLOOR, ABSTOL_PER_GMIN, GMIN_LADDER, LEVEL_RELATIVE, balance_failures, model_lines, zero_noise
from .library import LibraryError
from .mapping import MappingError, map_design
from .opensta import marked_sections, run_sta
from .pending import PendingError, recorded_error
from .spice import ITERATION_LIMITS, NUMBER, Runner, children_cpu_s

GATE_RELATIVE = 0.10         # report_power against the whole-netlist reference
LISTED_MOVE = GATE_RELATIVE / 10  # a listed miss's error against the figure its row records
INTERVAL_RELATIVE = 0.02     # the reference's 95% interval, or the check is undecided
CONFIDENCE = 0.95
ENUMERATED_INPUTS = 20       # the library part is exact up to this many inputs
LIBRARY_DRAW = 2 ** 20       # vectors of the library part above it
NETLIST_DRAW = 256           # vectors run in ngspice
SEED = 26
# Each op starts afresh, so the ladder's earlier stages move no figure of its last two, which char's stage rule
# compares (6 alu4 vectors on std 25 C 1.80 V gave the same printed figures either way), and only those two run.
NETLIST_LADDER = GMIN_LADDER[-2:]
PRINT_DIGITS = 10
RAIL_SOURCES = ("vvpwr", "vvpb", "vvgnd", "vvnb", "vtie0", "vtie1")

# LEAKAGE TABLES

@dataclass
class LeakageTable:
    inputs: list
    values: np.ndarray           # W by input vector, the first input as the most significant bit


def leakage_tables(cells, names):
    """The written leakage of every input vector of each named cell; each vector must be covered once."""
    tables = {}
    for name in names:
        cell = cells[name]
        if not cell.leakage:
            raise CheckError(f"{name} has no leakage_power group, and OpenSTA would read it as 0 W")
        inputs = cell.inputs
        values, covered = np.zeros(2 ** len(inputs)), np.zeros(2 ** len(inputs), dtype=int)
        bits = vector_bits(len(inputs))
        for group in cell.leakage:
            if group.when is None:
                raise CheckError(f"{name} has a leakage_power group without when")
            try:
                hits = evaluate(Expression(group.when).tree, dict(zip(inputs, bits)), len(values))
            except ExpressionError as error:
                raise CheckError(f"{name} when {group.when!r}: {error}") from None
            values[hits] = group.value
            covered += hits
        if not (covered == 1).all():
            raise CheckError(f"{name}: the when strings of its leakage_power groups do not cover each input "
                             f"vector exactly once")
        tables[name] = LeakageTable(inputs, values)
    return tables


# DUTY FILE

def read_duties(path, inputs):
    """{input bit: duty} of a duty file, one PIN DUTY line for each primary input."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"duty file {path} is missing")
    duties, lines = {}, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path.name} line {number}"
        if len(words) != 2:
            raise CheckError(f"{where}: {line.strip()!r} is not PIN DUTY")
        pin, text = words
        try:
            duty = float(text)
        except ValueError:
            raise CheckError(f"{where}: duty {text!r} of {pin} is not a number") from None
        if not 0 <= duty <= 1:
            raise CheckError(f"{where}: duty {text} of {pin} lies outside [0, 1]")
        if pin not in inputs:
            raise CheckError(f"{where}: {pin} is not a primary input of the design")
        if pin in duties:
            raise CheckError(f"{where}: {pin} is named twice, first on line {lines[pin]}")
        duties[pin], lines[pin] = duty, number
    missing = [pin for pin in inputs if pin not in duties]
    if missing:
        raise CheckError(f"{path.name} gives no duty for {', '.join(missing)}")
    return duties


# LIBRARY PART

def library_powers(design, tables, simulation):
    """The written leakage of the whole design for each vector, W, and each instance's share."""
    shares = {i.name: tables[i.cell].values[simulation.states[i.name]] for i in design.instances}
    return np.sum(list(shares.values()), axis=0), shares


def probabilities(duties, bits):
    weight = np.ones(len(next(iter(bits.values()))))
    for name, duty in duties.items():
        weight *= np.where(bits[name], duty, 1 - duty)
    return weight


@dataclass
class LibraryPart:
    value: float                 # W
    interval: float              # W, 95%; zero where every vector is enumerated
    vectors: int
    enumerated: bool
    instances: dict              # instance -> W, the instance's own weighted share


def library_part(design, cells, tables, duties, seed=SEED):
    """The written leakage weighted by each vector's probability, every vector enumerated up to
    ENUMERATED_INPUTS inputs and a fixed-seed draw of LIBRARY_DRAW above."""
    names = list(design.inputs)
    if len(names) <= ENUMERATED_INPUTS:
        bits = dict(zip(names, vector_bits(len(names))))
        weight = probabilities(duties, bits)
        powers, shares = library_powers(design, tables, simulate(design, cells, bits))
        return LibraryPart(float(weight @ powers), 0.0, len(weight), True,
                           {name: float(weight @ share) for name, share in shares.items()})
    generator = np.random.default_rng(seed)
    bits = {name: generator.random(LIBRARY_DRAW) < duties[name] for name in names}
    powers, shares = library_powers(design, tables, simulate(design, cells, bits))
    interval = stats.norm.ppf(0.5 + CONFIDENCE / 2) * powers.std(ddof=1) / math.sqrt(LIBRARY_DRAW)
    return LibraryPart(float(powers.mean()), float(interval), LIBRARY_DRAW, False,
                       {name: float(share.mean()) for name, share in shares.items()})


def held_levels(path, target, names):
    """{cell: {(input vector, held level): W}} of the named three-state cells at the library's corner, from the
    power_w column of leakage.csv, each disabled state at each level its output was held."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CheckError(f"leakage.csv beside {target.name} can't be read: {error}") from None
    found = {}
    for row in rows:
        try:
            if (row["flavour"], row["corner"]) != (target.flavour, target.corner.name) or row["cell"] not in names:
                continue
            if not row["held"]:
                continue
            output, level = row["held"].split("=")
            found.setdefault(row["cell"], {})[(row["state"], int(level))] = float(row["power_w"])
        except (KeyError, ValueError) as error:
            raise CheckError(f"{path}: a row of {row.get('cell')} not understood: {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"{path} holds no held-level row of {', '.join(missing)} at {target.corner.name}")
    return found


def held_level_part(design, cells, duties, levels):
    """The weighted share of the reference that the level a disabled three-state output is held at makes:
    each disabled instance's figure at the level its net carries, less the mean of its two levels, which is
    what the library writes. Enumerated as the library part is; None where no output is three-state."""
    names = list(design.inputs)
    if len(names) > ENUMERATED_INPUTS:
        return None
    bits = dict(zip(names, vector_bits(len(names))))
    weight = probabilities(duties, bits)
    simulation = simulate(design, cells, bits)
    count, total, any_three_state = len(weight), np.zeros(len(weight)), False
    for instance in design.instances:
        cell = cells[instance.cell]
        for pin in cell.outputs:
            condition = cell.three_states.get(pin)
            if not condition or pin not in instance.pins:
                continue
            any_three_state = True
            values = {p: bits_of(simulation.states[instance.name], cell.inputs, p) for p in cell.inputs}
            disabled = evaluate(Expression(condition).tree, values, count)
            held = simulation.nets[instance.pins[pin]]
            table = levels[instance.cell]
            for k in np.flatnonzero(disabled):
                when = "&".join(p if values[p][k] else f"!{p}" for p in cell.inputs)
                try:
                    low, high = table[(when, 0)], table[(when, 1)]
                except KeyError:
                    raise CheckError(f"leakage.csv holds no pair of held levels of {instance.cell} {when}") from None
                total[k] += (high if held[k] else low) - (low + high) / 2
    return float(weight @ total) if any_three_state else None


def netlist_vectors(names, duties, count=NETLIST_DRAW, seed=SEED):
    """The vectors run in ngspice and their weights: every vector where there are at most count, each at
    its probability, and otherwise a fixed-seed draw of count from the duty distribution, each at 1/count."""
    if 2 ** len(names) <= count:
        bits = dict(zip(names, vector_bits(len(names))))
        return bits, probabilities(duties, bits), True
    generator = np.random.default_rng(seed + 1)
    bits = {name: generator.random(count) < duties[name] for name in names}
    return bits, np.full(count, 1 / count), False


# REFERENCE

@dataclass
class Reference:
    value: float                 # W
    interval: float              # W, 95%
    coefficient: float           # b, of netlist on library power over the vectors run
    residual: float              # W, the reference less the library part
    vectors: int
    enumerated: bool


def regression_coefficient(netlist, library, weight):
    library_mean, netlist_mean = weight @ library, weight @ netlist
    spread = weight @ (library - library_mean) ** 2
    if spread <= 0:
        return 0.0
    return float(weight @ ((library - library_mean) * (netlist - netlist_mean)) / spread)


def control_variate(netlist, library, weight, part, enumerated):
    """The whole-netlist reference from the vectors run, with the library part as a control variate whose
    coefficient is fitted by regression over them, so its interval is never wider than plain sampling's."""
    netlist, library, weight = (np.asarray(a, dtype=float) for a in (netlist, library, weight))
    if len(netlist) < 3 or len(netlist) != len(library) or len(netlist) != len(weight):
        raise CheckError(f"a reference needs three vectors or more with both figures, not {len(netlist)}")
    coefficient = regression_coefficient(netlist, library, weight)
    if enumerated:
        value = float(weight @ netlist)
        return Reference(value, coefficient * part.interval, coefficient, value - part.value, len(netlist), True)
    count = len(netlist)
    value = float(netlist.mean() - coefficient * (library.mean() - part.value))
    errors = netlist - coefficient * library
    spread = ((library - library.mean()) ** 2).sum()
    variance = errors.var(ddof=2) / count
    if spread > 0:
        variance *= 1 + count * (library.mean() - part.value) ** 2 / spread
    interval = stats.t.ppf(0.5 + CONFIDENCE / 2, count - 2) * math.sqrt(variance)
    return Reference(value, float(interval + abs(coefficient) * part.interval), coefficient,
                     value - part.value, count, False)


def netlist_deck(target, design, cells, vectors, levels, models, ladder=NETLIST_LADDER):
    """One ngspice process that steps the vectors with alter on the input sources, each through the gmin
    ladder. levels holds each instance-driven net's logic level for each vector. ngspice has no control
    command that sets a node guess, so the guesses of the logic simulation are given as .nodeset for the
    deck's first vector, and a vector run alone gets its own. Each control command costs about as much as a
    print of a hundred values, so each stage prints its figures in one line of names."""
    vdd = target.corner.vdd
    sources = [f"vin{k} {node(net)} 0 dc {vdd * vectors[0][name]:.6g}"
               for k, (name, net) in enumerate(design.inputs.items())]
    steps = [f"set numdgt={PRINT_DIGITS}"]
    for index, vector in enumerate(vectors):
        steps += [f"alter vin{k} dc = {vdd * vector[name]:.6g}" for k, name in enumerate(design.inputs)]
        for stage, gmin in enumerate(ladder):
            steps += [f"option gmin={gmin:.0e} abstol={max(gmin * ABSTOL_PER_GMIN, ABSTOL_FLOOR):.0e}", "op"]
            steps.append("print " + " ".join(stage_prints(design, levels, stage == len(ladder) - 1)))
        steps.append("destroy all")
    nodeset = " ".join(f"v({node(net)})={vdd * level[0]:.6g}" for net, level in levels.items())
    includes = sorted({str(cells[i.cell].netlist) for i in design.instances})
    template = Template(resources.files("idle_leakage_lib.decks").joinpath("netlist.sp").read_text())
    return template.substitute(
        top=design.top, library=target.name, corner=target.corner.name, count=len(vectors), limits=ITERATION_LIMITS,
        models=models, includes="\n".join(f'.include "{path}"' for path in includes),
        temp=f"{target.corner.temp:g}", vdd=f"{vdd:.6g}", sources="\n".join(sources),
        instances="\n".join(instance_lines(design, cells)), nodeset=f".nodeset {nodeset}" if nodeset else "", steps="\n".join(steps))


def stage_prints(design, levels, last):
    """What one gmin stage prints: the supply currents, and at the last stage every source's current and
    the level of every instance-driven net."""
    if not last:
        return ["i(vvpwr)", "i(vvpb)"]
    sources = list(RAIL_SOURCES) + [f"vin{k}" for k in range(len(design.inputs))]
    return [f"i({s})" for s in sources] + [f"v({node(net)})" for net in levels]


PRINTED = re.compile(rf"^\s*([iv]\([a-z0-9_]+\))\s*=\s*({NUMBER})\s*$", re.I | re.M)


def printed_figures(log, design, levels, count, ladder=NETLIST_LADDER):
    """The printed figures of each vector in order, as [{name: value}] per vector and stage, or a reason
    why the log does not hold them all."""
    found = PRINTED.findall(log)
    figures, position = [], 0
    for index in range(count):
        stages = []
        for stage in range(len(ladder)):
            names = stage_prints(design, levels, stage == len(ladder) - 1)
            got = found[position: position + len(names)]
            if [name.lower() for name, _ in got] != names:
                return figures, f"the log's vector {index} stage {stage} does not print {names[0]} and the rest " \
                                f"in order"
            stages.append({name: float(value) for name, value in got})
            position += len(names)
        figures.append(stages)
    if position != len(found):
        return figures, f"the log prints {len(found) - position} figures more than the deck asks for"
    return figures, None


@dataclass
class VectorFigure:
    index: int
    power: float                 # W, VPWR and VPB at the last stage, pin currents under the noise floor as zero
    stage_powers: list           # W, one per gmin stage
    currents: dict               # source -> A into the netlist at the last stage
    levels: dict                 # net -> V at the last stage
    run_id: str
    failures: list = field(default_factory=list)


def read_vectors(result, log, design, count, levels, vdd, first=0, ladder=NETLIST_LADDER):
    """The figures of each vector of one run; levels maps each instance-driven net to its logic levels over
    every vector of the check, and first is the index of the run's first vector among them."""
    printed, missing = printed_figures(log, design, levels, count, ladder)
    figures = []
    for index in range(count):
        # Figures are matched to vectors by their place in the log, so a log that prints more or fewer than
        # its deck asks for fails every vector of the run, and each is run again alone.
        failures = list(result.failures) + ([missing] if missing else [])
        stages = printed[index] if index < len(printed) else [{} for _ in ladder]
        stage_powers = [-vdd * (s.get("i(vvpwr)", math.nan) + s.get("i(vvpb)", math.nan)) for s in stages]
        currents = {name[2:-1]: -value for name, value in stages[-1].items() if name.startswith("i(")}
        power = vdd * (zero_noise(currents.get("vvpwr", math.nan)) + zero_noise(currents.get("vvpb", math.nan)))
        volts = {net: stages[-1].get(f"v({node(net)})", math.nan) for net in levels}
        figure = VectorFigure(first + index, power, stage_powers, currents, volts, result.run_id, failures)
        expected = {net: int(level[first + index]) for net, level in levels.items()}
        figure.failures += vector_failures(figure, expected, vdd)
        figures.append(figure)
    return figures


def vector_failures(figure, expected, vdd):
    """char's state rules on one vector of the whole netlist; an empty list passes."""
    values = [figure.power, *figure.stage_powers, *figure.currents.values(), *figure.levels.values()]
    if not figure.currents or any(not math.isfinite(v) for v in values):
        return ["a figure is missing or not a number"]
    failures = []
    for net, level in expected.items():
        error = abs(figure.levels[net] - vdd * level)
        if error > LEVEL_RELATIVE * vdd:
            failures.append(f"net {node(net)} is {figure.levels[net]:.4g} V, {error / vdd:.2%} of the supply from "
                            f"the rail at {vdd * level:g} V")
    return failures + balance_failures(list(figure.currents.values()), figure.stage_powers, figure.power, "source")


def chunks(count, parts):
    """Contiguous ranges that split count vectors into at most parts runs of near-equal size."""
    parts = max(1, min(parts, count))
    edges = [round(count * k / parts) for k in range(parts + 1)]
    return [range(edges[k], edges[k + 1]) for k in range(parts)]


def run_netlist(runner, target, design, cells, vectors, levels, models, model_files, jobs, log=print,
                ladder=NETLIST_LADDER):
    """Every vector's whole-netlist figure, each deck on its own worker, and a failed vector run again alone
    with its own node guesses; a vector that fails alone fails the check."""
    files = list(model_files) + sorted({c.netlist for c in cells.values()})
    stem = f"net_{design.top}_{target.name}"

    def run(part):
        chosen = [vectors[k] for k in part]
        chosen_levels = {net: level[part.start: part.stop] for net, level in levels.items()}
        deck = netlist_deck(target, design, cells, chosen, chosen_levels, models, ladder)
        name = f"{stem}_{part.start}-{part.stop - 1}"
        result = runner.run(name, deck, files)
        log(f"ngspice vectors {part.start} to {part.stop - 1} of {len(vectors)} done")
        text = (runner.folder(name, result.key) / f"{name}.log").read_text(errors="replace")
        return read_vectors(result, text, design, len(part), levels, target.corner.vdd, part.start, ladder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        figures = [f for group in pool.map(run, chunks(len(vectors), jobs)) for f in group]
    for position, figure in enumerate(figures):
        if figure.failures:
            alone = run(range(figure.index, figure.index + 1))[0]
            if alone.failures:
                raise CheckError(f"vector {figure.index} ({vector_text(vectors[figure.index])}) fails in the whole "
                                 f"deck: {'; '.join(figure.failures)}; alone ({alone.run_id}): "
                                 f"{'; '.join(alone.failures)}")
            figures[position] = alone
    return figures


def distinct_vectors(vectors):
    """The place of each vector's first draw, in the order of the draw, and for every drawn vector the position
    of its vector among them, so that a vector drawn more than once is run once."""
    first, position = {}, []
    for k, vector in enumerate(vectors):
        key = tuple(sorted(vector.items()))
        if key not in first:
            first[key] = len(first), k
        position.append(first[key][0])
    return [k for _, k in first.values()], position


def vector_text(vector):
    return " ".join(f"{name}={bit}" for name, bit in vector.items())


# OPENSTA

@dataclass
class PowerReport:
    total: float                 # W, leakage of the Total row
    instances: dict              # instance -> W


def report_power(library, netlist, top, duties, folder, tied=()):
    """OpenSTA's leakage of the design with each input's duty and each tied pin's level, through the package's
    Tcl script; tied holds (instance, pin, level) for every cell pin on a constant."""
    folder = Path(folder).resolve()
    duty_file, tied_file = folder / "duties.txt", folder / "tied.txt"
    folder.mkdir(parents=True, exist_ok=True)
    duty_file.write_text("".join(f"{pin} {duty!r}\n" for pin, duty in duties.items()))
    tied_file.write_text("".join(f"{instance}/{pin} {level}\n" for instance, pin, level in tied))
    settings = {"library": Path(library).resolve(), "netlist": Path(netlist).resolve(), "top": top,
                "duty_file": duty_file, "tied_file": tied_file}
    return parse_power_report(*run_sta("report_power.tcl", settings, folder))


MARKS = ("check: library read", "check: design linked", "check: duties set", "check: instances", "check: done")


def parse_power_report(text, where="the report"):
    """The leakage column of the Total row and of each instance; any other line fails the report."""
    sections = marked_sections(text, MARKS, where)
    total = leakage_total(sections[2].splitlines()[1:], where)
    instances = leakage_instances(sections[3].splitlines()[1:], where)
    return PowerReport(total, instances)


def number(text, line, where):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{text!r} in report_power line {line.strip()!r} is not a number ({where})") from None
    if not math.isfinite(value):
        raise CheckError(f"report_power line {line.strip()!r} gives {value} ({where})")
    return value


def leakage_total(lines, where):
    header, total = None, None
    for line in lines:
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue
        if words[0] == "Group":
            if header is not None:
                raise CheckError(f"report_power has two Group headers ({where})")
            header = words
        elif words[0] == "Total":
            if header is None or total is not None:
                raise CheckError(f"report_power's Total row is not the one after its header ({where})")
            if "Leakage" not in header or len(words) <= header.index("Leakage"):
                raise CheckError(f"report_power's Total row has no Leakage figure: {line.strip()!r} ({where})")
            total = number(words[header.index("Leakage")], line, where)
        elif words[0] in ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Power"):
            continue
        elif all(word.endswith("%") for word in words):
            continue
        else:
            raise CheckError(f"report_power line not understood: {line.strip()!r} ({where})")
    if total is None:
        raise CheckError(f"report_power gives no Total row ({where})")
    return total


def leakage_instances(lines, where):
    header, instances = None, {}
    for line in lines:
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words[0] == "Power":
            continue
        if words[0] == "Internal":
            header = words
            continue
        if header is None or "Leakage" not in header or len(words) != len(header) + 1:
            raise CheckError(f"report_power -instances line not understood: {line.strip()!r} ({where})")
        name = words[-1]
        if name in instances:
            raise CheckError(f"report_power -instances gives {name} twice ({where})")
        instances[name] = number(words[header.index("Leakage")], line, where)
    if not instances:
        raise CheckError(f"report_power -instances lists no instance ({where})")
    return instances


# JUDGEMENT

@dataclass
class Row:
    design: str
    top: str
    library: str
    instances: int
    inputs: int
    report_power_w: float
    reference_w: float
    interval_w: float
    library_part_w: float
    library_part_interval_w: float
    library_vectors: int
    library_enumerated: bool
    coefficient: float
    residual_w: float
    netlist_vectors: int
    netlist_enumerated: bool
    seed: int
    values_and_isolation: float  # the library part against the reference, relative to the reference
    independence_and_duty: float  # report_power against the library part, relative to the library part
    error: float                 # report_power against the reference, relative to the reference
    bound: float = GATE_RELATIVE
    interval_bound: float = INTERVAL_RELATIVE
    decided: bool = False
    passed: bool = False
    netlist_cpu_s: float = 0.0
    runs: list = field(default_factory=list)
    largest_instance: dict = field(default_factory=dict)
    untimed_cells: list = field(default_factory=list)
    held_level_w: float = None   # the part of the difference that disabled outputs' held levels make
    listed: str = None           # the pending row that lists this case's miss
    listed_reason: str = None    # that row's reason, which records the miss's error


def largest_difference(reported, exact):
    """The instance whose report_power figure lies furthest from its exact weighting."""
    return max(sorted(exact), key=lambda name: abs(reported[name] - exact[name]))


def judge(power, reference):
    """(decided, passed): the reference's interval within INTERVAL_RELATIVE of it, and report_power within
    GATE_RELATIVE of the reference."""
    if not (math.isfinite(power) and math.isfinite(reference.value) and reference.value > 0):
        return False, False
    decided = reference.interval <= INTERVAL_RELATIVE * reference.value
    return decided, decided and abs(power - reference.value) <= GATE_RELATIVE * reference.value


def verdict(row):
    if not row.decided:
        return (f"undecided, the reference's 95% interval is {row.interval_w / row.reference_w:.2%} of it, "
                f"past {row.interval_bound:.0%}")
    return f"report_power is {row.error:+.2%} from the reference, bound {row.bound:.0%}"


def print_row(row, log=print):
    pw = 1e12
    log(f"check {row.top} on {row.library}: {row.instances} instances, {row.inputs} inputs")
    log(f"  report_power leakage        {row.report_power_w * pw:14.3f} pW")
    draw = (f"every one of {row.netlist_vectors} vectors" if row.netlist_enumerated
            else f"{row.netlist_vectors} vectors drawn, seed {row.seed}")
    log(f"  reference, ngspice          {row.reference_w * pw:14.3f} pW +/- {row.interval_w * pw:.3f} pW (95%, "
        f"{row.interval_w / row.reference_w:.3%}), {draw}")
    part = (f"exact over {row.library_vectors} vectors" if row.library_enumerated
            else f"{row.library_vectors} vectors drawn, +/- {row.library_part_interval_w * pw:.3f} pW")
    log(f"  library part                {row.library_part_w * pw:14.3f} pW, {part}")
    log(f"  coefficient b               {row.coefficient:14.5f}")
    log(f"  residual                    {row.residual_w * pw:+14.3f} pW")
    log(f"  values and cell isolation   {row.values_and_isolation:+14.3%} (library part against the reference)")
    log(f"  independence and duty       {row.independence_and_duty:+14.3%} (report_power against the library part)")
    if row.largest_instance:
        largest = row.largest_instance
        log(f"  largest instance difference {largest['instance']} ({largest['cell']}): report_power "
            f"{largest['report_power_w'] * pw:.3f} pW against {largest['library_w'] * pw:.3f} pW weighted exactly")
    if row.held_level_w is not None:
        log(f"  held level of disabled outputs {row.held_level_w * pw:+11.3f} pW ({row.held_level_w / row.reference_w:+.3%} "
            f"of the reference), from both held levels in leakage.csv against their mean as written")
    if row.untimed_cells:
        log(f"  note: {', '.join(row.untimed_cells)} hold no timing arc, and OpenSTA propagates a duty only along "
            f"timing arcs, so it gives the nets they drive a duty of 0.5")
    log(f"  ngspice                     {len(row.runs)} runs, {row.netlist_cpu_s:.1f} CPU-s")
    log(f"  {'PASS' if row.passed else 'UNDECIDED' if not row.decided else 'FAILED'}: {verdict(row)}")


# COMMAND

class Check:
    def __init__(self, args):
        self.args = args

    def run(self, log=print):
        args = self.args
        target = target_library(args.library)
        design_path = Path(args.design)
        top = args.top or design_top(design_path)
        folder = Path(args.out) / f"{top}_{target.name}"
        try:
            counts = map_design(design_path, top, target.path, folder)
            design, cells = read_netlist(folder / f"{top}_mapped.v", top, target.path, folder)
        except (MappingError, LibraryError) as error:
            raise CheckError(str(error)) from None
        duties = read_duties(args.duty, design.inputs)
        used = sorted({i.cell for i in design.instances})
        tables = leakage_tables(cells, used)
        netlists = cell_netlists(target, used)
        log(f"mapped {top} onto {target.name}: {len(design.instances)} instances "
            f"({', '.join(f'{c} {n}' for c, n in sorted(counts.items()))}), {len(design.inputs)} inputs")

        power = report_power(target.path, folder / f"{top}_mapped.v", top, duties, folder, tied_pins(design))
        names = {i.name for i in design.instances}
        if set(power.instances) != names:
            extra = sorted(set(power.instances) ^ names)
            raise CheckError(f"report_power -instances and the netlist differ in {', '.join(extra[:5])}")
        part = library_part(design, cells, tables, duties)

        three_state = sorted(name for name in used if any(cells[name].three_states.get(p) for p in cells[name].outputs))
        held = (held_level_part(design, cells, duties, held_levels(target.path.parent / "leakage.csv", target,
                                                                   three_state)) if three_state else None)

        bits, weight, enumerated = netlist_vectors(list(design.inputs), duties, args.vectors)
        simulation = simulate(design, cells, bits)
        library, _ = library_powers(design, tables, simulation)
        count = len(weight)
        vectors = [{name: int(bits[name][k]) for name in design.inputs} for k in range(count)]
        driven = {net for i in design.instances for p, net in i.pins.items()
                  if p in cells[i.cell].outputs and not isinstance(net, str)}
        levels = {net: simulation.nets[net] for net in sorted(driven)}
        kit = Kit(target.kit)
        params, _ = kit.section("tt")
        model_files = kit.subset_includes()
        cpu_before = children_cpu_s()
        runs, position = distinct_vectors(vectors)
        with Runner(args.out, jobs=args.jobs, use_cache=not args.no_cache) as runner:
            run = run_netlist(runner, target, design, netlists, [vectors[k] for k in runs],
                              {net: np.asarray(level)[runs] for net, level in levels.items()},
                              model_lines(params, model_files), model_files, args.jobs, log)
        figures = [run[place] for place in position]
        cpu = children_cpu_s() - cpu_before
        netlist = np.array([f.power for f in figures])
        reference = control_variate(netlist, library, weight, part, enumerated)
        write_vectors(folder / "vectors.csv", design, vectors, weight, netlist, library, figures)

        decided, passed = judge(power.total, reference)
        largest = next(i for i in design.instances
                       if i.name == largest_difference(power.instances, part.instances))
        row = Row(str(design_path), top, target.name, len(design.instances), len(design.inputs), power.total,
                  reference.value, reference.interval, part.value, part.interval, part.vectors, part.enumerated,
                  reference.coefficient, reference.residual, count, enumerated, SEED,
                  (part.value - reference.value) / reference.value, (power.total - part.value) / part.value,
                  (power.total - reference.value) / reference.value, decided=decided, passed=passed,
                  netlist_cpu_s=cpu, runs=sorted({f.run_id for f in figures}),
                  largest_instance={"instance": largest.name, "cell": largest.cell,
                                    "report_power_w": power.instances[largest.name],
                                    "library_w": part.instances[largest.name]},
                  untimed_cells=[name for name in used if not cells[name].timed], held_level_w=held)
        row.listed, row.listed_reason = listed_row(args, design.top, target.name) or (None, None)
        print_row(row, log)
        (folder / "row.json").write_text(json.dumps(asdict(row), indent=1) + "\n")
        if args.json:
            Path(args.json).parent.mkdir(parents=True, exist_ok=True)
            Path(args.json).write_text(json.dumps(asdict(row), indent=1) + "\n")
        return outcome(row, args, log)


def case_key(top, library, duty):
    """The pending row that lists a missed case: ill:check:TOP/LIBRARY/DUTY-FILE-STEM."""
    return f"ill:check:{top}/{library}/{Path(duty).stem}"


def listed_row(args, top, library):
    """This case's row on the pending list given with --listed, as (key, reason), or None."""
    key = case_key(top, library, getattr(args, "duty", ""))
    reason = listed_reason(args, key)
    return None if reason is None else (key, reason)


def outcome(row, args, log):
    """Exit status of one case: a pass, a miss that its pending row lists at its measured error, or a failure."""
    if row.passed:
        if row.listed:
            log(f"FAILED check {row.top} on {row.library}: it passes, so its row {row.listed} must leave the list")
            return 1
        return 0
    if row.listed and row.decided:
        try:
            recorded = recorded_error(row.listed_reason or "", "report_power")
        except PendingError as error:
            log(f"FAILED check {row.top} on {row.library}: {verdict(row)}; its row {row.listed} does not record "
                f"the error once: {error}")
            return 1
        moved = row.error - recorded
        if abs(moved) > LISTED_MOVE:
            log(f"FAILED check {row.top} on {row.library}: {verdict(row)}; its row {row.listed} records "
                f"{recorded:+.2%}, and the error has moved {moved * 100:+.2f} points from it, past the bound of "
                f"{LISTED_MOVE * 100:g}")
            return 1
        log(f"LISTED MISS check {row.top} on {row.library}: {verdict(row)}; listed as {row.listed} at "
            f"{recorded:+.2%}")
        return 0
    log(f"FAILED check {row.top} on {row.library}: {verdict(row)}")
    if getattr(args, "listed", None) and row.decided:
        log(f"  the pending list has no row {case_key(row.top, row.library, args.duty)}")
    return 1


def design_top(path):
    if not Path(path).is_file():
        raise CheckError(f"design {path} is missing")
    modules = re.findall(r"^\s*module\s+\\?(\w+)", Path(path).read_text(errors="replace"), re.M)
    if len(modules) != 1:
        raise CheckError(f"{Path(path).name} holds {len(modules)} modules, so --top must name one")
    return modules[0]


def write_vectors(path, design, vectors, weight, netlist, library, figures):
    names = list(design.inputs)
    lines = [",".join(["vector", *names, "weight", "netlist_w", "library_w", "run"])]
    for k, vector in enumerate(vectors):
        lines.append(",".join([str(k), *(str(vector[n]) for n in names), f"{weight[k]:.9g}", f"{netlist[k]:.12g}",
                               f"{library[k]:.12g}", figures[k].run_id]))
    path.write_text("\n".join(lines) + "\n")
