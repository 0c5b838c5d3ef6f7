# Kit cell comparison

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .characterise import FAILURES, CharacteriseError, decks
from .characterise.logic import load
from .characterise.runs import CONFIG, EXTRACTED, Job, gather, load_config, read_area, run_jobs
from .formats import liberty, spice
from .formats.liberty import numbers
from .prs import ROOT

GENERATOR = "unison.kit_compare"
COMMAND = "python3 -m unison.kit_compare"
CELL = "ug_inv_1"
KIT_CELL = "sg13g2_inv_1"

REPORT = Path("reports") / "kit_comparison.md"
RUN_ROOT = Path("build") / "kit_compare"
LEF = Path("views") / "lef" / f"{CELL}.lef"
CDL = Path("views") / "cdl" / f"{CELL}.cdl"

# The kit's table index (1,1), its fastest input slew and lightest load. Only the row deck of this
# slew runs, so its entries sit in the first row of the merged tables.
SLEW_INDEX = LOAD_INDEX = 0

# Liberty units that the kit reader converts, each with its attribute and SI unit
UNITS = (("time_unit", "s"), ("voltage_unit", "V"), ("leakage_power_unit", "W"))
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Share by which an index value may differ from the point asked for
INDEX_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Point:
    area: float
    rise_delay: float
    fall_delay: float
    rise_slew: float
    fall_slew: float
    energy: float
    leakage_mean: float
    leakage_largest: float


# Report rows: label, unit, field and the factor from SI (area stays in square micrometres)
ROWS = (("Area", "µm²", "area", 1.0),
        ("Rise delay", "ps", "rise_delay", 1e12),
        ("Fall delay", "ps", "fall_delay", 1e12),
        ("Rise slew", "ps", "rise_slew", 1e12),
        ("Fall slew", "ps", "fall_slew", 1e12),
        ("Internal energy, rise plus fall", "fJ", "energy", 1e15),
        ("Leakage, mean of the states", "pW", "leakage_mean", 1e12),
        ("Leakage, largest state", "pW", "leakage_largest", 1e12))


# Arithmetic

def ratio(ours, theirs):
    if not (math.isfinite(ours) and math.isfinite(theirs)):
        raise CharacteriseError(f"ratio of {ours!r} to {theirs!r}: not a number")
    if theirs == 0:
        raise CharacteriseError(f"ratio of {ours:.4g} to zero")
    return ours / theirs


def leakage_summary(watts):
    if not watts:
        raise CharacteriseError("no leakage state to sum")
    return sum(watts) / len(watts), max(watts)


# Kit Liberty

def kit_point(corner):
    # Slew and load of the kit's table index (1,1) at a corner
    return decks.slews_ns(corner)[SLEW_INDEX], decks.loads_pf(corner)[LOAD_INDEX]


def si_factor(text, unit, where):
    # Factor from a Liberty unit such as 1ns, 1pW or 1pf to the SI unit
    match = re.fullmatch(rf"(\d+(?:\.\d*)?)([munpf]?){unit}", text.replace(" ", ""), re.IGNORECASE)
    if not match:
        raise CharacteriseError(f"{where}: unit {text!r} is not a multiple of {unit}")
    return float(match[1]) * PREFIXES[match[2].lower()]


def kit_units(corner):
    # Factors to SI of the kit's time, voltage, leakage, load and energy units at a corner
    facts = kit.library(corner.name)
    header = dict(facts.header)
    factors = {name: si_factor(header[name], unit, facts.path) for name, unit in UNITS}
    factors["capacitive_load_unit"] = si_factor("".join(facts.load_unit), "f", facts.path)

    # Internal power tables hold energy in the load unit times the square of the voltage unit
    factors["energy"] = factors["capacitive_load_unit"] * factors["voltage_unit"] ** 2
    return facts, factors


def position(index, wanted, axis, where):
    found = [at for at, value in enumerate(index) if math.isclose(value, wanted, rel_tol=INDEX_TOLERANCE)]
    if len(found) != 1:
        raise CharacteriseError(f"{where}: {axis} ({', '.join(f'{value:g}' for value in index)}) "
                                f"does not hold {wanted:g} once")
    return found[0]


