# Finishing: shapes of a routing, fills, frame and pins

from unison import kit, layers
from unison.layout import rules
from unison.layout.checking import area_um2, region_of
from unison.layout.geometry import METAL, POLY, Box, Drawing, Shape, snap_up, spacing
from unison.layout.routing import edge_box, poly_limits

SUPPLY, GROUND = kit.RAILS
LAYER = {METAL: layers.METAL1, POLY: layers.GATPOLY, "cont": layers.CONT}


def routed_shapes(placed, routing, t):
    # Every shape of the placement and the routing, each with the model literals that put it there
    shapes = [Shape(layers.ACTIV, box) for box in placed.activ]
    shapes += [Shape(layers.GATPOLY, gate.box, gate.net) for gate in placed.gates]
    shapes += rails(placed.width, t)
    nodes = routing.grid.nodes
    for index, net in sorted(routing.used.items()):
        node = nodes[index]
        shapes.append(Shape(LAYER[node.layer], node.square(), net, (("use", net, index),)))
    shapes += end_caps(placed, routing)
    for a, b, net in routing.wires:
        shapes.append(Shape(LAYER[a.layer], edge_box(a, b), net, (("use", net, a.index), ("use", net, b.index))))
    for pad in routing.pads:
        for layer, box in pad.shapes:
            shapes.append(Shape(LAYER[layer], box, pad.net, (("pad", pad.net, pad.index),)))
    return shapes


def end_caps(placed, routing):
    # Carry a gate's end cap over the GatPoly node that joins it there, so no jog narrower than the poly width
    # stands between the two
    added = []
    for index, net in sorted(routing.used.items()):
        node = routing.grid.nodes[index]
        if node.layer != POLY:
            continue
        square = node.square()
        for gate in placed.gates:
            b = gate.box
            if gate.net != net or spacing(square, b) > 0 or b.contains(square):
                continue
            if square.top > b.top >= square.bottom or square.bottom < b.bottom <= square.top:
                box = Box(min(b.left, square.left), square.bottom, max(b.right, square.right), square.top)
                added.append(Shape(layers.GATPOLY, box, net, (("use", net, index),)))
    return added


def fills(shapes):
    # Close each net's Metal1 and GatPoly by half the layer's space, so no gap of a net is narrower than the
    # space; a fill carries the literals of the shapes it touches
    added = []
    for layer, rule in ((layers.METAL1, "M1_b"), (layers.GATPOLY, "Gat_b")):
        half = (rules.nm(rule) - 1) // 2
        nets = sorted({s.net for s in shapes if s.layer == layer and s.net})
        for net in nets:
            own = [s for s in shapes if s.layer == layer and s.net == net]
            metal = region_of(own, layer)
            gaps = metal.sized(half).sized(-half) - metal
            for piece in gaps.decompose_trapezoids_to_region().each():
                b = piece.bbox()
                if b.width() <= 0 or b.height() <= 0:
                    continue
                box = Box(b.left, b.bottom, b.right, b.top)
                keys = tuple(sorted({k for s in own if s.box.touches(box) for k in s.keys}))
                added.append(Shape(layer, box, net, keys))
    return added


