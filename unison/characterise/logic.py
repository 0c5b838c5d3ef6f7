# Cell function from the production rules

import copy
from collections import deque
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from ..prs import ROOT, And, Literal, Not, Or, parse_file
from . import CharacteriseError

# Most inputs and nodes, so that at most 2**12 assignments are tried
MAX_SIGNALS = 12


@dataclass(frozen=True)
class State:
    vector: tuple
    nodes: tuple


@dataclass(frozen=True)
class Move:
    before: State
    pin: str
    after: State


@dataclass(frozen=True)
class Latch:
    enable: str
    data: str
    active: int

    @property
    def enable_text(self):
        return self.enable if self.active else f"!{self.enable}"


@dataclass(frozen=True)
class ClockGate:
    clock: str
    enable: str


def evaluate(guard, values):
    if isinstance(guard, Literal):
        return values[guard.name] != guard.negated
    if isinstance(guard, Not):
        return not evaluate(guard.term, values)
    if isinstance(guard, And):
        return all(evaluate(term, values) for term in guard.terms)
    if isinstance(guard, Or):
        return any(evaluate(term, values) for term in guard.terms)
    raise CharacteriseError(f"unknown guard {guard!r}")


class Logic:
    def __init__(self, cell):
        self.name = cell.name
        self.inputs = tuple(cell.inputs)
        self.nodes = tuple(cell.nodes)
        if len(cell.outputs) != 1:
            raise CharacteriseError(f"{self.name}: {len(cell.outputs)} outputs; the characteriser takes cells of one")
        self.output = cell.outputs[0]
        if len(self.inputs) + len(self.nodes) > MAX_SIGNALS:
            raise CharacteriseError(f"{self.name}: more than {MAX_SIGNALS} inputs and nodes")

        # pull-up and pull-down guard of each node
        self.pulls = {node: {} for node in self.nodes}
        for rule in cell.rules:
            self.pulls[rule.node][rule.direction] = rule.guard
        for node, pulls in self.pulls.items():
            if set(pulls) != {"+", "-"}:
                raise CharacteriseError(f"{self.name}: node {node} needs one pull-up and one pull-down rule")

        self.start = self._power_up()
        self.states = self._reachable()

    def named(self, name):
        # Give the same function to another subcircuit with the same ports, such as a kit cell
        if name == self.name:
            return self
        other = copy.copy(self)
        other.name = name
        return other

    def output_of(self, state):
        return state.nodes[self.nodes.index(self.output)]

    def levels(self, state):
        return dict(zip(self.inputs, state.vector)) | {self.output: self.output_of(state)}

    def text(self, state):
        return " ".join(f"{name}={level}" for name, level in self.levels(state).items())

    def when(self, state):
        return "&".join(("" if level else "!") + name for name, level in self.levels(state).items())

    # Settling

    def settle(self, vector, nodes):
        values = dict(zip(self.inputs, vector)) | dict(zip(self.nodes, nodes))
        for _ in range(2 * len(self.nodes) + 1):
            changed = False
            for node in self.nodes:
                up = evaluate(self.pulls[node]["+"], values)
                down = evaluate(self.pulls[node]["-"], values)
                if up and down:
                    raise CharacteriseError(f"{self.name}: {node} is pulled both ways with "
                                            + " ".join(f"{p}={v}" for p, v in zip(self.inputs, vector)))
                level = 1 if up else 0 if down else values[node]
                if level != values[node]:
                    values[node], changed = level, True
            if not changed:
                return tuple(values[node] for node in self.nodes)
        raise CharacteriseError(f"{self.name}: the nodes do not settle with "
                                + " ".join(f"{p}={v}" for p, v in zip(self.inputs, vector)))

    def stable(self, vector):
        return [State(vector, nodes) for nodes in product((0, 1), repeat=len(self.nodes))
                if self.settle(vector, nodes) == nodes]

    def _power_up(self):
        # Start from the first vector that leaves the nodes one way to settle
        for vector in product((0, 1), repeat=len(self.inputs)):
            found = self.stable(vector)
            if len(found) == 1:
                return found[0]
        raise CharacteriseError(f"{self.name}: no input vector sets every node")

    def moves(self, state):
        found = []
        for at, pin in enumerate(self.inputs):
            vector = state.vector[:at] + (1 - state.vector[at],) + state.vector[at + 1:]
            found.append(Move(state, pin, State(vector, self.settle(vector, state.nodes))))
        return found

    def _reachable(self):
        seen, queue = [self.start], deque([self.start])
        while queue:
            for move in self.moves(queue.popleft()):
                if move.after not in seen:
                    seen.append(move.after)
                    queue.append(move.after)
        return seen

    # Arcs and routes

    def switches(self, move):
        return self.output_of(move.before) != self.output_of(move.after)

    def arcs(self):
        # Group the output-switching moves by input pin and output edge; each move is one side state
        found = {}
        for state in self.states:
            for move in self.moves(state):
                if self.switches(move):
                    found.setdefault((move.pin, self.output_of(move.after)), []).append(move)
        return dict(sorted(found.items(), key=lambda item: (self.inputs.index(item[0][0]), -item[0][1])))

    def all_moves(self):
        return [move for state in self.states for move in self.moves(state)]

    def tour(self, wanted):
        # Walk from power-up through every wanted move, taking the nearest one next
        left, state, walk = list(wanted), self.start, []
        while left:
            route = self._route(state, left)
            if route is None:
                raise CharacteriseError(f"{self.name}: no way from {self.text(state)} to the moves still wanted")
            walk += route
            left = [move for move in left if move not in route]
            state = route[-1].after
        return walk

    def route_to(self, goal):
        if goal == self.start:
            return []
        route = self._route(self.start, [move for state in self.states for move in self.moves(state)
                                         if move.after == goal])
        if route is None:
            raise CharacteriseError(f"{self.name}: no way from power-up to {self.text(goal)}")
        return route

    def _route(self, state, wanted):
        routes, queue = {state: []}, deque([state])
        while queue:
            here = queue.popleft()
            for move in self.moves(here):
                route = routes[here] + [move]
                if move in wanted:
                    return route
                if move.after not in routes:
                    routes[move.after] = route
                    queue.append(move.after)
        return None

    # Liberty forms

    def outputs_with(self, vector):
        return sorted({self.output_of(state) for state in self.states if state.vector == vector})

    @property
    def stores(self):
        return any(len(self.outputs_with(state.vector)) > 1 for state in self.states)

    def function(self):
        terms = []
        for vector in product((0, 1), repeat=len(self.inputs)):
            if self.outputs_with(vector) == [1]:
                terms.append("&".join(("" if level else "!") + pin for pin, level in zip(self.inputs, vector)))
        if not terms:
            return "0"
        return "|".join(f"({term})" if len(terms) > 1 and "&" in term else term for term in terms)

    def latch(self):
        # A latch follows its data while the enable is at its active level, and holds both levels otherwise
        if len(self.inputs) != 2:
            return None
        for enable, data in (self.inputs, self.inputs[::-1]):
            at, data_at = self.inputs.index(enable), self.inputs.index(data)
            for active in (1, 0):
                open_states = [state for state in self.states if state.vector[at] == active]
                shut_states = [state for state in self.states if state.vector[at] != active]
                follows = all(self.output_of(state) == state.vector[data_at] for state in open_states)
                holds = all(len(self.outputs_with(state.vector)) == 2 for state in shut_states)
                still = not any(self.switches(move) for state in shut_states for move in self.moves(state)
                                if move.pin == data)
                if open_states and shut_states and follows and holds and still:
                    return Latch(enable, data, active)
        return None

    def clock_gate(self):
        # The output is the clock and'd with the enable that was latched while the clock was low
        if len(self.inputs) != 2:
            return None
        for clock, enable in (self.inputs, self.inputs[::-1]):
            at, enable_at = self.inputs.index(clock), self.inputs.index(enable)
            low = [state for state in self.states if state.vector[at] == 0]
            high = [state for state in self.states if state.vector[at] == 1]
            quiet = all(self.output_of(state) == 0 for state in low)
            holds = all(len(self.outputs_with(state.vector)) == 2 for state in high)
            still = not any(self.switches(move) for state in self.states for move in self.moves(state)
                            if move.pin == enable)
            passes = all(self.output_of(move.after) == state.vector[enable_at] for state in low
                         for move in self.moves(state) if move.pin == clock)
            if low and high and quiet and holds and still and passes:
                return ClockGate(clock, enable)
        return None

    def closing(self):
        # The latch whose closing edge the setup and hold searches measure against
        latch = self.latch()
        if latch:
            return latch
        gate = self.clock_gate()
        if gate:
            return Latch(gate.clock, gate.enable, 0)
        return None

    def statetable(self):
        # A vector with both output levels reachable must hold what the output had before
        for move in self.all_moves():
            if len(self.outputs_with(move.after.vector)) > 1 and self.switches(move):
                raise CharacteriseError(f"{self.name}: {move.pin} from {self.text(move.before)} moves the output "
                                        "of a holding vector, which a statetable cannot state")
        rows = []
        for vector in product((0, 1), repeat=len(self.inputs)):
            levels = self.outputs_with(vector)
            if not levels:
                continue
            inputs = " ".join("H" if level else "L" for level in vector)
            rows.append(f"{inputs} : - : {'N' if len(levels) > 1 else 'H' if levels[0] else 'L'}")
        return rows


def load(name, root=ROOT):
    path = Path(root) / "cells" / f"{name}.prs"
    if not path.is_file():
        raise CharacteriseError(f"{name}: no cell source cells/{name}.prs")
    cell = parse_file(path)
    if not cell.outputs:
        raise CharacteriseError(f"{name}: kind {cell.kind} has no logic to characterise")
    return Logic(cell)
