# Placement bounds: cuts and contact room on the router's grid

from unison.layout.geometry import METAL, POLY, spacing
from unison.layout.routing import attach_nodes, build_grid, region_pads, space, via_pads


def set_aside(placed, t):
    # The first bound that a placement fails, as a reason and the nets it names, or None. Each bound is a
    # condition that every routing on the grid meets, so an order set aside is one the router would prove infeasible
    grid = build_grid(placed, t)
    return contact_room(placed, grid, t) or cut_room(placed, grid)


def objects_of(placed, grid):
    # Per net, the columns of the grid at which each of its objects can be reached
    found = {}
    for region in placed.regions:
        found.setdefault(region.net, []).append({grid.xs.index(region.x)})
    for gate in placed.gates:
        found.setdefault(gate.net, []).append({n.i for n in attach_nodes(grid, gate)})
    for net in placed.pins:
        found.setdefault(net, [])
    return found


def contact_room(placed, grid, t):
    regions = {pad.region for pad in region_pads(placed, grid)}
    for index, region in enumerate(placed.regions):
        if index not in regions:
            return f"the {region.kind} region of {region.net} at x = {region.x} nm has no contact place", {region.net}
    objects = objects_of(placed, grid)
    vias = {pad.net for pad in via_pads(placed, grid, t)}
    regions = {region.net for region in placed.regions}
    for gate in placed.gates:
        parts = objects[gate.net]
        if len(parts) + (gate.net in placed.pins) < 2:
            continue
        if not attach_nodes(grid, gate):
            return f"the gate of {gate.net} at x = {(gate.box.left + gate.box.right) // 2} nm has no place to leave " \
                   f"it on GatPoly", {gate.net}

        # Only a net that reaches Metal1, for a region or a pin, needs a poly contact; gates alone join on GatPoly
        if (gate.net in regions or gate.net in placed.pins) and gate.net not in vias:
            return f"the gate net {gate.net} has no poly contact place", {gate.net}
    return None


def most_apart(nodes, layer):
    # The most nodes of one column that distinct nets can hold at once: a greedy pick along the column
    count, last = 0, None
    for node in sorted(nodes, key=lambda n: n.y):
        if last is None or spacing(last.square(), node.square()) >= space(layer):
            count += 1
            last = node
    return count


def cut_room(placed, grid):
    # A net with objects on both sides of a column holds a node of it, and so does a region on it; distinct nets
    # need nodes that keep their space
    objects = objects_of(placed, grid)
    for i, x in enumerate(grid.xs):
        crossing = set()
        for net, parts in objects.items():
            left = any(part and max(part) < i for part in parts)
            right = any(part and min(part) > i for part in parts)
            on = any(part == {i} for part in parts)
            if (left and right) or on:
                crossing.add(net)
        room = sum(most_apart([n for n in grid.nodes if n.i == i and n.layer == layer], layer)
                   for layer in (METAL, POLY))
        if len(crossing) > room:
            return f"cut at x = {x} nm: {len(crossing)} nets must cross ({' '.join(sorted(crossing))}) and " \
                   f"{room} places are free", crossing
    return None
