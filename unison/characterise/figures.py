# Figures from ngspice measures

import math
from dataclasses import dataclass, field

from . import CharacteriseError
from .decks import SETTLED
from .search import Verdict

# Share of the supply within which a leakage state's output must sit
HELD = 0.1

# A constraint point fails when the output edge comes later than the reference's by this share of the
# reference delay, or when an output that must stay still moves this share of the supply from its rail
LATE = 0.10
MOVED = 0.10

# The search interpolates the logarithm of the push-out or the excursion over its bound, which is near
# linear in the offset, where it stands above this share of the bound; below it lies in the noise
NOISE = 0.1


@dataclass(frozen=True)
class Entry:
    side: str
    delay: float
    slew: float
    energy: float


@dataclass
class Figures:
    cell: str
    corner: str
    tables: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    constraints: dict = field(default_factory=dict)
    pulse: dict = field(default_factory=dict)
    cpu: float = 0.0


@dataclass(frozen=True)
class Searched:
    table: object
    steps: int


def slowest(entries):
    if not entries:
        raise CharacteriseError("no side state was measured")
    return max(entries, key=lambda entry: entry.delay)


def internal_energy(vdd, integral, standing, seconds, charged):
    # ngspice gives a supply's current as flowing into it, so a supply that delivers reads negative, and the
    # load's source reads positive while a rising output charges the load
    supplied = -integral + standing * seconds
    return vdd * (supplied - max(0.0, charged))


def settled(volts, level, vdd, what):
    if abs(volts - level * vdd) > SETTLED * vdd:
        raise CharacteriseError(f"{what}: output at {volts:.4g} V, not within {SETTLED:.0%} of "
                                f"{level * vdd:g} V, so the window is too short")


def row_entries(logic, vdd, deck, values, source):
    # Sort each measured edge of a row deck by arc, side state and load
    found = {}
    for j, step in enumerate(deck.steps):
        edge = logic.output_of(step.move.after)
        key, side = (step.move.pin, edge), logic.text(step.move.before)
        entries = []
        for k, load in enumerate(deck.copies):
            where = f"{source}: {step.move.pin} from {side}, load {load:g} pF"
            settled(values[f"u{j}_{k}"], 1 - edge, vdd, where + ", window start")
            settled(values[f"v{j}_{k}"], edge, vdd, where + ", window end")
            slew = abs(values[f"s{j}_{k}"])
            if slew <= 0:
                raise CharacteriseError(f"{where}: output slew of zero")
            energy = internal_energy(vdd, values[f"c{j}_{k}"], values[f"i{j}_{k}"], (step.end - step.start) * 1e-9,
                                     values[f"q{j}_{k}"])
            entries.append(Entry(side, values[f"d{j}_{k}"], slew, energy))
        found.setdefault(key, []).append(entries)
    return found


def merge_rows(rows):
    # Take the slowest side state at every entry of every table
    tables = {}
    for index, found in sorted(rows.items()):
        for key, sides in found.items():
            row = [slowest(list(entries)) for entries in zip(*sides)]
            tables.setdefault(key, {})[index] = row
    merged = {}
    for key, by_row in tables.items():
        if sorted(by_row) != list(range(len(by_row))) or len(by_row) != len(rows):
            raise CharacteriseError(f"arc {key[0]} to output {'rise' if key[1] else 'fall'}: rows {sorted(by_row)} only")
        merged[key] = [by_row[index] for index in range(len(by_row))]
    return merged


