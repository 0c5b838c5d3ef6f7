# Front end checks

from collections import deque
from dataclasses import replace
from itertools import combinations

from .prs import And, Literal, Not, Or, SourceError, literals_of, signals_of

# Largest cell whose reachable states are enumerated (2**14 states)
MAX_SIGNALS = 14


def nnf(expr, negate=False):
    if isinstance(expr, Literal):
        return Literal(expr.name, expr.negated != negate, expr.width)
    if isinstance(expr, Not):
        return nnf(expr.term, not negate)

    # apply De Morgan and flatten nested operators of one kind
    kind = {And: Or, Or: And}[type(expr)] if negate else type(expr)
    terms = []
    for term in expr.terms:
        term = nnf(term, negate)
        terms += term.terms if isinstance(term, kind) else [term]
    return kind(tuple(terms))


def _compile(expr, index):
    if isinstance(expr, Literal):
        bit = f"(s >> {index[expr.name]} & 1)"
        return f"(not {bit})" if expr.negated else bit
    if isinstance(expr, Not):
        return f"(not {_compile(expr.term, index)})"
    joiner = " and " if isinstance(expr, And) else " or "
    return "(" + joiner.join(_compile(term, index) for term in expr.terms) + ")"


def _function(expr, names):
    index = {name: i for i, name in enumerate(names)}
    return eval(f"lambda s: bool({_compile(expr, index)})")


def _local(guards, order):
    names = []
    for guard in guards:
        names += [n for n in signals_of(guard) if n not in names]
    names = [n for n in order if n in names]
    return names, [_function(guard, names) for guard in guards]


def _state(names, state):
    return " ".join(f"{name}={state >> i & 1}" for i, name in enumerate(names))


def _pairs(cell):
    pairs = {}
    for rule in cell.rules:
        pairs.setdefault(rule.node, {}).setdefault(rule.direction, rule)
    return pairs


def state_holding(cell):
    held = []
    pairs = _pairs(cell)
    for node in cell.nodes:
        guards = [rule.guard for rule in pairs.get(node, {}).values()]
        names, functions = _local(guards, cell.signals)
        if any(not any(f(s) for f in functions) for s in range(1 << len(names))):
            held.append(node)
    return held


def check_cell(cell):
    if cell.kind != "logic":
        return cell

    def fail(line, reason):
        raise SourceError(cell.path, line, reason)

    # signals of every rule
    declared = set(cell.inputs) | set(cell.outputs) | {rule.node for rule in cell.rules}
    for rule in cell.rules:
        if rule.node in cell.inputs:
            fail(rule.line, f"rule drives input {rule.node}")
        names = signals_of(rule.guard)
        for name in names:
            if name not in declared:
                fail(rule.line, f"undeclared signal {name}")
        if rule.node in names:
            fail(rule.line, f"guard of {rule.node}{rule.direction} names its own node {rule.node}")

    # one pull-up and one pull-down per node
    pairs = {}
    for rule in cell.rules:
        pair = pairs.setdefault(rule.node, {})
        word = "pull-up" if rule.direction == "+" else "pull-down"
        if rule.direction in pair:
            fail(rule.line, f"node {rule.node} has a second {word} rule (first at line {pair[rule.direction].line})")
        pair[rule.direction] = rule
    for node in cell.nodes:
        pair = pairs.get(node, {})
        for direction, word in (("+", "pull-up"), ("-", "pull-down")):
            if direction not in pair:
                line = next(iter(pair.values())).line if pair else cell.pin_lines[node]
                fail(line, f"node {node} has no {word} rule")

    # negation-normal form and CMOS implementability
    rules = [replace(rule, guard=nnf(rule.guard)) for rule in cell.rules]
    for rule in rules:
        up = rule.direction == "+"
        for literal in literals_of(rule.guard):
            if literal.negated != up:
                kind = "plain" if up else "negated"
                network = "pull-up (PMOS)" if up else "pull-down (NMOS)"
                fail(rule.line, f"{kind} literal {literal.name} in the {network} guard of "
                                f"{rule.node}{rule.direction} is not CMOS-implementable")
    checked = replace(cell, rules=rules)
    _non_interference(checked, fail)
    return checked


def _non_interference(cell, fail):
    pairs = _pairs(cell)
    nodes = cell.nodes
    signals = cell.signals
    line = {node: min(pairs[node]["+"].line, pairs[node]["-"].line) for node in nodes}

    # enumerate each node's guards over the signals they name
    suspects = []
    for node in nodes:
        names, (up, down) = _local([pairs[node]["+"].guard, pairs[node]["-"].guard], signals)
        if any(up(s) and down(s) for s in range(1 << len(names))):
            suspects.append(node)
    if not suspects:
        return
    if len(signals) > MAX_SIGNALS:
        fail(line[suspects[0]], f"guards of {suspects[0]} can both hold and the reachable states of "
                                f"{len(signals)} signals exceed the limit of {MAX_SIGNALS}")

    # repeat over the reachable states
    up = [_function(pairs[node]["+"].guard, signals) for node in nodes]
    down = [_function(pairs[node]["-"].guard, signals) for node in nodes]
    bits = [1 << signals.index(node) for node in nodes]
    inputs = len(cell.inputs)

    def firings(s):
        return [s ^ b for b, u, d in zip(bits, up, down) if (u(s) and not s & b) or (d(s) and s & b)]

    # Start from every settled state, and change an input only once the nodes have settled again
    starts = [s for s in range(1 << len(signals)) if not firings(s)]
    seen, queue = set(starts), deque(starts)
    while queue:
        s = queue.popleft()
        for node, u, d in zip(nodes, up, down):
            if u(s) and d(s):
                fail(line[node], f"guards of {node}+ and {node}- both hold in reachable state "
                                 f"{_state(signals, s)}")
        for successor in firings(s) or [s ^ (1 << i) for i in range(inputs)]:
            if successor not in seen:
                seen.add(successor)
                queue.append(successor)

    # every input vector needs a settled state to start from
    vectors = {s & ((1 << inputs) - 1) for s in starts}
    for vector in range(1 << inputs):
        if vector not in vectors:
            fail(cell.line, f"nodes never settle for inputs {_state(cell.inputs, vector)}")


def settled_states(cell):
    # Every assignment of the signals in which no rule can fire
    signals = cell.signals
    pairs = _pairs(cell)
    nodes = [(1 << signals.index(node), _function(pairs[node]["+"].guard, signals),
              _function(pairs[node]["-"].guard, signals)) for node in cell.nodes]
    return [s for s in range(1 << len(signals))
            if not any((up(s) and not s & bit) or (down(s) and s & bit) for bit, up, down in nodes)]


def feedback_cut(cell, node, kind, avoid=()):
    # Pick the fewest literals that are off whenever the opposite main guard holds and on in every holding state
    signals = cell.signals
    if len(signals) > MAX_SIGNALS:
        raise ValueError(f"{len(signals)} signals exceed the limit of {MAX_SIGNALS}")
    pairs = _pairs(cell)
    up = _function(pairs[node]["+"].guard, signals)
    down = _function(pairs[node]["-"].guard, signals)
    opposite = up if kind == "nmos" else down
    holding = [s for s in settled_states(cell) if not up(s) and not down(s)]
    writes = [s for s in range(1 << len(signals)) if opposite(s)]
    candidates = [Literal(name, kind == "pmos") for name in signals if name != node and name not in avoid]
    for size in range(1, len(candidates) + 1):
        for chosen in combinations(candidates, size):
            on = _function(And(chosen), signals)
            if all(on(s) for s in holding) and not any(on(s) for s in writes):
                return list(chosen)
    return None
