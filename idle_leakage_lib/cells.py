import itertools
from dataclasses import dataclass, field, replace

from .kit import BIN_MARGIN_UM, KitError

SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")
POWER_RAIL, GROUND_RAIL = "VPWR", "VGND"
BULK_RAIL = {"VPB": POWER_RAIL, "VNB": GROUND_RAIL}


@dataclass
class Snap:
    device: str
    model: str
    w_from: float
    l_from: float
    w_to: float
    l_to: float

    def __str__(self):
        return (f"{self.device} {self.model.removeprefix('sky130_fd_pr__')} "
                f"W {self.w_from:g} -> {self.w_to:g} um, L {self.l_from:g} -> {self.l_to:g} um")


@dataclass
class Cell:
    """One cell of one flavour: its transistors, pins and switch-level function."""
    base: str
    name: str
    flavour: str
    ports: list
    devices: list
    snaps: list = field(default_factory=list)

    @property
    def inputs(self):
        outputs = set(self.outputs)
        return [p for p in self.ports if p not in SUPPLY_PINS and p not in outputs]

    @property
    def outputs(self):
        gates = {d.gate for d in self.devices}
        channel = {n for d in self.devices for n in (d.drain, d.source)}
        return [p for p in self.ports if p not in SUPPLY_PINS and p in channel and p not in gates]

    def states(self):
        """Input vectors in minterm order, the first input as the most significant bit."""
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def evaluate(self, vector):
        return switch_level(self.devices, vector)

    def truth_table(self):
        return [(vector, {o: self.evaluate(vector)[o] for o in self.outputs}) for vector in self.states()]

    def function(self, output):
        enabled, tristate = [], []
        for vector, values in self.truth_table():
            if values[output] == "z":
                tristate.append(vector)
            elif values[output] == 1:
                enabled.append(vector)
        ones = [minterm_index(self.inputs, v) for v in enabled]
        dont_care = [minterm_index(self.inputs, v) for v in tristate]
        return boolean_expression(self.inputs, ones, dont_care)

    def three_state(self, output):
        high_z = [minterm_index(self.inputs, v) for v, values in self.truth_table() if values[output] == "z"]
        return boolean_expression(self.inputs, high_z, []) if high_z else None

    def netlist(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        snapped = {s.device: s for s in self.snaps}
        for device in self.devices:
            copies = [device.name] if device.m == 1 else [f"{device.name}_{k}" for k in range(device.m)]
            for copy in copies:
                line = (f"X{copy} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                        f"w={size_text(device.w)} l={size_text(device.l)}")
                if device.name in snapped:
                    line += f" $ snapped {snapped[device.name]}"
                lines.append(line)
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def netlist_file(self):
        """The netlist as char writes it under netlists/FLAVOUR/, for signoff and playback."""
        return f"* {self.name}, written by idle-leakage-lib char\n" + self.netlist()


def size_text(um):
    """A size in um as SPICE text that reads back to exactly the same number."""
    text = f"{um:.10g}"
    if float(text) != um:
        raise KitError(f"size {um!r} um has no exact short form")
    return text


def minterm_index(inputs, vector):
    index = 0
    for name in inputs:
        index = index * 2 + vector[name]
    return index


def minterm(inputs, vector):
    return "&".join(name if vector[name] else "!" + name for name in inputs)


# SWITCH-LEVEL EVALUATION

def switch_level(devices, vector):
    """Settles the node values of a static CMOS netlist for one input vector.

    Values are 0, 1, 'z' for a node that reaches no rail, and a conflict raises.
    """
    values = {POWER_RAIL: 1, GROUND_RAIL: 0}
    values.update(vector)
    fixed = set(values)
    for _ in range(len(devices) + 2):
        conducting = []
        for device in devices:
            gate = values.get(device.gate)
            if gate not in (0, 1):
                continue
            on = gate == 1 if is_nmos(device) else gate == 0
            if on:
                conducting.append((device.drain, device.source))
        reached = {POWER_RAIL: flood(POWER_RAIL, conducting), GROUND_RAIL: flood(GROUND_RAIL, conducting)}
        new = dict(values)
        nodes = {n for d in devices for n in (d.drain, d.source, d.gate)} - fixed - set(BULK_RAIL)
        for node in sorted(nodes):
            high, low = node in reached[POWER_RAIL], node in reached[GROUND_RAIL]
            if high and low:
                raise KitError(f"node {node} is driven to both rails by {vector}")
            new[node] = 1 if high else 0 if low else "z"
        if new == values:
            return values
        values = new
    raise KitError(f"switch-level evaluation does not settle for {vector}")


def flood(start, edges):
    seen, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for a, b in edges:
            for here, there in ((a, b), (b, a)):
                if here == node and there not in seen and there not in (POWER_RAIL, GROUND_RAIL):
                    seen.add(there)
                    frontier.append(there)
    return seen


def is_nmos(device):
    name = device.model.removeprefix("sky130_fd_pr__")
    if name.startswith("nfet"):
        return True
    if name.startswith("pfet"):
        return False
    raise KitError(f"device {device.name} of model {device.model} is neither nfet nor pfet")


# BOOLEAN EXPRESSIONS

def boolean_expression(inputs, ones, dont_care):
    """A small sum of products for the minterms, or the complement of one where that is shorter."""
    zeros = sorted(set(range(2 ** len(inputs))) - set(ones) - set(dont_care))
    if not ones:
        return "0"
    if not zeros:
        return "1"
    direct = sum_of_products(inputs, cover(len(inputs), ones, dont_care))
    complement = "!(" + sum_of_products(inputs, cover(len(inputs), zeros, dont_care)) + ")"
    return complement if len(complement) < len(direct) else direct


def sum_of_products(inputs, terms):
    products = [product(inputs, term) for term in terms]
    if len(products) == 1:
        return products[0]
    return " | ".join(f"({p})" if "&" in p else p for p in products)


def product(inputs, term):
    parts = []
    for name, bit in zip(inputs, term):
        if bit == "1":
            parts.append(name)
        elif bit == "0":
            parts.append("!" + name)
    return "&".join(parts) if parts else "1"


def cover(count, ones, dont_care):
    """Quine-McCluskey prime implicants and a greedy cover of the ones."""
    terms = {format(m, f"0{count}b") for m in list(ones) + list(dont_care)}
    primes = set()
    while terms:
        merged, used = set(), set()
        ordered = sorted(terms)
        for a, b in itertools.combinations(ordered, 2):
            diff = [i for i in range(count) if a[i] != b[i]]
            if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
                merged.add(a[: diff[0]] + "-" + a[diff[0] + 1:])
                used.update((a, b))
        primes |= terms - used
        terms = merged
    remaining = {format(m, f"0{count}b") for m in ones}
    chosen = []
    while remaining:
        best = max(sorted(primes), key=lambda p: (sum(covers(p, r) for r in remaining), p.count("-")))
        chosen.append(best)
        remaining = {r for r in remaining if not covers(best, r)}
    return sorted(chosen)


def covers(implicant, term):
    return all(a == "-" or a == b for a, b in zip(implicant, term))


# RETARGETING

def legal_size(l, w, bins, margin=BIN_MARGIN_UM):
    return any(b.holds(l, w, margin) for b in bins)


def snap_size(l, w, bins, margin=BIN_MARGIN_UM):
    """Keeps a size that a bin holds, its edges included; moves any other up the least to a size 5 nm or more
    inside a bin."""
    if legal_size(l, w, bins, margin=0.0):
        return l, w
    tolerance = 1e-9
    best = None
    for b in bins:
        new_l = max(l, b.lmin + margin)
        new_w = max(w, b.wmin + margin)
        if new_l > b.lmax - margin + tolerance or new_w > b.wmax - margin + tolerance:
            continue
        cost = (new_l - l) / l + (new_w - w) / w
        if best is None or cost < best[0]:
            best = (cost, round(new_l, 4), round(new_w, 4))
    if best is None:
        raise KitError(f"no bin covers L = {l} um, W = {w} um or a larger size")
    return best[1], best[2]


def retarget(kit, subckt, flavour):
    """Maps a kit cell onto one flavour's devices, keeping W, L and m and snapping into the bins.

    A device keeps the kit's own size wherever a bin of its model holds it, which is often on a bin edge, as the
    kit's own devices sit; a size that no bin holds moves up to 5 nm or more inside one.
    """
    base = subckt.name.removeprefix(kit.library + "__")
    devices, snaps = [], []
    for device in subckt.devices:
        model = flavour.nfet if is_nmos(device) else flavour.pfet
        l, w = (device.l, device.w) if model == device.model else snap_size(device.l, device.w, kit.bins(model))
        if (l, w) != (device.l, device.w):
            snaps.append(Snap(device.name, model, device.w, device.l, w, l))
        devices.append(replace(device, model=model, w=w, l=l))
    same = not snaps and all(d.model == o.model for d, o in zip(devices, subckt.devices))
    name = subckt.name if same else f"ill_{flavour.name}__{base}"
    return Cell(base, name, flavour.name, list(subckt.ports), devices, snaps)


def device_sizes(cells):
    return sorted({(d.model, d.w, d.l) for cell in cells for d in cell.devices})
