# Stability check

import argparse
import sys
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from .formats import spice
from .kit import RAILS
from .prs import KINDS, ROOT, SourceError, display_path, parse_file

# Most inputs and nodes one netlist may hold, so that at most 2**12 assignments are tried
MAX_SIGNALS = 12

SUPPLY, GROUND = RAILS
RAIL_VALUE = {SUPPLY: 1, GROUND: 0}
RAIL_KIND = {SUPPLY: "pmos", GROUND: "nmos"}
NONE, WEAK, FULL = 0, 1, 2
FLOATS, FIGHTS, UNSETTLED = "FLOATS", "FIGHTS", "UNSETTLED"

# Failures named on one output line
SHOWN_FAILURES = 4


class StabilityError(Exception):
    pass


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    pins: dict | None


@dataclass(eq=False)
class Switch:
    names: list
    kind: str
    gate: str
    ends: tuple
    weak: bool = False

    def other(self, net):
        return self.ends[1] if self.ends[0] == net else self.ends[0]

    def conducts(self, values):
        return values[self.gate] == (1 if self.kind == "nmos" else 0)


@dataclass
class Result:
    cell: str
    path: str
    passed: bool
    message: str
    loop: list = field(default_factory=list)
    settled: list = field(default_factory=list)
    weak: list = field(default_factory=list)
    held: list = field(default_factory=list)


# Netlist reader

def read_netlist(path):
    # Read the one subcircuit, and refuse whatever the switch model cannot hold
    try:
        netlist = spice.read(path)
        subcircuit = netlist.only()
        transistors = {device.name: device for device in subcircuit.transistors()}
    except spice.SpiceError as error:
        raise StabilityError(_reason(error, path)) from error

    def fail(number, reason):
        raise StabilityError(f"line {number}: {reason}")

    for number, statement in netlist.directives:
        fail(number, f"'{statement.split()[0]}' outside .SUBCKT")

    devices, joins = [], []
    for element in subcircuit.elements:
        if element.letter in "mx":
            device = transistors.get(element.name)
            if device is None:
                fail(element.line, f"model {element.words[-1]} of {element.name} is neither nmos nor pmos")
            devices.append((device.name, device.kind, device.drain, device.gate, device.source, device.bulk))
        elif element.letter == "r":
            joins.append((element.line, element.words[0], element.words[1]))
        elif element.letter != "c":
            fail(element.line, f"unsupported statement '{element.name}'")
    return Netlist(subcircuit.name, subcircuit.ports, _joined(devices, joins, set(subcircuit.ports), fail),
                   subcircuit.pins)


def _reason(error, path):
    # Drop the path, which the result line already shows, and name the line as the other failures do
    text = str(error).removeprefix(f"{Path(path)}:").strip()
    number, colon, reason = text.partition(": ")
    return f"line {number}: {reason}" if colon and number.isdigit() else text


def _joined(devices, joins, ports, fail):
    # Merge the nets on either side of each resistor, keeping a port's name where there is one
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for number, first, second in joins:
        first, second = find(first), find(second)
        if first == second:
            continue
        if first in ports and second in ports:
            fail(number, f"resistor joins ports {first} and {second}")
        if second in ports or (first not in ports and second < first):
            first, second = second, first
        parent[second] = first
    return [(name, kind, find(drain), find(gate), find(source), find(bulk))
            for name, kind, drain, gate, source, bulk in devices]


def read_pins(cdl_path):
    netlist = read_netlist(cdl_path)
    if netlist.pins is None:
        raise StabilityError("no *.PININFO line")
    return netlist.name, netlist.pins


# Switch-level circuit

