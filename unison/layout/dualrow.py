# Dual-row layout back end on klayout.db

import heapq
import random
from collections import namedtuple
from types import SimpleNamespace

from unison import kit, layers
from unison.layout import rules
from unison.layout.checking import rule_errors
from unison.layout.geometry import Box
from unison.layout.pads import PadError, place_pads
from unison.layout.placement import (Builder, LayoutError, align_fingers, best_shift, breaks, column_orders,
                                     draw_poly, draw_rows, fingers_of, is_split, net_uses, pair_columns,
                                     place_columns, split_orders)
from unison.layout.routing import ROUTE_GRID_NM, RouteError, draw_straps, metal_of, negotiate, pin_access, route
from unison.template import Template, nm

SUPPLY, GROUND = kit.RAILS
ORDER_CHOICES = 4
ATTEMPTS = 24
PAD_RETRIES = 4
GAP_STEP_NM = 90
# Drawing styles, tried in turn: contact stacks (all, or the two next to the channel), whether facing straps
# join straight across, whether every gate gets a contact before routing ("all") or none does ("none"), whether
# narrow fingers sit on the rail side of their row or on its channel side, and the router: one net at a time
# with rip-up, or all nets negotiating for the contested points
Style = namedtuple("Style", "strap_contacts join padded toward_channel negotiated")
STYLES = (Style(None, True, "all", False, False),)
SPLIT_STYLES = (Style(2, True, "none", True, True), Style(2, False, "none", True, True))
# Negotiated styles widen every inner gap alike, and the gaps beside a cut column by half as much again
NEGOTIATED_GAPS_NM = (0, 180, 360, 540)


# cell frame

def draw_rails(builder):
    t = builder.t
    half = t.rail // 2
    width = builder.d.width
    builder.add(layers.METAL1, Box(0, -half, width, half), GROUND)
    builder.add(layers.METAL1, Box(0, t.height - half, width, t.height + half), SUPPLY)


def draw_wells(builder):
    # Draw the kit's pSD strip under VSS too, so a kit cell's small strip beside ours keeps its area
    t = builder.t
    width = builder.d.width
    builder.add(layers.NWELL, Box(-t.nwell_overhang, t.nwell[0], width + t.nwell_overhang, t.nwell[1]))
    builder.add(layers.PSD, Box(-t.psd_overhang, t.psd[0], width + t.psd_overhang, t.psd[1]))
    builder.add(layers.PSD, Box(-t.psd_overhang, -t.psd_strip, width + t.psd_overhang, t.psd_strip))


