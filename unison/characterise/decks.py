# Characterisation decks

import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..formats import spice
from . import CharacteriseError

# Time before the first edge, and after an edge that leaves the output where it was
LEAD_NS = 0.5
IDLE_NS = 1.0

# Time after an edge that switches the output: a base, a share of the slowest input ramp and a
# time per picofarad of the heaviest load, enough for a minimum cell at the slow corner
SETTLE_NS = 2.0
SETTLE_RAMPS = 0.5
SETTLE_NS_PER_PF = 30.0

# Share of the supply within which an output must start and end each window
SETTLED = 0.02

NODES = "nodes.txt"

OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# Printing step, which ngspice also takes as its largest time step; the truncation error bound
# still shortens the steps on every edge
STEP_PS = 50


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Thresholds:
    slew_low: float
    slew_high: float
    input: float
    output: float

    def ramp_ns(self, slew):
        # Full swing of a linear edge of this slew
        return slew / (self.slew_high - self.slew_low)


@dataclass(frozen=True)
class Step:
    move: object
    slew: float
    ramp: float
    start: float
    middle: float
    end: float
    measured: bool


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    measures: tuple
    steps: tuple = ()
    copies: tuple = ()

    # Measures that may fail, such as an output edge that a failing point never makes
    optional: tuple = ()


# Kit table indices and thresholds

def slews_ns(corner):
    return kit.library(corner.name).slews_ns


def loads_pf(corner):
    return kit.library(corner.name).loads_pf


def quick_slew_ns(corner):
    # Edges that only lead up to a measured one use the fastest slew
    return slews_ns(corner)[0]


def thresholds(corner):
    # The kit's thresholds as shares of the supply, one value for both edges
    library = kit.library(corner.name)
    shares = {}
    for name in ("slew_lower", "slew_upper", "input", "output"):
        rise, fall = (library.thresholds[f"{name}_threshold_pct_{edge}"] for edge in ("rise", "fall"))
        if rise != fall:
            raise CharacteriseError(f"{library.path}: {name} threshold {rise:g} % on rise and {fall:g} % on fall, "
                                    "but the decks take one value for both edges")
        shares[name] = rise / 100
    return Thresholds(shares["slew_lower"], shares["slew_upper"], shares["input"], shares["output"])


def settle_ns(slew, loads, levels):
    return SETTLE_NS + SETTLE_RAMPS * levels.ramp_ns(slew) + SETTLE_NS_PER_PF * max(loads)


def subcircuit_ports(text, cell, source="netlist"):
    return spice.parse(text, source).subcircuit(cell).ports


def connections(logic, ports, output_node, supply_node, inputs=None, source="netlist"):
    supply, ground = kit.RAILS
    wanted = set(logic.inputs) | {logic.output, supply, ground}
    if set(ports) != wanted or len(ports) != len(wanted):
        raise CharacteriseError(f"{source}: ports {' '.join(ports)} of {logic.name} are not "
                                f"{' '.join(sorted(wanted))}")
    inputs = inputs or {pin: pin.lower() for pin in logic.inputs}
    nodes = dict(inputs) | {logic.output: output_node, supply: supply_node, ground: "0"}
    return " ".join(nodes[port] for port in ports)


def header(title, corner, cell, options=OPTIONS, models=None):
    # The kit's models at the corner, or the lines a caller gives in their place
    models = models or [kit.mos_library_line(corner.process), f".temp {corner.temp:g}"]
    return [f"* {title}", *models, f'.include "{cell}.spice"', options, ""]


def schedule(logic, corner, walk, slew_of, settle):
    # Lay the walk's edges end to end, each in its own window
    levels, quick = thresholds(corner), quick_slew_ns(corner)
    steps, time, seen = [], LEAD_NS, set()
    for move in walk:
        slew = slew_of(move)
        measured = slew is not None and move not in seen
        seen.add(move)
        slew = slew if slew is not None else quick
        ramp = levels.ramp_ns(slew)
        wait = settle if logic.switches(move) else IDLE_NS
        steps.append(Step(move, slew, ramp, time, time + levels.input * ramp, time + ramp + wait, measured))
        time = steps[-1].end
    return steps