def entry(table, slew, load, where):
    # Find the entry by its index values rather than its place, so a table on other indices fails
    first, second, values = (numbers(table.arguments(name, where) or [], name, where)
                             for name in ("index_1", "index_2", "values"))
    if not values or len(values) != len(first) * len(second):
        raise CharacteriseError(f"{where}: {len(values)} values for indices of {len(first)} and {len(second)}")
    row, column = position(first, slew, "index_1", where), position(second, load, "index_2", where)
    return values[row * len(second) + column]


def one(group, kind, where, related=None):
    found = [child for child in group.all(kind)
             if related is None or child.attribute("related_pin", where) == related]
    if len(found) != 1:
        wanted = kind if related is None else f"{kind} of related pin {related}"
        raise CharacteriseError(f"{where}: {len(found)} groups {wanted}, expected one")
    return found[0]


def read_kit(path, cell, pin, corner):
    slew, load = kit_point(corner)
    facts, scale = kit_units(corner)
    library = liberty.read_library(path)
    source = str(path)

    # check the units against the kit's and that the file is for this corner
    for name, _ in UNITS:
        found, wanted = library.attribute(name, source), dict(facts.header)[name]
        if found != wanted:
            raise CharacteriseError(f"{path}: {name} is {found!r}, the kit's is {wanted!r}")
    found = library.arguments("capacitive_load_unit", source) or []
    if tuple(word.lower() for word in found) != facts.load_unit:
        raise CharacteriseError(f"{path}: capacitive_load_unit is ({', '.join(found)}), "
                                f"the kit's is ({', '.join(facts.load_unit)})")
    for name, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        found = numbers([library.attribute(name, source) or ""], name, source)
        if len(found) != 1 or not math.isclose(found[0], wanted, abs_tol=1e-9):
            raise CharacteriseError(f"{path}: {name} is {library.attribute(name, source)!r}, "
                                    f"not {wanted:g} of {corner.name}")

    cells = [group for group in library.all("cell") if group.names == [cell]]
    if len(cells) != 1:
        raise CharacteriseError(f"{path}: {len(cells)} cells named {cell}, expected one")
    where = f"{path}: {cell}"
    group = cells[0]

    # output pin, its arc from the input and the arc's energy
    outputs = [child for child in group.all("pin") if child.attribute("direction", where) == "output"]
    if len(outputs) != 1:
        raise CharacteriseError(f"{where}: {len(outputs)} output pins, expected one")
    timing = one(outputs[0], "timing", where, pin)
    power = one(outputs[0], "internal_power", where, pin)

    def value(parent, kind):
        return entry(one(parent, kind, where), slew, load, f"{where}: {kind}")

    # leakage of every state
    leakage = []
    for child in group.all("leakage_power"):
        found = numbers([child.attribute("value", where) or ""], "leakage_power value", where)
        if len(found) != 1:
            raise CharacteriseError(f"{where}: a leakage_power group has no single value")
        leakage.append(found[0] * scale["leakage_power_unit"])
    mean, largest = leakage_summary(leakage)

    area = numbers([group.attribute("area", where) or ""], "area", where)
    if len(area) != 1 or area[0] <= 0:
        raise CharacteriseError(f"{where}: no area")
    time = scale["time_unit"]
    return Point(area[0], value(timing, "cell_rise") * time, value(timing, "cell_fall") * time,
                 value(timing, "rise_transition") * time, value(timing, "fall_transition") * time,
                 (value(power, "rise_power") + value(power, "fall_power")) * scale["energy"], mean, largest)


# Bench figures

def bench_point(found, pin, area):
    try:
        rise = found.tables[(pin, 1)][0][LOAD_INDEX]
        fall = found.tables[(pin, 0)][0][LOAD_INDEX]
    except (KeyError, IndexError):
        raise CharacteriseError(f"{found.cell} at {found.corner}: no rise and fall entry of {pin} "
                                "at the lightest load") from None
    mean, largest = leakage_summary([watts for _, watts in found.leakage])
    return Point(area, rise.delay, fall.delay, rise.slew, fall.slew, rise.energy + fall.energy, mean, largest)