def mended_areas(shapes, width, t):
    # Lengthen each Metal1 or GatPoly piece below the kit's least area along its own axis, on the first side
    # where the added piece keeps its space to other nets and to Activ and stays inside the cell
    added = []
    activ = [s.box for s in shapes if s.layer == layers.ACTIV]
    for layer, rule, gap, width_rule in ((layers.METAL1, "M1_d", "M1_b", "M1_a"),
                                         (layers.GATPOLY, "Gat_e", "Gat_b", "Gat_a")):
        least = area_um2(rule)
        clear = rules.nm(gap)
        margin = clear // 2
        bottom, top = (t.rail // 2 + clear, t.height - t.rail // 2 - clear) if layer == layers.METAL1 \
            else poly_limits(t)
        nets = sorted({s.net for s in shapes if s.layer == layer and s.net})
        for net in nets:
            own = [s for s in shapes + added if s.layer == layer and s.net == net]
            others = [s.box for s in shapes + added if s.layer == layer and s.net != net]
            for polygon in region_of(own, layer).each():
                if polygon.area() >= least:
                    continue
                b = polygon.bbox()
                box = Box(b.left, b.bottom, b.right, b.top)
                keys = tuple(sorted({k for s in own if s.box.touches(box) for k in s.keys}))
                for piece in lengthenings(polygon, polygon.area(), least, rules.nm(width_rule)):
                    if piece.left < margin or piece.right > width - margin or piece.bottom < bottom \
                            or piece.top > top:
                        continue
                    if any(spacing(piece, o) < clear for o in others):
                        continue
                    if layer == layers.GATPOLY and any(spacing(piece, a) < rules.nm("Gat_d") for a in activ):
                        continue
                    added.append(Shape(layer, piece, net, keys))
                    break
    return added


def lengthenings(polygon, area, least, narrowest):
    # Pieces that carry one of the polygon's outermost edges outward by just enough for the least area, along
    # the polygon's long side first
    b = polygon.bbox()
    sides = {"top": [], "bottom": [], "left": [], "right": []}
    for edge in polygon.each_edge():
        low, high = sorted((edge.p1, edge.p2), key=lambda p: (p.x, p.y))
        if edge.p1.y == edge.p2.y == b.top:
            sides["top"].append((low.x, high.x))
        elif edge.p1.y == edge.p2.y == b.bottom:
            sides["bottom"].append((low.x, high.x))
        elif edge.p1.x == edge.p2.x == b.right:
            sides["right"].append((low.y, high.y))
        elif edge.p1.x == edge.p2.x == b.left:
            sides["left"].append((low.y, high.y))
    order = ("top", "bottom", "right", "left") if b.height() >= b.width() else ("right", "left", "top", "bottom")
    pieces = []
    for side in order:
        for low, high in sides[side]:
            if high - low < narrowest:
                continue
            length = snap_up((least - area) / (high - low) + 1)
            pieces.append({"top": Box(low, b.top, high, b.top + length),
                           "bottom": Box(low, b.bottom - length, high, b.bottom),
                           "right": Box(b.right, low, b.right + length, high),
                           "left": Box(b.left - length, low, b.left, high)}[side])
    return pieces


def rails(width, t):
    half = t.rail // 2
    return [Shape(layers.METAL1, Box(0, -half, width, half), GROUND),
            Shape(layers.METAL1, Box(0, t.height - half, width, t.height + half), SUPPLY)]


def draw_rails(drawing, t):
    drawing.shapes += rails(drawing.width, t)


def draw_wells(drawing, t):
    # Draw the kit's pSD strip under VSS too, so a kit cell's small strip beside ours keeps its area
    width = drawing.width
    drawing.add(layers.NWELL, Box(-t.nwell_overhang, t.nwell[0], width + t.nwell_overhang, t.nwell[1]))
    drawing.add(layers.PSD, Box(-t.psd_overhang, t.psd[0], width + t.psd_overhang, t.psd[1]))
    drawing.add(layers.PSD, Box(-t.psd_overhang, -t.psd_strip, width + t.psd_overhang, t.psd_strip))


def label_pins(drawing, ports, t):
    # Every Metal1 shape of a port is its pin; the label sits on the largest
    for net in ports:
        boxes = [s.box for s in drawing.shapes if s.layer == layers.METAL1 and s.net == net]
        if net in kit.RAILS:
            half = t.rail // 2
            y = 0 if net == GROUND else t.height
            boxes = [Box(0, y - half, drawing.width, y + half)]
        if not boxes:
            raise ValueError(f"{drawing.name}: port {net} has no Metal1")
        for box in boxes:
            drawing.add(layers.METAL1_PIN, box, net)
        anchor = max(boxes, key=lambda b: (b.width * b.height, b.left, b.bottom))
        drawing.labels.append((net, (anchor.left + anchor.right) // 2, (anchor.bottom + anchor.top) // 2))


def finish(placed, routing, t, ports):
    drawing = Drawing(placed.name, placed.width, t.height)
    shapes = routed_shapes(placed, routing, t)
    shapes += fills(shapes)
    drawing.shapes = shapes + mended_areas(shapes, placed.width, t)
    draw_wells(drawing, t)
    drawing.add(layers.BOUNDARY, Box(0, 0, placed.width, t.height))
    label_pins(drawing, ports, t)
    return drawing
