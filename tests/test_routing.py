# In-cell router tests

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from unison import kit, layers
from unison.formats import placed
from unison.layout import bounds, checking, dualrow, finishing, routing, store
from unison.layout.geometry import METAL, POLY, Box, Drawing, Shape
from unison.template import Template, load_template

TEMPLATE = load_template()
SIZES = Template(TEMPLATE)
CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
SUPPLY, GROUND = kit.RAILS


def rule(name):
    return kit.rules().nm(name)


def read_case(name):
    return placed.read(CASES / f"placed_{name}.json", SIZES)


def holds(found, key):
    # literal set in a routing
    kind, net, index = key
    if kind == "use":
        return found.used.get(index) == net
    return any(pad.index == index and pad.net == net for pad in found.pads)


def row_runs(found, y):
    # longest Metal1 run of each net along a row, edge to edge
    grid = found.grid
    on_row = sorted((grid.nodes[index].i, net) for index, net in found.used.items()
                    if grid.nodes[index].layer == METAL and grid.nodes[index].y == y)
    runs = {}
    start = None
    for k, (i, net) in enumerate(on_row):
        if k == 0 or on_row[k - 1] != (i - 1, net):
            start = i
        length = grid.xs[i] - grid.xs[start] + rule("M1_a")
        runs[net] = max(runs.get(net, 0), length)
    return runs


def error_names(drawing):
    return sorted({name for name, _, _ in checking.found_errors(drawing)})


def covered(drawing, net, box):
    # box wholly under the net's Metal1
    region = kdb.Region()
    for shape in drawing.shapes:
        if shape.layer == layers.METAL1 and shape.net == net:
            region.insert(kdb.Box(shape.box.left, shape.box.bottom, shape.box.right, shape.box.top))
    region.merge()
    return (kdb.Region(kdb.Box(box.left, box.bottom, box.right, box.top)) - region).is_empty()


# Crossings

def test_crossing_takes_gatpoly_under_a_strap():
    # Q's strap joins contacts that no Metal1 can pass between them and the rails, so P must cross it on GatPoly
    cell = read_case("cross")
    answer = routing.route(cell, SIZES, core=False)
    print(f"cross: {answer.verdict} in {answer.seconds:.3f} s of the solver")
    assert answer.verdict == routing.DRAWN
    found = answer.routing
    nodes = found.grid.nodes
    on_poly = {net for index, net in found.used.items() if nodes[index].layer == POLY}
    vias = {pad.net for pad in found.pads if pad.kind == "via"}
    print(f"nets on GatPoly {sorted(on_poly)}, nets with poly contacts {sorted(vias)}")
    assert on_poly and on_poly <= vias

    # find GatPoly under the other net's Metal1
    drawing = finishing.finish(cell, found, SIZES, [])
    poly = [s for s in drawing.shapes if s.layer == layers.GATPOLY and s.net in ("P", "Q")]
    metal = [s for s in drawing.shapes if s.layer == layers.METAL1 and s.net in ("P", "Q")]
    assert any(p.net != m.net and p.box.overlaps(m.box) for p in poly for m in metal)
    assert checking.rule_errors(drawing) == []

    # forbid GatPoly everywhere
    forbidden = [(("use", net, node.index),) for node in found.grid.nodes if node.layer == POLY for net in node.nets]
    without = routing.route(cell, SIZES, forbidden, core=False)
    print(f"cross without GatPoly: {without.verdict}")
    assert without.verdict == routing.INFEASIBLE


# Widths and limits

