# Hold bench of the state-holding cells

import math
import os
import re
import sys
from dataclasses import dataclass
from itertools import product
from pathlib import Path

# Put this tree ahead of the installed package, since a fault run works in a copy of the project
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from unison.formats import ngspice, spice  # noqa: E402
from unison.kit import RAILS  # noqa: E402

OUTPUT = "Q"
SUPPLY, GROUND = RAILS

LOAD_F = 1e-15
EDGE_S = 20e-12
WIDTH_S = 100e-12
HOLD_AT_S = 0.2e-9
MOVE_GAP_S = 0.2e-9
PULSE_AT_S = 1.0e-9
STOP_S = 6.0e-9
STEP_S = 2e-12
PROBE_HZ = 100e6
BAND = 0.10
MOST_GATES = 12

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    holding: tuple
    writes: dict
    order: tuple
    output: str = OUTPUT

    def moves(self, stored, holding):
        # Give each pin that changes from the write to the holding vector its own time, in the cell's order
        start = self.writes[stored]
        changed = [pin for pin in self.order if start[self.inputs.index(pin)] != holding[self.inputs.index(pin)]]
        return {pin: HOLD_AT_S + k * MOVE_GAP_S for k, pin in enumerate(changed)}


# Holding input vectors, the vector that writes each value of the state node, and the order in which the
# pins leave a write. The latch closes GATE before D moves, and the clock gate raises CLK before GATE
# moves, so the value each was given stays written.
CELLS = {
    "ug_c2_1": Cell("ug_c2_1", ("A", "B"), ((1, 0), (0, 1)), {0: (1, 1), 1: (0, 0)}, ("A", "B")),
    "ug_dlhq_1": Cell("ug_dlhq_1", ("D", "GATE"), ((0, 0), (1, 0)), {0: (1, 1), 1: (0, 1)}, ("GATE", "D")),
    "ug_icg_1": Cell("ug_icg_1", ("CLK", "GATE"), ((1, 0), (1, 1)), {0: (0, 1), 1: (0, 0)}, ("CLK", "GATE"),
                     "GCLK"),
}


def cell_named(name):
    if name not in CELLS:
        raise BenchError(f"no hold states for cell {name!r}; the bench knows {', '.join(CELLS)}")
    return CELLS[name]


@dataclass(frozen=True)
class State:
    pins: tuple
    inputs: tuple
    stored: int

    @property
    def label(self):
        return " ".join(f"{pin}={value}" for pin, value in zip(self.pins, self.inputs)) + f" stored {self.stored}"


@dataclass(frozen=True)
class Outcome:
    state: State
    capacitance: float
    output_error_pct: float
    recovery_ns: float


def states(cell):
    return [State(cell.inputs, inputs, stored) for inputs in cell.holding for stored in (0, 1)]


# Netlist reading

def cell_subcircuit(text, cell, source="netlist"):
    # Take the cell's one subcircuit, holding sized transistors, resistors and capacitors alone
    try:
        subcircuit = spice.parse(text, source).subcircuit(cell)
        transistors = subcircuit.transistors()
    except spice.SpiceError as error:
        raise BenchError(str(error)) from error
    for element in subcircuit.elements:
        if element.letter not in "mxrc":
            raise BenchError(f"{source}:{element.line}: cannot read {element.text[:60]!r}")
    for device in transistors:
        if device.width_um is None or device.length_um is None:
            raise BenchError(f"{source}:{device.line}: transistor {device.name} has no w or l")
    return subcircuit


@dataclass(frozen=True)
class Switch:
    kind: str
    drain: str
    gate: str
    source: str
    gate_name: str


def joined(resistors):
    # Read the nets on either side of a resistor as one, in lower case
    parent = {}

    def find(net):
        net = net.lower()
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for _, first, second, _ in resistors:
        first, second = find(first), find(second)
        if first != second:
            parent[max(first, second)] = min(first, second)
    return find


def channel_group(devices, net, rails):
    # Collect the devices whose channels reach the net without crossing a rail
    nets, group, queue = {net}, set(), [net]
    while queue:
        current = queue.pop()
        for index, device in enumerate(devices):
            if current in (device.drain, device.source) and index not in group:
                group.add(index)
                for end in (device.drain, device.source):
                    if end not in rails and end not in nets:
                        nets.add(end)
                        queue.append(end)
    return [devices[index] for index in sorted(group)]


def reaches(devices, start, rail, rails):
    nets, queue = {start}, [start]
    while queue:
        current = queue.pop()
        for device in devices:
            if current not in (device.drain, device.source):
                continue
            other = device.source if current == device.drain else device.drain
            if other == rail:
                return True
            if other not in rails and other not in nets:
                nets.add(other)
                queue.append(other)
    return False


