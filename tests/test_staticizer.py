# Staticizer tests

import copy
from pathlib import Path

import pytest

from unison.cdl import cdl_text
from unison.checks import check_cell, state_holding
from unison.generate import generate_cdl
from unison.measure import read_spice_netlist, size_measure
from unison.netlist import build_netlist
from unison.prs import SourceError, parse_file, parse_text
from unison.template import TemplateError, load_template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"
FIXTURES = ROOT / "tests" / "fixtures"
TEMPLATE = load_template()


def checked(path):
    return check_cell(parse_file(path))


def with_keeper(**values):
    template = copy.deepcopy(TEMPLATE)
    template["staticizer"].update(values)
    return template


def chain(devices, node, rail):
    # Walk a stack from the node to its rail and return the nets passed on the way
    nets, net = [node], node
    for device in devices:
        assert device.drain == net, f"{device.name} drain {device.drain}, expected {net}"
        net = device.source
        nets.append(net)
    assert net == rail
    return nets


def staticizer_of(netlist, main_devices):
    extra = netlist.devices[main_devices:]
    return [d for d in extra if d.kind == "nmos"], [d for d in extra if d.kind == "pmos"]


# Weak feedback on a C-element

def test_c_element_gets_one_staticizer():
    sizes = TEMPLATE["staticizer"]
    netlist = build_netlist(checked(CELLS / "ug_c2_1.prs"), TEMPLATE)
    nmos, pmos = staticizer_of(netlist, 6)
    print(f"ug_c2_1: {len(netlist.devices)} devices, staticizer {len(nmos)} nmos and {len(pmos)} pmos")
    assert len(netlist.devices) == 6 + sizes["nmos_depth"] + sizes["pmos_depth"]
    assert (len(nmos), len(pmos)) == (sizes["nmos_depth"], sizes["pmos_depth"])

    # every keeper gate sits on the inverse Q, and the stacks run from _q to the rails
    assert {d.gate for d in nmos + pmos} == {"Q"}
    assert chain(nmos, "_q", "VSS")[1:-1] == [f"_q_kn{i}" for i in range(sizes["nmos_depth"] - 1)]
    assert chain(pmos, "_q", "VDD")[1:-1] == [f"_q_kp{i}" for i in range(sizes["pmos_depth"] - 1)]
    assert {d.bulk for d in nmos} == {"VSS"} and {d.bulk for d in pmos} == {"VDD"}

    # numbering goes on from the main networks
    assert [d.name for d in nmos] == [f"MN{3 + i}" for i in range(len(nmos))]
    assert [d.name for d in pmos] == [f"MP{3 + i}" for i in range(len(pmos))]

    # keepers are minimum length and width_units wide
    width = round(sizes["width_units"] * TEMPLATE["devices"]["width_unit_um"], 6)
    assert {(d.width_um, d.length_um) for d in nmos + pmos} == {(width, TEMPLATE["devices"]["length_um"])}
    assert {d.model for d in nmos} == {"sg13_lv_nmos"} and {d.model for d in pmos} == {"sg13_lv_pmos"}


def test_main_networks_unchanged():
    netlist = build_netlist(checked(CELLS / "ug_c2_1.prs"), TEMPLATE)
    main = [(d.name, d.drain, d.gate, d.source, d.width_um) for d in netlist.devices[:6]]
    print(f"ug_c2_1 main networks {main}")
    assert main == [("MN0", "_q", "A", "_q_n0", 0.6), ("MN1", "_q_n0", "B", "VSS", 0.6),
                    ("MP0", "_q", "A", "_q_p0", 1.2), ("MP1", "_q_p0", "B", "VDD", 1.2),
                    ("MN2", "Q", "_q", "VSS", 0.6), ("MP2", "Q", "_q", "VDD", 1.2)]