def test_bridge_is_infeasible_at_8_sites_and_draws_at_9():
    # The extra site opens a gap between the Activ boxes where GatPoly can cross Q's line
    narrow = routing.route(read_case("bridge_8"), SIZES)
    print(f"bridge at 8 sites: {narrow.verdict}, nets that cannot all be met: {narrow.core}")
    assert narrow.verdict == routing.INFEASIBLE and narrow.core == ["P", "Q"]

    cell = read_case("bridge_9")
    wide = routing.route(cell, SIZES)
    print(f"bridge at 9 sites: {wide.verdict} in {wide.seconds:.3f} s of the solver")
    assert wide.verdict == routing.DRAWN and wide.width == 9 * SIZES.site
    assert checking.rule_errors(finishing.finish(cell, wide.routing, SIZES, [])) == []


def test_small_limit_leaves_the_narrow_width_undecided():
    # Proving the bridge infeasible at 8 sites takes about 0.16 s of the solver and drawing it at 9 about 0.05 s,
    # so a limit of 0.1 s cuts the proof short and still draws
    limits = routing.Limits(route=0.1)
    search = dualrow.Search()
    for sites in (8, 9):
        verdict, drawing, seconds, reason, _ = dualrow.finish_routing(read_case(f"bridge_{sites}"), SIZES, [], limits,
                                                                      False)
        print(f"bridge at {sites} sites, limit {limits.route} s: {verdict} in {seconds:.3f} s")
        search.attempts.append(dualrow.Attempt(sites, 0, verdict, seconds, reason))
    assert [(sites, verdict) for sites, verdict, _ in search.answers()] == [(8, routing.UNDECIDED),
                                                                          (9, routing.DRAWN)]

    # try a tiny limit
    tiny = routing.route(read_case("bridge_8"), SIZES, limits=routing.Limits(route=0.001), core=False)
    print(f"bridge at 8 sites, limit 0.001 s: {tiny.verdict}")
    assert tiny.verdict == routing.UNDECIDED


@pytest.mark.parametrize("verdicts, expected", [
    ((routing.UNDECIDED, routing.INFEASIBLE), routing.UNDECIDED),
    ((routing.DRAWN, routing.INFEASIBLE), routing.DRAWN),
    ((routing.INFEASIBLE, routing.INFEASIBLE), routing.INFEASIBLE),
])
def test_width_answer_takes_the_best_order_either_way(verdicts, expected):
    for order in (verdicts, verdicts[::-1]):
        search = dualrow.Search([dualrow.Attempt(8, rank, verdict) for rank, verdict in enumerate(order)])
        print(f"orders {order}: {search.answers()}")
        assert search.answers() == [(8, expected, "")]


# Spacing

@pytest.mark.parametrize("layer, node_layer, name, check", [
    (layers.METAL1, METAL, "M1_b", "Metal1 space"),
    (layers.GATPOLY, POLY, "Gat_b", "GatPoly space"),
])
@pytest.mark.parametrize("a_left", [True, False])
def test_spacing_at_the_rule_and_one_step_closer(layer, node_layer, name, check, a_left):
    space = rule(name)
    for gap, close in ((space, False), (space - 5, True)):
        left, right = ("a", "b") if a_left else ("b", "a")
        drawing = Drawing("t", shapes=[Shape(layer, Box(0, 0, 200, 1000), left),
                                       Shape(layer, Box(200 + gap, 0, 400 + gap, 1000), right)])
        found = error_names(drawing)
        print(f"{name}: {left} left of {right}, {gap} nm apart: {found}")
        assert (check in found) == close
        assert found in ([], [check])

    # ask the router's grid alike
    grid = routing.build_grid(read_case("inverter"), SIZES)
    node = routing.node_at(grid, node_layer, 705, 1840)
    square = node.square()
    for gap, close in ((space, False), (space - 5, True)):
        beside = (("left", Box(square.left - gap - 200, square.bottom, square.left - gap, square.top)),
                  ("right", Box(square.right + gap, square.bottom, square.right + gap + 200, square.top)))
        for side, box in beside if a_left else beside[::-1]:
            near = node in grid.near(node_layer, box, space)
            print(f"grid node at ({node.x}, {node.y}), box {gap} nm to its {side}: near {near}")
            assert near == close


# Metal1 beside the rails