def ramps(logic, steps, vdd, suffix=""):
    lines = []
    for at, pin in enumerate(logic.inputs):
        level = logic.start.vector[at]
        points = [(0.0, level)]
        for step in steps:
            if step.move.pin == pin:
                points += [(step.start, level), (step.start + step.ramp, 1 - level)]
                level = 1 - level
        text = " ".join(f"{time:.9g}n {level * vdd:g}" for time, level in points)
        node = f"{pin.lower()}{suffix}"
        lines.append(f"v{node} {node} 0 pwl({text})")
    return lines


def transient(steps, step_ps=STEP_PS):
    return f".tran {step_ps:g}p {max(step.end for step in steps) + LEAD_NS:.9g}n"


def crossing(node, volts, rising, after):
    return f"v({node}) VAL={volts:.6g} TD={after:.9g}n {'RISE' if rising else 'FALL'}=1"


def row_deck(logic, corner, ports, slew_index, loads=None, options=OPTIONS, step_ps=STEP_PS, models=None):
    # One ramp drives a copy for each load; every arc and side state is one measured edge
    slew, levels = slews_ns(corner)[slew_index], thresholds(corner)
    loads = loads_pf(corner) if loads is None else loads
    launches = [move for moves in logic.arcs().values() for move in moves]
    walk = logic.tour(launches)
    steps = schedule(logic, corner, walk, lambda move: slew if move in launches else None,
                     settle_ns(slew, loads, levels))
    vdd, output = corner.vdd, logic.output.lower()
    lines = header(f"{logic.name} at {corner.name}, input slew {slew:g} ns, one copy for each load",
                   corner, logic.name, options, models)
    lines += ["* inputs"] + ramps(logic, steps, vdd) + ["", "* copies"]

    # Feed each load through a source of its own, so that its charge is integrated at the same time points as the
    # supply's. On a heavy load the two are nearly equal, and the error of integrating the load's current at
    # the largest step then cancels in their difference.
    for k, load in enumerate(loads):
        lines += [f"vdd{k} vdd{k} 0 {vdd:g}",
                  f"x{k} {connections(logic, ports, f'{output}{k}', f'vdd{k}')} {logic.name}",
                  f"vload{k} {output}{k} load{k} 0",
                  f"cload{k} load{k} 0 {load:g}p"]

    # delay, slew, supply and load charge and settling of each measured edge on each copy
    lines += ["", "* measures"]
    names = []
    for j, step in enumerate(step for step in steps if step.measured):
        pin, rising_in = step.move.pin.lower(), step.move.after.vector[logic.inputs.index(step.move.pin)] == 1
        rising = logic.output_of(step.move.after) == 1
        low, high = levels.slew_low * vdd, levels.slew_high * vdd
        low, high = (low, high) if rising else (high, low)
        for k in range(len(loads)):
            node = f"{output}{k}"
            lines += [f".meas tran d{j}_{k} TRIG {crossing(pin, levels.input * vdd, rising_in, step.start)} "
                      f"TARG {crossing(node, levels.output * vdd, rising, step.start)}",
                      f".meas tran s{j}_{k} TRIG {crossing(node, low, rising, step.start)} "
                      f"TARG {crossing(node, high, rising, step.start)}",
                      f".meas tran c{j}_{k} INTEG i(vdd{k}) FROM={step.start:.9g}n TO={step.end:.9g}n",
                      f".meas tran q{j}_{k} INTEG i(vload{k}) FROM={step.start:.9g}n TO={step.end:.9g}n",
                      f".meas tran i{j}_{k} FIND i(vdd{k}) AT={step.end:.9g}n",
                      f".meas tran u{j}_{k} FIND v({node}) AT={step.start:.9g}n",
                      f".meas tran v{j}_{k} FIND v({node}) AT={step.end:.9g}n"]
            names += [f"{kind}{j}_{k}" for kind in "dscqiuv"]
    lines += ["", transient(steps, step_ps), ".end", ""]
    measured = tuple(step for step in steps if step.measured)
    return Deck(f"row{slew_index}", "\n".join(lines), tuple(names), measured, tuple(loads))


