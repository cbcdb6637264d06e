import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .expressions import Expression, ExpressionError
from .leakage import Corner, library_name_corner
from .library import LibraryError, liberty_groups, own_stretches, read_library
from .mapping import netlist_json
from .pending import PendingError, read_pending

SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}


class CheckError(Exception):
    pass


# LIBRARY

@dataclass
class Target:
    path: Path
    name: str
    flavour: str
    corner: Corner
    kit: str
    netlists: Path


def library_corner(path, timing_only=False):
    """The flavour and corner that a library's name gives; a library the reader refuses fails."""
    try:
        read_library(path, [], timing_only)
    except LibraryError as error:
        raise CheckError(str(error)) from None
    found = library_name_corner(path.stem)
    if found is None:
        raise CheckError(f"{path.name} is not named FLAVOUR_TTTC_VvVV.lib, so its corner is unknown")
    return found


def target_library(path):
    """A library that char or predict wrote, with the corner its name gives and its cells' netlists."""
    path = Path(path).resolve()
    flavour, corner = library_corner(path)
    report_path = path.parent / "report.json"
    try:
        report = json.loads(report_path.read_text())
        written, kit = report["written"], report["kit"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"no report.json of char or predict beside {path.name}: {error}") from None
    if path.stem not in written:
        raise CheckError(f"{report_path} does not list {path.stem} as written")
    netlists = path.parent / "netlists" / flavour
    if not netlists.is_dir():
        raise CheckError(f"netlist folder {netlists} is missing")
    return Target(path, path.stem, flavour, corner, kit, netlists)


def chain_target(path):
    """A written library, or a timing-only reference library, with its corner and its cells' netlists. A
    reference library's netlists are those of the char run whose report.json lists it."""
    path = Path(path).resolve()
    flavour, corner = library_corner(path, timing_only=True)
    for report_path in [path.parent / "report.json", *sorted(path.parent.parent.glob("*/report.json"))]:
        try:
            report = json.loads(report_path.read_text())
            written = report_path.parent == path.parent and path.stem in report["written"]
            referenced = any(Path(entry["path"]).name == path.name and entry["flavour"] == flavour
                             for entry in report.get("reference", []))
        except (OSError, ValueError, KeyError, TypeError):
            continue
        if written or referenced:
            netlists = report_path.parent / "netlists" / flavour
            if not netlists.is_dir():
                raise CheckError(f"netlist folder {netlists} is missing")
            return Target(path, path.stem, flavour, corner, report["kit"], netlists)
    raise CheckError(f"no report.json of char or predict lists {path.name}, so its netlists are unknown")


def listed_reason(args, key):
    """The reason of the row with this key on the pending list given with --listed, or None."""
    if not getattr(args, "listed", None):
        return None
    try:
        rows = read_pending(args.listed)
    except PendingError as error:
        raise CheckError(str(error)) from None
    return next((reason for found, reason in rows if found == key), None)


# DESIGN

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict                   # pin -> net, a bit number or "0" or "1"


@dataclass
class Design:
    top: str
    inputs: dict                 # bit name -> net
    outputs: dict                # bit name -> net
    instances: list


def read_design(module, top, cells):
    """The instances and primary bits of a module of Yosys's JSON."""
    names = module.get("netnames", {})

    def bit_names(name, port):
        bits, net = port["bits"], names.get(name, {})
        offset, upto = int(net.get("offset", 0)), bool(net.get("upto", 0))
        if len(bits) == 1 and offset == 0:
            return [(name, bits[0])]
        indices = range(offset + len(bits) - 1, offset - 1, -1) if upto else range(offset, offset + len(bits))
        return [(f"{name}[{index}]", bit) for index, bit in zip(indices, bits)]

    inputs, outputs = {}, {}
    for name, port in module.get("ports", {}).items():
        if port.get("direction") not in ("input", "output"):
            raise CheckError(f"{top} port {name} is {port.get('direction')}, not an input or an output")
        for bit_name, bit in bit_names(name, port):
            if not isinstance(bit, int):
                raise CheckError(f"{top} port {bit_name} is tied to {bit}")
            (inputs if port["direction"] == "input" else outputs)[bit_name] = bit
    instances = []
    for name, cell in module.get("cells", {}).items():
        if cell["type"] not in cells:
            raise CheckError(f"{top} instance {name} is a {cell['type']}, which is not in the library")
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1 or not (isinstance(bits[0], int) or bits[0] in ("0", "1")):
                raise CheckError(f"{top} instance {name} pin {pin} is connected to {bits}")
            pins[pin] = bits[0]
        instances.append(Instance(name, cell["type"], pins))
    if not instances or not inputs:
        raise CheckError(f"{top} holds no {'instance' if not instances else 'primary input'}")
    return Design(top, inputs, outputs, instances)