def test_c_element_size_measure(tmp_path):
    sizes = TEMPLATE["staticizer"]
    keeper = sizes["nmos_depth"] + sizes["pmos_depth"]
    target = generate_cdl(CELLS / "ug_c2_1.prs", tmp_path, TEMPLATE)
    measured = size_measure(read_spice_netlist(target))
    print(f"ug_c2_1: (w,h,t) = {measured}")
    assert measured == (4, max(2, keeper), 6 + keeper)
    assert measured == size_measure(build_netlist(checked(CELLS / "ug_c2_1.prs"), TEMPLATE))


# Cells that need no staticizer

@pytest.mark.parametrize("path, devices", [(CELLS / "ug_inv_1.prs", 2), (CASES / "nor_pair.prs", 8),
                                           (CASES / "asymmetric_c.prs", 8)])
def test_combinational_cells_get_none(path, devices):
    cell = checked(path)
    netlist = build_netlist(cell, TEMPLATE)
    print(f"{cell.name}: state-holding nodes {state_holding(cell)}, {len(netlist.devices)} devices")
    assert state_holding(cell) == []
    assert len(netlist.devices) == devices
    assert not [net for d in netlist.devices for net in (d.drain, d.source) if "_k" in net]


def test_asymmetric_c_matches_the_document():
    built = size_measure(build_netlist(checked(CASES / "asymmetric_c.prs"), TEMPLATE))
    figure = size_measure(read_spice_netlist(FIXTURES / "di_asymmetric_c.sp"))
    print(f"asymmetric_c built {built}, document figure {figure}")
    assert built == figure == (4, 2, 8)


TWO_INVERSES = """cell t
  input A B
  output Q R
  layout klayout
  prs {{
    A & B -> _q-
    ~A & ~B -> _q+
    _q<{first_width}> -> {first}-
    ~_q -> {first}+
    _q -> {second}-
    ~_q<3> -> {second}+
  }}
"""


@pytest.mark.parametrize("first, second", [("Q", "R"), ("R", "Q")])
def test_first_inverse_feeds_the_staticizer(first, second):
    text = TWO_INVERSES.format(first=first, second=second, first_width=2)
    netlist = build_netlist(check_cell(parse_text(text)), TEMPLATE)
    nmos, pmos = staticizer_of(netlist, 8)
    print(f"inverses {first} then {second}: staticizer gates {sorted({d.gate for d in nmos + pmos})}")
    assert {d.gate for d in nmos + pmos} == {first}
    assert len(nmos + pmos) == TEMPLATE["staticizer"]["nmos_depth"] + TEMPLATE["staticizer"]["pmos_depth"]


# Staticizer choice on a rule

@pytest.mark.parametrize("name", ["keeper_off", "keeper_off_no_inverse"])
def test_keeper_off(name):
    cell = checked(CASES / f"{name}.prs")
    netlist = build_netlist(cell, TEMPLATE)
    print(f"{name}: state-holding {state_holding(cell)}, {len(netlist.devices)} devices")
    assert state_holding(cell) != []
    assert len(netlist.devices) == {"keeper_off": 6, "keeper_off_no_inverse": 4}[name]


C_ELEMENT = """cell t
  input A B
  output Q
  layout klayout
  prs {{
    {down} A & B -> _q-
    {up} ~A & ~B -> _q+
    _q -> Q-
    ~_q -> Q+
  }}
"""


@pytest.mark.parametrize("down, up, kept", [("[keeper=0]", "", False), ("", "[keeper=0]", False),
                                            ("[keeper=1]", "", True), ("[comb=0]", "[keeper=1]", True),
                                            ("[keeper=0; comb=0]", "", False)])
def test_keeper_choice_on_either_rule(down, up, kept):
    cell = check_cell(parse_text(C_ELEMENT.format(down=down, up=up)))
    netlist = build_netlist(cell, TEMPLATE)
    extra = len(netlist.devices) - 6
    print(f"'{down}' on _q-, '{up}' on _q+: {extra} staticizer devices")
    sizes = TEMPLATE["staticizer"]
    assert extra == (sizes["nmos_depth"] + sizes["pmos_depth"] if kept else 0)