def follows_gates(devices, net, high, low):
    # Tell whether every setting of the net's gates drives it to exactly one rail, as in a static gate
    rails = {high, low}
    group = channel_group(devices, net, rails)
    gates = sorted({device.gate for device in group} - rails)
    if len(gates) > MOST_GATES:
        raise BenchError(f"net {net} has {len(gates)} gates, more than the {MOST_GATES} the bench enumerates")
    for values in product((0, 1), repeat=len(gates)):
        setting = {high: 1, low: 0, **dict(zip(gates, values))}
        on = [device for device in group if setting[device.gate] == (device.kind == "nmos")]
        if reaches(on, net, high, rails) == reaches(on, net, low, rails):
            return False
    return True


def state_node(subcircuit, output=OUTPUT):
    # Find the node by structure, since extraction renames inner nets
    try:
        out, high, low = (subcircuit.port(name) for name in (output, SUPPLY, GROUND))
        transistors = subcircuit.transistors()
        find = joined(subcircuit.passives("r"))
    except spice.SpiceError as error:
        raise BenchError(str(error)) from error
    out, high, low = find(out), find(high), find(low)
    rails, ports = {high, low}, {find(port) for port in subcircuit.ports}
    devices = [Switch(t.kind, find(t.drain), find(t.gate), find(t.source), t.gate) for t in transistors]

    # List the nets that gate both an NMOS and a PMOS of the output stage
    kinds, spelling = {}, {}
    stage = channel_group(devices, out, rails)
    for device in stage + devices:
        spelling.setdefault(device.gate, device.gate_name)
    for device in stage:
        kinds.setdefault(device.gate, set()).add(device.kind)
    pairs = [gate for gate, found in kinds.items() if found == {"nmos", "pmos"}]
    if not pairs:
        raise BenchError(f"subcircuit {subcircuit.name}: no net drives {output} through both an NMOS and a PMOS")
    inner = [gate for gate in pairs if gate not in ports]
    if not inner:
        names = ", ".join(spelling[gate] for gate in pairs)
        raise BenchError(f"subcircuit {subcircuit.name}: {output} is driven from the port{'s' * (len(pairs) > 1)} "
                         f"{names}, not from a state node")

    # Walk back through the nets that follow their gates, such as an inverted clock or a NAND, to the ones that hold
    held, followed, queue, seen = [], [], list(inner), set(inner)
    while queue:
        net = queue.pop(0)
        if not follows_gates(devices, net, high, low):
            held.append(net)
            continue
        followed.append(net)
        for device in channel_group(devices, net, rails):
            if device.gate not in seen | ports | rails:
                seen.add(device.gate)
                queue.append(device.gate)
    if not held:
        names = ", ".join(spelling[net] for net in followed)
        raise BenchError(f"subcircuit {subcircuit.name}: no state node drives {output}, since {names} "
                         f"follow{'s' * (len(followed) == 1)} {'its' if len(followed) == 1 else 'their'} gates")
    if len(held) > 1:
        names = ", ".join(spelling[net] for net in held)
        raise BenchError(f"subcircuit {subcircuit.name}: {len(held)} state nodes drive {output} ({names}), "
                         "expected one")
    return spelling[held[0]]


def exposed(subcircuit, node, name):
    return "\n".join([f".subckt {name} {' '.join(subcircuit.ports)} {node}", *subcircuit.body, f".ends {name}"])


def connection(subcircuit, node, nets):
    # Map each port of the exposed copy to a bench net by name
    ports = [*subcircuit.ports, node]
    wanted = {key.lower(): value for key, value in nets.items()}
    missing = [p for p in ports if p.lower() not in wanted]
    if missing:
        raise BenchError(f"subcircuit {subcircuit.name}: no bench net for port {', '.join(missing)}")
    unused = [key for key in nets if key.lower() not in {p.lower() for p in ports}]
    if unused:
        raise BenchError(f"subcircuit {subcircuit.name}: no port for pin {', '.join(unused)}")
    return " ".join(wanted[p.lower()] for p in ports)


# Header and ngspice

