# Exact in-cell router on CP-SAT

import bisect
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from unison import kit
from unison.layout import rules
from unison.layout.geometry import METAL, POLY, Box, snap, snap_down, snap_up, spacing
from unison.layout.placement import LayoutError

SUPPLY, GROUND = kit.RAILS

# Solver settings, fixed in the project and never taken from the machine
SEED = 1
WORKERS = 1
TIME_LIMIT = 10.0
LANDING_TIME_LIMIT = 1.0
CORE_TIME_LIMIT = 0.5
CORE_TESTS = 8

# Landings of a pin: one always, and two, on two columns, wherever the cell allows
MOST_LANDINGS = 2
SECOND_COLUMN_COST = 40
SECOND_LANDING_COST = 20

# costs that order what pruning takes away first
NODE_COST = {METAL: 2, POLY: 3}
VIA_COST = 6
CONTACT_COST = 1
STUB_COST = 1

MERGE_NM = 50

DRAWN, INFEASIBLE, UNDECIDED = "drawn", "infeasible", "undecided"


class RouteError(LayoutError):
    pass


# rule values

def half_wire(layer):
    return rules.nm("M1_a") // 2 if layer == METAL else rules.nm("Gat_a") // 2


def space(layer):
    return rules.nm("M1_b") if layer == METAL else rules.nm("Gat_b")


def contact_half():
    return rules.nm("Cnt_a") // 2


def metal_pad():
    # Metal1 over a contact, with the kit's end cap above and below
    return contact_half(), contact_half() + rules.nm("M1_c1")


def poly_pad():
    return contact_half() + rules.nm("Cnt_d")


def landing():
    # Metal1 under a Via1, with the kit's end cap left and right, so landings on neighbouring tracks and columns
    # keep their space
    via = rules.nm("V1_a") // 2
    return via + rules.nm("V1_c1"), via + rules.nm("V1_c")


def centred(x, y, half):
    hx, hy = half if isinstance(half, tuple) else (half, half)
    return Box(x - hx, y - hy, x + hx, y + hy)


def poly_limits(t):
    # GatPoly stays within the rows' end caps, clear of the rails and of the next row's cells
    endcap = rules.nm("Gat_c")
    return t.nmos_row[0] - endcap, t.pmos_row[1] + endcap


def metal_limits(t):
    # the first and last Metal1 lines that keep the kit's space to the rails
    reach = t.rail // 2 + rules.nm("M1_b") + half_wire(METAL)
    return reach, t.height - reach


def contact_range(region):
    # centres at which a contact keeps the kit's Activ enclosure
    inset = rules.nm("Cnt_c") + contact_half()
    return region.low + inset, region.high - inset


# grid

@dataclass
class Node:
    index: int
    layer: int
    i: int
    j: int
    x: int
    y: int
    nets: tuple
    box: Box = None

    def __post_init__(self):
        self.box = centred(self.x, self.y, half_wire(self.layer))

    def square(self):
        return self.box


@dataclass
class Pad:
    # A contact, poly contact, landing or rail stub that a net may place at a node
    kind: str
    net: str
    node: Node
    shapes: list
    var: object = None
    region: int = -1
    poly: Node = None
    index: int = -1


@dataclass
class Grid:
    xs: list
    rows: dict
    nodes: list = field(default_factory=list)
    at: dict = field(default_factory=dict)
    columns: list = field(default_factory=list)
    tracks: list = field(default_factory=list)

    def node(self, layer, i, j):
        return self.at.get((layer, i, j))

    def near(self, layer, box, distance):
        # Nodes of a layer whose squares come closer to the box than the distance
        reach = distance + half_wire(layer)
        low_i, high_i = bisect.bisect_right(self.xs, box.left - reach), bisect.bisect_left(self.xs, box.right + reach)
        rows = self.rows[layer]
        low_j, high_j = bisect.bisect_right(rows, box.bottom - reach), bisect.bisect_left(rows, box.top + reach)
        found = []
        for i in range(low_i, high_i):
            for j in range(low_j, high_j):
                node = self.at.get((layer, i, j))
                if node is not None and spacing(box, node.box) < distance:
                    found.append(node)
        return found