def test_keeper_off_on_a_combinational_node():
    cell = check_cell(parse_text("cell t\n input A\n output Y\n layout klayout\n prs {\n"
                                 "  [keeper=0] A -> Y-\n  ~A -> Y+\n }\n"))
    netlist = build_netlist(cell, TEMPLATE)
    print(f"inverter with keeper=0: {len(netlist.devices)} devices")
    assert len(netlist.devices) == 2


# Combinational feedback on a latch

def test_latch_feedback_is_cut_by_the_clock():
    cell = checked(CASES / "comb_latch.prs")
    netlist = build_netlist(cell, TEMPLATE)
    nmos, pmos = staticizer_of(netlist, 12)
    print("nmos feedback:", [(d.gate, d.drain, d.source) for d in nmos])
    print("pmos feedback:", [(d.gate, d.drain, d.source) for d in pmos])
    assert chain(nmos, "_q", "VSS") == ["_q", "_q_fn0", "VSS"]
    assert chain(pmos, "_q", "VDD") == ["_q", "_q_fp0", "VDD"]
    assert [d.gate for d in nmos] == ["_gn", "qf"]
    assert [d.gate for d in pmos] == ["GATE", "qf"]
    width = TEMPLATE["staticizer"]["width_units"] * TEMPLATE["devices"]["width_unit_um"]
    assert all(abs(d.width_um - width) < 1e-9 for d in nmos + pmos)


def test_latch_feedback_ignores_keeper_depths():
    cell = checked(CASES / "comb_latch.prs")
    netlist = build_netlist(cell, with_keeper(nmos_depth=7, pmos_depth=5))
    print(f"latch with deeper keepers: {len(netlist.devices)} devices")
    assert len(netlist.devices) == 16


def test_cell_latch_matches_the_case():
    # the library's latch and the case differ in their name alone
    case = build_netlist(checked(CASES / "comb_latch.prs"), TEMPLATE)
    cell = build_netlist(checked(CELLS / "ug_dlhq_1.prs"), TEMPLATE)
    key = [(d.kind, d.drain, d.gate, d.source, d.width_um) for d in case.devices]
    assert key == [(d.kind, d.drain, d.gate, d.source, d.width_um) for d in cell.devices]


# The staticizer's inverse: an inner node ahead of an output pin, in either order of the rules

INVERSES = """cell t
 input A B
 output Q
 layout klayout
 prs {{
  A & B -> _q-
  ~A & ~B -> _q+
{first}
{second}
 }}
"""
OUTPUT = "  _q -> Q-\n  ~_q -> Q+"
INNER = "  _q -> qk-\n  ~_q -> qk+"


@pytest.mark.parametrize("first, second", [(OUTPUT, INNER), (INNER, OUTPUT)])
def test_staticizer_takes_the_inner_inverse(first, second):
    cell = check_cell(parse_text(INVERSES.format(first=first, second=second)))
    netlist = build_netlist(cell, TEMPLATE)
    nmos, pmos = staticizer_of(netlist, 8)
    print("keeper gates:", [d.gate for d in nmos + pmos])
    assert {d.gate for d in nmos + pmos} == {"qk"}


def test_keeper_takes_an_output_when_no_inner_inverse():
    cell = check_cell(parse_text(INVERSES.format(first=OUTPUT, second="")))
    nmos, pmos = staticizer_of(build_netlist(cell, TEMPLATE), 6)
    assert {d.gate for d in nmos + pmos} == {"Q"}


# Rejected cells

REJECTED = [
    ("keeper_no_inverse", 7, "state-holding node Q has no inverter to feed its staticizer"),
    ("keeper_near_inverse", 7, "state-holding node _q has no inverter to feed its staticizer"),
    ("comb_feedback", 8, "no set of literals cuts the nmos feedback of _q whenever its pull-up guard holds "
                         "and keeps it on in every holding state"),
    ("comb_no_inverse", 9, "state-holding node Q has no inverter to feed its staticizer"),
    ("comb_from_output", 9, "the combinational feedback of _q would take output Q, whose load delays it; "
                            "add an inner inverter of _q"),
    ("comb_on_inverter", 7, "node Y holds no state, so it takes no combinational feedback"),
    ("keeper_net_clash", 7, "staticizer net _q_kn0 clashes with signal _q_kn0"),
]


