# Kit cell comparison

import argparse
import math
import os
import re
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .characterise import FAILURES, CharacteriseError, decks, figures
from .characterise.figures import LATE, MOVED
from .characterise.logic import load
from .characterise.runs import CONFIG, EXTRACTED, Job, load_config, read_area, run_jobs
from .formats import liberty, spice
from .formats.liberty import numbers
from .generate import generate_cdl
from .prs import ROOT
from .template import load_template

GENERATOR = "unison.kit_compare"
COMMAND = "python3 -m unison.kit_compare"

REPORT = Path("reports") / "kit_comparison.md"
RUN_ROOT = Path("build") / "kit_compare"
LEF_ROOT = Path("views") / "lef"


@dataclass(frozen=True)
class Pair:
    cell: str
    kit_cell: str

    # Entry of the kit's delay and power tables, and of its setup and hold tables, counted from 0
    slew_index: int
    load_index: int
    constraint_index: int = 0

    # Beside an extracted cell, take the kit cell from signoff extract rather than from the kit's SPICE netlist
    kit_extracted: bool = False


# The inverter at the kit's fastest slew and lightest load, the latch and the clock gate at the middle slew and
# load of the delay tables and the second slew of the constraint tables
PAIRS = (Pair("ug_inv_1", "sg13g2_inv_1", 0, 0, kit_extracted=True),
         Pair("ug_dlhq_1", "sg13g2_dlhq_1", 3, 3, constraint_index=1),
         Pair("ug_icg_1", "sg13g2_lgcp_1", 3, 3, constraint_index=1))

# Liberty units that the kit reader converts, each with its attribute and SI unit
UNITS = (("time_unit", "s"), ("voltage_unit", "V"), ("leakage_power_unit", "W"))
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Share by which an index value may differ from the point asked for
INDEX_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Row:
    key: tuple
    label: str
    unit: str
    scale: float
    table: str


@dataclass
class Section:
    pair: Pair
    logic: object
    schematic: bool
    ports: list = field(default_factory=list)
    sizes: dict = field(default_factory=dict)

    # Area and netlist file of each cell; an empty file name stands for the extracted netlist
    areas: dict = field(default_factory=dict)
    netlists: dict = field(default_factory=dict)

    # Kit Liberty figures by corner, then our figures of both netlists and the kit's, by corner
    library: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    cpu: float = 0.0


# Rows

def arc_pins(logic):
    return list(dict.fromkeys(pin for pin, _ in logic.arcs()))


def ratio_rows(logic):
    # Area, each arc's delay and slew, each input's energy and the leakage, each set beside the kit's as a ratio
    output = logic.output
    found = [Row(("area",), "Area", "µm²", 1.0, "area")]
    for pin, edge in logic.arcs():
        name = "rise" if edge else "fall"
        found += [Row(("delay", pin, edge), f"{pin} to {output}, {name} delay", "ps", 1e12, f"cell_{name} of {pin}"),
                  Row(("slew", pin, edge), f"{pin} to {output}, {name} slew", "ps", 1e12,
                      f"{name}_transition of {pin}")]
    for pin in arc_pins(logic):
        found.append(Row(("energy", pin), f"{pin} to {output}, internal energy, rise plus fall", "fJ", 1e15,
                         f"rise_power and fall_power of {pin}"))
    return found + [Row(("leakage", "mean"), "Leakage, mean of the states", "pW", 1e12, "leakage_power"),
                    Row(("leakage", "largest"), "Leakage, largest state", "pW", 1e12, "leakage_power")]


def timing_type(latch, kind):
    # Setup and hold are taken against the enable's closing edge
    return f"{kind}_{'falling' if latch.active else 'rising'}"


def constraint_rows(logic):
    # Setup and hold of the data of a latch or a clock gate, set beside the kit's as a difference
    latch = logic.closing()
    if latch is None:
        return []
    return [Row((kind, edge), f"{kind.capitalize()}, {latch.data} {'rising' if edge else 'falling'}", "ps", 1e12,
                f"{'rise' if edge else 'fall'}_constraint of {timing_type(latch, kind)}")
            for kind in decks.KINDS for edge in (1, 0)]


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

