# Dual-row back end and LEF writer tests

import copy
import itertools
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest

from unison import kit, layers
from unison.layout import dualrow, finishing, placement
from unison.layout.checking import rule_errors
from unison.layout.geometry import Box, Drawing, Shape
from unison.layout.placement import LayoutError, breaks, fingers_of, order_columns, pair_columns
from unison.layout.routing import Limits
from unison.layout.writing import write_gds
from unison.lef import LefError, write_lef, write_site_lef
from unison.template import Template, TemplateError, load_template

TEMPLATE = load_template()
CASES = Path(__file__).parent / "cases"


def device(name, kind, drain, gate, source, width):
    return SimpleNamespace(name=name, kind=kind, drain=drain, gate=gate, source=source, width_um=width)


def inverter(n_width=0.6, p_width=1.2):
    return SimpleNamespace(name="ug_inv_1", ports=["Y", "A", "VDD", "VSS"], devices=[
        device("MN0", "nmos", "Y", "A", "VSS", n_width),
        device("MP0", "pmos", "Y", "A", "VDD", p_width)])


def landings_of(drawing, net):
    # Via1 landings of a net on Metal2 track crossings, with the kit's end cap above and below or left and right
    t = Template(TEMPLATE)
    rules = kit.rules()
    via, enclosure, endcap = rules.nm("V1_a") // 2, rules.nm("V1_c"), rules.nm("V1_c1")
    metal = [s.box for s in drawing.shapes if s.layer == layers.METAL1 and s.net == net]
    region = kdb.Region([kdb.Box(b.left, b.bottom, b.right, b.top) for b in metal])
    region.merge()
    count = 0
    for x in t.metal2_tracks(drawing.width):
        for k in t.pin_tracks:
            y = t.metal1_track(k)
            for hx, hy in ((via + enclosure, via + endcap), (via + endcap, via + enclosure)):
                landing = kdb.Region(kdb.Box(x - hx, y - hy, x + hx, y + hy))
                if (landing - region).is_empty():
                    count += 1
                    break
    return count


def test_inverter_draws_in_three_sites():
    print("drawing ug_inv_1")
    drawing = dualrow.draw_logic(inverter(), TEMPLATE)
    assert drawing.width == 1440 and drawing.height == 3780
    assert rule_errors(drawing) == []
    for pin in ("A", "Y"):
        assert landings_of(drawing, pin) >= 2, pin


def test_wide_device_folds_into_fingers():
    print("folding a 2.4 um PMOS")
    t = Template(TEMPLATE)
    fingers = fingers_of(inverter(p_width=2.4), t)
    pmos = [f for f in fingers if f.kind == "pmos"]
    assert len(pmos) == 2 and all(f.width == 1200 for f in pmos)


def test_device_one_step_past_the_row_folds():
    print("folding a PMOS 0.01 um past the row")
    t = Template(TEMPLATE)
    limit = (t.pmos_row[1] - t.pmos_row[0]) / 1000
    assert len([f for f in fingers_of(inverter(p_width=limit), t) if f.kind == "pmos"]) == 1
    assert len([f for f in fingers_of(inverter(p_width=limit + 0.01), t) if f.kind == "pmos"]) == 2


def test_column_order_keeps_fewest_breaks_in_either_input_order():
    print("ordering a NAND2 pull-down stack both ways")
    t = Template(TEMPLATE)
    netlist = SimpleNamespace(name="nand", ports=["Y", "A", "B", "VDD", "VSS"], devices=[
        device("MN0", "nmos", "Y", "A", "n1", 0.6), device("MN1", "nmos", "n1", "B", "VSS", 0.6),
        device("MP0", "pmos", "Y", "A", "VDD", 0.6), device("MP1", "pmos", "Y", "B", "VDD", 0.6)])
    for devices in (netlist.devices, list(reversed(netlist.devices))):
        netlist.devices = devices
        columns = order_columns(pair_columns(fingers_of(netlist, t)))
        assert breaks(columns) == 0


def nand2():
    return SimpleNamespace(name="nand", ports=["Y", "A", "B", "VDD", "VSS"], devices=[
        device("MN0", "nmos", "Y", "A", "n1", 0.6), device("MN1", "nmos", "n1", "B", "VSS", 0.6),
        device("MP0", "pmos", "Y", "A", "VDD", 0.6), device("MP1", "pmos", "Y", "B", "VDD", 0.6)])