def capacitance_deck(logic, corner, ports, load=None):
    # Every move from every state, each input edge at the quick slew on the lightest load
    quick = quick_slew_ns(corner)
    load = loads_pf(corner)[0] if load is None else load
    walk = logic.tour(logic.all_moves())
    steps = schedule(logic, corner, walk, lambda move: quick, settle_ns(quick, (load,), thresholds(corner)))
    vdd, output = corner.vdd, logic.output.lower()
    lines = header(f"{logic.name} at {corner.name}, input charge of every move", corner, logic.name)
    lines += ["* inputs"] + ramps(logic, steps, vdd) + ["", "* cell"]
    lines += [f"vdd vdd 0 {vdd:g}", f"x0 {connections(logic, ports, output, 'vdd')} {logic.name}",
              f"cload {output} 0 {load:g}p", "", "* measures"]
    names = []
    for j, step in enumerate(step for step in steps if step.measured):
        pin = step.move.pin.lower()
        lines += [f".meas tran q{j} INTEG i(v{pin}) FROM={step.start:.9g}n TO={step.end:.9g}n",
                  f".meas tran i{j} FIND i(v{pin}) AT={step.end:.9g}n",
                  f".meas tran u{j} FIND v({output}) AT={step.start:.9g}n",
                  f".meas tran v{j} FIND v({output}) AT={step.end:.9g}n"]
        names += [f"{kind}{j}" for kind in "qiuv"]
    lines += ["", transient(steps), ".end", ""]
    measured = tuple(step for step in steps if step.measured)
    return Deck("capacitance", "\n".join(lines), tuple(names), measured, (load,))


def state_deck(logic, corner, ports):
    # Walk one copy into each state, then write every node's voltage as a start for the operating point
    vdd, output = corner.vdd, logic.output.lower()
    lines = header(f"{logic.name} at {corner.name}, walk into every state", corner, logic.name)
    settle = settle_ns(quick_slew_ns(corner), loads_pf(corner)[:1], thresholds(corner))
    ends = []
    for k, state in enumerate(logic.states):
        steps = schedule(logic, corner, logic.route_to(state), lambda move: None, settle)
        inputs = {pin: f"{pin.lower()}{k}" for pin in logic.inputs}
        lines += [f"* {logic.text(state)}", f"vdd{k} vdd{k} 0 {vdd:g}"] + ramps(logic, steps, vdd, str(k))
        lines += [f"x{k} {connections(logic, ports, f'{output}{k}', f'vdd{k}', inputs)} {logic.name}"]
        ends += [step.end for step in steps]
    stop = max(ends, default=0.0) + IDLE_NS
    lines += ["", ".control", f"tran {STEP_PS}p {stop:.9g}n", f"wrnodev {NODES}", "quit", ".endc", ".end", ""]
    return Deck("states", "\n".join(lines), (), copies=tuple(logic.states))


def nodesets(text, outputs, source="node file"):
    # Keep the nodes inside the copies and their outputs, which the operating point starts from
    found = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([\w.]+)\) = (\S+)", line.strip())
        if not match:
            raise CharacteriseError(f"{source}: cannot read {line.strip()!r}")
        if "." in match[1] or match[1] in outputs:
            found.append(f".nodeset v({match[1]})={float(match[2]):.6g}")
    if not found:
        raise CharacteriseError(f"{source}: no node voltages")
    return found


def leakage_deck(logic, corner, ports, starts):
    # One copy for each state, each with its own inputs and supply, started where the walk left it
    vdd, output = corner.vdd, logic.output.lower()
    lines = header(f"{logic.name} at {corner.name}, leakage of every state", corner, logic.name)
    names = []
    for k, state in enumerate(logic.states):
        inputs = {pin: f"{pin.lower()}{k}" for pin in logic.inputs}
        lines += [f"* {logic.text(state)}", f"vdd{k} vdd{k} 0 {vdd:g}"]
        lines += [f"v{node} {node} 0 {level * vdd:g}" for node, level in zip(inputs.values(), state.vector)]
        lines += [f"x{k} {connections(logic, ports, f'{output}{k}', f'vdd{k}', inputs)} {logic.name}"]
    lines += ["", "* operating point start"] + list(starts) + ["", ".control", "op"]

    # Count the power that the inputs deliver too, since their gate current is dissipated in the cell
    for k, state in enumerate(logic.states):
        sources = [(f"vdd{k}", vdd)] + [(f"v{pin.lower()}{k}", level * vdd)
                                        for pin, level in zip(logic.inputs, state.vector) if level]
        total = " + ".join(f"i({name}) * {volts:g}" for name, volts in sources)
        lines += [f"let p{k} = -({total})", f"print p{k}", f"let o{k} = v({output}{k})", f"print o{k}"]
        names += [f"p{k}", f"o{k}"]
    lines += ["quit", ".endc", ".end", ""]
    return Deck("leakage", "\n".join(lines), tuple(names), copies=tuple(logic.states))


