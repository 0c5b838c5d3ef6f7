# Metal1 and GatPoly router and pin access

import heapq
import itertools

import klayout.db as kdb
import numpy

from unison import kit, layers
from unison.layout import rules
from unison.layout.checking import fits
from unison.layout.geometry import METAL, POLY, Box, Shape, spacing
from unison.layout.placement import Builder, LayoutError

SUPPLY, GROUND = kit.RAILS
ROUTE_GRID_NM = 20
ROUTE_WINDOW_NM = 1200
ROUTE_EXPANSIONS = 400000
BEND_COST = 6


class RouteError(LayoutError):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


def metal_space(box):
    return rules.nm("M1_e") if min(box.width, box.height) > rules.nm("M1_e_w") else rules.nm("M1_b")


def metal_of(builder, net):
    return [s.box for s in builder.d.shapes if s.layer == layers.METAL1 and s.net == net]


# grid search on two layers

LAYER_OF = {METAL: layers.METAL1, POLY: layers.GATPOLY}
VIA_COST = 24
POLY_STEP_COST = 2
RIP_UP_LIMIT = 40
HISTORY_COST = 8
NEGOTIATED_HISTORY_COST = 30


def wire_half(layer):
    return rules.nm("M1_a") // 2 if layer == METAL else rules.nm("Gat_a") // 2


def via_sizes():
    # Half sizes of a poly contact, its GatPoly pad and its Metal1 landing (long side carries the endcap)
    cnt = rules.nm("Cnt_a") // 2
    return cnt, cnt + rules.nm("Cnt_d"), (cnt, cnt + rules.nm("M1_c1"))