def tied_pins(design):
    """(instance, pin, level) of every cell pin tied to a constant, in netlist order."""
    return [(instance.name, pin, int(net)) for instance in design.instances for pin, net in instance.pins.items()
            if net in ("0", "1")]


def read_netlist(netlist, top, library, folder, timing_only=False):
    """The design of a structural or mapped netlist, with the library's cells that it uses."""
    module = netlist_json(netlist, top, library, folder)
    used = sorted({cell["type"] for cell in module.get("cells", {}).values()})
    cells = read_library(library, used, timing_only=timing_only)
    return read_design(module, top, cells), cells


# LOGIC SIMULATION

def vector_bits(count):
    """The bits of every vector of count inputs, the first input as the most significant bit."""
    indices = np.arange(2 ** count)
    return [((indices >> (count - 1 - k)) & 1).astype(bool) for k in range(count)]


def bits_of(index, inputs, pin):
    """One input's bit of each state index, the first input as the most significant bit."""
    return ((index >> (len(inputs) - 1 - inputs.index(pin))) & 1).astype(bool)


def evaluate(tree, values, count):
    """A parsed Liberty expression over arrays of vectors."""
    kind = tree[0]
    if kind == "name":
        if tree[1] not in values:
            raise ExpressionError(f"names {tree[1]}, which is no input here")
        return values[tree[1]]
    if kind == "constant":
        return np.full(count, bool(tree[1]))
    if kind == "not":
        return ~evaluate(tree[1], values, count)
    left, right = evaluate(tree[1], values, count), evaluate(tree[2], values, count)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


@dataclass
class Simulation:
    nets: dict                   # net -> bool array over the vectors
    states: dict                 # instance name -> input vector index array


def simulate(design, cells, bits):
    """Every net's value and every instance's state for each vector; bits maps each input bit to an array."""
    count = len(next(iter(bits.values())))
    nets = {"0": np.zeros(count, dtype=bool), "1": np.ones(count, dtype=bool)}
    for name, net in design.inputs.items():
        nets[net] = np.asarray(bits[name], dtype=bool)
    drivers = {}
    for instance in design.instances:
        for pin in cells[instance.cell].outputs:
            if pin in instance.pins:
                drivers.setdefault(instance.pins[pin], []).append(instance)
    for net in drivers:
        if net in nets:
            raise CheckError(f"net {net} is a primary input or a constant and is driven by "
                             f"{drivers[net][0].name}")

    driven, pending, states = {}, list(design.instances), {}
    while pending:
        ready = [i for i in pending if all(i.pins.get(p) in nets for p in cells[i.cell].inputs)]
        if not ready:
            stuck = pending[0]
            missing = [p for p in cells[stuck.cell].inputs if stuck.pins.get(p) not in nets]
            if any(p not in stuck.pins for p in missing):
                raise CheckError(f"instance {stuck.name} leaves input {missing[0]} unconnected")
            raise CheckError(f"instance {stuck.name} waits on a net that a loop or no cell drives "
                             f"({', '.join(missing)})")
        for instance in ready:
            pending.remove(instance)
            cell = cells[instance.cell]
            values = {pin: nets[instance.pins[pin]] for pin in cell.inputs}
            index = np.zeros(count, dtype=np.int64)
            for pin in cell.inputs:
                index = (index << 1) | values[pin]
            states[instance.name] = index
            for pin in cell.outputs:
                if pin not in instance.pins:
                    continue
                try:
                    value = evaluate(Expression(cell.functions[pin]).tree, values, count)
                    condition = cell.three_states.get(pin)
                    enabled = (~evaluate(Expression(condition).tree, values, count) if condition
                               else np.ones(count, dtype=bool))
                except (ExpressionError, TypeError) as error:
                    raise CheckError(f"{instance.cell} pin {pin}: {error}") from None
                driven.setdefault(instance.pins[pin], []).append((value, enabled, instance.name))
        for net, outputs in list(driven.items()):
            if len(outputs) < len(drivers[net]):
                continue
            enabled = np.sum([e for _, e, _ in outputs], axis=0)
            if (enabled > 1).any():
                raise CheckError(f"net {net} is driven by {len(outputs)} enabled outputs in "
                                 f"{int((enabled > 1).sum())} vectors ({', '.join(n for _, _, n in outputs)})")
            if (enabled == 0).any():
                raise CheckError(f"net {net} floats in {int((enabled == 0).sum())} vectors "
                                 f"({', '.join(n for _, _, n in outputs)})")
            nets[net] = np.any([v & e for v, e, _ in outputs], axis=0)
            del driven[net]
    for name, net in design.outputs.items():
        if net not in nets:
            raise CheckError(f"output {name} is driven by no cell")
    return Simulation(nets, states)


