# Metal1 maze router and pin access

import heapq

import klayout.db as kdb
import numpy

from unison import kit, layers
from unison.layout import rules
from unison.layout.checking import fits
from unison.layout.geometry import Box, Shape, snap_down, snap_up, spacing
from unison.layout.placement import LayoutError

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


# grid search

def blocked_grid(builder, net, size):
    nx, ny = size
    blocked = numpy.zeros((nx, ny), dtype=bool)
    half = rules.nm("M1_a") // 2
    t = builder.t

    def mark(box):
        low_i, high_i = max(0, -(-box.left // ROUTE_GRID_NM)), min(nx - 1, box.right // ROUTE_GRID_NM)
        low_j, high_j = max(0, -(-box.bottom // ROUTE_GRID_NM)), min(ny - 1, box.top // ROUTE_GRID_NM)
        if low_i <= high_i and low_j <= high_j:
            blocked[low_i:high_i + 1, low_j:high_j + 1] = True

    # keep wires off the cell sides and clear of every other net
    margin = rules.nm("M1_b") // 2 + half
    mark(Box(-10 * margin, -10 * margin, margin - 1, t.height + 10 * margin))
    mark(Box(builder.d.width - margin + 1, -10 * margin, builder.d.width + 10 * margin, t.height + 10 * margin))
    for shape in builder.d.shapes:
        if shape.layer != layers.METAL1 or shape.net == net:
            continue
        mark(shape.box.grown(metal_space(shape.box) + half - 1))
    return blocked.tolist()


def grid_points(box, size):
    # Grid points whose wire lies inside the box, or else any point inside it
    nx, ny = size
    half = rules.nm("M1_a") // 2
    step = ROUTE_GRID_NM
    for inset in (half, 0):
        points = [(i, j)
                  for i in range(max(0, -(-(box.left + inset) // step)), min(nx - 1, (box.right - inset) // step) + 1)
                  for j in range(max(0, -(-(box.bottom + inset) // step)), min(ny - 1, (box.top - inset) // step) + 1)]
        if points:
            return points
    return []


def shortest(builder, net, sources, targets):
    # A* on the routing grid with a cost per bend, so wires keep few corners, inside a window round the ends
    size = (builder.d.width // ROUTE_GRID_NM + 1, builder.t.height // ROUTE_GRID_NM + 1)
    blocked = blocked_grid(builder, net, size)
    goal = {}
    for index, box in enumerate(targets):
        for point in grid_points(box, size):
            if not blocked[point[0]][point[1]]:
                goal.setdefault(point, index)
    if not goal:
        return None, None
    starts = [(i, j) for box in sources for i, j in grid_points(box, size) if not blocked[i][j]]
    if not starts:
        return None, None
    ends = list(goal)
    reach = ROUTE_WINDOW_NM // ROUTE_GRID_NM
    low_i = max(0, min(p[0] for p in starts + ends) - reach)
    high_i = min(size[0] - 1, max(p[0] for p in starts + ends) + reach)
    low_j = max(0, min(p[1] for p in starts + ends) - reach)
    high_j = min(size[1] - 1, max(p[1] for p in starts + ends) + reach)
    goal_i = (min(p[0] for p in ends), max(p[0] for p in ends))
    goal_j = (min(p[1] for p in ends), max(p[1] for p in ends))

    def estimate(i, j):
        return (max(0, goal_i[0] - i, i - goal_i[1]) + max(0, goal_j[0] - j, j - goal_j[1]))

    heap, best, parent = [], {}, {}
    for i, j in starts:
        for direction in range(4):
            best[(i, j, direction)] = 0
            heap.append((estimate(i, j), 0, i, j, direction))
    heapq.heapify(heap)
    steps = ((1, 0), (0, 1), (-1, 0), (0, -1))
    expanded = 0
    while heap:
        _, cost, i, j, direction = heapq.heappop(heap)
        if cost > best.get((i, j, direction), cost):
            continue
        if (i, j) in goal:
            path = [(i, j)]
            state = (i, j, direction)
            while state in parent:
                state = parent[state]
                path.append(state[:2])
            return goal[(i, j)], path
        expanded += 1
        if expanded > ROUTE_EXPANSIONS:
            break
        for turn, (di, dj) in enumerate(steps):
            ni, nj = i + di, j + dj
            if not (low_i <= ni <= high_i and low_j <= nj <= high_j) or blocked[ni][nj]:
                continue
            step = cost + 1 + (BEND_COST if turn != direction else 0)
            state = (ni, nj, turn)
            if step < best.get(state, step + 1):
                best[state] = step
                parent[state] = (i, j, direction)
                heapq.heappush(heap, (step + estimate(ni, nj), step, ni, nj, turn))
    return None, None


def wires(path):
    half = rules.nm("M1_a") // 2
    boxes = []
    start = path[0]
    for index in range(1, len(path) + 1):
        if index == len(path) or (path[index][0] != start[0] and path[index][1] != start[1]):
            end = path[index - 1]
            left, right = sorted((start[0], end[0]))
            bottom, top = sorted((start[1], end[1]))
            boxes.append(Box(left * ROUTE_GRID_NM - half, bottom * ROUTE_GRID_NM - half,
                             right * ROUTE_GRID_NM + half, top * ROUTE_GRID_NM + half))
            start = end
    return boxes


# nets

def draw_straps(builder, terminals):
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
        for low in lower:
            for high in upper:
                if low.left == high.left and low.right == high.right:
                    wire = Shape(layers.METAL1, Box(low.left, low.bottom, low.right, high.top), net)
                    if fits(builder, [wire]):
                        builder.d.shapes.append(wire)
                        boxes = [b for b in boxes if b not in (low, high)] + [wire.box]
        joined[net] = boxes
    return joined


def route(builder, pieces, pads):
    pieces = {net: list(boxes) for net, boxes in pieces.items()}
    for net, metals in pads.items():
        pieces.setdefault(net, []).extend(metals)

    # longest nets first, each grown as a tree from its first piece
    order = sorted(pieces, key=lambda n: (-len(pieces[n]), n))
    for net in order:
        connected, remaining = [pieces[net][0]], list(pieces[net][1:])
        while remaining:
            reached, path = shortest(builder, net, connected, remaining)
            if path is None:
                raise RouteError(f"{builder.d.name}: no Metal1 route for net {net}", net)
            for box in wires(path):
                builder.add(layers.METAL1, box, net)
                connected.append(box)
            connected.append(remaining.pop(reached))


# pins

def notch_fills(builder, net, extra):
    # Fill the narrow notches that a landing wider than its wire leaves in the net's own metal
    region = kdb.Region()
    for box in metal_of(builder, net) + [shape.box for shape in extra]:
        region.insert(kdb.Box(box.left, box.bottom, box.right, box.top))
    region.merge()
    fills = []
    for pair in region.notch_check(rules.nm("M1_b"), False, kdb.Metrics.Projection).each():
        b = pair.bbox()
        if b.width() > 0 and b.height() > 0:
            fills.append(Shape(layers.METAL1, Box(snap_down(b.left), snap_down(b.bottom),
                                                  snap_up(b.right), snap_up(b.top)), net))
    return fills


def pin_access(builder, net):
    # Route a pin's Metal1 to Via1 landings on track crossings until two are reached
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
    reached = [l for l in landings if any(m.contains(l) for m in metal_of(builder, net))]
    others = [sh.box for sh in builder.d.shapes if sh.layer == layers.METAL1 and sh.net != net]
    open_landings = [l for l in landings if l not in reached
                     and all(spacing(l, b) >= metal_space(b) for b in others)]
    while len(reached) < 2 and open_landings:
        index, path = shortest(builder, net, metal_of(builder, net), open_landings)
        if path is None:
            break
        landing = open_landings.pop(index)
        extra = [Shape(layers.METAL1, box, net) for box in wires(path)] + [Shape(layers.METAL1, landing, net)]
        extra += notch_fills(builder, net, extra)
        if fits(builder, extra):
            builder.d.shapes += extra
            reached.append(landing)
    if len(reached) < 2:
        raise RouteError(f"{builder.d.name}: pin {net} reaches {len(reached)} Via1 landing(s), two needed", net)
    return reached
