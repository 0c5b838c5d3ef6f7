# Transistor netlist

from dataclasses import dataclass, field
from itertools import count

from .checks import feedback_cut, nnf, state_holding
from .prs import RAILS, And, Literal, Or, SourceError
from .template import TemplateError

KEEPER_KEYS = ("width_units", "nmos_depth", "pmos_depth")


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width_um: float | None
    length_um: float | None
    model: str


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    source: str = ""


def build_netlist(cell, template):
    if cell.kind != "logic":
        return Netlist(cell.name, list(RAILS), source=cell.source)

    sizes = template["devices"]
    keeper = _keeper_sizes(template)
    netlist = Netlist(cell.name, cell.outputs + cell.inputs + list(RAILS), [],
                      list(cell.inputs), list(cell.outputs), cell.source)
    counts = {"nmos": 0, "pmos": 0}
    signals = set(cell.signals)

    for node in cell.nodes:
        rules = sorted((r for r in cell.rules if r.node == node), key=lambda r: r.direction != "-")
        for rule in rules:
            kind = "nmos" if rule.direction == "-" else "pmos"
            rail = "VSS" if kind == "nmos" else "VDD"
            stack = count()

            def place(expr, top, bottom):
                if isinstance(expr, Literal):
                    if expr.negated != (kind == "pmos"):
                        raise SourceError(cell.path, rule.line, f"literal {expr} cannot be built in the {kind} network of {node}")
                    units = expr.width or sizes[f"default_{kind}_units"]
                    name = f"M{kind[0].upper()}{counts[kind]}"
                    counts[kind] += 1
                    netlist.devices.append(Device(name, kind, top, expr.name, bottom, rail,
                                                  round(units * sizes["width_unit_um"], 6),
                                                  sizes["length_um"], sizes[f"{kind}_model"]))
                elif isinstance(expr, Or):
                    for term in expr.terms:
                        place(term, top, bottom)
                else:
                    # Name the nets between stacked devices after the node so that they stay stable from run to run
                    nets = [top] + [f"{node}_{kind[0]}{next(stack)}" for _ in expr.terms[1:]] + [bottom]
                    for net in nets[1:-1]:
                        if net in signals:
                            raise SourceError(cell.path, rule.line, f"stack net {net} clashes with signal {net}")
                    for term, upper, lower in zip(expr.terms, nets, nets[1:]):
                        place(term, upper, lower)

            place(nnf(rule.guard), node, rail)

    # staticizers after the main networks
    def add(kind, drain, gate, source, units):
        name = f"M{kind[0].upper()}{counts[kind]}"
        counts[kind] += 1
        netlist.devices.append(Device(name, kind, drain, gate, source, "VSS" if kind == "nmos" else "VDD",
                                      round(units * sizes["width_unit_um"], 6), sizes["length_um"],
                                      sizes[f"{kind}_model"]))

    combinational = _combinational_nodes(cell)
    for node in _kept_nodes(cell):
        inverse = _inverse(cell, node)
        line = min((rule.line for rule in cell.rules if rule.node == node), default=cell.line)
        if inverse is None:
            raise SourceError(cell.path, combinational.get(node, line),
                              f"state-holding node {node} has no inverter to feed its staticizer")

        for kind, rail in (("nmos", "VSS"), ("pmos", "VDD")):
            if node in combinational:
                gates = _feedback_gates(cell, node, inverse, kind, combinational[node])
                suffix = "f"

                # The load on an output pin would slow the feedback that a write leaves behind
                if inverse in cell.outputs:
                    raise SourceError(cell.path, combinational[node],
                                      f"the combinational feedback of {node} would take output {inverse}, whose "
                                      f"load delays it; add an inner inverter of {node}")
            else:
                gates = [inverse] * keeper[f"{kind}_depth"]
                suffix = "k"
            nets = [node] + [f"{node}_{suffix}{kind[0]}{i}" for i in range(len(gates) - 1)] + [rail]
            for net in nets[1:-1]:
                if net in signals:
                    raise SourceError(cell.path, line, f"staticizer net {net} clashes with signal {net}")
            for gate, upper, lower in zip(gates, nets, nets[1:]):
                add(kind, upper, gate, lower, keeper["width_units"])
    return netlist


def _keeper_sizes(template):
    table = template.get("staticizer")
    if not isinstance(table, dict):
        raise TemplateError("template table [staticizer] missing")
    for key in KEEPER_KEYS:
        value = table.get(key)
        if value is None:
            raise TemplateError(f"template [staticizer] {key} missing")
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise TemplateError(f"template [staticizer] {key} = {value!r} is not a whole number of 1 or more")
    return table


def _combinational_nodes(cell):
    # Nodes whose rules ask for combinational feedback; only a state-holding node takes it
    asked = {}
    for rule in cell.rules:
        if rule.attributes.get("comb"):
            asked.setdefault(rule.node, rule.line)
    held = set(state_holding(cell))
    for node, line in asked.items():
        if node not in held:
            raise SourceError(cell.path, line, f"node {node} holds no state, so it takes no combinational feedback")
    return asked


def _feedback_gates(cell, node, inverse, kind, line):
    # Cut the feedback next to the node, with the inverse's device next to the rail
    cut = feedback_cut(cell, node, kind, avoid=(inverse,))
    if cut is None:
        guard = "pull-up" if kind == "nmos" else "pull-down"
        raise SourceError(cell.path, line, f"no set of literals cuts the {kind} feedback of {node} whenever its "
                                           f"{guard} guard holds and keeps it on in every holding state")
    return [literal.name for literal in cut] + [inverse]


def _kept_nodes(cell):
    off = {rule.node for rule in cell.rules if rule.attributes.get("keeper") == 0}
    return [node for node in state_holding(cell) if node not in off]


def _inverse(cell, node):
    # Take the first node whose pull-down is the plain literal of node and whose pull-up is its negation,
    # an inner node ahead of an output pin
    found = []
    for other in cell.nodes:
        guards = {rule.direction: nnf(rule.guard) for rule in cell.rules if rule.node == other}
        down, up = guards.get("-"), guards.get("+")
        if (isinstance(down, Literal) and isinstance(up, Literal)
                and (down.name, down.negated, up.name, up.negated) == (node, False, node, True)):
            found.append(other)
    return min(found, key=lambda other: other in cell.outputs, default=None)
