# Gate contact pads

import numpy

from unison import layers
from unison.layout import rules
from unison.layout.checking import NEIGHBOURHOOD_NM, fits
from unison.layout.geometry import METAL, POLY, Box, Shape, snap
from unison.layout.placement import LayoutError, nmos_top, pmos_bottom

PAD_CHOICES = 6
PAD_STEP_NM = 40
PAD_REACH_NM = 400
TRACK_BONUS_NM = 300


class PadError(LayoutError):
    def __init__(self, message, columns):
        super().__init__(message)
        self.columns = columns


def gate_groups(columns):
    # Join neighbouring columns on one gate net into one group with one contact
    groups = []
    for index, column in enumerate(columns):
        if groups and groups[-1][0] == column.gate and groups[-1][1][-1] == index - 1:
            groups[-1][1].append(index)
        else:
            groups.append((column.gate, [index]))
    return groups


def pad_shapes(columns, indexes, net, x, y, vertical, t):
    cnt, enclosure, endcap = rules.nm("Cnt_a"), rules.nm("Cnt_d"), rules.nm("M1_c1")
    contact = Box(x - cnt // 2, y - cnt // 2, x + cnt // 2, y + cnt // 2)
    pad = contact.grown(enclosure)
    first, last = columns[indexes[0]].x, columns[indexes[-1]].x
    bar = Box(min(first - t.length // 2, pad.left), pad.bottom, max(last + t.length // 2, pad.right), pad.top)
    if vertical:
        metal = Box(contact.left, contact.bottom - endcap, contact.right, contact.top + endcap)
    else:
        metal = Box(contact.left - endcap, contact.bottom, contact.right + endcap, contact.top)
    return [Shape(layers.GATPOLY, bar, net), Shape(layers.CONT, contact, net), Shape(layers.METAL1, metal, net)]


def pad_candidates(builder, columns, indexes, net, pins):
    # Rank contact places: pins on track crossings first, then near the group's middle
    t = builder.t
    half = rules.nm("Cnt_a") // 2
    low = nmos_top(columns, t) + rules.nm("Cnt_e") + half
    high = pmos_bottom(columns, t) - rules.nm("Cnt_e") - half
    if high < low:
        raise LayoutError(f"{builder.d.name}: no room for gate contacts between the rows")
    middle = (columns[indexes[0]].x + columns[indexes[-1]].x) // 2
    centre = (low + high) // 2
    ranked = []
    for x in range(snap(columns[indexes[0]].x - PAD_REACH_NM, PAD_STEP_NM),
                   columns[indexes[-1]].x + PAD_REACH_NM + 1, PAD_STEP_NM):
        for y in range(snap(low + PAD_STEP_NM // 2, PAD_STEP_NM), high + 1, PAD_STEP_NM):
            on_tracks = ((x - t.m2_offset) % t.m2_pitch == 0) + ((y - t.m1_offset) % t.m1_pitch == 0)
            score = abs(x - middle) + abs(y - centre) // 2 - (TRACK_BONUS_NM * on_tracks if net in pins else 0)
            for vertical in (True, False):
                ranked.append((score + (0 if vertical else 10), x, y, vertical))
    ranked.sort()
    return ranked


def too_close(left, bottom, right, top, boxes, distance):
    # For arrays of candidate boxes, whether any of the fixed boxes lies nearer than the distance
    near = numpy.zeros(left.shape, dtype=bool)
    for b in boxes:
        dx = numpy.maximum(0, numpy.maximum(b.left - right, left - b.right))
        dy = numpy.maximum(0, numpy.maximum(b.bottom - top, bottom - b.top))
        near |= dx * dx + dy * dy < distance * distance
    return near


def open_pad_places(builder, columns, indexes, net, pins):
    # Ranked contact places that pass a quick spacing screen against the drawing so far
    area = Box(columns[indexes[0]].x - NEIGHBOURHOOD_NM, 0, columns[indexes[-1]].x + NEIGHBOURHOOD_NM,
               builder.t.height)
    nearby = [sh for sh in builder.d.shapes if sh.box.touches(area)]
    poly = [sh.box for sh in nearby if sh.layer == layers.GATPOLY and sh.net != net]
    metal = [sh.box for sh in nearby if sh.layer == layers.METAL1 and sh.net != net]
    activ = [sh.box for sh in nearby if sh.layer == layers.ACTIV]
    ranked = pad_candidates(builder, columns, indexes, net, pins)
    if not ranked:
        return []
    x = numpy.array([r[1] for r in ranked])
    y = numpy.array([r[2] for r in ranked])
    vertical = numpy.array([r[3] for r in ranked])

    # pad poly, joined to the group's columns by a bar at the pad's height
    cnt, enclosure, endcap = rules.nm("Cnt_a") // 2, rules.nm("Cnt_d"), rules.nm("M1_c1")
    first, last = columns[indexes[0]].x - builder.t.length // 2, columns[indexes[-1]].x + builder.t.length // 2
    bar = (numpy.minimum(first, x - cnt - enclosure), y - cnt - enclosure,
           numpy.maximum(last, x + cnt + enclosure), y + cnt + enclosure)
    contact = (x - cnt, y - cnt, x + cnt, y + cnt)
    grow_x, grow_y = numpy.where(vertical, 0, endcap), numpy.where(vertical, endcap, 0)
    pad = (x - cnt - grow_x, y - cnt - grow_y, x + cnt + grow_x, y + cnt + grow_y)
    blocked = (too_close(*bar, poly, rules.nm("Gat_b"))
               | too_close(*pad, metal, rules.nm("M1_b"))
               | too_close(*contact, activ, rules.nm("Cnt_e"))
               | too_close(*bar, activ, rules.nm("Gat_d")))
    return [pad_shapes(columns, indexes, net, r[1], r[2], r[3], builder.t)
            for r, out in zip(ranked, blocked) if not out]


def place_pads(builder, columns, pins, rng, attempt, padded="all"):
    # Place the most constrained groups first, those with the fewest open places before any pad
    metals = {}
    groups = gate_groups(columns)

    # Leave every gate to the router as bare GatPoly
    if padded == "none":
        for shape in builder.d.shapes:
            if shape.layer == layers.GATPOLY:
                metals.setdefault(shape.net, []).append([(POLY, shape.box)])
        return metals
    options = {tuple(indexes): open_pad_places(builder, columns, indexes, net, pins) for net, indexes in groups}
    groups.sort(key=lambda g: (len(options[tuple(g[1])]), -len(g[1])))
    for net, indexes in groups:
        chosen = []
        for shapes in open_pad_places(builder, columns, indexes, net, pins):
            if fits(builder, shapes):
                chosen.append(shapes)
                if len(chosen) >= (1 if attempt == 0 else PAD_CHOICES):
                    break
        if not chosen:
            error = PadError(f"{builder.d.name}: no legal place for the gate contact of {net}",
                             (indexes[0], indexes[-1]))
            error.drawing = builder.d
            raise error
        shapes = chosen[0] if attempt == 0 else rng.choice(chosen)
        builder.d.shapes += shapes
        bar = shapes[0].box
        poly = [(POLY, sh.box) for sh in builder.d.shapes
                if sh.layer == layers.GATPOLY and sh.net == net and sh.box.touches(bar)]
        metals.setdefault(net, []).append([(METAL, shapes[-1].box)] + poly)
    return metals