def netlist_text(path, cell):
    # The extracted netlist as written, once its cell is found with transistors
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read the extracted netlist ({error.strerror}); "
                                f"run signoff extract signoff/central.toml {cell}") from error
    if not spice.parse(text, str(path)).subcircuit(cell).transistors():
        raise CharacteriseError(f"{path}: {cell} has no transistors")
    return text


# Constraint decks

# Time for a reference copy's output to come to rest before its clock edge, and after the last edge of
# any copy before the output is read
REFERENCE_SETTLE_NS = 1.0
CONSTRAINT_SETTLE_NS = 1.0

# Run the constraint decks with a looser truncation bound, since a search runs a dozen of them with a copy
# for every entry. On a setup deck of ug_dlhq_1 with 20 copies the delays moved by 0.05 ps at most and the
# run took a quarter less CPU.
CONSTRAINT_OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=1"

# Rest between the edges that prepare a pulse-width copy
PREPARE_NS = 0.5

# High phase of the clock gate's clock in a setup or hold copy, past the full ramp of its edge
GATED_HIGH_NS = 1.0

KINDS = ("setup", "hold")


@dataclass(frozen=True)
class Copy:
    name: str
    key: object
    data_points: tuple
    enable_points: tuple
    start: float
    end: float
    edge: int

    # Time the clock crosses its threshold on a pulse's way back
    back: float = 0.0


# Points of the kit's constraint index that the setup and hold tables keep: a 3 by 3 grid where the kit has
# 4 by 4, so that the searches fit the central stage's CPU budget
CONSTRAINT_GRID = (0, 1, 3)


def constraint_slews_ns(corner):
    return kit.library(corner.name).constraint_ns


def grid_slews_ns(corner):
    slews = constraint_slews_ns(corner)
    if max(CONSTRAINT_GRID) >= len(slews):
        raise CharacteriseError(f"{corner.name}: the kit's constraint index has {len(slews)} points, too few for "
                                f"points {', '.join(str(at + 1) for at in CONSTRAINT_GRID)}")
    return tuple(slews[at] for at in CONSTRAINT_GRID)


def constraint_load_pf(corner):
    # Constraints are taken on the lightest load of the kit's delay index
    return loads_pf(corner)[0]


def constraint_settle_ns(load):
    # Rest after the last edge before the output is read, longer for a heavier load
    return CONSTRAINT_SETTLE_NS + SETTLE_NS_PER_PF * load


def reference_settle_ns(load):
    # Rest of a reference copy's output before its clock edge, longer for a heavier load
    return REFERENCE_SETTLE_NS + SETTLE_NS_PER_PF * load


def edge_start(middle, rising, ramp, levels):
    # Start of a linear edge whose input-threshold crossing falls at middle
    return middle - (levels.input if rising else 1 - levels.input) * ramp


def edge(points, middle, ramp, levels):
    # Add an edge to a list of (ns, level) that ends at the other level
    level = points[-1][1]
    start = edge_start(middle, level == 0, ramp, levels)
    if start <= points[-1][0]:
        raise CharacteriseError(f"an edge at {middle:.4f} ns starts at {start:.4f} ns, before the one ahead of it")
    return points + [(start, level), (start + ramp, 1 - level)]