def kit_point(corner, pair):
    # Slew and load of the pair's entry of the kit's delay tables, and the slew of its constraint entry
    return (decks.slews_ns(corner)[pair.slew_index], decks.loads_pf(corner)[pair.load_index],
            decks.grid_slews_ns(corner)[pair.constraint_index])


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


def entry(table, first_wanted, second_wanted, where):
    # Find the entry by its index values rather than its place, so a table on other indices fails
    first, second, values = (numbers(table.arguments(name, where) or [], name, where)
                             for name in ("index_1", "index_2", "values"))
    if not values or len(values) != len(first) * len(second):
        raise CharacteriseError(f"{where}: {len(values)} values for indices of {len(first)} and {len(second)}")
    row = position(first, first_wanted, "index_1", where)
    column = position(second, second_wanted, "index_2", where)
    return values[row * len(second) + column]


def one(group, kind, where, related=None, of_type=None):
    found = [child for child in group.all(kind)
             if (related is None or child.attribute("related_pin", where) == related)
             and (of_type is None or child.attribute("timing_type", where) == of_type)]
    if len(found) != 1:
        wanted = kind + (f" of related pin {related}" if related else "")
        wanted += f" of type {of_type}" if of_type else ""
        raise CharacteriseError(f"{where}: {len(found)} groups {wanted}, expected one")
    return found[0]


def pin_group(group, name, where):
    found = [child for child in group.all("pin") if child.names == [name]]
    if len(found) != 1:
        raise CharacteriseError(f"{where}: {len(found)} pins named {name}, expected one")
    return found[0]


def kit_cell(path, cell, corner):
    # The cell's group, once the file's units are the kit's and the file is for this corner
    facts, scale = kit_units(corner)
    library = liberty.read_library(path)
    source = str(path)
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
    return cells[0], scale, f"{path}: {cell}"


def read_kit(path, cell, logic, corner, pair):
    # The kit's own figures of the cell at the pair's entries, in SI units, by row key
    group, scale, where = kit_cell(path, cell, corner)
    slew, load, constraint = kit_point(corner, pair)
    seconds = scale["time_unit"]
    found = {}

    # arcs to the output and their energy
    outputs = [child for child in group.all("pin") if child.attribute("direction", where) == "output"]
    if len(outputs) != 1:
        raise CharacteriseError(f"{where}: {len(outputs)} output pins, expected one")
    for pin in arc_pins(logic):
        timing = one(outputs[0], "timing", where, pin)
        power = one(outputs[0], "internal_power", where, pin)
        energy = 0.0
        for edge in (edge for arc, edge in logic.arcs() if arc == pin):
            name = "rise" if edge else "fall"
            found[("delay", pin, edge)] = entry(one(timing, f"cell_{name}", where), slew, load, where) * seconds
            found[("slew", pin, edge)] = entry(one(timing, f"{name}_transition", where), slew, load, where) * seconds
            energy += entry(one(power, f"{name}_power", where), slew, load, where)
        found[("energy", pin)] = energy * scale["energy"]

    # setup and hold of the data pin against the enable, in the kit's order of data slew then enable slew
    latch = logic.closing()
    if latch:
        data = pin_group(group, latch.data, where)
        for row in constraint_rows(logic):
            kind, edge = row.key
            timing = one(data, "timing", where, latch.enable, timing_type(latch, kind))
            table = one(timing, f"{'rise' if edge else 'fall'}_constraint", where)
            found[row.key] = entry(table, constraint, constraint, where) * seconds

    # leakage of every state
    leakage = []
    for child in group.all("leakage_power"):
        value = numbers([child.attribute("value", where) or ""], "leakage_power value", where)
        if len(value) != 1:
            raise CharacteriseError(f"{where}: a leakage_power group has no single value")
        leakage.append(value[0] * scale["leakage_power_unit"])
    found[("leakage", "mean")], found[("leakage", "largest")] = leakage_summary(leakage)

    area = numbers([group.attribute("area", where) or ""], "area", where)
    if len(area) != 1 or area[0] <= 0:
        raise CharacteriseError(f"{where}: no area")
    found[("area",)] = area[0]
    return found


