# Dual-row layout back end on klayout.db

import time
from dataclasses import dataclass, field

from unison import kit, layers
from unison.layout import bounds, rules
from unison.layout.checking import violations
from unison.layout.finishing import draw_rails, draw_wells, finish, label_pins
from unison.layout.geometry import Box, Drawing
from unison.layout.placement import (LayoutError, align_fingers, breaks, column_orders, fingers_of, is_split, net_uses,
                                     pair_columns, place_cell, place_columns, split_orders)
from unison.layout.routing import DRAWN, INFEASIBLE, UNDECIDED, Limits, route
from unison.template import Template, nm

SUPPLY, GROUND = kit.RAILS

# Width search: the orders tried at each width, the widest width tried past the least, and the rounds of finishing
ORDER_CHOICES = 2
MOST_EXTRA_SITES = 8
FINISH_ROUNDS = 4

# Gaps beside the columns of a net that the bounds or a core name take this many shares of the slack, others one
NAMED_SHARES = 3


@dataclass
class Attempt:
    sites: int
    order: int
    verdict: str
    seconds: float = 0.0
    reason: str = ""


@dataclass
class Search:
    attempts: list = field(default_factory=list)
    seconds: float = 0.0

    def answers(self):
        # One answer a width: drawn, infeasible when every order tried is proven so, else not proven
        found = {}
        for attempt in self.attempts:
            found.setdefault(attempt.sites, []).append(attempt)
        answers = []
        for sites, tried in sorted(found.items()):
            if any(a.verdict == DRAWN for a in tried):
                verdict = DRAWN
            elif all(a.verdict == INFEASIBLE for a in tried):
                verdict = INFEASIBLE
            else:
                verdict = UNDECIDED
            answers.append((sites, verdict, "; ".join(a.reason for a in tried if a.reason)))
        return answers


# orders