def pulse(points, middle, width, ramp, levels):
    # A pulse away from the present level, width apart at the input threshold; a pulse narrower than its
    # ramp turns at the apex where its two edges meet
    level = points[-1][1]
    rising = level == 0
    first = edge_start(middle, rising, ramp, levels)
    second = edge_start(middle + width, not rising, ramp, levels)
    if first <= points[-1][0]:
        raise CharacteriseError(f"a pulse at {middle:.4f} ns starts before the edge ahead of it")
    if second >= first + ramp:
        return points + [(first, level), (first + ramp, 1 - level), (second, 1 - level), (second + ramp, level)]

    # Meet the rising and falling lines, in shares of the full swing from the present level
    apex = (second - first + ramp) / 2
    if apex <= 0:
        return points
    return points + [(first, level), (first + apex, level + (1 - 2 * level) * apex / ramp), (first + 2 * apex, level)]


def source(node, points, vdd):
    text = " ".join(f"{time:.9g}n {level * vdd:.6g}" for time, level in points)
    return f"v{node} {node} 0 pwl({text})"


def stop(end):
    # Run one printing step past the last reading
    return f".tran {STEP_PS}p {end + STEP_PS / 1000:.9g}n"


def constraint_header(logic, corner, title, models=None):
    lines = header(f"{logic.name} at {corner.name}, {title}", corner, logic.name, CONSTRAINT_OPTIONS, models)
    return lines + [f"vdd vdd 0 {corner.vdd:g}", ""]


def place(logic, ports, copy, corner, load):
    inputs = {pin: f"{pin.lower()}_{copy.name}" for pin in logic.inputs}
    latch = logic.closing()
    output = f"{logic.output.lower()}_{copy.name}"
    return [f"* {copy.key}",
            source(inputs[latch.data], list(copy.data_points), corner.vdd),
            source(inputs[latch.enable], list(copy.enable_points), corner.vdd),
            f"x{copy.name} {connections(logic, ports, output, 'vdd', inputs)} {logic.name}",
            f"c{copy.name} {output} 0 {load:g}p"]


def reference_of(logic):
    # Slew of the reference copy that judges a point: the data's for a latch, the clock's for a clock gate
    if logic.clock_gate():
        return lambda key: key[1]
    return lambda key: key[0]


def latched(kind, rising):
    # Enable that the clock gate holds after its closing edge: the new level for setup, the old one for hold
    return int(rising) if kind == "setup" else int(not rising)


def closing_copies(logic, corner, kind, rising, points, load=None):
    """The copies of one step of a setup or hold search at the data edge rising or falling, and one
    reference for each data slew, or for each clock slew of a clock gate."""
    latch, gate, levels = logic.closing(), logic.clock_gate(), thresholds(corner)
    ramp = {index: levels.ramp_ns(slew) for index, slew in enumerate(grid_slews_ns(corner))}
    quick_ramp = levels.ramp_ns(quick_slew_ns(corner))
    before, closing_rises = 0 if rising else 1, latch.active == 0
    edge_of = latched(kind, rising) if gate else 1 - before

    # Put every data edge of a setup step, or every clock edge of a hold step, at one anchor time, so that
    # the copies share the time steps of their edges; the offset moves the other edge
    def middles(offset):
        return (0.0, offset) if kind == "setup" else (offset, 0.0)

    # Close the latch, then open the clock gate again after its high phase
    def clock(middle, clock_ramp):
        points = edge([(0.0, latch.active)], middle, clock_ramp, levels)
        if gate:
            points = edge(points, middle + clock_ramp + GATED_HIGH_NS, clock_ramp, levels)
        return points

    anchor = LEAD_NS
    for (data, enable), offset in points:
        data_middle, clock_middle = middles(offset)
        anchor = max(anchor, LEAD_NS - edge_start(data_middle, rising, ramp[data], levels),
                     LEAD_NS - edge_start(clock_middle, closing_rises, ramp[enable], levels))

    copies = []
    for n, ((data, enable), offset) in enumerate(points):
        data_middle, clock_middle = middles(offset)
        data_points = edge([(0.0, before)], anchor + data_middle, ramp[data], levels)
        enable_points = clock(anchor + clock_middle, ramp[enable])
        start = min(data_points[1][0], enable_points[1][0])
        copies.append(Copy(f"t{n}", ((data, enable), offset), tuple(data_points), tuple(enable_points), start,
                           max(data_points[-1][0], enable_points[-1][0]), edge_of))

    # References: the data settles well before the clock edge for setup and well after it for hold. A latch's
    # reference holds its data slew; a clock gate's holds its clock slew, which sets the delays to GCLK.
    slews = sorted({reference_of(logic)(key) for key, _ in points})
    rest = reference_settle_ns(constraint_load_pf(corner) if load is None else load)
    for slew in slews:
        data_ramp, clock_ramp = (quick_ramp, ramp[slew]) if gate else (ramp[slew], quick_ramp)
        if kind == "setup":
            data_points = edge([(0.0, before)], anchor, data_ramp, levels)
            shut_at = data_points[-1][0] + rest - edge_start(0.0, closing_rises, clock_ramp, levels)
            enable_points = clock(shut_at, clock_ramp)
        else:
            enable_points = clock(anchor, clock_ramp)
            begin = enable_points[-1][0] + rest
            data_points = [(0.0, before), (begin, before), (begin + data_ramp, 1 - before)]
        start = min(data_points[1][0], enable_points[1][0])
        copies.append(Copy(f"r{slew}", ("reference", slew), tuple(data_points), tuple(enable_points), start,
                           max(data_points[-1][0], enable_points[-1][0]), edge_of))
    return copies