@pytest.mark.parametrize("name, line, reason", REJECTED)
def test_rejected_by_the_netlist(name, line, reason, tmp_path):
    path = CASES / f"{name}.prs"
    cell = checked(path)
    with pytest.raises(SourceError) as caught:
        build_netlist(cell, TEMPLATE)
    print(f"{name}: {caught.value}")
    assert (caught.value.path, caught.value.line, caught.value.reason) == (str(path), line, reason)

    # generation writes nothing for a rejected cell
    out = tmp_path / "cdl"
    with pytest.raises(SourceError) as again:
        generate_cdl(path, out, TEMPLATE)
    assert str(again.value) == f"{path}:{line}: {reason}"
    assert not out.exists() or not any(out.iterdir())


def test_clash_needs_a_stack_net():
    # With a one-device stack there is no internal net, so the same cell builds
    netlist = build_netlist(checked(CASES / "keeper_net_clash.prs"), with_keeper(nmos_depth=1))
    print(f"keeper_net_clash at nmos_depth 1: {len(netlist.devices)} devices")
    assert len(netlist.devices) == 6 + 1 + TEMPLATE["staticizer"]["pmos_depth"]


# Attribute syntax

def test_unknown_attribute_file():
    path = CASES / "attribute_unknown.prs"
    with pytest.raises(SourceError) as caught:
        parse_file(path)
    print(f"attribute_unknown: {caught.value}")
    assert (caught.value.path, caught.value.line) == (str(path), 7)
    assert caught.value.reason == "unknown attribute 'weak' (known: comb, keeper)"


INVERTER = "cell t\n  input A\n  output Y\n  layout klayout\n  prs {{\n    {rule}\n    ~A -> Y+\n  }}\n"


@pytest.mark.parametrize("rule, reason", [
    ("[after=0] A -> Y-", "unknown attribute 'after' (known: comb, keeper)"),
    ("[keeper] A -> Y-", "attribute 'keeper' is not NAME=VALUE"),
    ("[=0] A -> Y-", "attribute '=0' is not NAME=VALUE"),
    ("[keeper=] A -> Y-", "attribute 'keeper=' is not NAME=VALUE"),
    ("[keeper=2] A -> Y-", "attribute keeper=2 must be 0 or 1"),
    ("[comb=-1] A -> Y-", "attribute comb=-1 must be 0 or 1"),
    ("[keeper=0; keeper=1] A -> Y-", "attribute keeper given twice"),
    ("[] A -> Y-", "empty attribute list '[]'"),
    ("[keeper=0 A -> Y-", "attribute list is not closed in rule '[keeper=0 A -> Y-'"),
    ("[keeper=0]", "expected a signal in guard, found 'end of rule'"),
    ("A & [keeper=0] B -> Y-", "expected a signal in guard, found '['"),
])
def test_garbled_attributes(rule, reason):
    with pytest.raises(SourceError) as caught:
        parse_text(INVERTER.format(rule=rule))
    print(f"'{rule}': {caught.value}")
    assert (caught.value.line, caught.value.reason) == (6, reason)


def test_attribute_forms():
    cell = parse_text(INVERTER.format(rule="[ keeper = 0 ; comb=0; ] A -> Y-"))
    print(f"attributes {cell.rules[0].attributes}, rule {cell.rules[0]}")
    assert cell.rules[0].attributes == {"keeper": 0, "comb": 0}
    assert cell.rules[1].attributes == {}
    assert str(cell.rules[0]) == "A -> Y-"

    # two rules on one line, each with its own list
    cell = parse_text("cell t\n input A\n output Y\n layout klayout\n prs {\n"
                      "  [keeper=0; comb=0] A -> Y-; [keeper=1] ~A -> Y+\n }\n")
    print(f"one line: {[(str(r), r.attributes) for r in cell.rules]}")
    assert [r.attributes for r in cell.rules] == [{"keeper": 0, "comb": 0}, {"keeper": 1}]
    assert [r.line for r in cell.rules] == [6, 6]