def m2_columns(width, t):
    # Metal2 tracks that hold a whole landing inside the cell, clear of a neighbour's Metal1
    margin = space(METAL) // 2 + landing()[0]
    return [x for x in t.metal2_tracks(width) if margin <= x <= width - margin]


def fill_lines(values, gap):
    # Lines added evenly where neighbouring lines lie more than a gap apart
    values = sorted(set(values))
    added = []
    for a, b in zip(values, values[1:]):
        count = -(-(b - a) // gap) - 1
        for k in range(1, count + 1):
            added.append(snap(a + (b - a) * k / (count + 1)))
    return sorted(set(values + added))


def grid_lines(placed, t):
    # Columns at contact lines and Metal2 tracks, where each must stand, then at poly contact places and gates
    # unless a column stands within a merge distance, and lines added where two lie more than a rule pitch apart.
    # Metal1 rows on the tracks, next to the rails, in every contact region and at both ends of the channel's
    # room for poly contacts; GatPoly rows on the tracks, at those ends and at each gate's end cap clear of Activ
    pitch = rules.nm("M1_a") + rules.nm("M1_b")
    side = space(METAL) // 2 + half_wire(METAL)
    low, high = metal_limits(t)
    tracks = [y for y in (t.metal1_track(k) for k in range(round(t.height / t.m1_pitch) + 1)) if low <= y <= high]
    metal = tracks + [low, high]
    for region in placed.regions:
        first, last = contact_range(region)
        if first > last:
            raise RouteError(f"{placed.name}: the {region.kind} region of {region.net} at x = {region.x} nm "
                             f"is too narrow for a contact")
        if not any(first <= y <= last for y in metal):
            metal.append(snap((first + last) / 2))
    bottom, top = poly_limits(t)
    poly = [y for y in tracks + [low, high] if bottom + half_wire(POLY) <= y <= top - half_wire(POLY)]
    reach = rules.nm("Gat_d") + half_wire(POLY)
    for gate in placed.gates:
        endcap = rules.nm("Gat_c")
        for y in (gate.box.bottom + endcap - reach, gate.box.top - endcap + reach):
            if bottom + half_wire(POLY) <= y <= top - half_wire(POLY):
                poly.append(y)
    clear = max(rules.nm("Gat_d") + poly_pad(), rules.nm("Cnt_e") + contact_half())
    nmos = max((a.top for a in placed.activ if a.top < t.height // 2), default=t.nmos_row[0])
    pmos = min((a.bottom for a in placed.activ if a.bottom > t.height // 2), default=t.pmos_row[1])
    if nmos + clear <= pmos - clear:
        metal += [nmos + clear, pmos - clear]
        poly += [nmos + clear, pmos - clear]
    rows = {METAL: sorted(set(metal)), POLY: sorted(set(poly))}

    xs = sorted(set([r.x for r in placed.regions] + m2_columns(placed.width, t)))
    xs = merged(xs, via_lines(placed, sorted(set(rows[METAL]) & set(rows[POLY])), xs, t))
    xs = merged(xs, placed.xs)
    xs = [x for x in fill_lines(xs + [side, placed.width - side], pitch) if side <= x <= placed.width - side]
    return xs, rows


def merged(kept, lines):
    # Lines added to the kept ones unless one of those stands within the merge distance
    found = list(kept)
    for x in sorted(lines):
        if all(abs(x - k) > MERGE_NM for k in found):
            found.append(x)
    return sorted(set(found))


def via_lines(placed, ys, xs, t):
    # For each gate and row of the grid, the poly contact place nearest the gate, when no column of the grid
    # stands in the same stretch of legal places
    pad, cont = poly_pad(), contact_half()
    side = space(POLY) // 2 + pad
    bottom, top = poly_limits(t)
    found = []
    for y in ys:
        if not bottom + pad <= y <= top - pad:
            continue

        # centres where the pad comes too near another net's gate or Activ, or the contact too near Activ
        blocked = []
        for gate in placed.gates:
            blocked.append((gate.net, reach(gate.box, y, pad, space(POLY))))
        for box in placed.activ:
            blocked.append(("", reach(box, y, pad, rules.nm("Gat_d"))))
            blocked.append(("", reach(box, y, cont, rules.nm("Cnt_e"))))
        for gate in placed.gates:
            stretches = open_stretches(side, placed.width - side,
                                       [b for net, b in blocked if b is not None and net != gate.net])
            centre = (gate.box.left + gate.box.right) // 2
            best = None
            for left, right in stretches:
                place = min(max(centre, left), right)
                if best is None or abs(place - centre) < abs(best[0] - centre):
                    best = (place, left, right)
            if best is not None and not any(best[1] <= x <= best[2] for x in xs):
                found.append(best[0])
    return found


def reach(box, y, half, clear):
    # The open interval of centres x at which a square of the half size at height y comes nearer the box than the
    # clearance, or None
    dy = max(0, box.bottom - (y + half), (y - half) - box.top)
    if dy >= clear:
        return None
    extra = clear if dy == 0 else int((clear * clear - dy * dy) ** 0.5) + 1
    return box.left - half - extra, box.right + half + extra


def open_stretches(low, high, blocked):
    # Closed stretches of the 5 nm grid within low and high that no open interval covers
    stretches, start = [], snap_up(low)
    for left, right in sorted(blocked):
        stop = snap_down(left)
        if stop >= left:
            stop -= 5
        if stop >= start:
            stretches.append((start, min(stop, snap_down(high))))
        start = max(start, snap_up(right) + (5 if snap_up(right) <= right else 0))
    if start <= high:
        stretches.append((start, snap_down(high)))
    return [(a, b) for a, b in stretches if a <= b]


def routed_nets(placed):
    return sorted({r.net for r in placed.regions} | {g.net for g in placed.gates} | set(placed.pins))


def build_grid(placed, t):
    xs, rows = grid_lines(placed, t)
    grid = Grid(xs, rows)
    nets = tuple(routed_nets(placed))
    bottom, top = poly_limits(t)
    side = space(POLY) // 2
    for layer in (METAL, POLY):
        for i, x in enumerate(xs):
            for j, y in enumerate(rows[layer]):
                node = Node(len(grid.nodes), layer, i, j, x, y, nets)
                square = node.square()
                if layer == POLY:
                    # GatPoly clear of every Activ, of the cell sides and of other nets' gates
                    if square.bottom < bottom or square.top > top or square.left < side \
                            or square.right > placed.width - side:
                        continue
                    if any(spacing(square, a) < rules.nm("Gat_d") for a in placed.activ):
                        continue
                    near = [g for g in placed.gates if spacing(square, g.box) < space(POLY)]
                    node.nets = tuple(n for n in nets if all(g.net == n for g in near))
                    if not node.nets:
                        continue
                grid.nodes.append(node)
                grid.at[(layer, i, j)] = node
    grid.columns = m2_columns(placed.width, t)
    grid.tracks = [t.metal1_track(k) for k in t.pin_tracks]
    return grid


def attach_nodes(grid, gate):
    # GatPoly nodes of the gate's net that touch or overlap the gate, through which routing joins it
    return [n for n in grid.nodes if n.layer == POLY and gate.net in n.nets and spacing(n.box, gate.box) == 0]


def node_at(grid, layer, x, y):
    # the node of a layer at a place, if the grid holds one
    if x not in grid.xs or y not in grid.rows[layer]:
        return None
    return grid.node(layer, grid.xs.index(x), grid.rows[layer].index(y))


def neighbours(grid, node):
    # the next node on each side along the node's own lines, when it is on the same layer
    for di, dj in ((1, 0), (0, 1)):
        other = grid.node(node.layer, node.i + di, node.j + dj)
        if other is not None:
            yield other


def edge_box(a, b):
    half = half_wire(a.layer)
    return Box(min(a.x, b.x) - half, min(a.y, b.y) - half, max(a.x, b.x) + half, max(a.y, b.y) + half)


def edges(grid, placed):
    # Node pairs that a wire may join; GatPoly between them stays clear of Activ
    found = []
    for node in grid.nodes:
        for other in neighbours(grid, node):
            if node.layer == POLY and any(spacing(edge_box(node, other), a) < rules.nm("Gat_d")
                                          for a in placed.activ):
                continue
            found.append((node, other))
    return found


# pads

def region_pads(placed, grid):
    pads = []
    for index, region in enumerate(placed.regions):
        first, last = contact_range(region)
        for y in grid.rows[METAL]:
            node = node_at(grid, METAL, region.x, y)
            if first <= y <= last and node is not None:
                pads.append(Pad("contact", region.net, node, [("cont", centred(node.x, node.y, contact_half())),
                                                               (METAL, centred(node.x, node.y, metal_pad()))],
                                region=index))
    return pads


def via_pads(placed, grid, t):
    # Poly contacts where the pad keeps the kit's space to Activ and the contact its space from it
    pads = []
    bottom, top = poly_limits(t)
    for node in grid.nodes:
        if node.layer != POLY:
            continue
        metal = node_at(grid, METAL, node.x, node.y)
        if metal is None:
            continue
        pad = centred(node.x, node.y, poly_pad())
        cont = centred(node.x, node.y, contact_half())
        if any(spacing(cont, a) < rules.nm("Cnt_e") or spacing(pad, a) < rules.nm("Gat_d") for a in placed.activ):
            continue
        if pad.left < space(POLY) // 2 or pad.right > placed.width - space(POLY) // 2 \
                or pad.bottom < bottom or pad.top > top:
            continue
        for net in node.nets:
            if net not in metal.nets:
                continue
            if any(g.net != net and spacing(pad, g.box) < space(POLY) for g in placed.gates):
                continue
            pads.append(Pad("via", net, metal, [("cont", centred(node.x, node.y, contact_half())),
                                                (POLY, pad), (METAL, centred(node.x, node.y, metal_pad()))],
                            poly=node))
    return pads


def landing_pads(placed, grid):
    pads = []
    for net in placed.pins:
        for x in grid.columns:
            for y in grid.tracks:
                node = node_at(grid, METAL, x, y)
                if node is not None and net in node.nets:
                    pads.append(Pad("landing", net, node, [(METAL, centred(x, y, landing()))]))
    return pads


def stub_pads(placed, grid, t):
    # Metal1 from the first or last line to a rail
    pads = []
    half = half_wire(METAL)
    for net, j in ((GROUND, 0), (SUPPLY, len(grid.rows[METAL]) - 1)):
        if net not in {r.net for r in placed.regions}:
            continue
        edge = t.rail // 2 if net == GROUND else t.height - t.rail // 2
        for i, x in enumerate(grid.xs):
            node = grid.node(METAL, i, j)
            if node is None:
                continue
            low, high = sorted((edge, node.y))
            pads.append(Pad("stub", net, node, [(METAL, Box(x - half, low, x + half, high))]))
    return pads


# model

def configured(limit):
    solver = cp_model.CpSolver()
    solver.parameters.random_seed = SEED
    solver.parameters.num_workers = WORKERS
    if WORKERS > 1:
        solver.parameters.interleave_search = True
    solver.parameters.max_deterministic_time = limit

    # Probing in presolve costs more wall time than its deterministic time shows on these models, and the whole
    # linear relaxation up front finds routings sooner
    solver.parameters.cp_model_probing_level = 0
    solver.parameters.add_lp_constraints_lazily = False
    return solver


@dataclass
class Routing:
    grid: Grid
    used: dict
    pads: list
    wires: list


@dataclass
class Answer:
    verdict: str
    width: int
    seconds: float
    routing: Routing = None
    core: list = field(default_factory=list)
    size: tuple = (0, 0)


class Model:
    def __init__(self, placed, t, forbidden=(), switched=False):
        self.placed = placed
        self.grid = grid = build_grid(placed, t)
        self.model = m = cp_model.CpModel()
        self.requirements = {}
        self.switched = switched
        self.use, self.occupied = {}, {}
        for node in grid.nodes:
            found = []
            for net in node.nets:
                var = m.NewBoolVar(f"use {net} {'MP'[node.layer]} {node.x} {node.y}")
                self.use[(net, node.index)] = var
                found.append(var)
            if len(found) > 1:
                occupied = m.NewBoolVar(f"occupied {'MP'[node.layer]} {node.x} {node.y}")
                m.Add(sum(found) == occupied)
                self.occupied[node.index] = occupied
        self.edges = edges(grid, placed)
        self.pads = region_pads(placed, grid) + via_pads(placed, grid, t) + landing_pads(placed, grid) \
            + stub_pads(placed, grid, t)
        for index, pad in enumerate(self.pads):
            pad.index = index
            pad.var = m.NewBoolVar(f"{pad.kind} {pad.net} {pad.node.x} {pad.node.y}")
            m.AddImplication(pad.var, self.use[(pad.net, pad.node.index)])
            if pad.poly is not None:
                m.AddImplication(pad.var, self.use[(pad.net, pad.poly.index)])
        self.objects, self.attach = {}, {}
        self.spacing_conflicts()
        self.contact_spacing()
        self.rail_runs(t)
        self.requirements_of_regions_and_pins()
        for net in routed_nets(placed):
            self.connect(net)
        for clause in forbidden:
            m.AddBoolOr([self.literal(key).Not() for key in clause])

    def literal(self, key):
        kind, net, index = key
        if kind == "use":
            return self.use[(net, index)]
        return self.pads[index].var

    def enforce(self, constraint, net):
        # Tie what a net requires to one switch of the net, when the model is built for a core
        if not self.switched:
            return
        if net not in self.requirements:
            self.requirements[net] = self.model.NewBoolVar(f"net {net}")
        constraint.OnlyEnforceIf(self.requirements[net])

    # spacing

    def others_off(self, literal, net, node):
        # the literal leaves the node to its own net or free
        occupied = self.occupied.get(node.index)
        if net in node.nets:
            if occupied is not None:
                self.model.AddBoolOr([literal.Not(), occupied.Not(), self.use[(net, node.index)]])
        elif occupied is not None:
            self.model.AddImplication(literal, occupied.Not())
        else:
            self.model.AddImplication(literal, self.use[(node.nets[0], node.index)].Not())

    def spacing_conflicts(self):
        grid, m = self.grid, self.model

        # two nodes of one layer closer than the layer's space hold one net
        for a in grid.nodes:
            for b in grid.near(a.layer, a.box, space(a.layer)):
                if b.index > a.index:
                    for net in a.nets:
                        self.others_off(self.use[(net, a.index)], net, b)

        # a pad's shapes against other nets' nodes that its own node leaves alone
        reached = {}
        for pad in self.pads:
            for layer, box in pad.shapes:
                if layer == "cont":
                    continue
                own = pad.node if layer == METAL else pad.poly
                if (layer, box, own.index) not in reached:
                    mine = {n.index for n in grid.near(layer, own.box, space(layer))}
                    reached[(layer, box, own.index)] = [n for n in grid.near(layer, box, space(layer))
                                                        if n is not own and n.index not in mine]
                for node in reached[(layer, box, own.index)]:
                    self.others_off(pad.var, pad.net, node)

        # two pads of different nets whose shapes come too close where neither pad's node does
        for layer in (METAL, POLY):
            placed = [(pad, box) for pad in self.pads for shape_layer, box in pad.shapes if shape_layer == layer]
            placed.sort(key=lambda item: item[1].left)
            widest = max((box.width for _, box in placed), default=0)
            for a_index, (a, a_box) in enumerate(placed):
                for b, b_box in placed[a_index + 1:]:
                    if b_box.left - a_box.left >= widest + space(layer):
                        break
                    if a.net == b.net or spacing(a_box, b_box) >= space(layer):
                        continue
                    a_node = a.node if layer == METAL else a.poly
                    b_node = b.node if layer == METAL else b.poly
                    if spacing(a_box, b_node.square()) < space(layer) or spacing(b_box, a_node.square()) < space(layer):
                        continue
                    m.AddBoolOr([a.var.Not(), b.var.Not()])

    def contact_spacing(self):
        # contacts of any net keep the kit's contact space, and one contact stands at a place
        places = {}
        for pad in self.pads:
            for layer, box in pad.shapes:
                if layer == "cont":
                    places.setdefault(box, []).append(pad.var)
        boxes = sorted(places, key=lambda b: (b.left, b.bottom))
        for index, a in enumerate(boxes):
            if len(places[a]) > 1:
                self.model.AddAtMostOne(places[a])
            for b in boxes[index + 1:]:
                if b.left - a.left >= 2 * contact_half() + rules.nm("Cnt_b"):
                    break
                if spacing(a, b) < rules.nm("Cnt_b"):
                    self.model.AddAtMostOne(places[a] + places[b])

    def rail_runs(self, t):
        # A wire closer to a rail than M1.e allows runs no longer than its critical length beside it, and so does
        # a wire of the rail's own net, whose gap to the rail is measured alike
        half = half_wire(METAL)
        for j, y in enumerate(self.grid.rows[METAL]):
            gap = min(y - half - t.rail // 2, t.height - t.rail // 2 - (y + half))
            if gap >= rules.nm("M1_e"):
                continue
            line = [n for n in self.grid.nodes if n.layer == METAL and n.j == j]
            line.sort(key=lambda n: n.x)
            for start, first in enumerate(line):
                for stop in range(start + 1, len(line)):
                    if line[stop].x - first.x + 2 * half > rules.nm("M1_e_cr"):
                        window = line[start:stop + 1]
                        for net in first.nets:
                            found = [self.use[(net, n.index)] for n in window if net in n.nets]
                            if len(found) == len(window):
                                self.model.Add(sum(found) <= len(found) - 1)
                        break

    # requirements

    def requirements_of_regions_and_pins(self):
        m = self.model
        for index, region in enumerate(self.placed.regions):
            found = [p.var for p in self.pads if p.kind == "contact" and p.region == index]
            if not found:
                raise RouteError(f"{self.placed.name}: the contact of {region.net} at x = {region.x} nm has no "
                                 f"place on the grid")
            self.enforce(m.AddBoolOr(found), region.net)
        self.landing_terms = []
        for net in self.placed.pins:
            found = [p for p in self.pads if p.kind == "landing" and p.net == net]
            if not found:
                raise RouteError(f"{self.placed.name}: pin {net} has no Via1 landing place in the cell")
            self.enforce(m.AddBoolOr([p.var for p in found]), net)
            m.Add(sum(p.var for p in found) <= MOST_LANDINGS)
            columns = []
            for x in sorted({p.node.x for p in found}):
                column = m.NewBoolVar(f"column {net} {x}")
                m.Add(column <= sum(p.var for p in found if p.node.x == x))
                columns.append(column)
            two, second = m.NewBoolVar(f"two columns {net}"), m.NewBoolVar(f"two landings {net}")
            m.Add(2 * two <= sum(columns))
            m.Add(2 * second <= sum(p.var for p in found))
            self.landing_terms += [SECOND_COLUMN_COST * (1 - two), SECOND_LANDING_COST * (1 - second)]

    def connect(self, net):
        # One flow from a root to every object of the net and every landing; arcs only through what it uses
        m, grid = self.model, self.grid
        objects, arcs = [], []
        if net in kit.RAILS and any(p.kind == "stub" and p.net == net for p in self.pads):
            objects.append("rail")
            arcs += [("rail", pad.node.index, [pad.var]) for pad in self.pads if pad.kind == "stub" and pad.net == net]
        for index, region in enumerate(self.placed.regions):
            if region.net == net:
                objects.append(("region", index))
                arcs += [(("region", index), pad.node.index, [pad.var]) for pad in self.pads
                         if pad.kind == "contact" and pad.region == index]
        for index, gate in enumerate(self.placed.gates):
            if gate.net == net:
                objects.append(("gate", index))
                attach = attach_nodes(grid, gate)
                self.attach[(net, index)] = [n.index for n in attach]
                arcs += [(("gate", index), n.index, [self.use[(net, n.index)]]) for n in attach]
        landings = [p for p in self.pads if p.kind == "landing" and p.net == net]
        self.objects[net] = objects
        if len(objects) + bool(landings) < 2:
            return
        for a, b in self.edges:
            if net in a.nets and net in b.nets:
                arcs.append((a.index, b.index, [self.use[(net, a.index)], self.use[(net, b.index)]]))
        for pad in self.pads:
            if pad.kind == "via" and pad.net == net:
                arcs.append((pad.node.index, pad.poly.index, [pad.var]))

        # both directions of every arc, each carrying flow only while all that it passes is used
        capacity = len(objects) - 1 + (MOST_LANDINGS if landings else 0)
        inflow, outflow = {}, {}
        for tail, head, gates in arcs:
            for a, b in ((tail, head), (head, tail)):
                flow = m.NewIntVar(0, capacity, "")
                for gate in gates:
                    m.Add(flow == 0).OnlyEnforceIf(gate.Not())
                outflow.setdefault(a, []).append(flow)
                inflow.setdefault(b, []).append(flow)
        consumed = {}
        for pad in landings:
            consumed.setdefault(pad.node.index, []).append(pad.var)
        root = objects[0]
        total = len(objects) - 1 + sum(p.var for p in landings)
        for vertex in sorted(set(inflow) | set(outflow) | set(objects), key=str):
            balance = sum(inflow.get(vertex, [])) - sum(outflow.get(vertex, []))
            if vertex == root:
                self.enforce(m.Add(balance == -total), net)
            elif vertex in objects:
                self.enforce(m.Add(balance == 1), net)
            else:
                self.enforce(m.Add(balance == sum(consumed.get(vertex, []))), net)

    # solving

    def solve(self, limit):
        solver = configured(limit)
        return solver, solver.Solve(self.model)

    def routing(self, solver):
        used = {index: net for (net, index), var in self.use.items() if solver.Value(var)}
        pads = [pad for pad in self.pads if solver.Value(pad.var)]
        used, pads = self.pruned(used, pads)
        wires = [(a, b, used[a.index]) for a, b in self.edges
                 if used.get(a.index) is not None and used.get(a.index) == used.get(b.index)]
        return Routing(self.grid, used, pads, wires)

    def pruned(self, used, pads):
        # Keep of each net only what joins its objects and landings: the search stops at its first routing, which
        # may hold metal that joins nothing or joins twice. Dearer parts go first, each only while the rest stays
        # joined
        kept_used, kept_pads = {}, []
        for net in sorted(set(used.values()) | {p.net for p in pads}):
            links = {}

            def link(a, b):
                links.setdefault(a, set()).add(b)
                links.setdefault(b, set()).add(a)

            nodes = {index for index, owner in used.items() if owner == net}
            for index in nodes:
                links.setdefault(("node", index), set())
            for a, b in self.edges:
                if a.index in nodes and b.index in nodes:
                    link(("node", a.index), ("node", b.index))
            required = set(self.objects.get(net, []))
            for pad in pads:
                if pad.net != net or pad.node.index not in nodes:
                    continue
                vertex = ("pad", pad.index)
                link(vertex, ("node", pad.node.index))
                if pad.kind == "via":
                    if pad.poly.index not in nodes:
                        continue
                    link(vertex, ("node", pad.poly.index))
                elif pad.kind == "contact":
                    link(vertex, ("region", pad.region))
                elif pad.kind == "stub":
                    link(vertex, "rail")
                else:
                    required.add(vertex)
            for (owner, gate), attach in self.attach.items():
                for index in attach:
                    if owner == net and index in nodes:
                        link(("gate", gate), ("node", index))
            required &= set(links)
            order = sorted((v for v in links if v not in required and v[0] in ("node", "pad")),
                           key=lambda v: (v[0] != "pad", -self.vertex_cost(v), v))
            alive = self.reached(links, required, set(links))
            for vertex in order:
                if vertex in alive and self.reached(links, required, alive - {vertex}) >= required:
                    alive = self.reached(links, required, alive - {vertex})
            kept_used.update({v[1]: net for v in alive if v[0] == "node"})
            kept_pads += [self.pads[v[1]] for v in alive if v[0] == "pad"]
        return kept_used, sorted(kept_pads, key=lambda p: p.index)

    def vertex_cost(self, vertex):
        if vertex[0] == "pad":
            return {"via": VIA_COST, "contact": CONTACT_COST, "stub": STUB_COST}.get(self.pads[vertex[1]].kind, 0)
        return NODE_COST[self.grid.nodes[vertex[1]].layer]

    @staticmethod
    def reached(links, required, alive):
        # the vertices of the alive set joined to the first required one
        if not required:
            return set()
        start = min(required, key=str)
        seen, queue = {start}, [start]
        while queue:
            vertex = queue.pop()
            for other in links[vertex]:
                if other in alive and other not in seen:
                    seen.add(other)
                    queue.append(other)
        return seen


def route(placed, t, forbidden=(), limits=None, core=True):
    # Drawn, proven infeasible (with the nets that cannot all be met), or undecided. The verdict comes from a search
    # for any routing, which stops at the first; a second search from it asks for two landings a pin, on two columns
    limits = limits or Limits()
    model = Model(placed, t, forbidden)
    solver, status = model.solve(limits.route)
    seconds = solver.deterministic_time
    size = (len(model.model.Proto().variables), len(model.model.Proto().constraints))
    if status == cp_model.MODEL_INVALID:
        raise RouteError(f"{placed.name}: the routing model is invalid: {model.model.Validate()}")
    if status == cp_model.INFEASIBLE:
        found, spent = find_core(placed, t, forbidden, limits) if core else ([], 0.0)
        return Answer(INFEASIBLE, placed.width, seconds + spent, core=found, size=size)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return Answer(UNDECIDED, placed.width, seconds, size=size)
    first = model.routing(solver)
    if model.landing_terms:
        model.model.ClearHints()
        for var in [*model.use.values(), *(p.var for p in model.pads)]:
            model.model.AddHint(var, solver.Value(var))
        model.model.Minimize(sum(model.landing_terms))
        better, status = model.solve(limits.landings)
        seconds += better.deterministic_time
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            first = model.routing(better)
    return Answer(DRAWN, placed.width, seconds, first, size=size)


@dataclass(frozen=True)
class Limits:
    # Deterministic-time limits of the solver, in its own seconds, and the count of core tests
    route: float = TIME_LIMIT
    landings: float = LANDING_TIME_LIMIT
    core: float = CORE_TIME_LIMIT
    core_tests: int = CORE_TESTS


def find_core(placed, t, forbidden, limits):
    # Drop one net at a time while the rest stays proven infeasible; what is left cannot all be met
    model = Model(placed, t, forbidden, switched=True)
    nets = sorted(model.requirements)
    kept, spent, tests = list(nets), 0.0, 0
    for net in nets:
        if tests >= limits.core_tests:
            break
        tests += 1
        trial = model.model.Clone()
        for other in nets:
            literal = trial.GetBoolVarFromProtoIndex(model.requirements[other].Index())
            trial.Add(literal == (1 if other in kept and other != net else 0))
        solver = configured(limits.core)
        status = solver.Solve(trial)
        spent += solver.deterministic_time
        if status == cp_model.INFEASIBLE:
            kept.remove(net)
    return kept, spent
