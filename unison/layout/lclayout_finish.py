# Finishing of lclayout's cells

import os
from pathlib import Path

import klayout.db as db

from .. import kit, layers

SUPPLY, GROUND = kit.RAILS


class LayoutInputError(Exception):
    pass


# Site padding

def padded_width(width, site):
    if width <= 0 or site <= 0:
        raise ValueError(f"cell width {width} and site {site} must be positive")
    return -(-width // site) * site


def centring_offset(width, padded, grid):
    return (padded - width) // 2 // grid * grid


# Geometry comparison

def read_geometry(path):
    path = Path(path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutInputError(f"{path}: cannot read GDS ({str(error).splitlines()[0]})") from error
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutInputError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    # merge every layer flat and keep its labels
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(db.RecursiveShapeIterator(layout, top, index))
        region.merge()
        labels = []
        iterator = db.RecursiveShapeIterator(layout, top, index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                labels.append((text.string, text.x, text.y))
            iterator.next()
        if not region.is_empty() or labels:
            shapes[(info.layer, info.datatype)] = (region, sorted(labels))
    return top.name, round(layout.dbu * 1e6), shapes


def compare_geometry(first, second):
    try:
        name_a, dbu_a, shapes_a = read_geometry(first)
        name_b, dbu_b, shapes_b = read_geometry(second)
    except LayoutInputError as error:
        return [str(error)]

    differences = []
    if name_a != name_b:
        differences.append(f"top cell {name_a} against {name_b}")
    if dbu_a != dbu_b:
        differences.append(f"database unit {dbu_a} against {dbu_b} pm")
    for layer in sorted(set(shapes_a) | set(shapes_b)):
        tag = f"{layer[0]}/{layer[1]}"
        if layer not in shapes_a or layer not in shapes_b:
            differences.append(f"layer {tag} only in {'the first' if layer in shapes_a else 'the second'}")
            continue
        region_a, labels_a = shapes_a[layer]
        region_b, labels_b = shapes_b[layer]
        xor = region_a ^ region_b
        if not xor.is_empty():
            differences.append(f"layer {tag} differs over {xor.area() * dbu_a * dbu_a * 1e-12:.4f} um2 "
                               f"at {xor.bbox()}")
        if labels_a != labels_b:
            differences.append(f"layer {tag} labels differ")
    return differences


# Notch filling

def fill_notches(region, notch, space, keep_out=None, keep_out_distance=0):
    region = region.merged()
    keep_out = keep_out if keep_out is not None else db.Region()
    fills = db.Region()
    for polygon in region.each():
        single = db.Region(polygon)
        others = region - single

        # fill each notch of this polygon unless the fill comes near another shape
        pairs = single.notch_check(notch, False, db.Metrics.Projection)
        for pair in pairs.each():
            box = db.Region(pair.bbox())
            if box.is_empty() or not others.interacting(box.sized(space - 1)).is_empty():
                continue
            if not keep_out.interacting(box.sized(keep_out_distance - 1)).is_empty():
                continue
            fills += box
    return (region + fills).merged()


# Finished cell

def site_frame(width, site, grid, active_left, active_right, clearance):
    padded = padded_width(width, site)
    while True:
        offset = centring_offset(width, padded, grid)
        if active_left + offset >= clearance and padded - active_right - offset >= clearance:
            return padded, offset
        padded += site


def finish_layout(run_gds, out_path, cell_name, ports, template, rules):
    def um(table, key):
        return round(template[table][key] * 1000)

    height, grid, site = um("cell", "height_um"), um("cell", "grid_um"), um("site", "width_um")
    rail_half = um("rails", "width_um") // 2
    nwell = (um("nwell", "bottom_um"), um("nwell", "top_um"), um("nwell", "side_overhang_um"))
    psd = (um("psd", "bottom_um"), um("psd", "top_um"), um("psd", "side_overhang_um"))
    psd_strip = um("psd", "rail_strip_half_height_um")
    clearance = um("activ", "edge_clearance_um")

    name, dbu, shapes = read_geometry(run_gds)
    if dbu != 1000:
        raise LayoutInputError(f"{run_gds}: database unit {dbu} pm, expected 1000")
    if layers.BOUNDARY not in shapes or layers.ACTIV not in shapes:
        raise LayoutInputError(f"{run_gds}: no boundary or no Activ")
    boundary = shapes[layers.BOUNDARY][0].bbox()
    if boundary.left != 0 or boundary.bottom != 0 or boundary.height() != height:
        raise LayoutInputError(f"{run_gds}: boundary {boundary} does not start at the origin "
                               f"with height {height}")

    # pad to whole sites, centred, with Activ clear of both edges
    active = shapes[layers.ACTIV][0].bbox()
    width, offset = site_frame(boundary.width(), site, grid, active.left, active.right, clearance)
    shift = db.Trans(offset, 0)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)

    def put(layer, region):
        top.shapes(layout.layer(*layer)).insert(region)

    # Fill GatPoly and Metal1 notches one polygon at a time, as lclayout 0.0.18 does only
    # under KLayout before 0.30. The fills change no net, and GatPoly fills keep Gat.d from Activ.
    for layer, notch, keep_out, distance in (
            (layers.GATPOLY, rules["Gat_b"], shapes[layers.ACTIV][0], rules["Gat_d"]),
            (layers.METAL1, rules["M1_b"], None, 0),
            (layers.METAL1_PIN, rules["M1_b"], None, 0)):
        if layer in shapes:
            region, labels = shapes[layer]
            for _ in range(2):
                region = fill_notches(region, notch, notch, keep_out, distance)
            shapes[layer] = (region, labels)

    # keep drawn layers, redraw the frame from the template
    frame = {layers.NWELL, layers.PSD, layers.BOUNDARY, layers.METAL1_LABEL}
    rails = db.Region()
    rails.insert(db.Box(0, -rail_half, width, rail_half))
    rails.insert(db.Box(0, height - rail_half, width, height + rail_half))
    for layer, (region, _) in sorted(shapes.items()):
        if layer in frame or region.is_empty():
            continue
        region = region.transformed(shift)
        if layer in (layers.METAL1, layers.METAL1_PIN):
            region = (region + rails).merged()
        put(layer, region)
    put(layers.NWELL, db.Region(db.Box(-nwell[2], nwell[0], width + nwell[2], nwell[1])))
    put(layers.PSD, db.Region(db.Box(-psd[2], psd[0], width + psd[2], psd[1])))

    # Draw the pSD strip under VSS as the klayout.db back end does, so both back ends abut alike
    put(layers.PSD, db.Region(db.Box(-psd[2], -psd_strip, width + psd[2], psd_strip)))
    put(layers.BOUNDARY, db.Region(db.Box(0, 0, width, height)))

    # place signal labels where lclayout put them, rail labels on the rails
    labels = shapes.get(layers.METAL1_LABEL, (None, []))[1]
    label_layer = layout.layer(*layers.METAL1_LABEL)
    placed = {}
    for text, x, y in labels:
        if text in (SUPPLY, GROUND):
            continue
        point = shift * db.Point(x, y)
        top.shapes(label_layer).insert(db.Text(text, point.x, point.y))
        placed.setdefault(text, []).append(point)
    top.shapes(label_layer).insert(db.Text(GROUND, width // 2, 0))
    top.shapes(label_layer).insert(db.Text(SUPPLY, width // 2, height))
    placed[GROUND] = [db.Point(width // 2, 0)]
    placed[SUPPLY] = [db.Point(width // 2, height)]

    problems = check_pins(layout, top, ports, placed)
    if problems:
        return width, problems

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = out_path.with_name(f".{out_path.stem}.tmp.gds")
    layout.write(str(temporary))
    os.replace(temporary, out_path)
    return width, []


def check_pins(layout, top, ports, placed):
    metal = db.Region(top.shapes(layout.layer(*layers.METAL1)))
    pins = db.Region(top.shapes(layout.layer(*layers.METAL1_PIN)))
    problems = []
    for port in ports:
        points = placed.get(port, [])
        if not points:
            problems.append(f"no label {port}")
            continue
        for point in points:
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if metal.interacting(probe).is_empty() or pins.interacting(probe).is_empty():
                problems.append(f"label {port} at {point} is not on a Metal1 pin shape")
    for extra in sorted(set(placed) - set(ports)):
        problems.append(f"label {extra} is not a CDL port")
    return problems
