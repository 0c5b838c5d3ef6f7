# Back end's own rule check

import itertools

import klayout.db as kdb

from unison import layers
from unison.layout import rules
from unison.layout.geometry import GRID_NM, Drawing

# Nothing the check looks at interacts beyond a micron
NEIGHBOURHOOD_NM = 1000


def region_of(drawing, layer, net=None):
    region = kdb.Region()
    for shape in drawing.shapes:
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


def rule_errors(drawing):
    # A guide for the generator, never a sign-off
    errors = []
    metal1 = region_of(drawing, layers.METAL1)
    poly = region_of(drawing, layers.GATPOLY)
    activ = region_of(drawing, layers.ACTIV)
    contacts = region_of(drawing, layers.CONT)
    gate = poly & activ
    poly_contacts = contacts - activ

    # M1.e holds for lines wider than M1_e_w, which an opening by half that width keeps
    half_wide = rules.nm("M1_e_w") // 2
    wide = metal1.sized(-half_wide).sized(half_wide)
    checks = [
        ("Metal1 space", metal1.space_check(rules.nm("M1_b"))),
        ("Metal1 space to wide metal", wide.separation_check(metal1 - wide, rules.nm("M1_e"), False,
                                                             kdb.Metrics.Projection, None, rules.nm("M1_e_cr"))),
        ("Metal1 width", metal1.width_check(rules.nm("M1_a"))),
        ("GatPoly space", poly.space_check(rules.nm("Gat_b"))),
        ("Activ space", activ.space_check(rules.nm("Act_b"))),
        ("Cont space", contacts.space_check(rules.nm("Cnt_b"))),
        ("Cont to gate", (contacts & activ).separation_check(gate, rules.nm("Cnt_f"))),
        ("poly Cont to Activ", poly_contacts.separation_check(activ, rules.nm("Cnt_e"))),
        ("GatPoly to Activ", (poly - activ).separation_check(activ - poly, rules.nm("Gat_d"))),
    ]
    for name, found in checks:
        count = sum(1 for pair in found.each() if not touching(pair))
        if count:
            errors.append(f"{name}: {count} places")

    # every edge on the manufacturing grid
    offgrid = sum(1 for sh in drawing.shapes
                  for value in (sh.box.left, sh.box.bottom, sh.box.right, sh.box.top) if value % GRID_NM)
    if offgrid:
        errors.append(f"off the {GRID_NM} nm grid: {offgrid} edges")

    # shorts between nets on Metal1
    nets = sorted({s.net for s in drawing.shapes if s.layer == layers.METAL1})
    regions = {net: region_of(drawing, layers.METAL1, net) for net in nets}
    for a, b in itertools.combinations(nets, 2):
        if not (regions[a] & regions[b]).is_empty() or regions[a].interacting(regions[b]).count():
            errors.append(f"Metal1 short between {a} and {b}")
    return errors


def fits(builder, extra):
    # Check the new shapes against their neighbourhood only
    reach = [shape.box.grown(NEIGHBOURHOOD_NM) for shape in extra]
    near = [shape for shape in builder.d.shapes if any(shape.box.touches(r) for r in reach)]
    trial = Drawing(builder.d.name, shapes=near + extra)
    return not rule_errors(trial)
