import math
from dataclasses import dataclass, field
from pathlib import Path

from .expressions import Expression, ExpressionError, sdf_condition, true_vectors, vectors
from .leakage import cell_leakage_power
from .library import REFERENCE_MARK


class LibertyError(Exception):
    pass


@dataclass
class CellView:
    """What the writer needs of one characterised cell."""
    name: str
    base: str
    inputs: list
    outputs: list
    functions: dict              # output -> Liberty function
    three_states: dict           # output -> three_state expression or None
    area: float                  # um2
    pg_pins: dict                # pin -> kit attributes
    leakage: dict                # when -> W, one per input vector
    capacitance: dict            # input -> (rise F, fall F)
    notes: list = field(default_factory=list)
    timing: list = field(default_factory=list)           # [TimingView]
    max_capacitance: dict = field(default_factory=dict)  # output -> F


@dataclass
class TimingView:
    """One timing group: an input to an output in the side states its when allows."""
    pin: str
    output: str
    sense: str                   # positive_unate or negative_unate
    when: str                    # None where the group holds for every side state
    index_1: list                # s, input transition
    index_2: list                # F, output load; None for tables of input transition alone
    tables: dict                 # cell_rise, cell_fall, rise_transition, fall_transition -> [[s]]
    timing_type: str = "combinational"
    pull: float = None           # ohm, the pull of a three_state_disable group's deck


TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def number(value):
    return f"{value:.7g}"


def truth_table(cell):
    """The output column of a single-output combinational cell, or None for any other cell."""
    if any(cell.three_states.values()) or len(cell.outputs) != 1:
        return None
    try:
        expression = Expression(cell.functions[cell.outputs[0]])
        return tuple(int(expression(vector)) for vector in vectors(cell.inputs))
    except ExpressionError as error:
        raise LibertyError(f"{cell.name}: function not understood: {error}") from None


def check_mappable(cells):
    """ABC needs an inverter, a buffer, a two-input gate of the AND kind and three combinational classes.

    Its mapper matches every two-input AND of the design against the library, with free inversion
    of inputs and output, and stops on an assertion where no cell does (inv_1, buf_1 and nand3_1 alone).
    """
    tables = {t for t in map(truth_table, cells) if t is not None}
    missing = []
    if (1, 0) not in tables:
        missing.append("an inverter")
    if (0, 1) not in tables:
        missing.append("a buffer")
    if not any(len(t) == 4 and sum(t) in (1, 3) for t in tables):
        missing.append("a two-input AND, NAND, OR or NOR gate")
    if len(tables) < 3:
        missing.append(f"three combinational cell classes (it has {len(tables)})")
    if missing:
        raise LibertyError("the library lacks " + ", ".join(missing) +
                           ", so Yosys and ABC cannot map onto it")


# the library-level comment attribute of a timing-only reference library, which the shared reader refuses


def write_library(path, name, header, corner, cells, comment):
    """Writes one library, or raises and leaves no library at the path, not even an earlier one."""
    path = Path(path)
    path.unlink(missing_ok=True)
    try:
        check_mappable(cells)
    except LibertyError as error:
        raise LibertyError(f"{error}; it is not written") from None
    write_lines(path, library_lines(name, header, corner, cells, comment, leakage=True))


def write_reference_library(path, name, header, corner, cells, comment):
    """Writes the timing and pin data of cells, with no leakage, into a library that is marked as a
    timing-only reference. It is never mapped onto, so it needs no inverter or buffer."""
    path = Path(path)
    path.unlink(missing_ok=True)
    untimed = [cell.name for cell in cells if not cell.timing]
    if untimed:
        raise LibertyError(f"{', '.join(untimed)} has no timing, so it does not belong in a reference library")
    write_lines(path, library_lines(name, header, corner, cells, comment, leakage=False))