# Bench figures

def bench_figures(results, cell, corner, logic, pair, area):
    # Our figures of one netlist at the pair's entries, from the finished jobs, by row key
    def result(kind, index):
        if (cell, corner.name, kind, index) not in results:
            raise CharacteriseError(f"{cell} at {corner.name}: no {kind} run")
        return results[(cell, corner.name, kind, index)][0]

    tables = figures.merge_rows({0: result("row", pair.slew_index)})
    found = {("area",): area}
    for pin in arc_pins(logic):
        energy = 0.0
        for edge in (edge for arc, edge in logic.arcs() if arc == pin):
            try:
                point = tables[(pin, edge)][0][pair.load_index]
            except (KeyError, IndexError):
                raise CharacteriseError(f"{cell} at {corner.name}: no {'rise' if edge else 'fall'} entry of {pin} "
                                        f"at load {pair.load_index + 1}") from None
            found[("delay", pin, edge)], found[("slew", pin, edge)] = point.delay, point.slew
            energy += point.energy
        found[("energy", pin)] = energy

    # A search leaves the entries it did not search empty
    for row in constraint_rows(logic):
        table = result(*row.key).table
        at = pair.constraint_index
        value = table[at][at] if at < len(table) and at < len(table[at]) else None
        if value is None:
            raise CharacteriseError(f"{cell} at {corner.name}: {row.label} not searched at entry ({at + 1},{at + 1})")
        found[row.key] = value * 1e-9

    found[("leakage", "mean")], found[("leakage", "largest")] = leakage_summary(
        [watts for _, watts in result("leakage", 0)])
    return found


# Netlists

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


def runnable(path, cell, folder):
    # Write the cell's subcircuit alone, with each M line of a schematic as an instance of the model subcircuit
    subcircuit = spice.read(path).subcircuit(cell)
    lines = [f"* Generated by {GENERATOR} from {subcircuit.name} of {Path(path).name}; do not edit",
             f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}"]
    for element in subcircuit.elements:
        if spice.transistor(element, subcircuit.source) is None:
            raise CharacteriseError(f"{path}:{element.line}: {cell} holds {element.name}, which is not a transistor")
        lines.append(element.text if element.letter == "x" else f"X{element.text}")
    if len(lines) == 2:
        raise CharacteriseError(f"{path}: {cell} has no transistors")
    target = Path(folder) / f"{subcircuit.name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines + [f".ends {subcircuit.name}", ""]))
    return target


def extract(cell, config, root):
    command = ["signoff", "extract", str(config), cell]
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=root)
    except OSError as error:
        raise CharacteriseError(f"cannot start signoff ({error.strerror})") from error
    if result.returncode != 0:
        raise CharacteriseError(f"{' '.join(command)} exited with {result.returncode}")


def check_extracted(pairs, schematic, config, root):
    # Refuse a missing extracted netlist before anything runs
    for pair in pairs:
        path = Path(root) / EXTRACTED / f"{pair.cell}.spice"
        if pair.cell not in schematic and not path.is_file():
            raise CharacteriseError(f"{EXTRACTED}/{pair.cell}.spice: no extracted netlist of {pair.cell}; draw its "
                                    f"layout and run signoff extract {config} {pair.cell}, or compare its "
                                    f"schematic with --schematic {pair.cell}")


def cell_area(pair, schematic, root):
    # A schematic run may come before the layout, and then the cell has no area
    path = Path(root) / LEF_ROOT / f"{pair.cell}.lef"
    if pair.cell in schematic and not path.exists():
        return None
    return read_area(path, pair.cell)


# Report

def shown(value):
    # Keep four significant figures with their trailing zeros
    if value is None:
        return "no layout"
    return f"{value:#.4g}".rstrip(".")


def ratio_text(ours, theirs):
    return "–" if ours is None or theirs is None else f"{ratio(ours, theirs):.3f}"