def test_router_joins_nets_across_columns():
    print("drawing a NAND2, whose output joins straps in two columns")
    drawing = dualrow.draw_logic(nand2(), TEMPLATE)
    assert rule_errors(drawing) == []
    for pin in ("A", "B", "Y"):
        assert landings_of(drawing, pin) >= 2, pin


def test_back_end_refuses_rows_with_no_channel():
    print("rows 0.10 um apart leave no room for a gate contact and must raise")
    data = copy.deepcopy(TEMPLATE)
    data["devices"]["nmos_row"] = [0.48, 1.96]
    data["devices"]["pmos_row"] = [2.06, 3.26]
    wide = SimpleNamespace(name="ug_inv_1", ports=["Y", "A", "VDD", "VSS"], devices=[
        device("MN0", "nmos", "Y", "A", "VSS", 1.48), device("MP0", "pmos", "Y", "A", "VDD", 1.2)])
    with pytest.raises(LayoutError):
        dualrow.draw_logic(wide, data)


def test_rule_check_finds_metal_short_and_space():
    print("own rule check on two Metal1 boxes")
    close = Drawing("t", shapes=[Shape(layers.METAL1, Box(0, 0, 160, 1000), "A"),
                                 Shape(layers.METAL1, Box(330, 0, 490, 1000), "B")])
    assert any("Metal1 space" in e for e in rule_errors(close))
    apart = Drawing("t", shapes=[Shape(layers.METAL1, Box(0, 0, 160, 1000), "A"),
                                 Shape(layers.METAL1, Box(340, 0, 500, 1000), "B")])
    assert rule_errors(apart) == []
    short = Drawing("t", shapes=[Shape(layers.METAL1, Box(0, 0, 160, 1000), "A"),
                                 Shape(layers.METAL1, Box(100, 0, 260, 1000), "B")])
    assert any("short" in e for e in rule_errors(short))


def test_tap_and_fill_are_one_site():
    print("drawing ug_tap and ug_fill_1")
    assert dualrow.draw_tap("ug_tap", TEMPLATE).width == 480
    assert dualrow.draw_fill("ug_fill_1", TEMPLATE).width == 480


CDL = """* test netlist
.SUBCKT ug_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
.ENDS
"""


def lef_of(tmp_path, cdl=CDL, drawing=None):
    drawing = drawing or dualrow.draw_logic(inverter(), TEMPLATE)
    gds, cdl_path, lef = tmp_path / "c.gds", tmp_path / "c.cdl", tmp_path / "c.lef"
    write_gds(drawing, gds)
    cdl_path.write_text(cdl)
    write_lef(gds, cdl_path, lef, "ug_inv_1", "logic", "CoreSite")
    return lef.read_text()


