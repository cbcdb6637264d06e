import math
from dataclasses import dataclass, field
from pathlib import Path

from .expressions import Expression, ExpressionError, vectors
from .leakage import cell_leakage_power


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
                           ", so Yosys and ABC cannot map onto it; it is not written")


def write_library(path, name, header, corner, cells, comment):
    """Writes one library, or raises and leaves no library at the path, not even an earlier one."""
    path = Path(path)
    path.unlink(missing_ok=True)
    check_mappable(cells)
    scale_power = header["leakage_scale"]
    scale_cap = header["capacitance_scale"]
    lines = [f"/* {line} */" for line in comment]
    lines += [f'library ("{name}") {{',
              '  delay_model : "table_lookup";']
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
    for cell in cells:
        lines += cell_lines(cell, scale_power, scale_cap)
    lines.append("}")
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def cell_lines(cell, scale_power, scale_cap):
    if not cell.leakage or any(not (math.isfinite(value) and value > 0) for value in cell.leakage.values()):
        raise LibertyError(f"{cell.name} has a missing or non-positive leakage state")
    lines = [f'  cell ("{cell.name}") {{', f"    area : {number(cell.area)};"]
    lines.append(f"    cell_leakage_power : {number(cell_leakage_power(cell.leakage.values()) / scale_power)};")
    for when, power in cell.leakage.items():
        lines += ["    leakage_power () {",
                  f'      when : "{when}";',
                  f"      value : {number(power / scale_power)};",
                  '      related_pg_pin : "VPWR";',
                  "    }"]
    for pin, attributes in cell.pg_pins.items():
        lines.append(f'    pg_pin ("{pin}") {{')
        for key, value in attributes.items():
            lines.append(f'      {key} : "{value}";' if key != "pg_type" else f"      {key} : {value};")
        lines.append("    }")
    for pin in cell.inputs:
        rise, fall = cell.capacitance[pin]
        if not all(math.isfinite(c) and c > 0 for c in (rise, fall)):
            raise LibertyError(f"{cell.name} pin {pin} has a capacitance of {rise:.4g} F rising and "
                               f"{fall:.4g} F falling; both must be positive")
        lines += [f'    pin ("{pin}") {{',
                  "      direction : input;",
                  f"      capacitance : {number((rise + fall) / 2 / scale_cap)};",
                  f"      rise_capacitance : {number(rise / scale_cap)};",
                  f"      fall_capacitance : {number(fall / scale_cap)};",
                  '      related_power_pin : "VPWR";',
                  '      related_ground_pin : "VGND";',
                  "    }"]
    for pin in cell.outputs:
        lines += [f'    pin ("{pin}") {{',
                  "      direction : output;"]

        # three-state output, measured with the driver off
        if cell.three_states.get(pin):
            if pin not in cell.capacitance:
                raise LibertyError(f"{cell.name} three-state output {pin} has no capacitance")
            rise, fall = cell.capacitance[pin]
            if not all(math.isfinite(c) and c > 0 for c in (rise, fall)):
                raise LibertyError(f"{cell.name} pin {pin} has a capacitance of {rise:.4g} F rising and "
                                   f"{fall:.4g} F falling; both must be positive")
            lines += [f"      capacitance : {number((rise + fall) / 2 / scale_cap)};",
                      f"      rise_capacitance : {number(rise / scale_cap)};",
                      f"      fall_capacitance : {number(fall / scale_cap)};"]

        lines.append(f'      function : "{cell.functions[pin]}";')
        if cell.three_states.get(pin):
            lines.append(f'      three_state : "{cell.three_states[pin]}";')
        lines += ['      related_power_pin : "VPWR";',
                  '      related_ground_pin : "VGND";',
                  "    }"]
    lines.append("  }")
    return lines
