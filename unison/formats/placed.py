# Placed-cell reader

import json
from pathlib import Path

from unison.layout.geometry import GRID_NM, Box
from unison.layout.placement import Gate, Placed, Region

KINDS = ("nmos", "pmos")


class PlacedError(Exception):
    pass


def read(path, template):
    # A placed cell as the router takes it: Activ, gates, contact regions and pins, in nm on the 5 nm grid
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PlacedError(f"{path}: not a placed cell: {error}") from error

    def fail(reason):
        raise PlacedError(f"{path}: {reason}")

    if not isinstance(data, dict):
        fail("not a placed cell: the top level is not an object")
    for key in ("name", "width_sites", "activ", "gates", "regions", "pins"):
        if key not in data:
            fail(f"key '{key}' missing")

    def number(value, what):
        if not isinstance(value, int) or isinstance(value, bool) or value % GRID_NM:
            fail(f"{what}: {value!r} is not a whole number of nm on the {GRID_NM} nm grid")
        return value

    def box(values, what):
        if not isinstance(values, list) or len(values) != 4:
            fail(f"{what}: a box is four numbers")
        left, bottom, right, top = (number(v, what) for v in values)
        if left >= right or bottom >= top:
            fail(f"{what}: box {values} is empty or inverted")
        return Box(left, bottom, right, top)

    if not isinstance(data["name"], str) or not data["name"]:
        fail(f"name: {data['name']!r} is not a cell name")
    sites = data["width_sites"]
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        fail(f"width_sites: {sites!r} is not a positive whole number")
    for key in ("activ", "gates", "regions", "pins"):
        if not isinstance(data[key], list):
            fail(f"{key}: {data[key]!r} is not a list")
    width = sites * template.site
    frame = Box(0, 0, width, template.height)

    def inside(found, what):
        if not frame.contains(found):
            fail(f"{what}: box {found} lies outside the cell of {sites} sites")
        return found

    activ = [inside(box(b, f"activ {k}"), f"activ {k}") for k, b in enumerate(data["activ"])]
    gates, regions = [], []
    for k, gate in enumerate(data["gates"]):
        if not isinstance(gate, dict) or not isinstance(gate.get("net"), str):
            fail(f"gate {k}: a gate has a net and a box")
        gates.append(Gate(gate["net"], box(gate.get("box"), f"gate {k}"), k))
        if not (0 <= gates[-1].box.left and gates[-1].box.right <= width):
            fail(f"gate {k}: box {gates[-1].box} lies outside the cell of {sites} sites")
    for k, region in enumerate(data["regions"]):
        if not isinstance(region, dict) or not isinstance(region.get("net"), str) or region.get("kind") not in KINDS:
            fail(f"region {k}: a region has a net, a kind (nmos or pmos), x, low and high")
        x, low, high = (number(region.get(name), f"region {k} {name}") for name in ("x", "low", "high"))
        if low >= high:
            fail(f"region {k}: low {low} is not below high {high}")
        if not (0 < x < width and 0 <= low and high <= template.height):
            fail(f"region {k}: x {x}, low {low} and high {high} lie outside the cell of {sites} sites")
        regions.append(Region(region["net"], region["kind"], x, low, high, k))
    pins = data["pins"]
    if not all(isinstance(p, str) for p in pins):
        fail("pins: a list of net names")
    if len(set(pins)) != len(pins):
        fail(f"pins: {sorted(p for p in set(pins) if pins.count(p) > 1)} named twice")

    # every pin has a terminal of its net
    terminals = {r.net for r in regions} | {g.net for g in gates}
    for pin in pins:
        if pin not in terminals:
            fail(f"pin {pin} has no terminal: no gate or region of that net")
    xs = sorted({(g.box.left + g.box.right) // 2 for g in gates})
    return Placed(data["name"], width, template.height, xs, activ, gates, regions, sorted(pins))