def write_lines(path, lines):
    partial = path.with_name(path.name + ".partial")
    partial.parent.mkdir(parents=True, exist_ok=True)
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def library_lines(name, header, corner, cells, comment, leakage):
    scale_power = header["leakage_scale"]
    scale_cap = header["capacitance_scale"]
    lines = [f"/* {line} */" for line in comment]
    lines += [f'library ("{name}") {{',
              '  delay_model : "table_lookup";']
    if not leakage:
        lines.append(f'  comment : "{REFERENCE_MARK}: it holds no leakage";')
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        lines.append(f'  {key} : "{header[key]}";')
    cap_number, cap_unit = header["capacitive_load_unit"]
    lines.append(f'  capacitive_load_unit ({cap_number:g}, "{cap_unit}");')
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
                "default_max_transition"):
        lines.append(f"  {key} : {number(header[key])};")
    lines += ["  nom_process : 1;",
              f"  nom_temperature : {number(corner.temp)};",
              f"  nom_voltage : {number(corner.vdd)};",
              f'  operating_conditions ("{corner.kit_name}") {{',
              "    process : 1;",
              f"    temperature : {number(corner.temp)};",
              f"    voltage : {number(corner.vdd)};",
              "  }",
              f'  default_operating_conditions : "{corner.kit_name}";']
    for rail, value in header["voltage_map"]:
        lines.append(f'  voltage_map ("{rail}", {number(corner.vdd if value else 0.0)});')
    for size in sorted({table_size(t) for cell in cells for t in cell.timing}):
        lines += [f'  lu_table_template ("{template_name(size)}") {{',
                  "    variable_1 : input_net_transition;"]
        if len(size) == 2:
            lines.append("    variable_2 : total_output_net_capacitance;")
        lines += [f'    index_{axis + 1} ("{", ".join(str(k + 1) for k in range(count))}");'
                  for axis, count in enumerate(size)]
        lines.append("  }")
    for cell in cells:
        lines += cell_lines(cell, scale_power if leakage else None, scale_cap, header["time_scale"])
    lines.append("}")
    return lines


def table_size(timing):
    if timing.index_2 is None:
        return (len(timing.index_1),)
    return len(timing.index_1), len(timing.index_2)


def template_name(size):
    return "delay_template_" + "x".join(str(n) for n in size)


def written_edges(cell, timing):
    """The output edges that a three-state group must hold: the levels that the output's function
    gives wherever its when holds, as Z1 rise and Z0 fall for an enable, 1Z fall and 0Z rise for a disable."""
    names = [p for p in cell.inputs if p != timing.pin]
    try:
        function = Expression(cell.functions[timing.output])
        levels = {int(function({**vector, timing.pin: level}))
                  for vector in (true_vectors(timing.when, names) if timing.when else vectors(names))
                  for level in (0, 1)}
    except ExpressionError as error:
        raise LibertyError(f"{cell.name} {timing.pin} to {timing.output}: function or when not understood: "
                           f"{error}") from None
    if not levels:
        raise LibertyError(f"{cell.name} {timing.pin} to {timing.output}: when {timing.when!r} never holds")
    rising = 1 if timing.timing_type == "three_state_enable" else 0
    return {"rise" if level == rising else "fall" for level in levels}


def timing_lines(cell, timing, scale_time, scale_cap):
    size = table_size(timing)
    axes = [timing.index_1] + ([] if timing.index_2 is None else [timing.index_2])
    if min(size) < 2 or any(b <= a for axis in axes for a, b in zip(axis, axis[1:])):
        raise LibertyError(f"{cell.name} {timing.pin} to {timing.output}: an index is not rising")
    kinds = [kind for kind in TABLE_KINDS if kind in timing.tables]
    edges = {kind.replace("cell_", "").replace("_transition", "") for kind in kinds}
    if not kinds or any(f"cell_{e}" not in kinds or f"{e}_transition" not in kinds for e in edges):
        raise LibertyError(f"{cell.name} {timing.pin} to {timing.output}: each edge needs its delay and its "
                           f"transition, and the group has {', '.join(kinds) or 'no table'}")
    if timing.timing_type != "combinational":
        expected = written_edges(cell, timing)
        if edges != expected:
            raise LibertyError(f"{cell.name} {timing.pin} to {timing.output} {timing.timing_type} when "
                               f"{timing.when or '1'} holds {', '.join(kinds)}, but its function gives the "
                               f"{' and '.join(sorted(expected))} edge there")
    lines = ["      timing () {",
             f'        related_pin : "{timing.pin}";',
             f"        timing_sense : {timing.sense};",
             f"        timing_type : {timing.timing_type};"]
    if timing.when:
        # without sdf_cond OpenSTA writes one unconditioned IOPATH line a group and applies the last to all
        lines += [f'        when : "{timing.when}";', f'        sdf_cond : "{sdf_condition(timing.when)}";']
    width = size[1] if len(size) == 2 else 1
    for kind in kinds:
        values = timing.tables[kind]
        if len(values) != size[0] or any(len(row) != width for row in values):
            raise LibertyError(f"{cell.name} {timing.pin} to {timing.output}: {kind} is not "
                               f"{' by '.join(str(n) for n in size)}")
        if not all(math.isfinite(v) for row in values for v in row):
            raise LibertyError(f"{cell.name} {timing.pin} to {timing.output}: {kind} holds a value that is not a number")
        if kind.endswith("transition") and not all(v > 0 for row in values for v in row):
            raise LibertyError(f"{cell.name} {timing.pin} to {timing.output}: {kind} holds a transition that is "
                               "not positive")
        if len(size) == 2:
            rows = ", \\\n".join('            "' + ", ".join(number(v / scale_time) for v in row) + '"'
                                 for row in values)
        else:
            rows = '            "' + ", ".join(number(row[0] / scale_time) for row in values) + '"'
        lines += [f'        {kind} ("{template_name(size)}") {{',
                  f'          index_1 ("{", ".join(number(t / scale_time) for t in timing.index_1)}");']
        if len(size) == 2:
            lines.append(f'          index_2 ("{", ".join(number(c / scale_cap) for c in timing.index_2)}");')
        lines += ["          values ( \\",
                  rows + ");",
                  "        }"]
    lines.append("      }")
    return lines