def difference_text(ours, theirs, scale):
    if not (math.isfinite(ours) and math.isfinite(theirs)):
        raise CharacteriseError(f"difference of {ours!r} and {theirs!r}: not a number")
    return f"{(ours - theirs) * scale:+.1f}"


def table_lines(corner, section):
    pair, (ours, theirs, library) = section.pair, section.points[corner.name]
    slew, load, constraint = kit_point(corner, pair)
    cells = f"| {pair.cell} | {pair.kit_cell} | {pair.kit_cell}, kit Liberty"
    text = (f"Process {corner.process}, {corner.vdd:g} V, {corner.temp:g} °C. Entry ({pair.slew_index + 1},"
            f"{pair.load_index + 1}) is an input slew of {slew:g} ns and a load of {load:g} pF")
    rows = constraint_rows(section.logic)
    if rows:
        text += f", and entry ({pair.constraint_index + 1},{pair.constraint_index + 1}) of the constraint tables " \
                f"is {constraint:g} ns on both pins"
    lines = [f"### {corner.name}", "", text + ".", "",
             f"| Figure | Unit | Kit table {cells} | ug/kit | ug/kit Liberty | Kit cell, ours/Liberty |",
             "|---|---|---|---:|---:|---:|---:|---:|---:|"]
    for row in ratio_rows(section.logic):
        a, b, c = (point[row.key] for point in (ours, theirs, library))
        values = " | ".join(shown(value if value is None else value * row.scale) for value in (a, b, c))
        lines.append(f"| {row.label} | {row.unit} | {row.table} | {values} "
                     f"| {ratio_text(a, b)} | {ratio_text(a, c)} | {ratio_text(b, c)} |")
    if rows:
        lines += ["", f"| Figure | Unit | Kit table {cells} | ug − kit | ug − kit Liberty "
                      "| Kit cell, ours − Liberty |",
                  "|---|---|---|---:|---:|---:|---:|---:|---:|"]
        for row in rows:
            a, b, c = (point[row.key] for point in (ours, theirs, library))
            lines.append(f"| {row.label} | {row.unit} | {row.table} | {a * row.scale:.1f} | {b * row.scale:.1f} "
                         f"| {c * row.scale:.1f} | {difference_text(a, b, row.scale)} "
                         f"| {difference_text(a, c, row.scale)} | {difference_text(b, c, row.scale)} |")
    return lines + [""]


def netlist_text(section, cell):
    pair = section.pair
    if section.schematic:
        return (f"the schematic from `cells/{cell}.prs`, without wiring" if cell == pair.cell
                else "the kit's schematic (CDL), without wiring")
    if cell == pair.cell or pair.kit_extracted:
        return "extracted by `signoff extract`"
    return "the kit's SPICE netlist, with diffusion areas and without wiring"


def devices_lines(section):
    pair = section.pair
    lines = [f"| Kind | {pair.cell}, count | {pair.cell}, total width (µm) | {pair.kit_cell}, count "
             f"| {pair.kit_cell}, total width (µm) |", "|---|---:|---:|---:|---:|"]
    for kind in spice.KINDS:
        counts = [[width for found, width, _ in section.sizes[cell] if found == kind]
                  for cell in (pair.cell, pair.kit_cell)]
        lines.append(f"| {kind.upper()} | " + " | ".join(f"{len(widths)} | {sum(widths):.2f}" for widths in counts)
                     + " |")
    lengths = sorted({length for cell in (pair.cell, pair.kit_cell) for _, _, length in section.sizes[cell]})
    return lines + ["", f"Every transistor of both cells is {' or '.join(f'{value:.2f}' for value in lengths)} "
                    "µm long.", ""]