class Circuit:
    def __init__(self, netlist, pins):
        if set(pins) != set(netlist.ports):
            raise StabilityError(f"ports {' '.join(netlist.ports)} differ from the pins "
                                 f"{' '.join(pins)} of the cell's CDL")
        supplies = sorted(pin for pin, direction in pins.items() if direction == "B")
        if supplies != sorted(RAILS):
            raise StabilityError(f"supply pins {' '.join(supplies) or 'none'} are not {' and '.join(RAILS)}")
        self.inputs = [pin for pin, direction in pins.items() if direction == "I"]
        self.outputs = [pin for pin, direction in pins.items() if direction == "O"]
        self.ports = set(pins)

        # count every use of a net, dummies and bulks too
        self.uses, gates, order = {}, set(), []
        for name, kind, drain, gate, source, bulk in netlist.devices:
            gates.add(gate)
            for net in (drain, gate, source, bulk):
                self.uses[net] = self.uses.get(net, 0) + 1
                if net not in order:
                    order.append(net)

        # Merge parallel fingers into one switch, and drop dummies whose channel is shorted
        switches = {}
        for name, kind, drain, gate, source, bulk in netlist.devices:
            if drain == source:
                continue
            key = (kind, gate, frozenset((drain, source)))
            if key in switches:
                switches[key].names.append(name)
            else:
                switches[key] = Switch([name], kind, gate, (drain, source))
        self.switches = list(switches.values())
        self.at = {}
        for switch in self.switches:
            for net in switch.ends:
                self.at.setdefault(net, []).append(switch)

        # nodes are the outputs and the nets that drive a gate
        internal = [net for net in order if net in gates and net not in self.ports]
        self.nodes = internal + self.outputs
        self.inner = {net for net in order if net not in gates and net not in self.ports}
        signals = len(self.inputs) + len(self.nodes)
        if signals > MAX_SIGNALS:
            raise StabilityError(f"{signals} inputs and nodes exceed the limit of {MAX_SIGNALS}")

        self._mark_staticizers()
        self.depends = {node: self._gates_near(node) & set(self.nodes) for node in self.nodes}
        self.loop = [node for node in self.nodes if node in self._closure(node)]
        self.order = self._settling_order()

    # staticizers

    def _mark_staticizers(self):
        for node in self.nodes:
            for first in self.at.get(node, []):
                chain = self._chain(node, first)
                if chain:
                    for switch in chain:
                        switch.weak = True

    def _chain(self, node, first):
        # Walk a series stack from the node to a rail through nets that carry the stack alone
        gate, chain, net = first.gate, [first], first.other(node)
        if gate == node or gate not in self.nodes:
            return None
        while net not in RAILS:
            if not self._chain_net(net) or len(chain) > len(self.switches):
                return None
            following = next(s for s in self.at[net] if s is not chain[-1])
            if following.gate != gate:
                return None
            chain.append(following)
            net = following.other(net)
        if any(switch.kind != RAIL_KIND[net] for switch in chain):
            return None
        return chain if self._inverts(gate, node) else None

    def _chain_net(self, net):
        if net not in self.inner or len(self.at.get(net, [])) != 2:
            return False
        return self.uses[net] == sum(len(switch.names) for switch in self.at[net])

    def _inverts(self, output, input_):
        # collect the switches between the output and the rails through inner nets
        group, nets, stack = set(), {output}, [output]
        while stack:
            net = stack.pop()
            for switch in self.at.get(net, []):
                if id(switch) in group:
                    continue
                group.add(id(switch))
                if switch.gate != input_:
                    return False
                far = switch.other(net)
                if far in RAILS or far in nets:
                    continue
                if far not in self.inner:
                    return False
                nets.add(far)
                stack.append(far)
        if not group:
            return False

        # each input value must pull the output to the opposite rail alone
        members = {switch for switch in self.switches if id(switch) in group}
        for value in (0, 1):
            reached = self._reach(output, {input_: value}, members)
            if reached != {RAILS[value]}:
                return False
        return True

    def _reach(self, start, values, members):
        reached, seen, stack = set(), {start}, [start]
        while stack:
            net = stack.pop()
            for switch in self.at.get(net, []):
                if switch not in members or not switch.conducts(values):
                    continue
                far = switch.other(net)
                if far in RAILS:
                    reached.add(far)
                elif far not in seen:
                    seen.add(far)
                    stack.append(far)
        return reached

    # dependency graph

    def _gates_near(self, node):
        # Gather the gates of every switch whose channel reaches the node short of a port or rail
        gates, seen, stack = set(), {node}, [node]
        while stack:
            net = stack.pop()
            for switch in self.at.get(net, []):
                gates.add(switch.gate)
                far = switch.other(net)
                if far not in seen and far not in self.ports:
                    seen.add(far)
                    stack.append(far)
        return gates

    def _closure(self, node):
        found, stack = set(), [node]
        while stack:
            for source in self.depends[stack.pop()]:
                if source not in found:
                    found.add(source)
                    stack.append(source)
        return found

    def _settling_order(self):
        order, done = [], set(self.loop)

        def visit(node):
            if node in done:
                return
            done.add(node)
            for source in sorted(self.depends[node], key=self.nodes.index):
                visit(source)
            order.append(node)

        for node in self.nodes:
            visit(node)
        return order

    # drive

    def drive(self, node, values):
        # Find the strongest conducting path to each rail. Paths stop at ports but run on through internal
        # nodes, because a stack net that also drives a gate still carries the stack's current.
        best = {rail: NONE for rail in RAILS}
        seen, stack = {node: FULL}, [(node, FULL)]
        while stack:
            net, strength = stack.pop()
            for switch in self.at.get(net, []):
                if not switch.conducts(values):
                    continue
                far = switch.other(net)
                level = min(strength, WEAK if switch.weak else FULL)
                if far in RAILS:
                    best[far] = max(best[far], level)
                elif far not in self.ports and seen.get(far, NONE) < level:
                    seen[far] = level
                    stack.append((far, level))
        return best[SUPPLY], best[GROUND]