def test_lef_has_size_site_and_pins(tmp_path):
    print("writing the LEF of ug_inv_1")
    text = lef_of(tmp_path)
    assert "SIZE 1.44 BY 3.78 ;" in text and "SITE CoreSite ;" in text
    for pin, direction in (("A", "INPUT"), ("Y", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT")):
        assert f"  PIN {pin}\n    DIRECTION {direction} ;" in text
    assert "USE POWER ;" in text and "USE GROUND ;" in text


def test_lef_refuses_missing_pininfo(tmp_path):
    print("LEF writer on a CDL without PININFO")
    with pytest.raises(LefError):
        lef_of(tmp_path, CDL.replace("*.PININFO A:I Y:O VDD:B VSS:B\n", ""))


def test_lef_refuses_garbled_direction(tmp_path):
    print("LEF writer on a garbled PININFO")
    with pytest.raises(LefError):
        lef_of(tmp_path, CDL.replace("A:I", "A:Q"))


def test_lef_refuses_unlabelled_port(tmp_path):
    print("LEF writer on a layout without the label A")
    drawing = dualrow.draw_logic(inverter(), TEMPLATE)
    drawing.labels = [label for label in drawing.labels if label[0] != "A"]
    with pytest.raises(LefError):
        lef_of(tmp_path, drawing=drawing)


def test_lef_refuses_missing_gds(tmp_path):
    print("LEF writer on a missing GDS")
    (tmp_path / "c.cdl").write_text(CDL)
    with pytest.raises(Exception):
        write_lef(tmp_path / "none.gds", tmp_path / "c.cdl", tmp_path / "c.lef", "ug_inv_1", "logic", "CoreSite")


def test_site_lef(tmp_path):
    print("writing the site LEF")
    write_site_lef(tmp_path / "s.lef", TEMPLATE)
    text = (tmp_path / "s.lef").read_text()
    assert "SITE CoreSite" in text and "SIZE 0.48 BY 3.78 ;" in text and "SYMMETRY Y ;" in text


def test_template_missing_key_fails(tmp_path):
    print("template without a rail width")
    text = (Path(__file__).parent.parent / "tech" / "template.toml").read_text()
    (tmp_path / "t.toml").write_text(text.replace("width_um = 0.44\n", ""))
    with pytest.raises(TemplateError):
        load_template(tmp_path / "t.toml")


def test_template_garbled_fails(tmp_path):
    print("garbled template")
    (tmp_path / "t.toml").write_text("[cell\nheight_um = ")
    with pytest.raises(TemplateError):
        load_template(tmp_path / "t.toml")
    with pytest.raises(TemplateError):
        load_template(tmp_path / "missing.toml")


def test_rule_check_finds_wide_metal_space():
    print("Metal1 beside a rail: 0.21 um fails over 1.5 um of run, 0.22 um passes")
    rail = Shape(layers.METAL1, Box(0, -220, 3000, 220), "VSS")
    near = Drawing("t", shapes=[rail, Shape(layers.METAL1, Box(500, 430, 2000, 590), "A")])
    assert any("wide" in e for e in rule_errors(near))
    clear = Drawing("t", shapes=[rail, Shape(layers.METAL1, Box(500, 440, 2000, 600), "A")])
    assert rule_errors(clear) == []
    short_run = Drawing("t", shapes=[rail, Shape(layers.METAL1, Box(500, 430, 1400, 590), "A")])
    assert rule_errors(short_run) == []


def test_wide_metal_check_uses_the_kit_width():
    rules = kit.rules()
    wide, gap = rules.nm("M1_e_w"), (rules.nm("M1_b") + rules.nm("M1_e")) // 2
    print(f"Metal1 {wide + 5} nm and {wide - 5} nm wide, {gap} nm from a line, over 2 um of run")
    assert rules.nm("M1_b") < gap < rules.nm("M1_e")

    # just wider than M1_e_w is wide metal
    line = Shape(layers.METAL1, Box(wide + 5 + gap, 0, wide + 5 + gap + rules.nm("M1_a"), 2000), "B")
    over = Drawing("t", shapes=[Shape(layers.METAL1, Box(0, 0, wide + 5, 2000), "A"), line])
    assert any("wide" in e for e in rule_errors(over))

    # just narrower keeps the plain space
    line = Shape(layers.METAL1, Box(wide - 5 + gap, 0, wide - 5 + gap + rules.nm("M1_a"), 2000), "B")
    under = Drawing("t", shapes=[Shape(layers.METAL1, Box(0, 0, wide - 5, 2000), "A"), line])
    assert rule_errors(under) == []


def test_three_high_stack_gets_its_middle_contact():
    print("drawing a NAND3, whose middle gate needs a wider pitch for its contact")
    netlist = SimpleNamespace(name="nand3", ports=["Y", "A", "B", "C", "VDD", "VSS"], devices=[
        device("MN0", "nmos", "Y", "A", "n1", 0.6), device("MN1", "nmos", "n1", "B", "n2", 0.6),
        device("MN2", "nmos", "n2", "C", "VSS", 0.6), device("MP0", "pmos", "Y", "A", "VDD", 0.6),
        device("MP1", "pmos", "Y", "B", "VDD", 0.6), device("MP2", "pmos", "Y", "C", "VDD", 0.6)])
    drawing = dualrow.draw_logic(netlist, TEMPLATE)
    assert rule_errors(drawing) == []
    for pin in ("A", "B", "C", "Y"):
        assert landings_of(drawing, pin) >= 2, pin


def folded_c_element():
    return SimpleNamespace(name="ug_c2_1", ports=["Q", "A", "B", "VDD", "VSS"], devices=[
        device("MN0", "nmos", "_q", "A", "_q_n0", 0.9), device("MN1", "nmos", "_q_n0", "B", "VSS", 0.6),
        device("MP0", "pmos", "_q", "A", "_q_p0", 1.2), device("MP1", "pmos", "_q_p0", "B", "VDD", 1.2),
        device("MN2", "nmos", "Q", "_q", "VSS", 0.6), device("MP2", "pmos", "Q", "_q", "VDD", 1.2)]
        + [device(f"MN{3 + i}", "nmos", a, "Q", b, 0.3)
           for i, (a, b) in enumerate(zip(["_q", "k0", "k1", "k2", "k3"], ["k0", "k1", "k2", "k3", "VSS"]))]
        + [device(f"MP{3 + i}", "pmos", a, "Q", b, 0.3)
           for i, (a, b) in enumerate(zip(["_q", "j0", "j1"], ["j0", "j1", "VDD"]))])


@pytest.mark.xfail(strict=True, reason="miss: the router proves ug_c2_1 with a 0.90 um A NMOS, folded into two fingers, "
                                       "infeasible at 11 to 19 sites in both orders tried; the folded A pair leaves "
                                       "_q_n0 and _q_p0 on both sides of _q's contacts between the A stripes")
def test_c_element_with_folded_input_device_draws():
    # One routing at 13 sites, two more than the least width, where the full width search takes about 25 CPU-minutes
    # to prove 11 to 19 sites infeasible
    t = Template(TEMPLATE)
    netlist = folded_c_element()
    uses, orders = dualrow.candidate_orders(netlist, t)
    _, columns, right = orders[0]
    width = 13 * t.site
    placed = placement.place_cell(netlist, columns, uses, t, width, dualrow.spread(columns, width - right, set(), t.grid))
    verdict, drawing, seconds, reason, _ = dualrow.finish_routing(placed, t, netlist.ports, Limits(), core=False)
    print(f"ug_c2_1 with a folded A NMOS at 13 sites: {verdict} in {seconds:.1f} s of the solver {reason}")
    assert verdict == "drawn" and rule_errors(drawing) == []


# Rows ordered apart and the two-layer router

def latch():
    # the latch's CDL devices, with the clock and its inverse crossing between the rows
    return SimpleNamespace(name="ug_dlhq_1", ports=["Q", "D", "GATE", "VDD", "VSS"], devices=[
        device("MN0", "nmos", "_gn", "GATE", "VSS", 0.6), device("MP0", "pmos", "_gn", "GATE", "VDD", 1.2),
        device("MN1", "nmos", "_q", "GATE", "_q_n0", 0.6), device("MN2", "nmos", "_q_n0", "D", "VSS", 0.6),
        device("MP1", "pmos", "_q", "_gn", "_q_p0", 1.2), device("MP2", "pmos", "_q_p0", "D", "VDD", 1.2),
        device("MN3", "nmos", "Q", "_q", "VSS", 0.6), device("MP3", "pmos", "Q", "_q", "VDD", 1.2),
        device("MN4", "nmos", "_q", "_gn", "_q_fn0", 0.3), device("MN5", "nmos", "_q_fn0", "Q", "VSS", 0.3),
        device("MP4", "pmos", "_q", "GATE", "_q_fp0", 0.3), device("MP5", "pmos", "_q_fp0", "Q", "VDD", 0.3)])


def test_split_rows_of_the_latch_have_no_break():
    fingers = fingers_of(latch(), Template(TEMPLATE))
    paired = breaks(order_columns(pair_columns(fingers)))
    found = placement.split_orders(fingers, 1)
    cut = [c for c in found[0][1] if placement.is_split(c)]
    print(f"paired columns: {paired} breaks; rows apart: {found[0][0]} breaks, {len(cut)} columns cut")
    assert paired == 2
    assert found[0][0] == 0 and breaks(found[0][1]) == 0
    assert sorted((c.nmos.gate, c.pmos.gate) for c in cut) == [("GATE", "_gn"), ("_gn", "GATE")]


def test_split_orders_need_equal_rows():
    fingers = fingers_of(latch(), Template(TEMPLATE))
    assert placement.split_orders([f for f in fingers if f.device != "MN5.0"]) == []


def test_cut_column_draws_two_gates():
    t = Template(TEMPLATE)
    fingers = fingers_of(latch(), t)
    columns = placement.split_orders(fingers, 1)[0][1]
    uses = placement.net_uses(fingers, latch())
    xs = placement.place_columns(columns, uses, t)[0]
    gates = placement.place_poly("ug_dlhq_1", columns, xs, t)
    cut = next(i for i, c in enumerate(columns) if placement.is_split(c))
    parts = sorted((g.box.bottom, g.box.top, g.net) for g in gates if g.column == cut)
    print(f"poly of the cut column at {xs[cut]}: {parts}")
    cut = columns[cut]
    assert [net for _, _, net in parts] == [cut.nmos.gate, cut.pmos.gate]
    assert parts[1][0] - parts[0][1] >= kit.rules().nm("Gat_b")


# Narrow fingers on the channel side, negotiated routing, fills of a net's own gaps

def test_narrow_fingers_move_to_the_channel_side_and_back():
    t = Template(TEMPLATE)
    columns = placement.split_orders(fingers_of(latch(), t), 1)[0][1]
    placement.align_fingers(columns, True)
    bands = {(f.kind, f.width): placement.finger_band(f, t)
             for c in columns for f in (c.nmos, c.pmos)}
    print(f"bands toward the channel: {bands}")
    assert bands[("nmos", 300)][1] == bands[("nmos", 600)][1]
    assert bands[("pmos", 300)][0] == bands[("pmos", 1200)][0]
    placement.align_fingers(columns, False)
    assert {placement.finger_band(f, t)[0] for c in columns for f in (c.nmos,)} == {t.nmos_row[0]}
    assert {placement.finger_band(f, t)[1] for c in columns for f in (c.pmos,)} == {t.pmos_row[1]}


@pytest.mark.parametrize("layer, rule", [(layers.METAL1, "M1_b"), (layers.GATPOLY, "Gat_b")])
def test_own_gap_is_filled_below_the_spacing_and_left_at_it(layer, rule):
    space = kit.rules().nm(rule)
    for gap, filled in ((space - 10, True), (space, False)):
        shapes = [Shape(layer, Box(0, 0, 400, 200), "n", (("use", "n", 0),)),
                  Shape(layer, Box(400 + gap, 0, 800 + gap, 200), "n", (("use", "n", 1),))]
        fills = finishing.fills(shapes)
        print(f"{layer} gap {gap}: fills {[f.box for f in fills]}")
        assert bool(fills) == filled
        if filled:
            assert fills[0].box == Box(400, 0, 400 + gap, 200) and fills[0].layer == layer
            assert fills[0].keys == (("use", "n", 0), ("use", "n", 1))


def latch_without_feedback():
    cell = latch()
    cell.devices = [d for d in cell.devices if d.name not in ("MN4", "MN5", "MP4", "MP5")]
    return cell


def c_element_without_keeper():
    return SimpleNamespace(name="ug_c2_1", ports=["Q", "A", "B", "VDD", "VSS"], devices=[
        device("MN0", "nmos", "_q", "A", "n1", 0.6), device("MN1", "nmos", "n1", "B", "VSS", 0.6),
        device("MP0", "pmos", "_q", "A", "p1", 1.2), device("MP1", "pmos", "p1", "B", "VDD", 1.2),
        device("MN2", "nmos", "Q", "_q", "VSS", 0.6), device("MP2", "pmos", "Q", "_q", "VDD", 1.2)])


@pytest.mark.parametrize("cell, apart", [(latch, True), (latch_without_feedback, True), (inverter, False),
                                         (c_element_without_keeper, False)])
def test_orders_are_ranked_by_least_width_then_breaks(cell, apart):
    # the latch gains a column and two breaks by ordering its rows apart; the inverter and the C-element without
    # its keeper are narrowest paired
    uses, orders = dualrow.candidate_orders(cell(), Template(TEMPLATE))
    keys = [(sites, breaks(columns)) for sites, columns, _ in orders]
    print(f"{cell.__name__}: {keys}, first cuts a column: {any(placement.is_split(c) for c in orders[0][1])}")
    assert keys == sorted(keys) and 0 < len(orders) <= dualrow.ORDER_CHOICES
    assert any(placement.is_split(c) for c in orders[0][1]) == apart


def test_latch_without_feedback_draws():
    # the dropped-staticizer fault leaves this latch, which make cells must still draw
    drawing = dualrow.draw_logic(latch_without_feedback(), TEMPLATE)
    print(f"width {drawing.width} nm")
    assert rule_errors(drawing) == []
    for pin in ("D", "GATE", "Q"):
        assert landings_of(drawing, pin) >= 2, pin


# Column order search

def row_of(*pairs):
    return [placement.Finger(f"M{k}", "nmos", f"g{k}", left, right, 600) for k, (left, right) in enumerate(pairs)]


@pytest.mark.parametrize("pairs, least", [
    ((("a", "b"), ("b", "c"), ("c", "d")), 0),
    ((("a", "b"), ("c", "d")), 1),
    ((("x", "a"), ("x", "b"), ("x", "c"), ("x", "d")), 1),
    ((("a", "b"), ("a", "b"), ("c", "d"), ("e", "f")), 2),
])
def test_least_breaks_of_a_row(pairs, least):
    # one run per connected group, or one per two nets that end an odd number of fingers
    fingers = row_of(*pairs)
    found = placement.least_breaks(fingers)
    best = min(placement.orient_row(list(order))[0] for order in itertools.permutations(fingers))
    print(f"{pairs}: bound {found}, best order {best}")
    assert found == least and found <= best


@pytest.mark.parametrize("cell", [latch, inverter, c_element_without_keeper])
def test_pruned_order_search_matches_every_permutation(cell):
    # the search drops prefixes by their bound, so it must keep the same orders as trying every permutation
    columns = pair_columns(fingers_of(cell(), Template(TEMPLATE)))
    found = placement.fewest_breaks(columns, 3, placement.arrange, placement.least_column_breaks)
    every, seen = [], set()
    for rank, order in enumerate(itertools.permutations(columns)):
        key = tuple(id(column) for column in order)
        if key[::-1] in seen:
            continue
        seen.add(key)
        cost, laid = placement.arrange(list(order))
        every.append((cost, rank, laid))
    every.sort(key=lambda item: item[:2])

    def shown(laid):
        return [(c.gate, c.nmos and (c.nmos.left, c.nmos.right), c.pmos and (c.pmos.left, c.pmos.right)) for c in laid]

    print(f"{cell.__name__}: costs {[cost for cost, _ in found]}")
    assert [(cost, shown(laid)) for cost, laid in found] == [(cost, shown(laid)) for cost, _, laid in every[:3]]


# Runs beside a rail

def wide_inverter_placed(sites=6):
    t = Template(TEMPLATE)
    netlist = inverter()
    uses, orders = dualrow.candidate_orders(netlist, t)
    _, columns, right = orders[0]
    return placement.place_cell(netlist, columns, uses, t, sites * t.site), t


@pytest.mark.parametrize("net", ["VSS", "A"])
def test_rail_net_runs_no_longer_beside_its_own_rail(net):
    # The kit measures M1.e between a rail and a wire of its own net as well, so the first row takes no run past
    # the rule's critical length for any net; a run just inside it stays open
    from ortools.sat.python import cp_model
    from unison.layout import routing

    placed, t = wide_inverter_placed()
    critical = kit.rules().nm("M1_e_cr")
    half = kit.rules().nm("M1_a") // 2
    for past in (True, False):
        model = routing.Model(placed, t)
        model.model.ClearObjective()
        row = sorted((n for n in model.grid.nodes if n.layer == routing.METAL and n.j == 0), key=lambda n: n.x)
        inside = [n for n in row if n.x - row[0].x + 2 * half <= critical]
        window = row[:len(inside) + 1] if past else inside
        span = window[-1].x - window[0].x + 2 * half
        for node in window:
            model.model.Add(model.use[(net, node.index)] == 1)
        solver, status = model.solve(5.0)
        print(f"{net} on the first row over {span} nm: {solver.StatusName(status)}")
        assert (span > critical) == past
        assert (status == cp_model.INFEASIBLE) == past