def section_lines(section, corners):
    pair, logic = section.pair, section.logic
    rows = constraint_rows(logic)
    entries = (f"Delays, slews and energies are entry ({pair.slew_index + 1},{pair.load_index + 1}) of the kit's "
               "delay and power tables")
    if rows:
        latch = logic.closing()
        entries += (f", and setup and hold are entry ({pair.constraint_index + 1},{pair.constraint_index + 1}) of "
                    f"its constraint tables, with the slew of {latch.data} first and that of {latch.enable} second")
    lines = [f"## {pair.cell} against {pair.kit_cell}", "",
             f"{pair.kit_cell} has the ports of {pair.cell} in the same order ({' '.join(section.ports)}). "
             f"{entries}. The ngspice runs of this pair took {section.cpu:.1f} CPU-seconds.", "",
             "| Column | Netlist |", "|---|---|",
             f"| {pair.cell} | {netlist_text(section, pair.cell)} |",
             f"| {pair.kit_cell} | {netlist_text(section, pair.kit_cell)} |", ""]
    if section.schematic:
        lines += [f"The {pair.cell} column is from the schematic netlist, not from an extracted one, so its figures "
                  "leave out the wiring of the layout.", ""]
    for corner in corners:
        lines += table_lines(corner, section)

    # what differs
    first = corners[0]
    ours, theirs, _ = section.points[first.name]
    delays = [row for row in ratio_rows(logic) if row.key[0] == "delay"]
    spread = [ratio(ours[row.key], theirs[row.key]) for row in delays]

    # Show a third decimal where two decimals would make the range a single value
    places = 2 if f"{min(spread):.2f}" != f"{max(spread):.2f}" else 3
    lines += [f"### What differs in {pair.cell}", "",
              f"At {first.name} our benches give {pair.cell} {min(spread):.{places}f} to {max(spread):.{places}f} "
              f"times the delays of {pair.kit_cell}. The two schematics hold these transistors:", ""]
    return lines + devices_lines(section)


def report_text(sections, corners, command, runs, cpu, wall, workers):
    levels = decks.thresholds(corners[0])
    schematic = [section.pair.cell for section in sections if section.schematic]
    lines = [f"<!-- Generated by {GENERATOR} (make kit-compare); do not edit -->",
             "# Cells against the kit's cells", "",
             "This report sets each cell beside the kit cell with the same ports and function, at the three "
             "locked corners. The project's characterisation benches run on the netlists of both cells, each with "
             "the function of the project's cell source, so both see the same decks, side states and measures. "
             "Every figure is taken at one entry of the kit's tables, which each section names.", "",
             "The figures come from this command:", "", f"    {command}", "",
             "`make kit-compare` runs it with the options in the Makefile's KIT_COMPARE_FLAGS, which name the cells "
             "run on their schematics; every other cell runs on its extracted netlist. Each cell and corner ran in "
             f"its own folder under `{runs}/`. The ngspice runs took {cpu:.1f} CPU-seconds, and the command took "
             f"{wall:.1f} s of wall time on {workers} workers.", ""]
    if schematic:
        lines += [f"This run took the schematic netlist of {' and '.join(schematic)}, so the figures of "
                  f"{'that cell' if len(schematic) == 1 else 'those cells'} are not those of the drawn layout.", ""]
    lines += ["## Reading the tables", "",
              "The columns named after the two cells hold our bench figures. The column \"kit Liberty\" holds the "
              "kit's own characterisation of the kit cell at the same entry, from the kit's Liberty file of that "
              "corner, and the column \"Kit table\" names the table. The column ug/kit divides our two bench "
              "figures, ug/kit Liberty divides our figure of the project's cell by the kit's Liberty, and the last "
              "column shows how far our benches sit from the kit's characterisation of the same cell. The kit's "
              "Liberty files do not say with which netlist, models or benches they were made, so that column shows "
              "the combined difference of all three.", "",
              f"Areas come from the LEF abstracts, `{LEF_ROOT}/` and the kit's sg13g2_stdcell LEF. Delays run from "
              f"{levels.input:.0%} of the input to {levels.output:.0%} of the output, and slews from "
              f"{levels.slew_low:.0%} to {levels.slew_high:.0%}, at the slowest side state. Internal energy is the "
              "energy drawn from the supply, less C·V² for the load on the rising edge, summed over one rising and "
              "one falling output edge of the arc. Leakage is the mean and the largest over the reachable states.", "",
              "Setup and hold are searched against the closing edge of the enable to 1 ps, with the criteria of the "
              f"characteriser (an output edge {LATE:.0%} late against a reference copy, or a stored output moving "
              f"{MOVED:.0%} of the supply). A setup or hold time can be zero or negative, so these tables give "
              "differences in picoseconds in place of ratios.", ""]
    logic = next((section.logic for section in sections if section.logic.clock_gate()), None)
    if logic:
        gate = logic.clock_gate()
        lines += [f"The latch of a clock gate closes on the rising edge of {gate.clock}, and the searches judge the "
                  f"{logic.output} pulse that follows it edge by edge. A point fails when the pulse rises more than "
                  f"{LATE:.0%} of the reference copy's rise delay late or falls more than {LATE:.0%} of its fall "
                  f"delay early, or when {logic.output} moves {MOVED:.0%} of the supply where {gate.enable} has "
                  "shut the clock.", ""]
    for section in sections:
        lines += section_lines(section, corners)

    # what was not run
    lines += ["## What was not run", ""]
    for section in sections:
        pair, logic = section.pair, section.logic
        text = (f"For {pair.cell} and {pair.kit_cell}, only the row deck of input slew {pair.slew_index + 1} and "
                "the leakage deck ran at each locked corner")
        if constraint_rows(logic):
            text += (f", with the setup and hold searches of {logic.closing().data} rising and falling at entry "
                     f"({pair.constraint_index + 1},{pair.constraint_index + 1}) only")
        lines += [text + f". The row deck drives all {len(decks.loads_pf(corners[0]))} loads, and load "
                  f"{pair.load_index + 1} is reported.", ""]
    lines += ["The other slews, the other constraint entries, the input capacitance deck, the pulse width "
              "search and the kit's other corners (typ_1p50V_25C, slow_1p35V_125C and fast_1p65V_m40C) were not "
              "run. Neither was any mismatch or Monte Carlo run.", ""]
    left = [pair.cell for pair in PAIRS if pair not in [section.pair for section in sections]]
    if left:
        lines += [f"This run left out the {'pair' if len(left) == 1 else 'pairs'} of {' and '.join(left)}.", ""]
    return "\n".join(lines)