def closing_deck(logic, corner, ports, kind, rising, points, load=None, models=None):
    # One copy for each search point and a reference for each data slew, judged in figures
    if kind not in KINDS:
        raise CharacteriseError(f"no constraint kind {kind!r}")
    latch, gate, levels, vdd = logic.closing(), logic.clock_gate(), thresholds(corner), corner.vdd
    load = constraint_load_pf(corner) if load is None else load
    copies = closing_copies(logic, corner, kind, rising, points, load)
    end = max(copy.end for copy in copies) + constraint_settle_ns(load)
    direction = "rising" if rising else "falling"
    lines = constraint_header(logic, corner, f"{kind} of {latch.data} {direction} at {latch.enable} closing, "
                              f"{len(points)} points", models)
    for copy in copies:
        lines += place(logic, ports, copy, corner, load)

    # Setup: the data to output delay and the level at the end; hold: the stored output's farthest excursion.
    # A clock gate that passes its pulse: both delays from the clock to GCLK; one that stays shut: its peak.
    lines += ["", "* measures"]
    names, optional = [], []
    for copy in copies:
        data, output = f"{latch.data.lower()}_{copy.name}", f"{logic.output.lower()}_{copy.name}"
        clock = f"{latch.enable.lower()}_{copy.name}"
        lines.append(f".meas tran u_{copy.name} FIND v({output}) AT={copy.start:.9g}n")
        names.append(f"u_{copy.name}")
        if gate and copy.edge:
            lines += [f".meas tran d_{copy.name} TRIG {crossing(clock, levels.input * vdd, True, 0)} "
                      f"TARG {crossing(output, levels.output * vdd, True, 0)}",
                      f".meas tran f_{copy.name} TRIG {crossing(clock, levels.input * vdd, False, 0)} "
                      f"TARG {crossing(output, levels.output * vdd, False, 0)}",
                      f".meas tran e_{copy.name} FIND v({output}) AT={end:.9g}n"]
            names += [f"d_{copy.name}", f"f_{copy.name}", f"e_{copy.name}"]
            if copy.name.startswith("t"):
                optional += [f"d_{copy.name}", f"f_{copy.name}"]
        elif gate:
            lines += [f".meas tran m_{copy.name} MAX v({output}) FROM={copy.start:.9g}n TO={end:.9g}n",
                      f".meas tran e_{copy.name} FIND v({output}) AT={end:.9g}n"]
            names += [f"m_{copy.name}", f"e_{copy.name}"]
        elif kind == "setup":
            lines += [f".meas tran d_{copy.name} TRIG {crossing(data, levels.input * vdd, rising, 0)} "
                      f"TARG {crossing(output, levels.output * vdd, rising, 0)}",
                      f".meas tran e_{copy.name} FIND v({output}) AT={end:.9g}n"]
            names += [f"d_{copy.name}", f"e_{copy.name}"]
            if copy.name.startswith("t"):
                optional.append(f"d_{copy.name}")
        else:
            lines += [f".meas tran m_{copy.name} {'MAX' if rising else 'MIN'} v({output}) "
                      f"FROM={copy.start:.9g}n TO={end:.9g}n",
                      f".meas tran e_{copy.name} FIND v({output}) AT={end:.9g}n"]
            names += [f"m_{copy.name}", f"e_{copy.name}"]
    lines += ["", stop(end), ".end", ""]
    return Deck(f"{kind}_{'rise' if rising else 'fall'}", "\n".join(lines), tuple(names), copies=tuple(copies),
                optional=tuple(optional))


