import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

SEQUENTIAL_GROUPS = ("ff", "latch", "statetable")
# the library-level comment of a timing-only reference library, which the other commands refuse
REFERENCE_MARK = "timing-only reference library"
UNIT_PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LibraryError(Exception):
    pass


class UnitError(LibraryError):
    """A unit that is not understood or not of the quantity asked for."""


class ReferenceLibraryError(LibraryError):
    """A timing-only reference library, which holds no leakage, where a product library was expected."""


@dataclass
class LeakageGroup:
    when: str                    # None where the group has no when
    value: float                 # W
    related_pg_pin: str          # None where the group names no pin


@dataclass
class LibraryCell:
    name: str
    pins: dict                   # pin -> direction, None where the pin gives none
    functions: dict              # output -> Liberty function, None where the pin gives none
    three_states: dict           # output -> three_state expression or None
    leakage: list                # [LeakageGroup] in the order written
    cell_leakage: float          # W, None where the cell gives no cell_leakage_power
    pg_pins: dict                # pin -> attributes
    sequential: bool = False     # holds an ff, latch or statetable group
    timed: bool = False          # a pin holds a timing group

    @property
    def inputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "input"]

    @property
    def outputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "output"]


def text_of(value):
    return str(value).strip().strip('"')


def number_of(group, key, where):
    """A finite number of one attribute, or None where the group lacks it."""
    value = group.get(key)
    if value is None:
        return None
    try:
        number = float(text_of(value))
    except ValueError:
        raise LibraryError(f"{where} gives {key} as {text_of(value)!r}, not a number") from None
    if not math.isfinite(number):
        raise LibraryError(f"{where} gives {key} as {number}")
    return number


# UNITS

def unit_scale(text, base):
    """'1nW' with base 'W' gives 1e-9; 'pf' with base 'F' gives 1e-12."""
    match = re.fullmatch(r"(\d*\.?\d*)\s*([a-zA-Z]*)", text.strip())
    if not match:
        raise UnitError(f"unit not understood: {text!r}")
    number = float(match.group(1) or 1)
    unit = match.group(2)
    if not unit.lower().endswith(base.lower()):
        raise UnitError(f"unit {text!r} is not in {base}")
    prefix = unit[: -len(base)]
    if prefix.lower() not in UNIT_PREFIXES:
        raise UnitError(f"unit prefix of {text!r} not understood")
    return number * UNIT_PREFIXES[prefix.lower()]


# TEXT

LIBERTY_TOKEN = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{}]', re.S)
GROUP_OPENING = re.compile(r'^[ \t]*(cell|pin)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{', re.M)


def liberty_groups(text):
    """(kind, name, start, end) of every cell and pin group, the body between its braces, with braces in
    comments and strings passed over."""
    openings = {m.end() - 1: m for m in GROUP_OPENING.finditer(text)}
    stack, found = [], []
    for token in LIBERTY_TOKEN.finditer(text):
        if token[0] == "{":
            stack.append(token.start())
        elif token[0] == "}":
            if not stack:
                raise LibraryError(f"a closing brace at character {token.start()} has no opening one")
            opening = openings.get(stack.pop())
            if opening is not None:
                found.append((opening[1], opening[2], opening.end(), token.start()))
    if stack:
        raise LibraryError(f"a brace opened at character {stack[-1]} is never closed")
    return sorted(found, key=lambda group: group[2])


def own_stretches(text, start, end):
    """The stretches of a group's body outside its inner groups, where its own attributes stand."""
    stretches, depth, position = [], 0, start
    for token in LIBERTY_TOKEN.finditer(text, start, end):
        if token[0] == "{":
            if depth == 0:
                stretches.append((position, token.start()))
            depth += 1
        elif token[0] == "}":
            depth -= 1
            if depth == 0:
                position = token.end()
    stretches.append((position, end))
    return stretches


def cell_group_text(text, cell):
    """The text of one cell group, found without parsing the whole file."""
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
    if not match:
        return None
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start(): position + 1]
    raise LibraryError(f"cell {cell} is not closed")


def parse(text, where):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibraryError(f"cannot read {where}, which liberty-parser cannot parse: {error}") from error