# Command

def prepare(config, root, runs, schematic, pairs=PAIRS):
    # Read the cell sources, the kit's files and the layouts before any run, so that a bad one costs no simulation
    root = Path(root)
    _, corners = load_config(config, root)
    check_extracted(pairs, schematic, config, root)
    template = load_template()
    sections = []
    for pair in pairs:
        logic = load(pair.cell, root)
        section = Section(pair, logic, pair.cell in schematic)
        for corner in corners:
            section.library[corner.name] = read_kit(kit.liberty_path(corner.name), pair.kit_cell, logic, corner, pair)
        section.areas = {pair.cell: cell_area(pair, schematic, root),
                         pair.kit_cell: read_area(kit.kit_path(kit.STDCELL_LEF), pair.kit_cell)}

        # schematics: ours by the netlist step from the cell source, the kit's from its CDL
        ours = generate_cdl(root / "cells" / f"{pair.cell}.prs", root / runs / "schematic", template)
        theirs = kit.existing(kit.kit_path(kit.STDCELL_CDL), "CDL netlist")
        section.sizes = {pair.cell: device_sizes(ours, pair.cell), pair.kit_cell: device_sizes(theirs, pair.kit_cell)}
        section.ports = spice.read(ours).subcircuit(pair.cell).ports
        kit_ports = spice.read(theirs).subcircuit(pair.kit_cell).ports
        if kit_ports != section.ports:
            raise CharacteriseError(f"{theirs}: ports {' '.join(kit_ports)} of {pair.kit_cell} are not "
                                    f"{' '.join(section.ports)} of {pair.cell}")

        # netlists that the jobs run, where an empty name is the extracted one
        folder = root / runs / "netlists"
        if section.schematic:
            section.netlists = {pair.cell: str(runnable(ours, pair.cell, folder)),
                                pair.kit_cell: str(runnable(theirs, pair.kit_cell, folder))}
        elif pair.kit_extracted:
            section.netlists = {pair.cell: "", pair.kit_cell: ""}
        else:
            netlist = kit.existing(kit.kit_path(kit.STDCELL_SPICE), "SPICE netlist")
            section.netlists = {pair.cell: "", pair.kit_cell: str(runnable(netlist, pair.kit_cell, folder))}
        sections.append(section)
    print(f"kit Liberty read for {len(pairs)} kit cells at {len(corners)} corners", flush=True)
    return corners, sections