def pulse_copies(logic, corner, points):
    # Store the other value, set the data, then open the latch for one pulse of the entry's slew
    latch, levels = logic.closing(), thresholds(corner)
    slews, quick_ramp = constraint_slews_ns(corner), levels.ramp_ns(quick_slew_ns(corner))
    shut_at = LEAD_NS + levels.input * quick_ramp
    data_at = shut_at + quick_ramp + PREPARE_NS
    copies = []
    for n, ((enable, value), width) in enumerate(points):
        ramp = levels.ramp_ns(slews[enable])
        enable_points = edge([(0.0, latch.active)], shut_at, quick_ramp, levels)
        data_points = edge([(0.0, 1 - value)], data_at, quick_ramp, levels)
        opening = data_points[-1][0] + PREPARE_NS + ramp
        enable_points = pulse(enable_points, opening, width, ramp, levels)
        start = edge_start(opening, latch.active == 1, ramp, levels)
        copies.append(Copy(f"t{n}", ((enable, value), width), tuple(data_points), tuple(enable_points), start,
                           max(enable_points[-1][0], opening + width), value, opening + width))
    return copies


def gate_pulse_copies(logic, corner, level, points):
    """A clock gate's copies for one pulse of its clock. Low: the latch's own pulse, which must write the
    enable. High: the enable latched high, then one pulse that GCLK must pass."""
    if not level:
        return pulse_copies(logic, corner, points)
    levels, slews = thresholds(corner), constraint_slews_ns(corner)
    copies = []
    for n, ((clock, value), width) in enumerate(points):
        ramp = levels.ramp_ns(slews[clock])
        opening = LEAD_NS + PREPARE_NS + ramp
        clock_points = pulse([(0.0, 0)], opening, width, ramp, levels)
        start = edge_start(opening, True, ramp, levels)
        copies.append(Copy(f"t{n}", ((clock, value), width), ((0.0, value),), tuple(clock_points), start,
                           max(clock_points[-1][0], opening + width), value, opening + width))
    return copies


def pulse_deck(logic, corner, ports, points, level=None, load=None, models=None):
    latch, gate, vdd = logic.closing(), logic.clock_gate(), corner.vdd
    if gate and level not in (0, 1):
        raise CharacteriseError(f"{logic.name}: a clock gate's pulse is high (1) or low (0), not {level!r}")
    if gate:
        copies = gate_pulse_copies(logic, corner, level, points)
    else:
        copies = pulse_copies(logic, corner, points)
    load = constraint_load_pf(corner) if load is None else load
    end = max(copy.end for copy in copies) + constraint_settle_ns(load)
    shape = "" if not gate else "high " if level else "low "
    lines = constraint_header(logic, corner, f"{shape}pulse width of {latch.enable}, {len(points)} points", models)
    for copy in copies:
        lines += place(logic, ports, copy, corner, load)

    # The level at the end; a clock gate's peak over a high pulse, and after a low pulse that shuts it
    lines += ["", "* measures"]
    names = []
    for copy in copies:
        output = f"{logic.output.lower()}_{copy.name}"
        lines += [f".meas tran u_{copy.name} FIND v({output}) AT={copy.start:.9g}n",
                  f".meas tran e_{copy.name} FIND v({output}) AT={end:.9g}n"]
        names += [f"u_{copy.name}", f"e_{copy.name}"]
        if gate and (level or not copy.edge):
            since = copy.start if level else copy.back
            lines.append(f".meas tran m_{copy.name} MAX v({output}) FROM={since:.9g}n TO={end:.9g}n")
            names.append(f"m_{copy.name}")
    lines += ["", stop(end), ".end", ""]
    name = f"pulse_{shape.strip()}" if gate else "pulse"
    return Deck(name, "\n".join(lines), tuple(names), copies=tuple(copies))
