import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from .library import LibraryError, UnitError, read_library, unit_scale


class KitError(Exception):
    pass


FLAVOUR_PATTERN = re.compile(r"^sky130_fd_pr__([np])fet_01v8(?:_(\w+))?$")
NOT_LOGIC_THRESHOLDS = {
    "esd": "an ESD device, not a logic threshold",
    "nat": "a native device, not a logic threshold",
    "zvt": "a zero-threshold device, not a logic threshold",
    "mc": "a Monte Carlo variant, not a logic threshold",
}
CONTINUOUS_MODELS = "continuous/models_fet.spice"
SUBSET_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    CONTINUOUS_MODELS,
]
BIN_MARGIN_UM = 0.005


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # um
    l: float  # um
    m: int = 1


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)


@dataclass(frozen=True)
class Bin:
    lmin: float  # um
    lmax: float
    wmin: float
    wmax: float

    def holds(self, l, w, margin=BIN_MARGIN_UM):
        tol = 1e-9
        return (self.lmin + margin - tol <= l <= self.lmax - margin + tol
                and self.wmin + margin - tol <= w <= self.wmax - margin + tol)


@dataclass
class Flavour:
    name: str
    nfet: str
    pfet: str


# SPICE NUMBERS

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise KitError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2)]
    return value


def card_bin(line):
    """The L and W range of one .model card in um, or None where the card gives no full range."""
    bounds = {}
    for key in ("lmin", "lmax", "wmin", "wmax"):
        found = re.search(rf"\b{key}\s*=\s*([^\s]+)", line, re.I)
        if found:
            bounds[key] = spice_number(found.group(1)) * 1e6
    return Bin(**bounds) if len(bounds) == 4 else None