def resolve(up, down):
    if up == down:
        return FLOATS if up == NONE else FIGHTS
    return 1 if up > down else 0


# Analysis

def analyse(netlist, pins):
    circuit = Circuit(netlist, pins)
    names = circuit.inputs + circuit.nodes
    base = dict(RAIL_VALUE)
    failures, settled, unsettled = {}, [], []

    def state(values):
        return " ".join(f"{name}={values[name]}" for name in names)

    def settle(index, values, faults):
        if index == len(circuit.order):
            yield dict(values), list(faults)
            return
        node = circuit.order[index]
        value = resolve(*circuit.drive(node, values))
        if value in (0, 1):
            values[node] = value
            yield from settle(index + 1, values, faults)
            return

        # Try both values of a node that floats or fights, so that the nodes after it still settle
        for guess in (0, 1):
            values[node] = guess
            faults.append((value, node))
            yield from settle(index + 1, values, faults)
            faults.pop()

    for vector in product((0, 1), repeat=len(circuit.inputs)):
        found = False
        for held in product((0, 1), repeat=len(circuit.loop)):
            start = {**base, **dict(zip(circuit.inputs, vector)), **dict(zip(circuit.loop, held))}
            for values, faults in settle(0, start, []):
                # skip assignments that a driven loop node contradicts
                outcome = [(resolve(*circuit.drive(node, values)), node) for node in circuit.loop]
                if any(value in (0, 1) and value != values[node] for value, node in outcome):
                    continue
                found = True
                settled.append(values)
                for value, node in faults + outcome:
                    if value in (FLOATS, FIGHTS):
                        failures.setdefault((value, node), state(values))
        if not found:
            inputs = " ".join(f"{name}={bit}" for name, bit in zip(circuit.inputs, vector))
            unsettled.append(f"nodes {' '.join(circuit.loop)} {UNSETTLED}, no settled state "
                             f"for inputs {inputs or 'none'}")

    messages = [f"node {node} {kind} in state {text}" for (kind, node), text in failures.items()] + unsettled
    weak = sorted(name for switch in circuit.switches if switch.weak for name in switch.names)
    return circuit, messages, settled, weak


def held_nodes(circuit, settled):
    # Name the nodes that settle at both values under one input vector
    values = {}
    for state in settled:
        vector = tuple(state[name] for name in circuit.inputs)
        for node in circuit.nodes:
            values.setdefault(node, {}).setdefault(vector, set()).add(state[node])
    return [node for node in circuit.nodes if any(len(found) == 2 for found in values.get(node, {}).values())]


