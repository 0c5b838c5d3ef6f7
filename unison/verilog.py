# Verilog writer

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .formats.liberty import LibertyError, numbers, read_library

GENERATOR = "unison.verilog"
CORNER = "typ_1p20V_25C"
LIBRARY = Path("build/views/lib") / f"ug_central_{CORNER}.lib"
OUTPUT = Path("build/views/verilog")

SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
TIME_UNITS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
LOAD_UNITS = {"pf": 1.0, "ff": 0.001}
EDGES = {"combinational": ("rise", "fall"), "combinational_rise": ("rise",), "combinational_fall": ("fall",),
         "rising_edge": ("rise", "fall"), "falling_edge": ("rise", "fall")}
LAUNCHES = {"rising_edge": "posedge", "falling_edge": "negedge"}
STORAGE = ("ff", "ff_bank", "latch_bank")
LATCH_UNWRITTEN = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")
MOST_TABLE_INPUTS = 9

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Axis:
    points: int
    middle: int
    value: float
    unit: str


def kit_middle(corner=CORNER):
    # The middle entry of the kit's slew and load indices at the typical corner
    library = kit.library(corner)
    return {variable: Axis(len(values), len(values) // 2, values[len(values) // 2], unit)
            for variable, values, unit in ((SLEW, library.slews_ns, "ns"), (LOAD, library.loads_pf, "pF"))}


def list_of_numbers(text, what, where):
    values = numbers([text], what, where)
    if not values:
        raise LibertyError(f"{where}: {what} holds no number")
    return values


# Boolean expressions

def expression(text, names, where, inline=None):
    """Liberty's function syntax, as a Verilog expression over the given names; inline maps a name to its own expression."""
    words = re.findall(r"[A-Za-z_]\w*|[01]|[!'^&*|+()]|\S", text)
    if not words:
        raise LibertyError(f"{where}: empty expression")
    at = 0

    def peek():
        return words[at] if at < len(words) else None

    def fail(wanted):
        found = repr(peek()) if peek() else "its end"
        raise LibertyError(f"{where}: cannot read {text!r}: expected {wanted} at {found}")

    def either():
        nonlocal at
        left = both()
        while peek() in ("|", "+"):
            at += 1
            left = ("|", left, both())
        return left

    def both():
        nonlocal at
        left = differ()
        while peek() in ("&", "*") or peek() and (peek() in ("!", "(", "0", "1") or IDENTIFIER.fullmatch(peek())):
            if peek() in ("&", "*"):
                at += 1
            left = ("&", left, differ())
        return left

    def differ():
        nonlocal at
        left = negated()
        while peek() == "^":
            at += 1
            left = ("^", left, negated())
        return left

    def negated():
        nonlocal at
        if peek() == "!":
            at += 1
            return ("~", negated())
        term = primary()
        while peek() == "'":
            at += 1
            term = ("~", term)
        return term

    def primary():
        nonlocal at
        word = peek()
        if word == "(":
            at += 1
            inner = either()
            if peek() != ")":
                fail("')'")
            at += 1
            return inner
        if word in ("0", "1"):
            at += 1
            return ("const", word)
        if word and IDENTIFIER.fullmatch(word):
            if word not in names:
                raise LibertyError(f"{where}: {text!r} names {word}, which is not one of {', '.join(names)}")
            at += 1
            return ("name", word)
        fail("a pin name, a constant or '('")

    tree = either()
    if at != len(words):
        fail("an operator")
    return render(tree, inline or {}, top=True)


def render(tree, inline, top=False):
    kind = tree[0]
    if kind == "name":
        given = inline.get(tree[1], tree[1])
        return f"({given})" if " " in given else given
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "~":
        return f"~{render(tree[1], inline)}"
    text = f"{render(tree[1], inline)} {kind} {render(tree[2], inline)}"
    return text if top else f"({text})"


def names_in(text):
    return set(re.findall(r"[A-Za-z_]\w*", text))


# Cells

@dataclass
class Statetable:
    inputs: list
    node: str
    rows: list


@dataclass
class Arc:
    related: str
    pin: str
    when: str
    rise: float
    fall: float

    # posedge or negedge for an arc from a latch's enable, with the data that the output takes
    edge: str = ""
    data: str = ""


@dataclass
class Cell:
    name: str
    outputs: list
    inputs: list
    functions: dict
    statetable: Statetable
    paths: list

    # Nodes that hold the inverse of the state node, such as a latch's IQN
    inverse: list = field(default_factory=list)


@dataclass
class Units:
    time_ns: float
    load_pf: float


def library_units(library, source):
    time = (library.attribute("time_unit", source) or "").replace(" ", "").lower()
    if time not in TIME_UNITS:
        raise LibertyError(f"{source}: time_unit is {time or 'missing'}, not one of {', '.join(TIME_UNITS)}")
    loads = library.complex.get("capacitive_load_unit", [])
    if len(loads) != 1 or len(loads[0]) != 2 or loads[0][1].lower() not in LOAD_UNITS:
        raise LibertyError(f"{source}: capacitive_load_unit must be given once, in pf or ff")
    try:
        count = float(loads[0][0])
    except ValueError as error:
        raise LibertyError(f"{source}: capacitive_load_unit {loads[0][0]!r} is not a number") from error
    return Units(TIME_UNITS[time], count * LOAD_UNITS[loads[0][1].lower()])


def templates(library, source):
    found = {}
    for group in library.all("lu_table_template"):
        if len(group.names) != 1:
            raise LibertyError(f"{source}:{group.line}: {group.title} needs one name")
        found[group.names[0]] = group
    return found


def one_list(group, name, where):
    lists = group.complex.get(name, [])
    if len(lists) != 1 or len(lists[0]) != 1:
        raise LibertyError(f"{where}: {name} must be given once, as one quoted list")
    return list_of_numbers(lists[0][0], name, where)


def middle_delay(group, known, units, where, middle):
    """The table's entry at the kit's middle slew and load, in ns."""
    where = f"{where} {group.kind}"
    if len(group.names) != 1 or group.names[0] not in known:
        raise LibertyError(f"{where}: template {', '.join(group.names) or 'missing'} is not defined in the library")
    template = known[group.names[0]]
    variables = [template.attribute(f"variable_{k}", where) for k in (1, 2)]
    if sorted(filter(None, variables)) != sorted([SLEW, LOAD]) or template.attribute("variable_3", where):
        raise LibertyError(f"{where}: template {template.names[0]} is indexed by {', '.join(filter(None, variables))}, "
                           f"not by {SLEW} and {LOAD}")
    axes = [one_list(group if f"index_{k}" in group.complex else template, f"index_{k}", where) for k in (1, 2)]

    # Check the middle point of each axis against the kit's middle value
    places = []
    for variable, points in zip(variables, axes):
        axis, scale = middle[variable], units.time_ns if variable == SLEW else units.load_pf
        if len(points) != axis.points:
            raise LibertyError(f"{where}: {variable} has {len(points)} points, not the kit's {axis.points}")
        if not math.isclose(points[axis.middle] * scale, axis.value, rel_tol=1e-6):
            raise LibertyError(f"{where}: {variable} point {axis.middle + 1} is {points[axis.middle] * scale:g} "
                               f"{axis.unit}, not the kit's middle {axis.value:g} {axis.unit}")
        places.append(axis.middle)

    rows = group.complex.get("values", [])
    if len(rows) != 1:
        raise LibertyError(f"{where}: values must be given once")
    table = [list_of_numbers(row, f"values row {k + 1}", where) for k, row in enumerate(rows[0])]
    if len(table) != len(axes[0]) or any(len(row) != len(axes[1]) for row in table):
        raise LibertyError(f"{where}: values are {len(table)} rows of {', '.join(str(len(row)) for row in table)}, "
                           f"not {len(axes[0])} rows of {len(axes[1])}")
    delay = table[places[0]][places[1]] * units.time_ns
    if delay <= 0:
        raise LibertyError(f"{where}: the middle entry is {delay:g} ns, which is no delay")
    return delay


def read_statetable(cell, source):
    groups = cell.all("statetable")
    if not groups:
        return None
    where = f"{source}:{groups[0].line}: cell {cell.names[0]}"
    if len(groups) > 1:
        raise LibertyError(f"{where}: {len(groups)} statetables, only one is written")
    group = groups[0]
    if len(group.names) != 2:
        raise LibertyError(f"{where}: statetable needs an input list and a node list")
    inputs, nodes = (names.split() for names in group.names)
    if len(nodes) != 1:
        raise LibertyError(f"{where}: statetable has {len(nodes)} nodes, only one is written")
    if not 0 < len(inputs) <= MOST_TABLE_INPUTS:
        raise LibertyError(f"{where}: statetable has {len(inputs)} inputs, a primitive takes 1 to {MOST_TABLE_INPUTS}")
    text = group.attribute("table", where)
    if not text:
        raise LibertyError(f"{where}: statetable has no table")
    levels, now, after = {"L": "0", "H": "1", "-": "?"}, {"L": "0", "H": "1", "-": "?"}, {"L": "0", "H": "1", "N": "-", "X": "x"}
    rows = []
    for number, row in enumerate(text.split(","), 1):
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise LibertyError(f"{where}: statetable row {number} {row.strip()!r} is not 'inputs : node : next'")
        (given, (present,), (following,)) = parts
        if any(word not in levels for word in given) or present not in now or following not in after:
            raise LibertyError(f"{where}: statetable row {number} {row.strip()!r} holds an entry other than "
                               "L, H or - for inputs, L, H or - for the node, and L, H, N or X for the next state")
        rows.append(([levels[word] for word in given], now[present], after[following]))
    return Statetable(inputs, nodes[0], rows)


def read_latch(cell, inputs, source):
    """A latch group as the primitive's table: the data's level while the enable is active, held otherwise."""
    groups = cell.all("latch")
    where = f"{source}:{groups[0].line}: cell {cell.names[0]}"
    if len(groups) > 1:
        raise LibertyError(f"{where}: {len(groups)} latch groups, only one is written")
    group = groups[0]
    if not 1 <= len(group.names) <= 2 or not all(IDENTIFIER.fullmatch(name) for name in group.names):
        raise LibertyError(f"{where}: latch needs a node name and at most one inverse node name")
    for name in LATCH_UNWRITTEN:
        if group.attribute(name, where):
            raise LibertyError(f"{where}: latch {name} is not written, only enable and data_in")
    enable = (group.attribute("enable", where) or "").replace(" ", "")
    data = (group.attribute("data_in", where) or "").strip()
    active = "0" if enable.startswith("!") else "1"
    enable = enable[1:] if active == "0" else enable
    if enable not in inputs or data not in inputs or enable == data:
        raise LibertyError(f"{where}: latch enable {enable or 'missing'!r} and data_in {data or 'missing'!r} must be "
                           "two input pins, the enable plain or negated with !")
    idle = "0" if active == "1" else "1"
    rows = [(["0", active], "?", "0"), (["1", active], "?", "1"), (["?", idle], "?", "-"),
            (["0", "x"], "0", "0"), (["1", "x"], "1", "1")]
    return Statetable([data, enable], group.names[0], rows), group.names[1:]


def read_cell(group, known, units, source, middle):
    if len(group.names) != 1 or not IDENTIFIER.fullmatch(group.names[0]):
        raise LibertyError(f"{source}:{group.line}: {group.title} is no cell name")
    name = group.names[0]
    where = f"{source}:{group.line}: cell {name}"
    if buses := group.all("bus", "bundle"):
        raise LibertyError(f"{where}: {buses[0].kind} groups are not written")
    if stored := group.all(*STORAGE):
        raise LibertyError(f"{where}: {stored[0].kind} groups are not written, only statetable and latch")

    # Collect the pins by direction
    pins, directions = {}, {}
    for pin in group.all("pin"):
        for pin_name in pin.names:
            if not IDENTIFIER.fullmatch(pin_name) or pin_name in pins:
                raise LibertyError(f"{where}: pin {pin_name!r} is not a new plain name")
            direction = pin.attribute("direction", where)
            if direction not in ("input", "output", "internal"):
                raise LibertyError(f"{where}: pin {pin_name} has direction {direction or 'missing'}, "
                                   "only input, output and internal are written")
            pins[pin_name], directions[pin_name] = pin, direction
    outputs = [pin for pin, direction in directions.items() if direction == "output"]
    inputs = [pin for pin, direction in directions.items() if direction == "input"]
    if not outputs:
        return None
    table = read_statetable(group, source)
    inverse = []
    if group.all("latch"):
        if table:
            raise LibertyError(f"{where}: a statetable and a latch group, only one is written")
        table, inverse = read_latch(group, inputs, source)
    nodes = [table.node, *inverse] if table else []
    if table and (strange := [pin for pin in table.inputs if pin not in inputs]):
        raise LibertyError(f"{where}: statetable reads {', '.join(strange)}, which is no input pin")

    # Read each output's function and the inputs it hangs on
    functions, reads = {}, {}
    for pin in outputs:
        text = (pins[pin].attribute("function", where) or pins[pin].attribute("state_function", where)
                or pins[pin].attribute("internal_node", where))
        if not text:
            raise LibertyError(f"{where}: output {pin} has no function")
        if pins[pin].attribute("three_state", where):
            raise LibertyError(f"{where}: output {pin} is three-state, which is not written")
        functions[pin] = expression(text, inputs + nodes, f"{where} pin {pin} function")
        used = names_in(text)
        reads[pin] = (used - set(nodes)) | (set(table.inputs) if table and used & set(nodes) else set())

    # A clock gate's enable moves only its latch, never the gated clock, so no arc comes from it
    if group.attribute("clock_gating_integrated_cell", where):
        enables = {pin for pin in inputs if pins[pin].attribute("clock_gate_enable_pin", where) == "true"}
        if len(enables) != 1:
            raise LibertyError(f"{where}: a clock-gating cell with {len(enables)} clock_gate_enable_pin inputs")
        for pin in outputs:
            reads[pin] -= enables

    # Gather the rise and fall delay of each arc
    found = {}
    for pin in outputs:
        for timing in pins[pin].all("timing"):
            spot = f"{source}:{timing.line}: cell {name} pin {pin}"
            kind = timing.attribute("timing_type", spot) or "combinational"
            if kind not in EDGES:
                raise LibertyError(f"{spot}: timing_type {kind} is not written, only {', '.join(EDGES)}")
            related = (timing.attribute("related_pin", spot) or "").split()
            if not related:
                raise LibertyError(f"{spot}: timing has no related_pin")
            if strange := [other for other in related if other not in inputs]:
                raise LibertyError(f"{spot}: related_pin {', '.join(strange)} is no input pin")
            when = timing.attribute("when", spot)
            launch = LAUNCHES.get(kind, "")
            if launch and (not group.all("latch") or related != [table.inputs[1]]):
                raise LibertyError(f"{spot}: a {kind} arc must come from the enable of the cell's latch group")
            # Put each output's function in its place, since a path condition may not read an output port
            condition = expression(when, inputs + nodes + outputs, f"{spot} when", functions) if when else None
            for edge in EDGES[kind]:
                tables = timing.all(f"cell_{edge}")
                if len(tables) != 1:
                    raise LibertyError(f"{spot}: the {kind} arc from {' '.join(related)} has "
                                       f"{'no' if not tables else len(tables)} cell_{edge} table{'s' * bool(tables)}")
                delay = middle_delay(tables[0], known, units, f"{source}:{tables[0].line}: cell {name} pin {pin}", middle)
                for other in related:
                    key = (other, pin, condition, launch)
                    if edge in found.setdefault(key, {}):
                        raise LibertyError(f"{spot}: a second cell_{edge} from {other}"
                                           + (f" when {when}" if when else ""))
                    found[key][edge] = delay
    paths = []
    for (related, pin, condition, launch), delays in found.items():
        for edge in ("rise", "fall"):
            if edge not in delays:
                raise LibertyError(f"{where}: the arc from {related} to {pin} has no cell_{edge} table")
        data = table.inputs[0] if launch else ""
        paths.append(Arc(related, pin, condition, delays["rise"], delays["fall"], launch, data))
    for pin in outputs:
        timed = {path.related for path in paths if path.pin == pin}
        if untimed := sorted(reads[pin] - timed):
            raise LibertyError(f"{where}: {pin} hangs on {', '.join(untimed)} with no timing arc")
    return Cell(name, outputs, inputs, functions, table, paths, inverse)


def read_cells(path):
    library = read_library(path)
    source = str(path)
    units = library_units(library, source)
    known = templates(library, source)
    middle = kit_middle()
    cells, skipped = [], []
    for group in library.all("cell"):
        cell = read_cell(group, known, units, source, middle)
        if cell:
            cells.append(cell)
        else:
            skipped.append(group.names[0] if group.names else "?")
    if not cells:
        raise LibertyError(f"{source}: no cell with an output")
    return cells, skipped


# Verilog text

def delay_text(value):
    return f"{value:.10g}"


def primitive_name(cell):
    return f"{cell.name}_{cell.statetable.node.lower()}"


def primitive(cell):
    table = cell.statetable
    width = max(len(name) for name in table.inputs + [table.node])
    lines = [f"primitive {primitive_name(cell)} ({table.node}, {', '.join(table.inputs)});",
             f"\toutput {table.node};", f"\treg {table.node};", f"\tinput {', '.join(table.inputs)};", "",
             "\ttable",
             f"\t//\t{' '.join(name.ljust(width) for name in table.inputs)} : {table.node.ljust(width)} : next"]
    for given, present, following in table.rows:
        lines.append(f"\t\t{' '.join(level.ljust(width) for level in given)} : {present.ljust(width)} : {following};")
    lines += ["\tendtable", "endprimitive", ""]
    return lines


def specify(cell):
    lines = []
    for pin in cell.outputs:
        for related in cell.inputs:
            chosen = [path for path in cell.paths if path.pin == pin and path.related == related]
            conditioned = any(path.when for path in chosen)
            for path in chosen:
                prefix = f"if ({path.when}) " if path.when else "ifnone " if conditioned else ""
                route = f"{path.edge} {related} => ({pin} : {path.data})" if path.edge else f"{related} => {pin}"
                lines.append(f"\t\t{prefix}({route}) = ({delay_text(path.rise)}, {delay_text(path.fall)});")
    return lines


def module_text(cell, source):
    lines = [f"// Generated by {GENERATOR} from {source}; do not edit", "`timescale 1ns/1ps", "`celldefine", ""]
    if cell.statetable:
        lines += primitive(cell)
    lines += [f"module {cell.name} ({', '.join(cell.outputs + cell.inputs)});", "",
              f"\toutput {', '.join(cell.outputs)};"]
    if cell.inputs:
        lines.append(f"\tinput {', '.join(cell.inputs)};")
    lines += ["", "\t// Function"]
    if cell.statetable:
        table = cell.statetable
        lines += [f"\twire {', '.join([table.node, *cell.inverse])};", "",
                  f"\t{primitive_name(cell)} state ({table.node}, {', '.join(table.inputs)});"]
        lines += [f"\tassign {node} = ~{table.node};" for node in cell.inverse]
    lines += [f"\tassign {pin} = {cell.functions[pin]};" for pin in cell.outputs]
    lines += ["", "\t// Timing", "\tspecify", *specify(cell), "\tendspecify", "", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return path.name


def generated(path):
    try:
        with open(path) as file:
            return file.readline().startswith(f"// Generated by {GENERATOR} ")
    except (OSError, UnicodeDecodeError):
        return False


def write_models(library, folder, progress=print):
    cells, skipped = read_cells(library)
    texts = {cell.name: module_text(cell, shown(library)) for cell in cells}

    # Write only once every cell has been read, then drop models of cells no longer in the library
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        path = folder / f"{cell.name}.v"
        path.write_text(texts[cell.name])
        arcs = ", ".join(f"{p.edge + ' ' if p.edge else ''}{p.related}->{p.pin}{' if ' + p.when if p.when else ''} "
                         f"{p.rise:.4g}/{p.fall:.4g} ns" for p in cell.paths)
        progress(f"verilog: {path} ({arcs or 'no arcs'})")
    for path in sorted(folder.glob("*.v")):
        if path.stem not in texts and generated(path):
            path.unlink()
            progress(f"verilog: removed {path}, whose cell is no longer in the library")
    if skipped:
        progress(f"verilog: no model for {', '.join(skipped)} (no output pin)")
    return [folder / f"{cell.name}.v" for cell in cells]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m unison.verilog",
                                     description="write each logic cell's Verilog model from a Liberty library")
    parser.add_argument("--lib", type=Path, default=LIBRARY, help=f"Liberty library (default {LIBRARY})")
    parser.add_argument("--out", type=Path, default=OUTPUT, help=f"output folder (default {OUTPUT})")
    args = parser.parse_args(argv)
    try:
        write_models(args.lib, args.out)
    except (LibertyError, kit.KitError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