def parsed_groups(path, text, names):
    """The library group and its cell groups, all of them or the named ones alone.

    The kit's Liberty holds hundreds of cells in 12 MB, so the named cells are cut out of the text
    and parsed one by one under the library's own header.
    """
    if names is None:
        library = parse(text, f"library {path}")
        return library, library.get_groups("cell")
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    library = parse((text[: first.start()] + "}\n") if first else text, f"the header of library {path}")
    groups = []
    for name in names:
        try:
            found = cell_group_text(text, name)
        except LibraryError as error:
            raise LibraryError(f"{path.name}: {error}") from None
        if found is None:
            raise LibraryError(f"cell {name} is not in {path.name}")
        groups += parse("library (cut) {\n" + found + "\n}\n", f"cell {name} of {path}").get_groups("cell")
    return library, groups


# CELLS

def read_cell(group, scale):
    """One cell group; scale is the library's leakage unit in W, None where the library gives none."""
    name = text_of(group.args[0])
    if group.get_groups("cell"):
        raise LibraryError(f"cell {name} holds another cell group, so a brace is missing")
    pins, functions, three_states = {}, {}, {}
    for pin in group.get_groups("pin"):
        pin_name = text_of(pin.args[0])
        direction = pin.get("direction")
        pins[pin_name] = None if direction is None else text_of(direction)
        if pins[pin_name] == "output":
            function, three_state = pin.get("function"), pin.get("three_state")
            functions[pin_name] = None if function is None else text_of(function)
            three_states[pin_name] = None if three_state is None else text_of(three_state)

    def watts(number):
        if number is None:
            return None
        if scale is None:
            raise LibraryError(f"{name} gives leakage, but the library has no leakage_power_unit")
        return number * scale

    leakage = []
    for state in group.get_groups("leakage_power"):
        value = number_of(state, "value", f"{name} leakage_power")
        if value is None:
            raise LibraryError(f"{name} has a leakage_power group without value")
        when, related = state.get("when"), state.get("related_pg_pin")
        leakage.append(LeakageGroup(None if when is None else text_of(when), watts(value),
                                    None if related is None else text_of(related)))
    cell_leakage = watts(number_of(group, "cell_leakage_power", name))
    pg_pins = {text_of(pin.args[0]): {a.name: text_of(a.value) for a in pin.attributes}
               for pin in group.get_groups("pg_pin")}
    sequential = any(group.get_groups(kind) for kind in SEQUENTIAL_GROUPS)
    timed = any(pin.get_groups("timing") for pin in group.get_groups("pin"))
    return LibraryCell(name, pins, functions, three_states, leakage, cell_leakage, pg_pins, sequential, timed)


def read_library(path, names=None, timing_only=False):
    """{name: LibraryCell} of a Liberty file, every cell or the named ones, with leakage in W; a timing-only
    reference library is refused unless timing_only, for a reader of its timing alone."""
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"library {path} is missing")
    library, groups = parsed_groups(path, path.read_text(errors="replace"), names)
    if library.group_name != "library":
        raise LibraryError(f"{path} holds a {library.group_name} group, not a Liberty library")
    comment = library.get("comment")
    if comment is not None and REFERENCE_MARK in text_of(comment) and not timing_only:
        raise ReferenceLibraryError(f"{path} is a {REFERENCE_MARK}: it holds no leakage, and OpenSTA would read each of "
                           f"its cells as 0 W, so only signoff's reference check reads it")

    # a library without leakage figures may omit the unit
    unit, scale = library.get("leakage_power_unit"), None
    if unit is not None:
        try:
            scale = unit_scale(text_of(unit), "W")
        except UnitError as error:
            raise LibraryError(f"{path.name}: leakage_power_unit: {error}") from None

    cells = {}
    for group in groups:
        try:
            cell = read_cell(group, scale)
        except LibraryError as error:
            raise LibraryError(f"{path.name}: {error}") from None
        if cell.name in cells:
            raise LibraryError(f"{path.name} gives cell {cell.name} twice")
        cells[cell.name] = cell
    return cells
