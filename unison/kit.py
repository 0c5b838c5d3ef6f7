# Facts of the IHP SG13G2 kit

import json
import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .formats.liberty import LibertyError, numbers, read_library

KIT = "ihp-sg13g2"
RAILS = ("VDD", "VSS")

RULES_FILE = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
MODELS = Path("libs.tech/ngspice/models")
SPICEINIT = Path("libs.tech/ngspice/.spiceinit")
MOS_LIBRARY = "cornerMOSlv.lib"
STDCELL = Path("libs.ref/sg13g2_stdcell")
STDCELL_LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_{corner}.lib"
STDCELL_LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"
TECH_LEF = STDCELL / "lef" / "sg13g2_tech.lef"
STDCELL_CDL = STDCELL / "cdl" / "sg13g2_stdcell.cdl"
STDCELL_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"

# Library attributes that every unison Liberty file copies from the kit's, in the kit's order
HEADER_ATTRIBUTES = (
    "delay_model", "current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit",
    "voltage_unit", "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
    "default_input_pin_cap", "default_leakage_power_density", "default_max_capacitance", "default_max_fanout",
    "default_max_transition", "default_output_pin_cap", "in_place_swap_mode", "input_threshold_pct_fall",
    "input_threshold_pct_rise", "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
)
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
PULSE_TEMPLATE = "mpw_CONSTRAINT_4x4"


class KitError(Exception):
    pass


def pdk_root(root=None):
    root = root if root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so the files of {KIT} cannot be found")
    return Path(root)


def kit_path(relative, root=None):
    return pdk_root(root) / KIT / relative


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: the kit's {what} is missing")
    return path


# Design rules

class Rules:
    def __init__(self, table, source):
        self.table = table
        self.source = source

    def value(self, rule):
        found = self.table.get(rule)
        if not isinstance(found, (int, float)) or isinstance(found, bool) or not math.isfinite(found):
            raise KitError(f"{self.source}: rule {rule} missing or not a number")
        return found

    def nm(self, rule):
        return int(round(self.value(rule) * 1000))

    def nm2(self, rule):
        return int(round(self.value(rule) * 1e6))


@lru_cache(maxsize=None)
def _rules(path):
    path = existing(path, "rule value file")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: garbled rule value file ({error})") from error
    except (KeyError, TypeError) as error:
        raise KitError(f"{path}: no drc_rules table") from error
    if not isinstance(table, dict):
        raise KitError(f"{path}: drc_rules is not a table")
    return Rules(table, str(path))


def rules(path=None):
    return _rules(str(path) if path is not None else str(kit_path(RULES_FILE)))


# Models

def spiceinit_path(root=None):
    return existing(kit_path(SPICEINIT, root), "ngspice start-up file")


def models_path(root=None):
    return kit_path(MODELS, root)


@lru_cache(maxsize=None)
def _sections(path):
    path = existing(path, "model library")
    return {match.lower() for match in re.findall(r"(?im)^\s*\.lib\s+(\w+)\s*$", path.read_text())}


def mos_section(process, root=None):
    # Name the kit's section of the low-voltage MOS models for a process corner
    path = models_path(root) / MOS_LIBRARY
    section = f"mos_{process}"
    if section not in _sections(str(path)):
        raise KitError(f"{path}: no section {section}")
    return section


def mos_library_line(process, root=None):
    return f".lib {MOS_LIBRARY} {mos_section(process, root)}"


# Standard-cell Liberty

@dataclass(frozen=True)
class Library:
    path: str
    header: tuple
    thresholds: dict
    slews_ns: tuple
    loads_pf: tuple
    constraint_ns: tuple
    time_unit: str
    load_unit: tuple
    voltage: float
    temperature: float


def liberty_path(corner, root=None):
    return kit_path(Path(str(STDCELL_LIBERTY).format(corner=corner)), root)


def _index(library, kind, name, axis, source):
    found = [group for group in library.all(kind) if group.names == [name]]
    if len(found) != 1:
        raise KitError(f"{source}: {len(found)} {kind} groups named {name}, expected one")
    values = found[0].arguments(f"index_{axis}", source)
    if values is None:
        raise KitError(f"{source}: {name} has no index_{axis}")
    return tuple(numbers(values, f"index_{axis} of {name}", source))


@lru_cache(maxsize=None)
def _library(path):
    path = existing(path, "standard-cell Liberty")
    try:
        library = read_library(path)
        source = str(path)
        header = []
        for name in HEADER_ATTRIBUTES:
            value = library.attribute(name, source)
            if value is None:
                raise KitError(f"{source}: no {name}")
            header.append((name, value))
        thresholds = {}
        for name in THRESHOLDS:
            found = numbers([dict(header)[name]], name, source)
            if len(found) != 1 or not 0 < found[0] < 100:
                raise KitError(f"{source}: {name} is not a percentage")
            thresholds[name] = found[0]
        load_unit = library.arguments("capacitive_load_unit", source)
        if load_unit is None or len(load_unit) != 2:
            raise KitError(f"{source}: no capacitive_load_unit")
        voltage = numbers([library.attribute("nom_voltage", source) or ""], "nom_voltage", source)
        temperature = numbers([library.attribute("nom_temperature", source) or ""], "nom_temperature", source)
        if len(voltage) != 1 or len(temperature) != 1:
            raise KitError(f"{source}: no single nom_voltage and nom_temperature")
        slews = _index(library, "lu_table_template", DELAY_TEMPLATE, 1, source)
        loads = _index(library, "lu_table_template", DELAY_TEMPLATE, 2, source)
        for name, axis in ((POWER_TEMPLATE, 1), (POWER_TEMPLATE, 2)):
            if _index(library, "power_lut_template", name, axis, source) != (slews, loads)[axis - 1]:
                raise KitError(f"{source}: {name} index_{axis} differs from {DELAY_TEMPLATE}")
        constraint = _index(library, "lu_table_template", CONSTRAINT_TEMPLATE, 1, source)

        # Take one index for both constraint axes and the pulse width, as the kit gives them
        for name, axis in ((CONSTRAINT_TEMPLATE, 2), (PULSE_TEMPLATE, 1)):
            if _index(library, "lu_table_template", name, axis, source) != constraint:
                raise KitError(f"{source}: {name} index_{axis} differs from {CONSTRAINT_TEMPLATE} index_1")
    except LibertyError as error:
        raise KitError(str(error)) from error
    return Library(source, tuple(header), thresholds, slews, loads, constraint,
                   dict(header)["time_unit"], tuple(word.lower() for word in load_unit), voltage[0], temperature[0])


def library(corner, root=None):
    # The kit's standard-cell Liberty of one corner, by the corner's name
    return _library(str(liberty_path(corner, root)))