def input_charges(logic, vdd, deck, values, source):
    # Charge over swing of each input edge, with the output left settled after it
    found = {pin: {"rise": [], "fall": []} for pin in logic.inputs}
    for j, step in enumerate(deck.steps):
        where = f"{source}: {step.move.pin} from {logic.text(step.move.before)}"
        settled(values[f"u{j}"], logic.output_of(step.move.before), vdd, where + ", window start")
        settled(values[f"v{j}"], logic.output_of(step.move.after), vdd, where + ", window end")
        charge = -values[f"q{j}"] + values[f"i{j}"] * (step.end - step.start) * 1e-9
        rising = step.move.after.vector[logic.inputs.index(step.move.pin)] == 1
        farads = abs(charge) / vdd
        if farads <= 0:
            raise CharacteriseError(f"{where}: no input charge")
        found[step.move.pin]["rise" if rising else "fall"].append(farads)
    for pin, edges in found.items():
        for edge, farads in edges.items():
            if not farads:
                raise CharacteriseError(f"{source}: no {edge} edge of {pin}")
    return found


def leakage(logic, vdd, deck, values, source):
    found = []
    for k, state in enumerate(deck.copies):
        level = logic.output_of(state)
        volts = values[f"o{k}"]
        if abs(volts - level * vdd) > HELD * vdd:
            raise CharacteriseError(f"{source}: {logic.text(state)} is lost, the output sits at {volts:.4g} V")
        watts = values[f"p{k}"]
        if watts <= 0:
            raise CharacteriseError(f"{source}: {logic.text(state)} draws {watts:.4g} W from the supply")
        found.append((state, watts))
    return found


# Constraint criteria

def late(delay, reference):
    # Judge an output edge against the reference copy's; a missing edge fails with no margin
    if reference is None or reference <= 0:
        raise CharacteriseError(f"reference delay {reference!r} is no delay")
    if delay is None:
        return Verdict(False)
    share = (delay - reference) / reference / LATE
    return Verdict(share <= 1, math.log(share) if share > NOISE else None)


def moved(extreme, level, vdd):
    # Judge an output that must stay at level by its farthest excursion
    share = abs(extreme - level) / vdd / MOVED
    return Verdict(share <= 1, math.log(share) if share > NOISE else None)


def written(volts, value, vdd):
    return Verdict(abs(volts - value * vdd) <= MOVED * vdd)


def reached(peak, vdd):
    # A pulse that comes within MOVED of the supply passes, since coupling can lift its peak past the rail
    return Verdict(peak >= (1 - MOVED) * vdd)


def gated(rise, fall, reference):
    # Judge a passed GCLK pulse edge by edge: its rise may come late and its fall early by a share of the
    # reference's own delay; a missing edge fails with no margin
    reference_rise, reference_fall = reference
    for delay in reference:
        if delay is None or delay <= 0:
            raise CharacteriseError(f"reference delay {delay!r} is no delay")
    if rise is None or fall is None:
        return Verdict(False)
    share = max((rise - reference_rise) / reference_rise, (reference_fall - fall) / reference_fall) / LATE
    return Verdict(share <= 1, math.log(share) if share > NOISE else None)


def measure(values, kind, copy, source):
    # The measure of one kind on one copy, named as the decks name it
    name = f"{kind}_{copy.name}"
    if name not in values:
        raise CharacteriseError(f"{source}: no measure {name}")
    return values[name]


def closing_verdicts(logic, vdd, deck, values, kind, source):
    if logic.clock_gate():
        return gate_verdicts(vdd, deck, values, source)

    # Check the references, then judge each search point against the reference of its data slew
    references = {}
    for copy in deck.copies:
        if copy.name.startswith("r"):
            where = f"{source}: reference copy {copy.name}"
            settled(measure(values, "u", copy, source), 1 - copy.edge, vdd, where + ", start")
            if kind == "setup":
                settled(measure(values, "e", copy, source), copy.edge, vdd, where + ", end")
                references[copy.key[1]] = measure(values, "d", copy, source)
            else:
                level = measure(values, "e", copy, source)
                settled(level, 1 - copy.edge, vdd, where + ", end")
                if not moved(measure(values, "m", copy, source), level, vdd).passes:
                    raise CharacteriseError(f"{where}: the output moves to {measure(values, 'm', copy, source):.4g} V "
                                            "with its data far from the clock edge")
                references[copy.key[1]] = level
    verdicts = []
    for copy in deck.copies:
        if copy.name.startswith("r"):
            continue
        (data, _), offset = copy.key
        where = f"{source}: copy {copy.name} at {offset:.4f} ns"
        settled(measure(values, "u", copy, source), 1 - copy.edge, vdd, where + ", start")
        if data not in references:
            raise CharacteriseError(f"{source}: no reference copy for data slew {data}")
        if kind == "setup":
            verdict = late(measure(values, "d", copy, source), references[data])
            if not written(measure(values, "e", copy, source), copy.edge, vdd).passes:
                verdict = Verdict(False)
        else:
            verdict = moved(measure(values, "m", copy, source), references[data], vdd)
        verdicts.append(verdict)
    return verdicts