@pytest.mark.parametrize("net", [GROUND, SUPPLY])
def test_own_check_flags_a_long_run_beside_a_rail(net):
    gap = rule("M1_e") - 10
    centre = 0 if net == GROUND else SIZES.height
    edge = centre + SIZES.rail // 2 if net == GROUND else centre - SIZES.rail // 2
    rail = Shape(layers.METAL1, Box(0, centre - SIZES.rail // 2, 3000, centre + SIZES.rail // 2), net)
    for length, flagged in ((1500, True), (900, False)):
        low = edge + gap if net == GROUND else edge - gap - rule("M1_a")
        wire = Shape(layers.METAL1, Box(500, low, 500 + length, low + rule("M1_a")), "A")
        found = error_names(Drawing("t", shapes=[rail, wire]))
        print(f"{length} nm of Metal1 {gap} nm from {net}: {found}")
        assert found == (["Metal1 space to wide metal"] if flagged else [])


@pytest.mark.parametrize("side", ["vss", "vdd"])
def test_router_keeps_runs_beside_a_rail_short(side, monkeypatch):
    # N can pass B's contact only on the Metal1 row next to the rail: 1120 nm of it in the long cases, 880 nm
    # (VSS) or 640 nm (VDD) in the short ones, where B's contact stands 5 nm farther from the next row
    y = routing.metal_limits(SIZES)[0 if side == "vss" else 1]
    longest = rule("M1_e_cr")

    long_cell = read_case(f"rail_run_{side}")
    answer = routing.route(long_cell, SIZES, core=False)
    print(f"rail_run_{side}: {answer.verdict}")
    assert answer.verdict == routing.INFEASIBLE

    short_cell = read_case(f"rail_run_{side}_short")
    answer = routing.route(short_cell, SIZES, core=False)
    runs = row_runs(answer.routing, y)
    print(f"rail_run_{side}_short: {answer.verdict}, runs on y = {y}: {runs}")
    assert answer.verdict == routing.DRAWN
    assert 0 < runs["N"] <= longest
    assert checking.rule_errors(finishing.finish(short_cell, answer.routing, SIZES, [])) == []

    # drop the router's run bound
    monkeypatch.setattr(routing.Model, "rail_runs", lambda model, t: None)
    answer = routing.route(long_cell, SIZES, core=False)
    runs = row_runs(answer.routing, y)
    drawing = finishing.finish(long_cell, answer.routing, SIZES, [])
    print(f"rail_run_{side} without the bound: {answer.verdict}, runs {runs}, errors {error_names(drawing)}")
    assert runs["N"] > longest
    assert "Metal1 space to wide metal" in error_names(drawing)


# Via1 landings

def test_landings_on_neighbouring_tracks_keep_their_space():
    x, low, high = 480, SIZES.metal1_track(4), SIZES.metal1_track(5)
    across = routing.landing()
    for half, legal in ((across, True), (across[::-1], False)):
        shapes = []
        for net, y in (("A", low), ("B", high)):
            shapes.append(Shape(layers.METAL1, routing.centred(x, y, half), net))
            shapes.append(Shape(layers.METAL1, Box(x, y - 80, x + 1000, y + 80), net))
        found = error_names(Drawing("t", shapes=shapes))
        print(f"landings {2 * half[0]} x {2 * half[1]} nm at y = {low} and {high}: {found}")
        assert (found == []) == legal
    assert across[0] > across[1]


def test_router_lands_two_pins_on_neighbouring_tracks_of_one_column():
    # A two-site cell has one Metal2 column; ask for A on track 4 and B on track 5 by forbidding the rest
    cell = read_case("one_column")
    grid = routing.build_grid(cell, SIZES)
    print(f"one_column: Metal2 columns {grid.columns}")
    assert grid.columns == [480]
    wanted = {("A", SIZES.metal1_track(4)), ("B", SIZES.metal1_track(5))}
    model = routing.Model(cell, SIZES)
    forbidden = [(("pad", pad.net, pad.index),) for pad in model.pads
                 if pad.kind == "landing" and (pad.net, pad.node.y) not in wanted]
    answer = routing.route(cell, SIZES, forbidden, core=False)
    landed = {(pad.net, pad.node.y) for pad in answer.routing.pads if pad.kind == "landing"}
    print(f"{answer.verdict}, landings {sorted(landed)}")
    assert answer.verdict == routing.DRAWN and landed == wanted

    drawing = finishing.finish(cell, answer.routing, SIZES, cell.pins)
    assert checking.rule_errors(drawing) == []
    for net, y in wanted:
        assert covered(drawing, net, routing.centred(480, y, routing.landing()))


# Rule errors sent back to the solver

def spy_on_route(monkeypatch):
    calls = []

    def spying(cell, t, forbidden=(), limits=None, core=True):
        answer = routing.route(cell, t, forbidden, limits, core)
        calls.append((list(forbidden), answer))
        return answer

    monkeypatch.setattr(dualrow, "route", spying)
    return calls


def test_rule_error_is_forbidden_in_the_next_round(monkeypatch):
    calls = spy_on_route(monkeypatch)
    reported = []

    def one_error(drawing):
        # Report the first round's GatPoly of A with all its literals, then nothing
        if reported:
            return []
        shape = next(s for s in drawing.shapes if s.layer == layers.GATPOLY and s.net == "A" and len(s.keys) > 1)
        reported.append(shape.keys)
        return [("GatPoly space", shape.keys)]

    monkeypatch.setattr(dualrow, "violations", one_error)
    cell = read_case("inverter")
    verdict, drawing, _, _, _ = dualrow.finish_routing(cell, SIZES, ["A", "Y", SUPPLY, GROUND], routing.Limits(),
                                                       False)
    keys = reported[0]
    print(f"forbidden {keys}; {len(calls)} rounds, {verdict}")
    assert verdict == routing.DRAWN and drawing is not None and len(calls) == 2
    assert all(holds(calls[0][1].routing, key) for key in keys)
    assert calls[1][0] == [keys]
    second = calls[1][1].routing
    print(f"second round holds {[holds(second, key) for key in keys]}")
    assert not all(holds(second, key) for key in keys)


def test_infeasible_after_a_forbidden_clause_is_undecided(monkeypatch):
    # The VSS region of the inverter has one contact place; forbidding it leaves no routing
    calls = spy_on_route(monkeypatch)

    def contact_error(drawing):
        pad = next(p for p in calls[-1][1].routing.pads if p.kind == "contact" and p.net == GROUND)
        return [("Cont space", (("pad", GROUND, pad.index),))]

    monkeypatch.setattr(dualrow, "violations", contact_error)
    verdict, drawing, _, reason, _ = dualrow.finish_routing(read_case("inverter"), SIZES, ["A", "Y", SUPPLY, GROUND],
                                                            routing.Limits(), False)
    print(f"rounds {[answer.verdict for _, answer in calls]}, reported {verdict}: {reason}")
    assert [answer.verdict for _, answer in calls] == [routing.DRAWN, routing.INFEASIBLE]
    assert verdict == routing.UNDECIDED and drawing is None and "no proof" in reason


# Store

def small_drawing():
    drawing = Drawing("ug_inv_1", 1440, 3780)
    drawing.add(layers.METAL1, Box(0, -220, 1440, 220), GROUND)
    drawing.add(layers.GATPOLY, Box(640, 300, 770, 3440), "A")
    drawing.labels = [("A", 705, 1840)]
    return drawing


def inverter_netlist(width=0.6):
    def device(name, kind, drain, gate, source, width_um):
        return SimpleNamespace(name=name, kind=kind, drain=drain, gate=gate, source=source, width_um=width_um)

    return SimpleNamespace(name="ug_inv_1", ports=["Y", "A", SUPPLY, GROUND], devices=[
        device("MN0", "nmos", "Y", "A", GROUND, width), device("MP0", "pmos", "Y", "A", SUPPLY, 1.2)])


def copied_sources(folder):
    folder.mkdir()
    sources = []
    originals = [store.LAYOUT / name for name in store.BACK_END] + [store.LAYOUT.parent / name for name in store.SHARED]
    for path in originals:
        copy = folder / f"{path.parent.name}_{path.name}"
        shutil.copy(path, copy)
        sources.append(copy)
    return sources


def test_store_reuses_a_layout_while_the_key_matches(tmp_path):
    sources = copied_sources(tmp_path / "sources")
    text = (ROOT / "tech" / "template.toml").read_text()
    digest = store.key(inverter_netlist(), text, sources)
    drawing = small_drawing()
    store.save(drawing, digest, {"answers": [[3, "drawn", ""]]}, tmp_path)
    found, report = store.load("ug_inv_1", digest, tmp_path)
    print(f"stored under {digest[:16]}: {len(found.shapes)} shapes, report {report}")
    assert [(s.layer, s.box, s.net) for s in found.shapes] == [(s.layer, s.box, s.net) for s in drawing.shapes]
    assert found.labels == drawing.labels and report == {"answers": [[3, "drawn", ""]]}
    assert store.key(inverter_netlist(), text, sources) == digest

    # change the netlist, then a source
    changed = store.key(inverter_netlist(0.9), text, sources)
    router = sources[store.BACK_END.index("routing.py")]
    router.write_text(router.read_text() + "\nSEED = 2\n")
    edited = store.key(inverter_netlist(), text, sources)
    print(f"keys: stored {digest[:16]}, new netlist {changed[:16]}, edited router {edited[:16]}")
    assert len({digest, changed, edited}) == 3
    assert store.load("ug_inv_1", changed, tmp_path) is None
    assert store.load("ug_inv_1", edited, tmp_path) is None


@pytest.mark.parametrize("text, reason", [
    ("{\"key\": ", "not a stored layout"),
    ("{\"name\": \"ug_inv_1\"}", "not a stored layout"),
    ("{\"key\": \"0\", \"name\": \"ug_inv_1\"}", "stored for another key"),
])
def test_store_refuses_a_garbled_file(tmp_path, text, reason):
    digest = store.key(inverter_netlist(), "template")
    path = store.path_of("ug_inv_1", digest, tmp_path)
    path.write_text(text)
    with pytest.raises(store.StoreError) as error:
        store.load("ug_inv_1", digest, tmp_path)
    print(f"{text!r}: {error.value}")
    assert str(path) in str(error.value) and reason in str(error.value)


# Placed-cell reader

@pytest.mark.parametrize("name, reason", [
    ("no_terminal", "pin B has no terminal"),
    ("garbled", "not a placed cell"),
    ("missing_key", "key 'regions' missing"),
    ("off_grid", "642 is not a whole number of nm on the 5 nm grid"),
    ("inverted_box", "is empty or inverted"),
    ("none_such", "not a placed cell"),
    ("activ_null", "activ"),
    ("name_number", "is not a cell name"),
    ("pins_twice", "named twice"),
    ("region_outside", "outside the cell"),
], ids=["no_terminal", "garbled", "missing_key", "off_grid", "inverted_box", "none_such", "activ_null", "name_number",
        "pins_twice", "region_outside"])
def test_reader_refuses_a_bad_placement(name, reason):
    path = CASES / f"placed_{name}.json"
    with pytest.raises(placed.PlacedError) as error:
        placed.read(path, SIZES)
    print(f"placed_{name}.json: {error.value}")
    assert str(error.value).startswith(f"{path}: ") and reason in str(error.value)


def test_reader_takes_the_inverter():
    cell = read_case("inverter")
    print(f"{cell.name}: {cell.width} nm, gates at {cell.xs}, pins {cell.pins}")
    assert (cell.width, cell.height, cell.xs, cell.pins) == (1440, 3780, [705], ["A", "Y"])
    assert [(r.net, r.x) for r in cell.regions] == [(GROUND, 450), ("Y", 960), (SUPPLY, 450), ("Y", 960)]


# Repeatability

DRAW = """
import json, sys
from unison.formats import placed
from unison.layout import finishing, routing
from unison.template import Template, load_template
t = Template(load_template())
cell = placed.read(sys.argv[1], t)
answer = routing.route(cell, t)
drawing = finishing.finish(cell, answer.routing, t, cell.pins + ["VDD", "VSS"])
print(json.dumps(sorted([list(s.layer), s.box.left, s.box.bottom, s.box.right, s.box.top, s.net]
                        for s in drawing.shapes)))
"""


def test_two_processes_draw_the_same_geometry():
    # Give each process its own hash seed, so set order cannot hide behind one seed
    outputs = []
    for seed in ("1", "2"):
        done = subprocess.run([sys.executable, "-c", DRAW, str(CASES / "placed_inverter.json")], cwd=ROOT,
                              env={**os.environ, "PYTHONHASHSEED": seed}, capture_output=True, text=True, check=True)
        outputs.append(json.loads(done.stdout))
        print(f"process with hash seed {seed}: {len(outputs[-1])} shapes")
    assert outputs[0] and outputs[0] == outputs[1]


# Bounds before routing

@pytest.mark.parametrize("name, aside", [("cut_over", True), ("cut_under", False)])
def test_cut_with_more_nets_than_places_is_set_aside(name, aside):
    # Stacked regions at x = 1440 nm, each of its own net, and X passing from one side to the other
    cell = read_case(name)
    grid = routing.build_grid(cell, SIZES)
    i = grid.xs.index(1440)
    room = sum(bounds.most_apart([n for n in grid.nodes if n.i == i and n.layer == layer], layer)
               for layer in (METAL, POLY))
    crossing = {r.net for r in cell.regions if r.x == 1440} | {"X"}
    found = bounds.set_aside(cell, SIZES)
    print(f"{name}: {len(crossing)} nets at the cut, {room} places; set aside: {found}")
    assert len(crossing) == room + (1 if aside else -1)
    if aside:
        reason, nets = found
        assert reason.startswith(f"cut at x = 1440 nm: {len(crossing)} nets must cross")
        assert f"{room} places are free" in reason and nets == crossing
    else:
        assert found is None


@pytest.mark.parametrize("name, reason", [
    ("no_channel", "the gate of A at x = 705 nm has no place to leave it on GatPoly"),
    ("no_poly_contact", "the gate net A has no poly contact place"),
    ("inverter", None),
], ids=["no_channel", "no_poly_contact", "inverter"])
def test_gate_without_a_poly_contact_place_is_set_aside(name, reason):
    cell = read_case(name)
    found = bounds.set_aside(cell, SIZES)
    print(f"{name}: {found}")
    if reason is None:
        assert found is None
        return
    assert found == (reason, {"A"})

    # confirm with the router
    answer = routing.route(cell, SIZES, core=False)
    print(f"{name}: routed {answer.verdict}")
    assert answer.verdict == routing.INFEASIBLE


def test_gates_joined_by_gatpoly_alone_are_not_set_aside():
    # A has two gates, no region and no pin, so it needs no poly contact; the cell draws
    cell = read_case("poly_only")
    verdict, drawing, _, _, _ = dualrow.finish_routing(cell, SIZES, ["Y", SUPPLY, GROUND], routing.Limits(), False)
    print(f"poly_only: {verdict}, errors {drawing and checking.rule_errors(drawing)}")
    assert verdict == routing.DRAWN and checking.rule_errors(drawing) == []
    found = bounds.set_aside(cell, SIZES)
    print(f"poly_only set aside: {found}")
    assert found is None