def mark(grid, box, grow_x, grow_y=None):
    # Set the grid points within a box grown by the given margins
    nx, ny = grid.shape
    grow_y = grow_x if grow_y is None else grow_y
    left, right = box.left - grow_x, box.right + grow_x
    bottom, top = box.bottom - grow_y, box.top + grow_y
    low_i, high_i = max(0, -(-left // ROUTE_GRID_NM)), min(nx - 1, right // ROUTE_GRID_NM)
    low_j, high_j = max(0, -(-bottom // ROUTE_GRID_NM)), min(ny - 1, top // ROUTE_GRID_NM)
    if low_i <= high_i and low_j <= high_j:
        grid[low_i:high_i + 1, low_j:high_j + 1] = True


class Grids:
    # Blocked points of one net on Metal1 and GatPoly, and the points where a poly contact may stand
    def __init__(self, builder, net):
        t = builder.t
        self.size = (builder.d.width // ROUTE_GRID_NM + 1, t.height // ROUTE_GRID_NM + 1)
        nx, ny = self.size
        width = builder.d.width
        metal = numpy.zeros((nx, ny), dtype=bool)
        poly = numpy.zeros((nx, ny), dtype=bool)
        via = numpy.zeros((nx, ny), dtype=bool)
        landing_v = numpy.zeros((nx, ny), dtype=bool)
        landing_h = numpy.zeros((nx, ny), dtype=bool)

        # keep wires off the cell sides, where a neighbour's shapes may stand
        m1_half, poly_half = wire_half(METAL), wire_half(POLY)
        cnt, pad, (land_short, land_long) = via_sizes()
        outside = 10 * t.height
        for grid, margin in ((metal, rules.nm("M1_b") // 2 + m1_half), (poly, rules.nm("Gat_b") // 2 + poly_half),
                             (via, rules.nm("Gat_b") // 2 + pad)):
            mark(grid, Box(-outside, -outside, 0, t.height + outside), margin - 1)
            mark(grid, Box(width, -outside, width + outside, t.height + outside), margin - 1)

        # keep GatPoly within the rows' end caps, clear of the rails and of the next row's cells
        endcap = rules.nm("Gat_c")
        for grid, half in ((poly, poly_half), (via, pad)):
            mark(grid, Box(-outside, -outside, width + outside, t.nmos_row[0] - endcap), half - 1)
            mark(grid, Box(-outside, t.pmos_row[1] + endcap, width + outside, t.height + outside), half - 1)

        # other nets' Metal1, GatPoly and every contact and Activ
        for shape in builder.d.shapes:
            box = shape.box
            if shape.layer == layers.METAL1 and shape.net != net:
                space = metal_space(box)
                mark(metal, box, space + m1_half - 1)
                mark(landing_v, box, space + land_short - 1, space + land_long - 1)
                mark(landing_h, box, space + land_long - 1, space + land_short - 1)
            elif shape.layer == layers.GATPOLY and shape.net != net:
                mark(poly, box, rules.nm("Gat_b") + poly_half - 1)
                mark(via, box, rules.nm("Gat_b") + pad - 1)
            elif shape.layer == layers.ACTIV:
                mark(poly, box, rules.nm("Gat_d") + poly_half - 1)
                mark(via, box, max(rules.nm("Gat_d") + pad, rules.nm("Cnt_e") + cnt) - 1)
            elif shape.layer == layers.CONT:
                mark(via, box, rules.nm("Cnt_b") + cnt - 1)
        self.via_vertical = (~(via | landing_v | metal)).tolist()
        self.via_horizontal = (~(via | landing_h | metal)).tolist()
        self.blocked = (metal.tolist(), poly.tolist())

    def via_open(self, i, j):
        return self.via_vertical[i][j] or self.via_horizontal[i][j]


def grid_points(box, size, half, open_point=None):
    # Open grid points whose wire lies inside the box, or else the open points nearest its middle line
    nx, ny = size
    step = ROUTE_GRID_NM
    for inset in (half, 0):
        columns = range(max(0, -(-(box.left + inset) // step)), min(nx - 1, (box.right - inset) // step) + 1)
        rows = range(max(0, -(-(box.bottom + inset) // step)), min(ny - 1, (box.top - inset) // step) + 1)
        if inset == 0:
            columns, rows = middle(columns, box.left + box.right, half), middle(rows, box.bottom + box.top, half)
        points = [(i, j) for i in columns for j in rows if open_point is None or open_point(i, j)]
        if points:
            return points
    return []


def middle(indexes, twice_centre, half):
    # Of a box too narrow for a wire inside it, the grid lines nearest its middle
    if not indexes or (indexes[-1] - indexes[0]) * ROUTE_GRID_NM >= 2 * half:
        return indexes
    least = min(abs(2 * i * ROUTE_GRID_NM - twice_centre) for i in indexes)
    return [i for i in indexes if abs(2 * i * ROUTE_GRID_NM - twice_centre) <= least + ROUTE_GRID_NM]


def layer_points(grids, pieces):
    # Open grid points on each layer of a list of (layer, box) pieces
    found = []
    for layer, box in pieces:
        blocked = grids.blocked[layer]
        found += [(layer, i, j) for i, j in grid_points(box, grids.size, wire_half(layer),
                                                         lambda i, j: not blocked[i][j])]
    return found


def shortest(builder, net, sources, targets, layers_used=(METAL, POLY), history=None):
    # A* over Metal1 and GatPoly with a cost per bend and per contact, inside a window round the ends
    grids = Grids(builder, net)
    goal = {}
    for index, piece in enumerate(targets):
        for point in layer_points(grids, piece):
            if point[0] in layers_used:
                goal.setdefault(point, index)
    if not goal:
        return None, None, grids
    starts = [p for p in layer_points(grids, sources) if p[0] in layers_used]
    if not starts:
        return None, None, grids
    ends = list(goal)
    reach = ROUTE_WINDOW_NM // ROUTE_GRID_NM
    size = grids.size
    low_i = max(0, min(p[1] for p in starts + ends) - reach)
    high_i = min(size[0] - 1, max(p[1] for p in starts + ends) + reach)
    low_j = max(0, min(p[2] for p in starts + ends) - reach)
    high_j = min(size[1] - 1, max(p[2] for p in starts + ends) + reach)
    goal_i = (min(p[1] for p in ends), max(p[1] for p in ends))
    goal_j = (min(p[2] for p in ends), max(p[2] for p in ends))

    def estimate(i, j):
        return (max(0, goal_i[0] - i, i - goal_i[1]) + max(0, goal_j[0] - j, j - goal_j[1]))

    # Each state is expanded once at most, so a limit of every state in the window never cuts a search short
    limit = max(ROUTE_EXPANSIONS, 2 * 4 * (high_i - low_i + 1) * (high_j - low_j + 1))
    heap, best, parent = [], {}, {}
    for layer, i, j in starts:
        for direction in range(4):
            best[(layer, i, j, direction)] = 0
            heap.append((estimate(i, j), 0, layer, i, j, direction))
    heapq.heapify(heap)
    steps = ((1, 0), (0, 1), (-1, 0), (0, -1))
    expanded = 0
    while heap:
        _, cost, layer, i, j, direction = heapq.heappop(heap)
        if cost > best.get((layer, i, j, direction), cost):
            continue
        if (layer, i, j) in goal:
            path = [(layer, i, j)]
            state = (layer, i, j, direction)
            while state in parent:
                state = parent[state]
                path.append(state[:3])
            return goal[(layer, i, j)], path[::-1], grids
        expanded += 1
        if expanded > limit:
            break
        blocked = grids.blocked[layer]
        unit = 1 if layer == METAL else POLY_STEP_COST
        moves = []
        for turn, (di, dj) in enumerate(steps):
            ni, nj = i + di, j + dj
            if low_i <= ni <= high_i and low_j <= nj <= high_j and not blocked[ni][nj]:
                extra = history[layer][ni][nj] if history else 0
                moves.append((layer, ni, nj, turn, cost + unit + extra + (BEND_COST if turn != direction else 0)))
        other = POLY if layer == METAL else METAL
        if other in layers_used and not grids.blocked[other][i][j] and grids.via_open(i, j):
            extra = history[other][i][j] if history else 0
            moves.append((other, i, j, direction, cost + VIA_COST + extra))
        for state_layer, ni, nj, turn, step in moves:
            state = (state_layer, ni, nj, turn)
            if step < best.get(state, step + 1):
                best[state] = step
                parent[state] = (layer, i, j, direction)
                heapq.heappush(heap, (step + estimate(ni, nj), step, state_layer, ni, nj, turn))
    return None, None, grids


def path_shapes(path, grids, net):
    # Wires along each layer's runs, and a poly contact with its pad and landing at each change of layer
    shapes = []
    cnt, pad, (land_short, land_long) = via_sizes()
    step = ROUTE_GRID_NM
    run = [path[0]]
    for index in range(1, len(path) + 1):
        point = path[index] if index < len(path) else None
        if point is not None and point[0] == run[-1][0]:
            run.append(point)
            continue
        layer = run[0][0]
        half = wire_half(layer)
        start = run[0]
        for k in range(1, len(run) + 1):
            if k == len(run) or (run[k][1] != start[1] and run[k][2] != start[2]):
                end = run[k - 1]
                left, right = sorted((start[1], end[1]))
                bottom, top = sorted((start[2], end[2]))
                shapes.append(Shape(LAYER_OF[layer], Box(left * step - half, bottom * step - half,
                                                         right * step + half, top * step + half), net))
                start = end
        if point is not None:
            _, i, j = point
            x, y = i * step, j * step
            shapes.append(Shape(layers.CONT, Box(x - cnt, y - cnt, x + cnt, y + cnt), net))
            shapes.append(Shape(layers.GATPOLY, Box(x - pad, y - pad, x + pad, y + pad), net))
            short, long = (land_short, land_long) if grids.via_vertical[i][j] else (land_long, land_short)
            shapes.append(Shape(layers.METAL1, Box(x - short, y - long, x + short, y + long), net))
            run = [point]
    return shapes


# nets

def draw_straps(builder, terminals, join=True):
    # Run rail straps to their rails, and join straps of one net that face each other across the channel
    t = builder.t
    pieces = {}
    for net, kind, strap in terminals:
        if net == GROUND:
            builder.add(layers.METAL1, Box(strap.left, 0, strap.right, strap.top), net)
        elif net == SUPPLY:
            builder.add(layers.METAL1, Box(strap.left, strap.bottom, strap.right, t.height), net)
        else:
            builder.add(layers.METAL1, strap, net)
            pieces.setdefault(net, []).append((kind, strap))
    joined = {}
    for net, items in pieces.items():
        lower = [s for kind, s in items if kind == "nmos"]
        upper = [s for kind, s in items if kind == "pmos"]
        boxes = [s for _, s in items]
        for low in lower if join else []:
            for high in upper:
                if low.left == high.left and low.right == high.right:
                    wire = Shape(layers.METAL1, Box(low.left, low.bottom, low.right, high.top), net)
                    if fits(builder, [wire]):
                        builder.d.shapes.append(wire)
                        boxes = [b for b in boxes if b not in (low, high)] + [wire.box]
        joined[net] = [[(METAL, box)] for box in boxes]
    return joined


def net_pieces(pieces, pads, pins):
    # Each piece is a list of (layer, box) already joined; pads bring their GatPoly and the columns they feed.
    # The pins on bare gates come first, then the longest nets
    pieces = {net: [list(piece) for piece in items] for net, items in pieces.items()}
    for net, items in pads.items():
        pieces.setdefault(net, []).extend(list(piece) for piece in items)
    order = sorted(pieces, key=lambda n: (not gate_only_pin(n, pieces[n], pins), -len(pieces[n]), n))
    return pieces, order


def route(builder, pieces, pads, pins=()):
    # One net at a time. A net left open rips up the nets in its way, which queue again; the grid points they
    # fought over cost more each time, so that one of them moves away (a count limits it)
    pieces, queue = net_pieces(pieces, pads, pins)
    size = (builder.d.width // ROUTE_GRID_NM + 1, builder.t.height // ROUTE_GRID_NM + 1)
    history = [numpy.zeros(size), numpy.zeros(size)]
    costs = None
    wires = {}
    ripped = 0
    while queue:
        net = queue.pop(0)
        added = join_net(builder, net, pieces[net], costs, net in pins)
        if added is not None:
            wires[net] = added
            continue
        ours = {id(shape) for shapes in wires.values() for shape in shapes[0]}
        fixed = [shape for shape in builder.d.shapes if id(shape) not in ours]
        trial = Builder(builder.netlist, builder.t)
        trial.d.width, trial.d.height, trial.d.shapes = builder.d.width, builder.d.height, fixed
        wanted = join_net(trial, net, pieces[net], None, net in pins)
        left = " ".join(sorted([net] + queue))
        if wanted is None or ripped >= RIP_UP_LIMIT:
            raise RouteError(f"{builder.d.name}: no route for net {net} on Metal1 and GatPoly; "
                             f"nets left open: {left}", net)
        victims = [other for other, (shapes, _) in wires.items() if in_the_way(wanted[0], shapes)]
        for other in victims:
            shapes, _ = wires.pop(other)
            contest(history, wanted[1], shapes)
            take_out(builder, shapes)
        costs = [grid.tolist() for grid in history]
        ripped += 1
        queue = [net] + queue + victims


# negotiated routing

ROUNDS = 30
PRESENT_COST = 12
PRESENT_GROWTH = 1.4
PRESENT_LIMIT = 240


def negotiate(builder, pieces, pads, pins=()):
    # Route every net with the other nets' wires as a cost, not a wall; then raise the cost where two nets
    # came too close and route those nets again, for a fixed count of rounds
    pieces, order = net_pieces(pieces, pads, pins)

    fixed = list(builder.d.shapes)
    size = (builder.d.width // ROUTE_GRID_NM + 1, builder.t.height // ROUTE_GRID_NM + 1)
    history = [numpy.zeros(size), numpy.zeros(size)]
    wires = {}
    again = list(order)
    present = PRESENT_COST
    for round_ in range(ROUNDS):
        for net in again:
            wires.pop(net, None)
            costs = [(history[layer] + present * occupied(wires, size, layer)).tolist() for layer in (METAL, POLY)]
            builder.d.shapes = list(fixed)
            found = join_net(builder, net, pieces[net], costs, net in pins, metal_first=False)

            # a way round the others that breaks a rule of its own: take the shortest way, and let the
            # others' costs rise
            if found is None:
                builder.d.shapes = list(fixed)
                found = join_net(builder, net, pieces[net], None, net in pins, metal_first=False)
            builder.d.shapes = fixed
            if found is None:
                builder.d.shapes = fixed + [shape for other in wires for shape in wires[other][0]]
                raise RouteError(f"{builder.d.name}: no route for net {net} on Metal1 and GatPoly", net)
            wires[net] = found
        clashes = [(a, b) for a, b in itertools.combinations(order, 2) if in_the_way(wires[a][0], wires[b][0])]
        if not clashes:
            builder.d.shapes = fixed + [shape for net in order for shape in wires[net][0]]
            return
        for a, b in clashes:
            contest(history, wires[a][1], wires[b][0], NEGOTIATED_HISTORY_COST)
            contest(history, wires[b][1], wires[a][0], NEGOTIATED_HISTORY_COST)
        again = [net for net in order if any(net in pair for pair in clashes)]
        again = again[round_ % len(again):] + again[:round_ % len(again)]
        present = min(PRESENT_LIMIT, present * PRESENT_GROWTH)
    left = " ".join(sorted({net for pair in clashes for net in pair}))
    builder.d.shapes = fixed + [shape for net in order for shape in wires[net][0]]
    raise RouteError(f"{builder.d.name}: nets still too close after {ROUNDS} rounds: {left}", clashes[0][0])


def occupied(wires, size, layer):
    # Grid points of one layer within spacing of the routed nets' wires, counted per net, as far as a contact's
    # landing or pad reaches, which stands wider than a wire
    grid = numpy.zeros(size)
    _, pad, (_, land_long) = via_sizes()
    space = {METAL: rules.nm("M1_e") + land_long, POLY: rules.nm("Gat_b") + pad}[layer]
    for shapes, _ in wires.values():
        mask = numpy.zeros(size, dtype=bool)
        for shape in shapes:
            if shape.layer == LAYER_OF[layer]:
                mark(mask, shape.box, space)
        grid += mask
    return grid


def take_out(builder, shapes):
    gone = {id(shape) for shape in shapes}
    builder.d.shapes = [shape for shape in builder.d.shapes if id(shape) not in gone]


def gate_only_pin(net, pieces, pins):
    # A pin on gates alone needs a poly contact and its landings before the channel fills
    return net in pins and all(layer == POLY for piece in pieces for layer, _ in piece)


def contest(history, points, shapes, cost=HISTORY_COST):
    # Raise the cost of the grid points of a wanted path that another net's shapes hold
    space = {METAL: rules.nm("M1_e") + wire_half(METAL), POLY: rules.nm("Gat_b") + wire_half(POLY)}
    for layer, i, j in points:
        x, y = i * ROUTE_GRID_NM, j * ROUTE_GRID_NM
        if any(shape.layer == LAYER_OF[layer] and shape.box.grown(space[layer]).contains(Box(x, y, x, y))
               for shape in shapes):
            history[layer][i, j] += cost


def in_the_way(shapes, others):
    # Whether two nets' new shapes come closer than their layer's spacing
    space = {layers.METAL1: rules.nm("M1_e"), layers.GATPOLY: rules.nm("Gat_b"), layers.CONT: rules.nm("Cnt_b")}
    return any(a.layer == b.layer and a.layer in space and spacing(a.box, b.box) < space[a.layer]
               for a in shapes for b in others)


def join_net(builder, net, pieces, costs=None, pin=False, metal_first=True):
    # Grow the net as a tree from its first piece, then reach a pin's landings; on failure take its new
    # shapes out again
    connected, remaining = list(pieces[0]), list(pieces[1:])
    added, points = [], []
    while remaining:

        # Try Metal1 alone first, and GatPoly jumps only where Metal1 has no way through
        path = None
        if metal_first:
            reached, path, grids = shortest(builder, net, connected, remaining, (METAL,), costs)
        if path is None:
            reached, path, grids = shortest(builder, net, connected, remaining, (METAL, POLY), costs)
        if path is None:
            take_out(builder, added)
            return None
        points += path
        for shape in path_shapes(path, grids, net):
            builder.d.shapes.append(shape)
            added.append(shape)
            if shape.layer in (layers.METAL1, layers.GATPOLY):
                connected.append((METAL if shape.layer == layers.METAL1 else POLY, shape.box))
        connected.extend(remaining.pop(reached))

    # Without Metal1 first, runs of the net may pass close by each other: fill between them, but never with
    # GatPoly near Activ, which would draw a gate
    if not metal_first:
        fills = notch_fills(builder, net, [], layers.METAL1) + notch_fills(builder, net, [], layers.GATPOLY)
        activ = [s.box.grown(rules.nm("Gat_d")) for s in builder.d.shapes if s.layer == layers.ACTIV]
        if any(f.layer == layers.GATPOLY and any(f.box.touches(a) for a in activ) for f in fills):
            take_out(builder, added)
            return None
        builder.d.shapes += fills
        added += fills
    if pin:
        access = reach_landings(builder, net, costs)
        if access is None:
            take_out(builder, added)
            return None
        added += access
        for shape in access:
            x, y = (shape.box.left + shape.box.right) // 2, (shape.box.bottom + shape.box.top) // 2
            points.append((METAL if shape.layer == layers.METAL1 else POLY, x // ROUTE_GRID_NM, y // ROUTE_GRID_NM))
    return added, points


# pins

def notch_fills(builder, net, extra, layer=layers.METAL1):
    # Fill the notches and gaps narrower than the layer's spacing that a landing wider than its wire, or two runs
    # of one net, leave in the net's own shapes: close the region by half the spacing, and keep what it adds
    region = kdb.Region()
    own = [s.box for s in builder.d.shapes if s.layer == layer and s.net == net]
    for box in own + [shape.box for shape in extra if shape.layer == layer]:
        region.insert(kdb.Box(box.left, box.bottom, box.right, box.top))
    region.merge()
    half = (rules.nm("M1_b" if layer == layers.METAL1 else "Gat_b") - 1) // 2
    added = region.sized(half).sized(-half) - region
    fills = []
    for piece in added.decompose_trapezoids_to_region().each():
        b = piece.bbox()
        if b.width() > 0 and b.height() > 0:
            fills.append(Shape(layer, Box(b.left, b.bottom, b.right, b.top), net))
    return fills


def landing_boxes(builder):
    # Via1 landings on the crossings of Metal2 tracks with the pin tracks
    t = builder.t
    via, enclosure, endcap = rules.nm("V1_a"), rules.nm("V1_c"), rules.nm("V1_c1")
    clearance = rules.nm("M1_b") // 2
    width = builder.d.width
    landings = []
    for x in t.metal2_tracks(width):
        if x - via // 2 - enclosure < clearance or x + via // 2 + enclosure > width - clearance:
            continue
        for k in t.pin_tracks:
            y = t.metal1_track(k)
            landings.append(Box(x - via // 2 - enclosure, y - via // 2 - endcap,
                                x + via // 2 + enclosure, y + via // 2 + endcap))
    return landings


def reach_landings(builder, net, costs=None):
    # Route a pin's Metal1 to Via1 landings until two are reached; return the shapes added, or None
    landings = landing_boxes(builder)
    reached = [l for l in landings if any(m.contains(l) for m in metal_of(builder, net))]
    others = [sh.box for sh in builder.d.shapes if sh.layer == layers.METAL1 and sh.net != net]
    open_landings = [l for l in landings if l not in reached
                     and all(spacing(l, b) >= metal_space(b) for b in others)]
    added = []
    while len(reached) < 2 and open_landings:
        own = [(METAL, b) for b in metal_of(builder, net)]
        own += [(POLY, sh.box) for sh in builder.d.shapes if sh.layer == layers.GATPOLY and sh.net == net]
        index, path, grids = shortest(builder, net, own, [[(METAL, landing)] for landing in open_landings],
                                      (METAL, POLY), costs)
        if path is None:
            break
        landing = open_landings.pop(index)
        extra = path_shapes(path, grids, net) + [Shape(layers.METAL1, landing, net)]
        extra += notch_fills(builder, net, extra)
        if fits(builder, extra):
            builder.d.shapes += extra
            added += extra
            reached.append(landing)
    if len(reached) < 2:
        take_out(builder, added)
        return None
    return added


def pin_access(builder, net):
    if reach_landings(builder, net) is None:
        reached = [l for l in landing_boxes(builder) if any(m.contains(l) for m in metal_of(builder, net))]
        raise RouteError(f"{builder.d.name}: pin {net} reaches {len(reached)} Via1 landing(s), two needed", net)