def gate_verdicts(vdd, deck, values, source):
    # Check the references, then judge each point against the reference of its clock slew: a GCLK pulse
    # that the latched enable passes edge by edge, one that it shuts by its peak over VSS
    references = {}
    for copy in deck.copies:
        if copy.name.startswith("r"):
            where = f"{source}: reference copy {copy.name}"
            settled(measure(values, "u", copy, source), 0, vdd, where + ", start")
            settled(measure(values, "e", copy, source), 0, vdd, where + ", end")
            if copy.edge:
                references[copy.key[1]] = (measure(values, "d", copy, source), measure(values, "f", copy, source))
            elif not moved(measure(values, "m", copy, source), 0, vdd).passes:
                raise CharacteriseError(f"{where}: GCLK moves to {measure(values, 'm', copy, source):.4g} V "
                                        "with its enable far from the clock edge")
            else:
                references[copy.key[1]] = None
    verdicts = []
    for copy in deck.copies:
        if copy.name.startswith("r"):
            continue
        (_, clock), offset = copy.key
        settled(measure(values, "u", copy, source), 0, vdd, f"{source}: copy {copy.name} at {offset:.4f} ns, start")
        if clock not in references:
            raise CharacteriseError(f"{source}: no reference copy for clock slew {clock}")
        if copy.edge:
            verdict = gated(measure(values, "d", copy, source), measure(values, "f", copy, source), references[clock])
            if not written(measure(values, "e", copy, source), 0, vdd).passes:
                verdict = Verdict(False)
        else:
            verdict = moved(measure(values, "m", copy, source), 0, vdd)
        verdicts.append(verdict)
    return verdicts


def pulse_verdicts(vdd, deck, values, source):
    verdicts = []
    for copy in deck.copies:
        (_, _), width = copy.key
        where = f"{source}: copy {copy.name} at {width:.4f} ns"
        settled(measure(values, "u", copy, source), 1 - copy.edge, vdd, where + ", start")
        verdicts.append(written(measure(values, "e", copy, source), copy.edge, vdd))
    return verdicts


def gate_pulse_verdicts(vdd, deck, values, level, source):
    # A high pulse passes when GCLK reaches its rail; a low pulse when it writes the enable, and one that
    # shuts the gate leaves GCLK still once the clock is high again
    if level not in (0, 1):
        raise CharacteriseError(f"{source}: a clock gate's pulse is high (1) or low (0), not {level!r}")
    verdicts = []
    for copy in deck.copies:
        (_, value), width = copy.key
        where = f"{source}: copy {copy.name} at {width:.4f} ns"
        if level:
            settled(measure(values, "u", copy, source), 0, vdd, where + ", start")
            verdicts.append(reached(measure(values, "m", copy, source), vdd))
            continue
        settled(measure(values, "u", copy, source), 1 - value, vdd, where + ", start")
        verdict = written(measure(values, "e", copy, source), value, vdd)
        if not value and not moved(measure(values, "m", copy, source), 0, vdd).passes:
            verdict = Verdict(False)
        verdicts.append(verdict)
    return verdicts


def widest(widths):
    # The pulse width that writes both values, at each slew
    if not widths:
        raise CharacteriseError("no pulse width was searched")
    return max(widths)