def check_netlist(path, pins=None, cell=None):
    shown = display_path(path)
    label = f"{cell or Path(path).stem} {shown}"
    try:
        netlist = read_netlist(path)
        if pins is None:
            if netlist.pins is None:
                raise StabilityError("no *.PININFO line")
            pins = netlist.pins
        if cell is not None and netlist.name != cell:
            raise StabilityError(f".SUBCKT {netlist.name} is not cell {cell}")
        if not netlist.devices and all(direction == "B" for direction in pins.values()):
            return Result(cell or netlist.name, shown, True, f"{label}: pass, no devices to check")
        circuit, messages, settled, weak = analyse(netlist, pins)
    except StabilityError as error:
        return Result(cell or Path(path).stem, shown, False, f"{label}: cannot check, {error}")

    held = held_nodes(circuit, settled)
    result = Result(cell or netlist.name, shown, not messages, "", circuit.loop, settled, weak, held)
    if messages:
        extra = len(messages) - SHOWN_FAILURES
        result.message = f"{label}: " + "; ".join(messages[:SHOWN_FAILURES]) + (
            f"; and {extra} more" if extra > 0 else "")
    else:
        loop = " ".join(circuit.loop) or "none"
        result.message = (f"{label}: pass, {len(settled)} settled states, loop nodes {loop}, "
                          f"held nodes {' '.join(held) or 'none'}, {len(weak)} weak-feedback devices")
    return result


# Cells

def netlist_paths(name, root=ROOT):
    return (root / "build" / "views" / "cdl" / f"{name}.cdl",
            root / "build" / "extracted" / f"{name}.spice")


def check_cell(name, root=ROOT):
    source = root / "cells" / f"{name}.prs"
    cdl, extracted = netlist_paths(name, root)
    try:
        parsed = parse_file(source)
    except SourceError as error:
        return [Result(name, display_path(source), False, f"{name} {display_path(source)}: cannot check, {error}")]
    kind = parsed.kind

    # Check the CDL of a cell that no back end draws yet, and say that its extracted netlist is not checked
    if parsed.layout == "none":
        result = check_netlist(cdl, cell=name)
        if result.passed:
            result.message += f"; extracted netlist not checked, the cell is not drawn ({parsed.layout_reason})"
        return [result]

    # Check the CDL alone for a cell without devices, which is never extracted
    if kind in KINDS:
        result = check_netlist(cdl, cell=name)
        if result.passed and "no devices" not in result.message:
            result.passed = False
            result.message = f"{name} {result.path}: cannot check, a {kind} cell holds devices but is not extracted"
        elif result.passed:
            result.message += f" (kind {kind}, not extracted)"
        return [result]

    results = [check_netlist(cdl, cell=name)]
    try:
        pins = read_pins(cdl)[1]
    except StabilityError as error:
        shown = display_path(extracted)
        results.append(Result(name, shown, False, f"{name} {shown}: cannot check, no pins from the CDL ({error})"))
        return results
    results.append(check_netlist(extracted, pins, cell=name))
    return results


def cell_names(root=ROOT):
    return sorted(path.stem for path in (root / "cells").glob("*.prs"))


def extractable(root=ROOT):
    # List the cells with devices, and fail for any cell source without a layout
    names, missing = [], []
    for name in cell_names(root):
        parsed = parse_file(root / "cells" / f"{name}.prs")
        kind = parsed.kind
        if parsed.layout == "none":
            print(f"{name}: not extracted, the cell is not drawn ({parsed.layout_reason})", file=sys.stderr)
        elif not (root / "build" / "gds" / f"{name}.gds").is_file():
            missing.append(name)
        elif kind not in KINDS:
            names.append(name)
    return names, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m unison.stability",
                                     description="Switch-level stability check of the emitted and extracted netlists.")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every source in cells/)")
    parser.add_argument("--extractable", action="store_true",
                        help="print the cells to extract and fail if a cell source has no GDS")
    args = parser.parse_args(argv)

    if args.extractable:
        try:
            names, missing = extractable()
        except SourceError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for name in missing:
            print(f"error: {name} has no layout build/gds/{name}.gds to extract", file=sys.stderr)
        print("\n".join(names))
        return 1 if missing else 0

    # check each cell's netlists
    known = cell_names()
    names = args.cells or known
    failed = checked = 0
    for name in names:
        if name not in known:
            print(f"{name}: cannot check, no source cells/{name}.prs")
            failed += 1
            continue
        for result in check_cell(name):
            print(result.message, flush=True)
            checked += 1
            failed += not result.passed
    print(f"stability: {checked} netlists checked, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