def test_attributes_survive_the_checks():
    cell = checked(CASES / "keeper_off.prs")
    print(f"keeper_off after checks: {[(str(r), r.attributes) for r in cell.rules]}")
    assert [r.attributes for r in cell.rules] == [{"keeper": 0}, {}, {}, {}]


# Template depths and widths

@pytest.mark.parametrize("nmos_depth, pmos_depth", [(1, 1), (3, 3), (1, 3), (3, 1), (2, 1)])
def test_template_depths(nmos_depth, pmos_depth):
    template = with_keeper(nmos_depth=nmos_depth, pmos_depth=pmos_depth)
    netlist = build_netlist(checked(CELLS / "ug_c2_1.prs"), template)
    nmos, pmos = staticizer_of(netlist, 6)
    print(f"depths {nmos_depth}/{pmos_depth}: {[d.name for d in nmos + pmos]}")
    assert (len(nmos), len(pmos)) == (nmos_depth, pmos_depth)
    assert chain(nmos, "_q", "VSS")[1:-1] == [f"_q_kn{i}" for i in range(nmos_depth - 1)]
    assert chain(pmos, "_q", "VDD")[1:-1] == [f"_q_kp{i}" for i in range(pmos_depth - 1)]


def test_template_width():
    netlist = build_netlist(checked(CELLS / "ug_c2_1.prs"), with_keeper(width_units=2))
    nmos, pmos = staticizer_of(netlist, 6)
    print(f"width_units 2: keeper widths {sorted({d.width_um for d in nmos + pmos})}")
    assert {d.width_um for d in nmos + pmos} == {round(2 * TEMPLATE["devices"]["width_unit_um"], 6)}


@pytest.mark.parametrize("key, value", [("nmos_depth", 0), ("pmos_depth", 0), ("width_units", 0),
                                        ("nmos_depth", -1), ("pmos_depth", "2"), ("nmos_depth", 2.0),
                                        ("width_units", 1.5), ("pmos_depth", True)])
def test_template_values_refused(key, value):
    with pytest.raises(TemplateError) as caught:
        build_netlist(checked(CELLS / "ug_c2_1.prs"), with_keeper(**{key: value}))
    print(f"{key} = {value!r}: {caught.value}")
    assert f"[staticizer] {key} = {value!r} is not a whole number of 1 or more" in str(caught.value)


@pytest.mark.parametrize("key", ["width_units", "nmos_depth", "pmos_depth"])
def test_template_key_missing(key):
    template = copy.deepcopy(TEMPLATE)
    del template["staticizer"][key]
    with pytest.raises(TemplateError) as caught:
        build_netlist(checked(CELLS / "ug_c2_1.prs"), template)
    print(f"without {key}: {caught.value}")
    assert str(caught.value) == f"template [staticizer] {key} missing"


def test_template_table_missing():
    template = copy.deepcopy(TEMPLATE)
    del template["staticizer"]
    with pytest.raises(TemplateError) as caught:
        build_netlist(checked(CELLS / "ug_inv_1.prs"), template)
    print(f"without [staticizer]: {caught.value}")
    assert str(caught.value) == "template table [staticizer] missing"


def test_cdl_of_c_element():
    text = cdl_text(build_netlist(checked(CELLS / "ug_c2_1.prs"), with_keeper(nmos_depth=2, pmos_depth=1)))
    print(text)
    assert text.splitlines()[-4:] == [
        "MN3 _q Q _q_kn0 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1",
        "MN4 _q_kn0 Q VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1",
        "MP3 _q Q VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1",
        ".ENDS"]
