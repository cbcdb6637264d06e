import math
from importlib import resources
from pathlib import Path

import yaml

from .leakage import Corner

DEFAULT_TEMPS = [-40.0, 25.0, 100.0, 125.0]


class ConfigError(Exception):
    pass


# CELL FILE

def default_cell_file():
    """The cell file shipped with the package, with the committed timing indices."""
    return Path(str(resources.files("idle_leakage_lib").joinpath("flavours.yaml")))


def read_config(path=None):
    path = default_cell_file() if path is None else Path(path)
    if not path.is_file():
        raise ConfigError(f"cell file {path} not found")
    try:
        config = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise ConfigError(f"cell file {path} is not YAML: {error}") from error
    if not isinstance(config, dict):
        raise ConfigError(f"cell file {path} is not a mapping")
    for key in ("kit", "library", "header", "kit_corners", "flavours"):
        if key not in config:
            raise ConfigError(f"cell file {path} has no '{key}'")
    if not (isinstance(config["kit_corners"], list) and all(isinstance(c, str) for c in config["kit_corners"])):
        raise ConfigError(f"'kit_corners' in {path} is not a list of corner names")
    if not isinstance(config["flavours"], dict):
        raise ConfigError(f"'flavours' in {path} is not a mapping")
    for name, flavour in config["flavours"].items():
        if not isinstance(flavour, dict) or not flavour.get("cells") or not flavour.get("supplies"):
            raise ConfigError(f"flavour {name} in {path} needs 'cells' and 'supplies'")
        nominal = flavour.get("nominal")
        if nominal is not None and nominal not in flavour["supplies"]:
            raise ConfigError(f"flavour {name} in {path}: nominal supply {nominal} is not one of its supplies")
    return config


# CORNERS

def parse_corner(text):
    """FLAVOUR:TEMP:VDD, for example hvt:-40:1.62."""
    parts = text.split(":")
    try:
        if len(parts) != 3 or not parts[0]:
            raise ValueError
        temp, vdd = float(parts[1]), float(parts[2])
    except ValueError:
        raise ConfigError(f"corner {text!r} is not FLAVOUR:TEMP:VDD (for example hvt:-40:1.62)") from None
    if not (math.isfinite(temp) and math.isfinite(vdd)) or vdd <= 0:
        raise ConfigError(f"corner {text!r}: temperature and supply must be finite, the supply positive")
    return parts[0], Corner(temp, vdd)


def flavour_corner(flavours, text):
    """A parsed corner of a flavour of the cell file, inside that flavour's supply grid."""
    flavour_name, corner = parse_corner(text)
    if flavour_name not in flavours:
        raise ConfigError(f"corner {text}: the cell file has no flavour {flavour_name}")
    grid = [float(v) for v in flavours[flavour_name]["supplies"]]
    if not min(grid) <= corner.vdd <= max(grid):
        raise ConfigError(f"corner {text}: {corner.vdd:g} V lies outside {flavour_name}'s supplies "
                          f"{min(grid):g} to {max(grid):g} V")
    return flavour_name, corner


def listed_corners(flavours, items):
    """The corners of --corners by flavour; each must be a flavour of the cell file, inside its supply grid."""
    chosen = {}
    for text in items:
        flavour_name, corner = flavour_corner(flavours, text)
        if corner in chosen.setdefault(flavour_name, []):
            raise ConfigError(f"corner {text} is listed twice")
        chosen[flavour_name].append(corner)
    return chosen


def corners_for(flavour, temps, vdds, listed=None):
    if listed is not None:
        corners = listed
    else:
        grid = [float(v) for v in flavour["supplies"]]
        supplies = grid if not vdds else [v for v in vdds if min(grid) <= v <= max(grid)]
        corners = [Corner(float(t), v) for v in supplies for t in temps]
    names = {}
    for corner in corners:
        other = names.setdefault(corner.name, corner)
        if other != corner:
            raise ConfigError(f"corners {other.temp:g} C {other.vdd:g} V and {corner.temp:g} C {corner.vdd:g} V "
                              f"would share the library name {corner.name}")
        if not corner.named_exactly():
            raise ConfigError(f"corner {corner.temp:g} C {corner.vdd:g} V can't be named exactly "
                              f"({corner.name}); give supplies in steps of 10 mV and whole degrees")
    return corners


# TIMED CORNERS

def timing_items(flavours, items):
    """[(flavour, Corner, base cells)] from FLAVOUR:TEMP:VDD[:CELL,...] items; a corner without a cell
    list takes all its flavour's cells. Cells come in the cell file's order, each once."""
    chosen, seen = [], set()
    for text in items:
        parts = text.split(":")
        if len(parts) not in (3, 4):
            raise ConfigError(f"timed corner {text!r} is not FLAVOUR:TEMP:VDD[:CELL,...] "
                              f"(for example hvt:125:1.95:nor2_4,inv_1)")
        flavour_name, corner = flavour_corner(flavours, ":".join(parts[:3]))
        if (flavour_name, corner) in seen:
            raise ConfigError(f"timed corner {text} is listed twice")
        seen.add((flavour_name, corner))
        cells = list(flavours[flavour_name]["cells"])
        named = parts[3].split(",") if len(parts) == 4 else cells
        unknown = [b for b in named if b not in cells]
        if unknown:
            raise ConfigError(f"timed corner {text} names cells that {flavour_name} lacks: "
                              f"{', '.join(repr(b) for b in unknown)}")
        chosen.append((flavour_name, corner, [b for b in cells if b in named]))
    return chosen