def candidate_orders(netlist, t):
    # The best paired orders and the best orders of rows apart, each with its least width in sites
    fingers = fingers_of(netlist, t)
    uses = net_uses(fingers, netlist)
    orders = [(columns, False) for columns in column_orders(pair_columns(fingers), ORDER_CHOICES)]
    orders += [(columns, True) for _, columns in split_orders(fingers, ORDER_CHOICES)
               if any(is_split(c) for c in columns)]
    ranked = []
    for rank, (columns, apart) in enumerate(orders):
        align_fingers(columns, apart)
        right = place_columns(columns, uses, t)[1]
        ranked.append((-(-right // t.site), breaks(columns), rank, columns, right))
    ranked.sort(key=lambda item: item[:3])
    return uses, [(sites, columns, right) for sites, _, _, columns, right in ranked[:ORDER_CHOICES]]


def spread(columns, slack, named, grid):
    # Share the slack among the inner gaps, more of it beside the columns of named nets
    inner = range(1, len(columns))
    if not inner or slack <= 0:
        return [0] * len(columns)
    touched = {i for i, c in enumerate(columns) if named & column_nets(c)}
    shares = [NAMED_SHARES if {i - 1, i} & touched else 1 for i in inner]
    unit = slack / sum(shares)
    extra = [0] + [int(unit * share) // grid * grid for share in shares]
    return extra


def column_nets(column):
    nets = {column.gate}
    for finger in (column.nmos, column.pmos):
        if finger:
            nets |= {finger.gate, finger.left, finger.right}
    return nets


# search

def draw_logic(netlist, template, limits=None):
    drawing, _ = search_widths(netlist, template, limits)
    return drawing


def search_widths(netlist, template, limits=None):
    # From the least width of the best orders, one site at a time: a width that is infeasible or undecided passes
    # to the next, and only the stated widest width stops the search
    t = Template(template)
    limits = limits or Limits()
    uses, orders = candidate_orders(netlist, t)
    least = min(sites for sites, _, _ in orders)
    search = Search()
    named = {rank: set() for rank in range(len(orders))}
    for sites in range(least, least + MOST_EXTRA_SITES + 1):
        width = sites * t.site
        cored = False
        for rank, (_, columns, right) in enumerate(orders):
            if right > width:
                continue
            extra = spread(columns, width - right, named[rank], t.grid)
            placed = place_cell(netlist, columns, uses, t, width, extra)
            found = bounds.set_aside(placed, t)
            if found:
                reason, nets = found
                named[rank] |= nets
                search.attempts.append(Attempt(sites, rank, INFEASIBLE, 0.0, reason))
                print(f"{netlist.name}: {sites} sites, order {rank}: set aside, {reason}", flush=True)
                continue
            start = time.process_time()
            verdict, drawing, seconds, reason, core = finish_routing(placed, t, netlist.ports, limits, not cored)
            cored = True
            search.seconds += seconds
            search.attempts.append(Attempt(sites, rank, verdict, seconds, reason))
            print(f"{netlist.name}: {sites} sites, order {rank}: {verdict} in {seconds:.1f} s of the solver, "
                  f"{time.process_time() - start:.1f} CPU-s" + (f", {reason}" if reason else ""), flush=True)
            if verdict == DRAWN:
                return drawing, search
            named[rank] |= set(core)
    raise LayoutError(f"{netlist.name}: no layout up to {least + MOST_EXTRA_SITES} sites; "
                      + "; ".join(f"{s} sites {v}" + (f" ({r})" if r else "") for s, v, r in search.answers()))


def finish_routing(placed, t, ports, limits, core=True):
    # Route, finish and check; a rule error goes back to the solver as a forbidden assignment at the same width,
    # and a loop that does not close counts as undecided, as does an infeasible answer once anything is forbidden
    forbidden, seconds = [], 0.0
    for _ in range(FINISH_ROUNDS):
        answer = route(placed, t, forbidden, limits, core)
        seconds += answer.seconds
        if answer.verdict != DRAWN:
            verdict = answer.verdict if not forbidden or answer.verdict != INFEASIBLE else UNDECIDED
            reason = f"nets that cannot all be met: {' '.join(answer.core)}" if answer.core else ""
            if forbidden and answer.verdict == INFEASIBLE:
                reason = f"infeasible after {len(forbidden)} forbidden assignments, which is no proof"
            return verdict, None, seconds, reason, answer.core
        drawing = finish(placed, answer.routing, t, ports)
        errors = violations(drawing)
        if not errors:
            return DRAWN, drawing, seconds, "", []
        for rule, keys in errors:
            if not keys:
                raise LayoutError(f"{placed.name}: {rule} between shapes that the router does not place")
            forbidden.append(keys)
    return UNDECIDED, None, seconds, f"finishing did not close in {FINISH_ROUNDS} rounds", []


# cells without logic

def frame(name, t, width_sites):
    drawing = Drawing(name, width_sites * t.site, t.height)
    return drawing


def draw_tap(name, template, width_sites=1):
    t = Template(template)
    drawing = frame(name, t, width_sites)
    width = drawing.width
    half = nm(t.tie["activ_height_um"]) // 2

    # substrate tie under VSS, NWell tie under VDD
    drawing.add(layers.ACTIV, Box(0, -half, width, half), GROUND)
    drawing.add(layers.ACTIV, Box(0, t.height - half, width, t.height + half), SUPPLY)
    cnt = rules.nm("Cnt_a")
    for x in range(t.site // 2, width, t.site):
        for y, net in ((0, GROUND), (t.height, SUPPLY)):
            drawing.add(layers.CONT, Box(x - cnt // 2, y - cnt // 2, x + cnt // 2, y + cnt // 2), net)
    draw_rails(drawing, t)
    draw_wells(drawing, t)
    drawing.add(layers.BOUNDARY, Box(0, 0, width, t.height))
    label_pins(drawing, list(kit.RAILS), t)
    return drawing


def draw_fill(name, template, width_sites=1):
    t = Template(template)
    drawing = frame(name, t, width_sites)

    # the pSD box runs through so that no notch opens between logic cells
    draw_rails(drawing, t)
    draw_wells(drawing, t)
    drawing.add(layers.BOUNDARY, Box(0, 0, drawing.width, t.height))
    label_pins(drawing, list(kit.RAILS), t)
    return drawing