# TRANSISTOR NETLIST

@dataclass
class CellNetlist:
    name: str
    ports: list
    netlist: Path


def subckt_ports(path):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            return words[1], words[2:]
    raise CheckError(f"{path} holds no .subckt line")


def cell_netlists(target, names):
    found = {}
    for name in names:
        path = target.netlists / f"{name}.sp"
        if not path.is_file():
            raise CheckError(f"netlist {path} of {name} is missing")
        subckt, ports = subckt_ports(path)
        if subckt != name:
            raise CheckError(f"{path} defines {subckt}, not {name}")
        found[name] = CellNetlist(name, ports, path)
    return found


def node(net):
    return {"0": "tie0", "1": "tie1"}.get(net, f"n{net}")


def instance_lines(design, cells):
    """One subcircuit line an instance, each supply pin on its rail and an unconnected pin on a node of its own."""
    lines = []
    for k, instance in enumerate(design.instances):
        nodes = [SUPPLY_NODES[p] if p in SUPPLY_NODES else node(instance.pins[p]) if p in instance.pins
                 else f"open{k}_{p.lower()}" for p in cells[instance.cell].ports]
        lines.append(f"xi{k} {' '.join(nodes)} {instance.cell}")
    return lines


# THREE-STATE OUTPUT CAPACITANCE

PIN_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
CAPACITANCE_LINE = re.compile(rf"^[ \t]*({'|'.join(PIN_CAPACITANCES)})\s*:\s*([^;\s]+)\s*;", re.M)
THREE_STATE_LINE = re.compile(r"^[ \t]*three_state\s*:", re.M)


@dataclass
class ZeroedPin:
    cell: str
    pin: str
    written: dict                # attribute -> value as written, in the library's capacitance unit


def zero_three_state_capacitance(library, copy):
    """Writes a copy of a library in which every pin with a three_state attribute has its capacitance,
    rise_capacitance and fall_capacitance at 0, and returns those pins with their written figures. A library
    without a three-state output is refused, since its copy would be the library itself."""
    library, copy = Path(library), Path(copy)
    if copy.resolve() == library.resolve():
        raise CheckError(f"the copy of {library.name} with three-state outputs at capacitance 0 would overwrite it")
    text = library.read_text(errors="replace")
    try:
        groups = liberty_groups(text)
    except LibraryError as error:
        raise CheckError(f"{library.name}: {error}") from None
    cells = [(name, start, end) for kind, name, start, end in groups if kind == "cell"]
    zeroed, edits = [], []
    for kind, pin, start, end in groups:
        stretches = own_stretches(text, start, end) if kind == "pin" else []
        if not any(THREE_STATE_LINE.search(text, a, b) for a, b in stretches):
            continue
        cell = next((name for name, a, b in cells if a <= start and end <= b), None)
        written = {}
        for a, b in stretches:
            for line in CAPACITANCE_LINE.finditer(text, a, b):
                try:
                    written[line[1]] = float(line[2])
                except ValueError:
                    raise CheckError(f"{library.name} cell {cell} pin {pin} gives {line[1]} as {line[2]!r}, not a "
                                     f"number") from None
                edits.append((line.start(2), line.end(2)))
        zeroed.append(ZeroedPin(cell, pin, written))
    if not zeroed:
        raise CheckError(f"{library.name} holds no pin with a three_state attribute, so a copy with its three-state "
                         f"outputs at capacitance 0 would be the library itself")

    for start, end in sorted(edits, reverse=True):
        text = text[:start] + "0" + text[end:]
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)
    return zeroed