def spice_lines(text):
    """Joins continuation lines and drops comments."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.split("$")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped)
    return lines


# KIT PATHS

class Kit:
    def __init__(self, name="sky130A", root=None, library="sky130_fd_sc_hd"):
        self.name = name
        self.root = Path(root or os.environ.get("PDK_ROOT") or "/opt/pdk") / name
        self.library = library
        if not (self.root / "libs.tech").is_dir():
            raise KitError(f"kit {name} not found under {self.root.parent}")
        self.combined = self.root / "libs.tech" / "combined"
        self.model_library = self.combined / "sky130.lib.spice"
        self.cell_ref = self.root / "libs.ref" / library
        for path in (self.model_library, self.cdl_path, self.lef_path):
            if not path.is_file():
                raise KitError(f"kit {name} lacks {path}")
        self._models = None

    @property
    def cdl_path(self):
        return self.cell_ref / "cdl" / f"{self.library}.cdl"

    @property
    def spice_path(self):
        return self.cell_ref / "spice" / f"{self.library}.spice"

    @property
    def lef_path(self):
        return self.cell_ref / "lef" / f"{self.library}.lef"

    @property
    def verilog_dir(self):
        return self.cell_ref / "verilog"

    def liberty_path(self, corner):
        return self.cell_ref / "lib" / f"{self.library}__{corner}.lib"

    def cell_name(self, base):
        return f"{self.library}__{base}"

    # MODEL LIBRARY

    def section(self, corner="tt"):
        """Returns the .param lines and include paths of one section of the model library."""
        text = self.model_library.read_text()
        match = re.search(rf"^\.lib\s+{corner}\s*$(.*?)^\.endl\s+{corner}\s*$", text, re.M | re.S)
        if not match:
            raise KitError(f"{self.model_library} has no section {corner}")
        params, includes = [], []
        for line in spice_lines(match.group(1)):
            if line.lower().startswith(".param"):
                params.append(line)
            elif line.lower().startswith(".include"):
                includes.append((self.combined / line.split(None, 1)[1].strip().strip('"\'')).resolve())
        return params, includes

    def subset_includes(self):
        return [(self.combined / name).resolve() for name in SUBSET_FILES]

    def models(self):
        """Every subcircuit that section tt loads, with the file that defines it and its bins."""
        if self._models is None:
            self._models = {}
            _, includes = self.section("tt")
            seen = set()
            for path in includes:
                self._walk(path, seen)
        return self._models

    def _walk(self, path, seen):
        path = Path(os.path.normpath(path))
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise KitError(f"model file {path} is missing")
        text = path.read_text(errors="replace")
        current = None
        for line in spice_lines(text):
            lower = line.lower()
            if lower.startswith(".include"):
                self._walk(path.parent / line.split(None, 1)[1].strip().strip('"\''), seen)
            elif lower.startswith(".subckt"):
                current = line.split()[1]
                self._models.setdefault(current, {"file": path, "bins": [], "cards": []})
            elif lower.startswith(".ends"):
                current = None
            elif lower.startswith(".model") and current:
                card = card_bin(line)
                if card:
                    self._models[current]["bins"].append(card)
                    self._models[current]["cards"].append((card, line))

    def is_continuous(self, device):
        entry = self.models().get(device)
        return bool(entry) and entry["file"] == (self.combined / CONTINUOUS_MODELS).resolve()

    def bins(self, device):
        entry = self.models().get(device)
        if not entry:
            raise KitError(f"device {device} is not in section tt of {self.model_library}")
        if not entry["bins"]:
            raise KitError(f"device {device} has no bin limits in {entry['file']}")
        return entry["bins"]

    def parameter(self, device, l, w, key):
        """A plain number that every model card holding this size gives for one parameter."""
        self.bins(device)
        values = set()
        for bounds, card in self.models()[device]["cards"]:
            if bounds.holds(l, w, margin=0):
                found = re.search(rf"\b{key}\s*=\s*([^\s]+)", card, re.I)
                if not found:
                    raise KitError(f"{device} has no {key} in the card for L = {l} um, W = {w} um")
                values.add(spice_number(found.group(1)))
        if len(values) != 1:
            raise KitError(f"{device} at L = {l} um, W = {w} um gives {key} as {sorted(values) or 'nothing'}")
        return values.pop()

    def discover_flavours(self, report=print):
        """Finds the 1.8 V threshold flavours that section tt offers with continuous models."""
        suffixes = {}
        for name in sorted(self.models()):
            match = FLAVOUR_PATTERN.match(name)
            if match:
                suffixes.setdefault(match.group(2) or "std", {})[match.group(1)] = name
        flavours = {}
        for suffix, devices in sorted(suffixes.items()):
            if suffix in NOT_LOGIC_THRESHOLDS:
                report(f"flavour {suffix} excluded: {NOT_LOGIC_THRESHOLDS[suffix]}")
                continue
            discrete = [d for d in devices.values() if not self.is_continuous(d)]
            if discrete:
                where = self.models()[discrete[0]]["file"]
                report(f"flavour {suffix} excluded: {discrete[0]} has no continuous model "
                       f"(discrete bins only, loaded from {where.name})")
                continue
            flavours[suffix] = Flavour(
                suffix,
                devices.get("n", "sky130_fd_pr__nfet_01v8"),
                devices.get("p", "sky130_fd_pr__pfet_01v8"),
            )
        return flavours

    def thick_oxide(self):
        names = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
        for name in names.values():
            if not self.is_continuous(name):
                raise KitError(f"{name} has no continuous model in section tt")
        return Flavour("g5v0", names["n"], names["p"])

    # CELL VIEWS

    def cdl_cells(self, names=None):
        return read_subckts(self.cdl_path.read_text(), names, cdl=True)

    def spice_cells(self, names=None):
        return read_subckts(self.spice_path.read_text(), names, cdl=False)

    def areas(self):
        areas, current = {}, None
        for line in self.lef_path.read_text().splitlines():
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                current = words[1]
            elif current and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                areas[current] = float(words[1]) * float(words[3].rstrip(";"))
        return areas

    def header(self, corner="tt_025C_1v80"):
        return read_header(self.liberty_path(corner))


# NETLIST READERS

def read_subckts(text, names=None, cdl=True):
    cells, current = {}, None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w])
            if names is None or current.name in names:
                cells[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "mx" and current.name in cells:
            current.devices.append(read_device(words, cdl))
    if names is not None:
        missing = sorted(set(names) - set(cells))
        if missing:
            raise KitError(f"cells not found: {', '.join(missing)}")
    return cells


def read_device(words, cdl):
    params = dict(word.split("=", 1) for word in words if "=" in word)
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6:
        raise KitError(f"device line not understood: {' '.join(words)}")
    name, drain, gate, source, bulk, model = positional
    if not model.startswith("sky130_fd_pr__"):
        model = "sky130_fd_pr__" + model
    # both views are in scaled units (um): the CDL writes w=0.65, the SPICE w=650000u
    w, l = spice_number(params["w"]), spice_number(params["l"])
    m = int(spice_number(params.get("m", "1"))) * int(spice_number(params.get("mult", "1")))
    return Device(name, drain, gate, source, bulk, model, round(w, 6), round(l, 6), m)


# KIT LIBERTY HEADER

HEADER_FIELDS = [
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "capacitive_load_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition",
]


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit Liberty {path} is missing")
    text = path.read_text()
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[: first_cell.start()] + "}\n" if first_cell else text
    try:
        library = parse_liberty(head)
    except Exception as error:
        raise KitError(f"cannot parse the header of {path}: {error}") from error
    header = {}
    for name in HEADER_FIELDS:
        value = library.get(name)
        if value is None:
            raise KitError(f"{path.name} has no {name}")
        if name == "capacitive_load_unit":
            header[name] = (float(value[0]), str(value[1]).strip('"'))
        elif isinstance(value, (int, float)):
            header[name] = float(value)
        else:
            header[name] = str(value).strip('"')
    header["voltage_map"] = [(str(a.value[0]).strip('"'), float(a.value[1]))
                             for a in library.attributes if a.name == "voltage_map"]
    if not header["voltage_map"]:
        raise KitError(f"{path.name} has no voltage_map")
    try:
        header["leakage_scale"] = unit_scale(header["leakage_power_unit"], "W")
        header["capacitance_scale"] = (header["capacitive_load_unit"][0]
                                       * unit_scale(header["capacitive_load_unit"][1], "F"))
        header["time_scale"] = unit_scale(header["time_unit"], "s")
    except UnitError as error:
        raise KitError(f"{path.name}: {error}") from None
    return header


# KIT LIBERTY CELLS

def read_kit_cells(path, cells):
    """The named cells of a kit Liberty file, as library.LibraryCell."""
    try:
        return read_library(path, cells)
    except LibraryError as error:
        raise KitError(str(error)) from None


def pg_pins(cell):
    if not cell.pg_pins:
        raise KitError(f"cell {cell.name} has no pg_pin in the kit's Liberty")
    return dict(cell.pg_pins)