def header_vdd(text, source="header"):
    values = re.findall(rf"(?im)^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text)
    if not values:
        raise BenchError(f"{source}: no .param vdd line")
    vdd = float(values[-1])
    if not 0.5 < vdd < 2.0:
        raise BenchError(f"{source}: vdd = {vdd:g} V is not a supply of this kit's core devices")
    return vdd


def simulate(deck, folder, name, figures=()):
    # Run one deck in the bench's folder under signoff's start-up file, and read the figures it prints
    try:
        run = ngspice.run(deck, folder, name, inherit=True, fresh=False)
        return ngspice.read_measures(run.log, figures, str(run.log_path))
    except ngspice.NgspiceError as error:
        raise BenchError(f"ngspice on {name}.sp: {error}") from error


# Bench decks

def held_deck(cell, subcircuit, node, header, vdd, title, analysis, pulses=None):
    lines = [f"* {title}", f'.include "{header}"', exposed(subcircuit, node, f"{cell.name}_held"), "",
             f"Vsupply vdd 0 {vdd:g}", "Vground vss 0 0"]
    for k, state in enumerate(states(cell)):
        rail = vdd * state.stored
        lines += ["", f"* {state.label}"]
        nets = {cell.output: f"out{k}", SUPPLY: "vdd", GROUND: "vss", node: f"node{k}"}
        moves = cell.moves(state.stored, state.inputs)
        for pin, value in zip(cell.inputs, state.inputs):
            nets[pin] = f"{pin.lower()}{k}"
            if pulses is None:
                lines.append(f"V{pin.lower()}{k} {pin.lower()}{k} 0 {vdd * value:g}")
            else:
                # Write the stored value first, then move to the holding vector
                start = vdd * cell.writes[state.stored][cell.inputs.index(pin)]
                at = moves.get(pin, HOLD_AT_S)
                lines.append(f"V{pin.lower()}{k} {pin.lower()}{k} 0 pwl(0 {start:g} {at:g} {start:g} "
                             f"{at + EDGE_S:g} {vdd * value:g})")
        lines += [f"X{k} {connection(subcircuit, node, nets)} {cell.name}_held", f"Cload{k} out{k} 0 {LOAD_F:g}"]
        if pulses is None:
            lines.append(f"Vprobe{k} node{k} 0 dc {rail:g} ac 1")
        else:
            # Pull a node that holds 1 down and push one that holds 0 up
            ends = f"node{k} 0" if state.stored else f"0 node{k}"
            flat = WIDTH_S - EDGE_S
            lines.append(f"Idisturb{k} {ends} pulse(0 {pulses[k]:.6g} {PULSE_AT_S:g} {EDGE_S:g} {EDGE_S:g} {flat:g} 1)")
    lines += ["", ".control", "set num_threads=1"]
    lines += analysis
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_deck(cell, subcircuit, node, header, vdd):
    # Force each node to its rail through an AC probe, so Im(Y)/omega is its capacitance with the cell held
    count = len(states(cell))
    analysis = [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    analysis += [f"let cnode{k} = -imag(i(vprobe{k}))/(2*pi*real(frequency))" for k in range(count)]
    analysis += [f"print cnode{k}" for k in range(count)]
    return held_deck(cell, subcircuit, node, header, vdd, f"{cell.name} state node capacitance", analysis)


def disturbance_deck(cell, subcircuit, node, header, vdd, pulses):
    count = len(states(cell))
    vectors = " ".join(f"v(node{k}) v(out{k})" for k in range(count))
    analysis = [f"tran {STEP_S / 2:g} {STOP_S:g} 0 {STEP_S:g}", "set wr_singlescale", "set wr_vecnames",
                "option numdgt=7", f"wrdata hold.dat {vectors}"]
    return held_deck(cell, subcircuit, node, header, vdd, f"{cell.name} hold disturbance", analysis, pulses)


def plausible_capacitance(state, capacitance):
    # Reject what no single-height cell node can have, which means the probe missed the node
    if not 0.1e-15 <= capacitance <= 1e-12:
        raise BenchError(f"{state.label}: state node capacitance {capacitance:.3g} F is not plausible")
    return capacitance


def pulse_current(capacitance, vdd):
    # The trapezoid carries its peak current for its width at half height
    return capacitance * vdd / 2 / WIDTH_S


# Waveform figures

def read_waveforms(text, count, source="hold.dat"):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise BenchError(f"{source}: empty")
    names = [name.lower() for name in rows[0]]
    wanted = ["time"] + [f"{kind}({net}{k})" for k in range(count) for kind, net in (("v", "node"), ("v", "out"))]
    if names != wanted:
        raise BenchError(f"{source}: columns {' '.join(names)}, expected {' '.join(wanted)}")
    try:
        data = [[float(word) for word in row] for row in rows[1:]]
    except ValueError as error:
        raise BenchError(f"{source}: garbled row ({error})") from error
    if len(data) < 10 or any(len(row) != len(wanted) for row in data):
        raise BenchError(f"{source}: {len(data)} rows, some of the wrong length")
    if any(not math.isfinite(x) for row in data for x in row):
        raise BenchError(f"{source}: value that is not finite")
    time = [row[0] for row in data]
    return time, [([row[1 + 2 * k] for row in data], [row[2 + 2 * k] for row in data]) for k in range(count)]


def output_error_pct(time, output, rail, vdd, start=PULSE_AT_S):
    distance = max(abs(v - rail) for t, v in zip(time, output) if t >= start)
    return 100.0 * distance / vdd


def recovery_ns(time, node, rail, vdd, start=PULSE_AT_S, band=BAND):
    # Find the last moment the node sits outside its band and interpolate the crossing back in
    limit = band * vdd
    outside = [i for i, (t, v) in enumerate(zip(time, node)) if t >= start and abs(v - rail) > limit]
    if not outside:
        return 0.0
    last = outside[-1]

    # A node still out at the end has not recovered, so give the whole window as a lower bound
    if last == len(time) - 1:
        return (time[-1] - start) * 1e9
    before, after = abs(node[last] - rail) - limit, abs(node[last + 1] - rail) - limit
    crossing = time[last] + (time[last + 1] - time[last]) * before / (before - after)
    return (crossing - start) * 1e9


def settled(time, node, output, rail, vdd, start=PULSE_AT_S, band=BAND):
    # Check the written value held before the pulse
    index = max(i for i, t in enumerate(time) if t <= start)
    return abs(node[index] - rail) <= band * vdd and abs(output[index] - (vdd - rail)) <= band * vdd


def worst(outcomes, figure):
    if not outcomes:
        raise BenchError("no state was measured")
    return max(outcomes, key=lambda outcome: getattr(outcome, figure))


# Bench

def load_cell(cell, netlist_path, header_path):
    # Read the supply, the cell's subcircuit and its state node
    try:
        netlist_text = Path(netlist_path).read_text()
        header_text = Path(header_path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {error.filename} ({error.strerror})") from error
    vdd = header_vdd(header_text, str(header_path))
    subcircuit = cell_subcircuit(netlist_text, cell.name, str(netlist_path))
    return vdd, subcircuit, state_node(subcircuit, cell.output)


def measure(name, netlist_path, header_path, folder, progress=print):
    cell = cell_named(name)
    header_path, folder = Path(header_path), Path(folder)
    vdd, subcircuit, node = load_cell(cell, netlist_path, header_path)
    progress(f"hold: {cell.name} state node {node}, vdd {vdd:g} V")

    # Measure the node capacitance of each held state
    count = len(states(cell))
    values = simulate(capacitance_deck(cell, subcircuit, node, header_path.resolve(), vdd), folder, "capacitance",
                      [f"cnode{k}" for k in range(count)])
    capacitances = [values[f"cnode{k}"] for k in range(count)]
    for state, capacitance in zip(states(cell), capacitances):
        plausible_capacitance(state, capacitance)

    # Inject the pulses
    pulses = [pulse_current(c, vdd) for c in capacitances]
    simulate(disturbance_deck(cell, subcircuit, node, header_path.resolve(), vdd, pulses), folder, "disturbance")
    try:
        text = (folder / "hold.dat").read_text()
    except OSError as error:
        raise BenchError(f"ngspice wrote no waveforms ({error.strerror})") from error
    time, waves = read_waveforms(text, count, str(folder / "hold.dat"))

    outcomes = []
    for state, capacitance, (node_wave, out_wave) in zip(states(cell), capacitances, waves):
        rail = vdd * state.stored
        # A cell that loses its value before the pulse is a measured miss, not a bench failure
        if not settled(time, node_wave, out_wave, rail, vdd):
            progress(f"hold: {state.label}: the cell was off its written value before the pulse")
        outcome = Outcome(state, capacitance, output_error_pct(time, out_wave, vdd - rail, vdd),
                          recovery_ns(time, node_wave, rail, vdd))
        if abs(node_wave[-1] - rail) > BAND * vdd:
            progress(f"hold: {state.label}: the node had not recovered when the run ended")
        progress(f"hold: {state.label}: node {capacitance * 1e15:.3f} fF, charge {capacitance * vdd / 2 * 1e15:.3f} fC, "
                 f"output error {outcome.output_error_pct:.2f} %, recovery {outcome.recovery_ns:.3f} ns")
        outcomes.append(outcome)
    return outcomes


def bench_paths():
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff")
    return os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_DIR"]


def main(argv=None):
    def progress(text):
        print(text, file=sys.stderr, flush=True)

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not re.fullmatch(r"\w+", argv[0]):
        print("usage: python3 benches/hold.py CELL", file=sys.stderr)
        return 2
    try:
        outcomes = measure(argv[0], *bench_paths(), progress=progress)
    except BenchError as error:
        print(f"hold bench failed: {error}", file=sys.stderr)
        return 1
    error, recovery = worst(outcomes, "output_error_pct"), worst(outcomes, "recovery_ns")
    progress(f"hold: worst output error at {error.state.label}, worst recovery at {recovery.state.label}")
    print(f"output_error_pct = {error.output_error_pct:.4g}")
    print(f"recovery_ns = {recovery.recovery_ns:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