def capacitance_lines(cell, pin, role, scale_cap):
    if pin not in cell.capacitance:
        raise LibertyError(f"{cell.name} {role} {pin} has no capacitance")
    rise, fall = cell.capacitance[pin]
    if not all(math.isfinite(c) and c > 0 for c in (rise, fall)):
        raise LibertyError(f"{cell.name} pin {pin} has a capacitance of {rise:.4g} F rising and "
                           f"{fall:.4g} F falling; both must be positive")
    return [f"      capacitance : {number((rise + fall) / 2 / scale_cap)};",
            f"      rise_capacitance : {number(rise / scale_cap)};",
            f"      fall_capacitance : {number(fall / scale_cap)};"]


def cell_lines(cell, scale_power, scale_cap, scale_time=1e-9):
    """One cell group; scale_power None writes no leakage, as in a timing-only reference library."""
    lines = [f'  cell ("{cell.name}") {{', f"    area : {number(cell.area)};"]
    if scale_power is not None:
        lines += leakage_lines(cell, scale_power)
    lines += pin_lines(cell, scale_cap, scale_time)
    lines.append("  }")
    return lines


def leakage_lines(cell, scale_power):
    if not cell.leakage or any(not (math.isfinite(value) and value > 0) for value in cell.leakage.values()):
        raise LibertyError(f"{cell.name} has a missing or non-positive leakage state")
    lines = [f"    cell_leakage_power : {number(cell_leakage_power(cell.leakage.values()) / scale_power)};"]
    for when, power in cell.leakage.items():
        lines += ["    leakage_power () {",
                  f'      when : "{when}";',
                  f"      value : {number(power / scale_power)};",
                  '      related_pg_pin : "VPWR";',
                  "    }"]
    return lines


def pin_lines(cell, scale_cap, scale_time):
    lines = []
    for pin, attributes in cell.pg_pins.items():
        lines.append(f'    pg_pin ("{pin}") {{')
        for key, value in attributes.items():
            lines.append(f'      {key} : "{value}";' if key != "pg_type" else f"      {key} : {value};")
        lines.append("    }")
    for pin in cell.inputs:
        lines += [f'    pin ("{pin}") {{',
                  "      direction : input;"]
        lines += capacitance_lines(cell, pin, "input", scale_cap)
        lines += ['      related_power_pin : "VPWR";',
                  '      related_ground_pin : "VGND";',
                  "    }"]
    for pin in cell.outputs:
        lines += [f'    pin ("{pin}") {{',
                  "      direction : output;"]

        # three-state output, measured with the driver off
        if cell.three_states.get(pin):
            lines += capacitance_lines(cell, pin, "three-state output", scale_cap)

        lines.append(f'      function : "{cell.functions[pin]}";')
        if cell.three_states.get(pin):
            lines.append(f'      three_state : "{cell.three_states[pin]}";')
        if pin in cell.max_capacitance:
            lines.append(f"      max_capacitance : {number(cell.max_capacitance[pin] / scale_cap)};")
        lines += ['      related_power_pin : "VPWR";',
                  '      related_ground_pin : "VGND";']
        for timing in cell.timing:
            if timing.output == pin:
                lines += timing_lines(cell, timing, scale_time, scale_cap)
        lines.append("    }")
    return lines