def label_pins(builder, ports):
    t = builder.t
    for net in ports:
        boxes = metal_of(builder, net)
        if net in kit.RAILS:
            half = t.rail // 2
            y = 0 if net == GROUND else t.height
            boxes = [Box(0, y - half, builder.d.width, y + half)]
        for box in boxes:
            builder.add(layers.METAL1_PIN, box, net)
        anchor = max(boxes, key=lambda b: b.width * b.height)
        builder.d.labels.append((net, (anchor.left + anchor.right) // 2, (anchor.bottom + anchor.top) // 2))


# search

def draw_logic(netlist, template):
    # Try the best few column orders and keep the narrowest layout. Rows ordered apart, with columns whose
    # poly is cut between the rows, come first when they have fewer diffusion breaks, or as many while paired
    # columns leave a device alone in its column
    t = Template(template)
    fingers = fingers_of(netlist, t)
    uses = net_uses(fingers, netlist)
    best, failures = None, []
    paired = column_orders(pair_columns(fingers), ORDER_CHOICES)
    split = split_orders(fingers, ORDER_CHOICES)
    candidates = [(columns, STYLES) for columns in paired]
    if rows_apart_first(paired, split):
        candidates = [(columns, SPLIT_STYLES) for _, columns in split] + candidates
    orders = []
    for rank, (columns, styles) in enumerate(candidates):
        right = place_columns(columns, uses, t)[1]
        orders.append((-(-right // t.site) * t.site, rank, columns, styles))
    orders.sort(key=lambda item: item[:2])
    for least, _, columns, styles in orders:
        if best is not None and best.width <= least:
            break
        try:
            drawing = search_layout(netlist, columns, uses, t, styles)
        except LayoutError as error:
            failures.append(str(error))
            continue
        if best is None or drawing.width < best.width:
            best = drawing

        # Negotiation costs a minute or so a try: the first order of rows apart that draws is kept
        if styles is SPLIT_STYLES:
            break
    if best is None:
        raise LayoutError(f"{netlist.name}: no layout in {len(orders)} column orders; last: {failures[-1]}")
    return best


def rows_apart_first(paired, split):
    # Whether the best rows ordered apart cut a column and have fewer diffusion breaks than the best paired
    # columns, or as many while a paired column holds one device alone
    if not split or not any(is_split(c) for c in split[0][1]):
        return False
    alone = any(c.nmos is None or c.pmos is None for c in paired[0])
    return split[0][0] < breaks(paired[0]) or (split[0][0] == breaks(paired[0]) and alone)


def search_layout(netlist, columns, uses, t, styles):
    # Each drawing style in turn, from the plainest
    failures = []
    for style in styles:
        try:
            return search_gaps(netlist, columns, uses, t, style)
        except LayoutError as error:
            failures.append(str(error))
    raise LayoutError(failures[-1])


def search_gaps(netlist, columns, uses, t, style):
    # Search gap widenings by the width they add; at each, try several contact places
    if style.negotiated:
        return widen_evenly(netlist, columns, uses, t, style)
    queue, seen, failures = [(0, (0,) * len(columns))], set(), []
    attempts = 0
    while queue and attempts < ATTEMPTS:
        added, extra = heapq.heappop(queue)
        if extra in seen:
            continue
        seen.add(extra)
        for choice in range(PAD_RETRIES):
            attempts += 1
            try:
                return attempt_layout(netlist, columns, uses, t, list(extra), random.Random(choice), choice,
                                      style)
            except PadError as error:
                failures.append(str(error))
                first, last = error.columns
                for index in (first, last + 1):
                    if index < len(columns):
                        wider = list(extra)
                        wider[index] += GAP_STEP_NM
                        heapq.heappush(queue, (added + GAP_STEP_NM, tuple(wider)))
                break
            except RouteError as error:
                failures.append(str(error))
                if choice == PAD_RETRIES - 1 and error.net:
                    for index in widen_around(columns, error.net):
                        wider = list(extra)
                        wider[index] += GAP_STEP_NM
                        heapq.heappush(queue, (added + GAP_STEP_NM, tuple(wider)))
    last = failures[-1] if failures else "no attempt made"
    raise LayoutError(f"{netlist.name}: no layout in {attempts} attempts; last: {last}")


def widen_evenly(netlist, columns, uses, t, style):
    # Every inner gap widened alike, and the gaps beside a cut column by half as much again, in steps
    cut = {i for i, c in enumerate(columns) if is_split(c)}
    failures = []
    for step in NEGOTIATED_GAPS_NM:
        extra = [0 if i == 0 else step + (step // 2 if {i - 1, i} & cut else 0) for i in range(len(columns))]
        try:
            return attempt_layout(netlist, columns, uses, t, extra, random.Random(0), 0, style)
        except LayoutError as error:
            failures.append(f"gaps {extra}: {error}")
    raise LayoutError(f"{netlist.name}: no layout in {len(failures)} even widenings; last: {failures[-1]}")


def widen_around(columns, net):
    # Gaps beside the columns that hold a net, where a wider gap may open a route
    touched = [i for i, c in enumerate(columns)
               if net in (c.gate, c.pmos and c.pmos.gate)
               or any(f and net in (f.left, f.right) for f in (c.nmos, c.pmos))]
    if not touched:
        return []
    gaps = {touched[0], touched[-1] + 1}
    return sorted(i for i in gaps if i < len(columns))


def attempt_layout(netlist, columns, uses, t, extra, rng, attempt, style=STYLES[0]):
    align_fingers(columns, style.toward_channel)
    xs, right = place_columns(columns, uses, t, extra)

    # Put the columns on the routing grid where GatPoly is routed from bare gates, so a poly wire can run
    # along a column
    step = t.grid
    if style.padded == "none":
        step = ROUTE_GRID_NM
        extra = list(extra)
        for index in range(len(columns)):
            extra[index] += -xs[index] % step
            xs, right = place_columns(columns, uses, t, extra)

    # fit whole sites, and slide the columns so pin straps fall on Metal2 tracks
    sites = -(-right // t.site)
    width = sites * t.site
    shift = best_shift(columns, xs, width - right, netlist, t, step)
    for column, x in zip(columns, xs):
        column.x = x + shift

    builder = Builder(netlist, t)
    builder.strap_contacts = style.strap_contacts
    builder.d.width = width
    builder.d.height = t.height
    terminals = draw_rows(builder, columns, uses)
    draw_poly(builder, columns)
    pins = set(netlist.ports) - set(kit.RAILS)
    draw_rails(builder)
    pieces = draw_straps(builder, terminals, style.join)
    pads = place_pads(builder, columns, pins, rng, attempt, style.padded)
    router = negotiate if style.negotiated else route
    try:
        router(builder, pieces, pads, pins if style.padded != "all" else ())
    except RouteError as error:
        error.drawing = builder.d
        raise
    for port in netlist.ports:
        if port not in kit.RAILS:
            try:
                pin_access(builder, port)
            except RouteError as error:
                error.drawing = builder.d
                raise
    draw_wells(builder)
    builder.add(layers.BOUNDARY, Box(0, 0, width, t.height))
    label_pins(builder, netlist.ports)
    errors = rule_errors(builder.d)
    if errors:
        raise RouteError(f"{netlist.name}: generator rule errors: " + "; ".join(errors))
    return builder.d


# cells without logic

def frame_builder(name, t, width_sites):
    builder = Builder(SimpleNamespace(name=name, ports=list(kit.RAILS)), t)
    builder.d.width, builder.d.height = width_sites * t.site, t.height
    return builder


def draw_tap(name, template, width_sites=1):
    t = Template(template)
    builder = frame_builder(name, t, width_sites)
    width = builder.d.width
    half = nm(t.tie["activ_height_um"]) // 2

    # substrate tie under VSS, NWell tie under VDD
    builder.add(layers.ACTIV, Box(0, -half, width, half), GROUND)
    builder.add(layers.ACTIV, Box(0, t.height - half, width, t.height + half), SUPPLY)
    cnt = rules.nm("Cnt_a")
    for x in range(t.site // 2, width, t.site):
        for y, net in ((0, GROUND), (t.height, SUPPLY)):
            builder.add(layers.CONT, Box(x - cnt // 2, y - cnt // 2, x + cnt // 2, y + cnt // 2), net)
    draw_rails(builder)
    draw_wells(builder)
    builder.add(layers.BOUNDARY, Box(0, 0, width, t.height))
    label_pins(builder, list(kit.RAILS))
    return builder.d


def draw_fill(name, template, width_sites=1):
    t = Template(template)
    builder = frame_builder(name, t, width_sites)

    # the pSD box runs through so that no notch opens between logic cells
    draw_rails(builder)
    draw_wells(builder)
    builder.add(layers.BOUNDARY, Box(0, 0, builder.d.width, t.height))
    label_pins(builder, list(kit.RAILS))
    return builder.d