# Device sizes

def device_sizes(path, cell):
    # Width and length of each transistor of the cell's subcircuit, by kind
    found = []
    for device in spice.read(path).subcircuit(cell).transistors():
        if device.width_um is None or device.length_um is None:
            raise CharacteriseError(f"{path}:{device.line}: {cell} {device.name} has no w or l")
        found.append((device.kind, device.width_um, device.length_um))
    if not found:
        raise CharacteriseError(f"{path}: {cell} has no transistors")
    return sorted(found)


# Report

def table_lines(corner, ours, theirs, kit):
    lines = [f"## {corner.name}", "",
             f"Process {corner.process}, {corner.vdd:g} V, {corner.temp:g} °C.", "",
             f"| Figure | Unit | {CELL} | {KIT_CELL} | {KIT_CELL}, kit Liberty | ug/kit | ug/kit Liberty "
             "| Kit cell, ours/Liberty |",
             "|---|---|---:|---:|---:|---:|---:|---:|"]
    for label, unit, name, scale in ROWS:
        a, b, c = (getattr(point, name) for point in (ours, theirs, kit))
        lines.append(f"| {label} | {unit} | {shown(a * scale)} | {shown(b * scale)} | {shown(c * scale)} "
                     f"| {ratio(a, b):.3f} | {ratio(a, c):.3f} | {ratio(b, c):.3f} |")
    return lines + [""]


def shown(value):
    # Keep four significant figures with their trailing zeros
    return f"{value:#.4g}".rstrip(".")


def sizes_text(sizes):
    return " and ".join(f"{'an' if kind == 'nmos' else 'a'} {kind.upper()} {width:.2f} µm wide and "
                        f"{length:.2f} µm long" for kind, width, length in sizes)


def report_text(corners, points, sizes, cpu, wall, workers):
    first = corners[0].name
    slew_ns, load_pf = kit_point(corners[0])
    ours, theirs, _ = points[first]
    lines = [f"<!-- Generated by {GENERATOR} (make kit-compare); do not edit -->",
             f"# {CELL} against the kit's {KIT_CELL}", "",
             f"This report puts {CELL} beside the kit's {KIT_CELL}, which has the same ports in the same "
             f"order (Y A VDD VSS) and the same function, Y = !A. The project's characterisation benches "
             f"run on the extracted netlist of each cell, with the function of `cells/{CELL}.prs` for both, "
             "at the three locked corners. Every figure is taken at the kit's table index (1,1), "
             f"an input slew of {slew_ns:g} ns and a load of {load_pf:g} pF.", "",
             "The figures come from this command, which `make kit-compare` runs:", "",
             f"    {COMMAND}", "",
             "It extracts the kit cell with `signoff extract signoff/central.toml "
             f"{KIT_CELL}`, takes `{EXTRACTED}/{CELL}.spice` as the last extraction left it, and runs "
             f"each cell and corner in its own folder under `{RUN_ROOT}/`. The ngspice runs took "
             f"{cpu:.1f} CPU-seconds, and the command took {wall:.1f} s of wall time on {workers} workers.", "",
             "## Reading the tables", "",
             f"The columns {CELL} and {KIT_CELL} hold our bench figures. The column \"kit Liberty\" holds the "
             f"kit's own characterisation of {KIT_CELL} at the same point, from the kit's Liberty file of that "
             "corner. The column ug/kit divides our two bench figures, ug/kit Liberty divides our figure "
             f"for {CELL} by the kit's Liberty, and the last column shows how far our benches sit from the "
             "kit's characterisation on the same cell.", "",
             f"Areas come from the LEF abstracts, `{LEF}` and the kit's sg13g2_stdcell LEF, and the kit Liberty "
             "column gives the Liberty area. Delays run from 50 % of the input to 50 % of the output, and "
             "slews from 20 % to 80 %. Internal energy is the energy drawn from the supply, less C·V² for the "
             "load on the rising edge, summed over one rising and one falling output edge. The kit Liberty "
             "column adds the "
             "rise_power and fall_power entries of the same arc. Leakage is the mean and the largest over the "
             "input states, and the kit Liberty column takes them from the leakage_power entries.", ""]
    for corner in corners:
        lines += table_lines(corner, *points[corner.name])

    # what differs
    lines += ["## What differs", "",
              f"By the CDL netlists, {CELL} has {sizes_text(sizes[CELL])}, and {KIT_CELL} has "
              f"{sizes_text(sizes[KIT_CELL])}. Each extracted netlist also carries the wiring capacitance "
              f"of its own layout. At {first} our benches give {CELL} {ratio(ours.rise_delay, theirs.rise_delay):.2f} "
              f"times the rise delay of {KIT_CELL} and {ratio(ours.fall_delay, theirs.fall_delay):.2f} times "
              "its fall delay. The kit's Liberty files do not say with which netlist, models or benches "
              "they were made, so the last column shows the combined difference of all three.", "",
              "## What was not run", "",
              f"Only the row deck of the {slew_ns:g} ns input slew and the leakage deck ran, for each cell at "
              "each locked corner. The row deck drives all seven loads, and only the lightest is reported. "
              "The six other slews, the input capacitance deck and the kit's other corners (typ_1p50V_25C, "
              "slow_1p35V_125C and fast_1p65V_m40C) were not run. Neither was any mismatch or Monte Carlo "
              "run, nor a run on the CDL netlists without wiring.", ""]
    return "\n".join(lines)


