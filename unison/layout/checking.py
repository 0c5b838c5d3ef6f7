# Back end's own rule check

import itertools

import klayout.db as kdb

from unison import kit, layers
from unison.layout import rules
from unison.layout.geometry import GRID_NM, Box

# a shape takes part in an error when it lies this close to the error's edges
TOUCH_NM = 2


def region_of(shapes, layer, net=None):
    region = kdb.Region()
    for shape in shapes:
        if shape.layer == layer and (net is None or shape.net == net):
            b = shape.box
            region.insert(kdb.Box(b.left, b.bottom, b.right, b.top))
    region.merge()
    return region


def touching(pair):
    # Skip edge pairs that meet at a corner, as at the sides of a gate
    first, second = pair.first, pair.second
    ends = {(first.p1.x, first.p1.y), (first.p2.x, first.p2.y)}
    return bool(ends & {(second.p1.x, second.p1.y), (second.p2.x, second.p2.y)})


def area_um2(rule):
    return kit.rules().value(rule) * 1e6


def found_errors(drawing):
    # Each error as its rule, the box it stands in and the layers whose shapes make it
    shapes = drawing.shapes
    metal1 = region_of(shapes, layers.METAL1)
    poly = region_of(shapes, layers.GATPOLY)
    activ = region_of(shapes, layers.ACTIV)
    contacts = region_of(shapes, layers.CONT)
    gate = poly & activ
    poly_contacts = contacts - activ

    # M1.e holds beside lines wider than M1_e_w, which an opening by half that width keeps, for every Metal1
    # shape, one of the same polygon too, as the kit's deck measures it
    half_wide = rules.nm("M1_e_w") // 2
    wide = metal1.sized(-half_wide).sized(half_wide)
    checks = [
        ("Metal1 space", metal1.space_check(rules.nm("M1_b")), (layers.METAL1,)),
        ("Metal1 space to wide metal", metal1.separation_check(wide, rules.nm("M1_e"), False, kdb.Metrics.Euclidian,
                                                               None, rules.nm("M1_e_cr") + 1), (layers.METAL1,)),
        ("Metal1 width", metal1.width_check(rules.nm("M1_a")), (layers.METAL1,)),
        ("GatPoly space", poly.space_check(rules.nm("Gat_b")), (layers.GATPOLY,)),
        ("GatPoly width", poly.width_check(rules.nm("Gat_a")), (layers.GATPOLY,)),
        ("Activ space", activ.space_check(rules.nm("Act_b")), (layers.ACTIV,)),
        ("Cont space", contacts.space_check(rules.nm("Cnt_b")), (layers.CONT,)),
        ("Cont to gate", (contacts & activ).separation_check(gate, rules.nm("Cnt_f")), (layers.CONT, layers.GATPOLY)),
        ("poly Cont to Activ", poly_contacts.separation_check(activ, rules.nm("Cnt_e")), (layers.CONT,)),
        ("GatPoly to Activ", (poly - activ).separation_check(activ - poly, rules.nm("Gat_d")), (layers.GATPOLY,)),
    ]
    errors = []
    for name, found, layer_list in checks:
        for pair in found.each():
            if not touching(pair):
                b = pair.bbox()
                errors.append((name, Box(b.left, b.bottom, b.right, b.top), layer_list))

    # least areas of Metal1 and GatPoly
    for name, region, rule, layer in (("Metal1 area", metal1, "M1_d", layers.METAL1),
                                      ("GatPoly area", poly, "Gat_e", layers.GATPOLY)):
        for polygon in region.each():
            if polygon.area() < area_um2(rule):
                b = polygon.bbox()
                errors.append((name, Box(b.left, b.bottom, b.right, b.top), (layer,)))

    # every edge on the manufacturing grid
    for shape in shapes:
        b = shape.box
        if any(value % GRID_NM for value in (b.left, b.bottom, b.right, b.top)):
            errors.append((f"off the {GRID_NM} nm grid", b, (shape.layer,)))

    # shorts between nets on Metal1
    nets = sorted({s.net for s in shapes if s.layer == layers.METAL1})
    regions = {net: region_of(shapes, layers.METAL1, net) for net in nets}
    for a, b in itertools.combinations(nets, 2):
        common = (regions[a] & regions[b]) + regions[a].interacting(regions[b])
        if not common.is_empty():
            box = common.bbox()
            errors.append((f"Metal1 short between {a} and {b}", Box(box.left, box.bottom, box.right, box.top),
                           (layers.METAL1,)))
    return errors


def rule_errors(drawing):
    # A guide for the generator, never a sign-off: each rule with its count of places
    counts = {}
    for name, _, _ in found_errors(drawing):
        counts[name] = counts.get(name, 0) + 1
    return [f"{name}: {count} places" for name, count in counts.items()]


def violations(drawing):
    # Each error with the model literals of the shapes that make it, so the solver can forbid them together
    found = []
    for name, box, layer_list in found_errors(drawing):
        near = box.grown(TOUCH_NM)
        keys = sorted({key for shape in drawing.shapes if shape.layer in layer_list and shape.box.touches(near)
                       for key in shape.keys})
        found.append((name, tuple(keys)))
    return found