def jobs_for(sections, corners, root, runs):
    # Run both netlists of every pair with the function of the project's cell
    jobs = []
    for section in sections:
        pair = section.pair
        kinds = [("row", pair.slew_index), ("leakage", 0)] + [row.key for row in constraint_rows(section.logic)]
        entries = ((pair.constraint_index, pair.constraint_index),)
        jobs += [Job(cell, corner, kind, index, str(root), pair.cell, str(runs), section.netlists[cell], entries)
                 for corner in corners for cell in (pair.cell, pair.kit_cell) for kind, index in kinds]
    return jobs


def compare(config=CONFIG, root=ROOT, out=REPORT, runs=RUN_ROOT, schematic=(), workers=None, command=COMMAND,
            pairs=PAIRS):
    start = time.monotonic()
    root = Path(root)
    corners, sections = prepare(config, root, runs, schematic, pairs)

    # extract the kit cells that sit beside an extracted cell
    for section in sections:
        if not section.schematic and section.pair.kit_extracted:
            extract(section.pair.kit_cell, config, root)

    # run the pool
    jobs = jobs_for(sections, corners, root, runs)
    workers = min(workers or os.cpu_count() or 1, len(jobs))
    print(f"kit_compare: {len(jobs)} jobs, {len(pairs)} pairs at {len(corners)} corners, {workers} workers", flush=True)
    results = run_jobs(jobs, workers)

    # gather the figures at the kit's entries
    for section in sections:
        pair = section.pair
        section.cpu = sum(cpu for (cell, *_), (_, cpu) in results.items() if cell in (pair.cell, pair.kit_cell))
        for corner in corners:
            ours, theirs = (bench_figures(results, cell, corner, section.logic, pair, section.areas[cell])
                            for cell in (pair.cell, pair.kit_cell))
            section.points[corner.name] = (ours, theirs, section.library[corner.name])

    cpu = sum(seconds for _, seconds in results.values())
    wall = time.monotonic() - start
    path = root / out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report_text(sections, corners, command, runs, cpu, wall, workers))
    print(f"kit_compare: wrote {out}, CPU {cpu:.1f} s, wall {wall:.1f} s", flush=True)
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    cells = [pair.cell for pair in PAIRS]
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--cell", action="append", default=[], choices=cells,
                        help="compare only this cell with its kit cell (may repeat; all pairs when left out)")
    parser.add_argument("--schematic", action="append", default=[], choices=cells,
                        help="run this cell and its kit cell on their schematics (may repeat)")
    parser.add_argument("--runs", default=str(RUN_ROOT), help="folder of the runs")
    parser.add_argument("--out", default=str(REPORT), help="report to write")
    parser.add_argument("--workers", type=int, help="ngspice processes at once (default: one for each core)")
    args = parser.parse_args(argv)
    chosen = args.cell or cells
    outside = sorted(set(args.schematic) - set(chosen))
    if outside:
        parser.error(f"--schematic {' '.join(outside)}: not among the compared cells {' '.join(chosen)}")
    if args.workers is not None and args.workers < 1:
        parser.error(f"--workers {args.workers}: at least one worker is needed")
    pairs = tuple(pair for pair in PAIRS if pair.cell in chosen)
    try:
        compare(args.config, out=Path(args.out), runs=Path(args.runs), schematic=set(args.schematic),
                workers=args.workers, command=" ".join([COMMAND, *map(shlex.quote, argv)]), pairs=pairs)
    except FAILURES as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