# Command

def extract(cell, config, root):
    command = ["signoff", "extract", str(config), cell]
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=root)
    except OSError as error:
        raise CharacteriseError(f"cannot start signoff ({error.strerror})") from error
    if result.returncode != 0:
        raise CharacteriseError(f"{' '.join(command)} exited with {result.returncode}")


def compare(config=CONFIG, root=ROOT, out=REPORT, workers=None):
    start = time.monotonic()
    root = Path(root)
    _, corners = load_config(config, root)
    logic = load(CELL, root)
    if len(logic.inputs) != 1:
        raise CharacteriseError(f"{CELL}: {len(logic.inputs)} inputs, the comparison takes one")
    pin = logic.inputs[0]

    # Read the kit's files before any run, so that a bad one costs no simulation
    areas = {CELL: read_area(root / LEF, CELL), KIT_CELL: read_area(kit.kit_path(kit.STDCELL_LEF), KIT_CELL)}
    sizes = {CELL: device_sizes(root / CDL, CELL), KIT_CELL: device_sizes(kit.kit_path(kit.STDCELL_CDL), KIT_CELL)}
    libraries = {corner.name: read_kit(kit.liberty_path(corner.name), KIT_CELL, pin, corner) for corner in corners}
    print(f"kit Liberty read at {len(libraries)} corners", flush=True)

    # extract the kit cell
    extract(KIT_CELL, config, root)

    # run both netlists with the function of the project's cell
    jobs = [Job(cell, corner, kind, SLEW_INDEX if kind == "row" else 0, str(root), CELL, str(RUN_ROOT))
            for corner in corners for cell in (CELL, KIT_CELL) for kind in ("row", "leakage")]
    workers = min(workers or os.cpu_count() or 1, len(jobs))
    print(f"kit_compare: {len(jobs)} jobs, {CELL} and {KIT_CELL} at {len(corners)} corners, {workers} workers",
          flush=True)
    results = run_jobs(jobs, workers)
    cpu = sum(seconds for _, seconds in results.values())

    # gather the figures at the kit's point
    points = {}
    for corner in corners:
        ours, theirs = (bench_point(gather(results, cell, corner), pin, areas[cell]) for cell in (CELL, KIT_CELL))
        points[corner.name] = (ours, theirs, libraries[corner.name])

    wall = time.monotonic() - start
    path = root / out
    path.write_text(report_text(corners, points, sizes, cpu, wall, workers))
    print(f"kit_compare: wrote {out}, CPU {cpu:.1f} s, wall {wall:.1f} s", flush=True)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)
    try:
        compare(args.config)
    except FAILURES as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
