# Kit comparison tests

import math
import shutil
from pathlib import Path

import pytest

from unison import kit, kit_compare
from unison.characterise import CharacteriseError, decks, runs
from unison.characterise.decks import Corner
from unison.characterise.figures import Entry, Searched
from unison.characterise.logic import load
from unison.formats.lef import LefError
from unison.formats.liberty import Group, LibertyError
from unison.formats.spice import SpiceError
from unison.generate import generate_cdl
from unison.kit_compare import Row, Section, bench_figures, device_sizes, leakage_summary, ratio, read_kit
from unison.template import load_template

from netlists import extracted, kit_cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBERTY = CASES / "kit_compare_stdcell.lib"
LATCH_LIBERTY = CASES / "kit_compare_latch.lib"
GATE_LIBERTY = CASES / "kit_compare_gate.lib"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125.0)
INVERTER, LATCH, GATE = kit_compare.PAIRS
LEF_SIZES = {"ug_inv_1": (1.44, 3.78), "ug_dlhq_1": (8.16, 3.78), "ug_icg_1": (7.68, 3.78)}

# sg13g2_inv_1 from the kit's schematic, read at test time, in the form signoff extract writes; the
# capacitances are made up for these tests, of the size extraction gives this cell
KIT_CAPACITORS = [("A", "VDD", 0.1e-15), ("A", "VSS", 0.2e-15), ("A", "Y", 0.07e-15),
                  ("VDD", "VSS", 0.14e-15), ("Y", "VDD", 0.18e-15), ("Y", "VSS", 0.22e-15)]


def kit_netlist():
    return extracted(kit_cdl(), "sg13g2_inv_1", KIT_CAPACITORS)


def place_kit_netlist(root):
    path = root / runs.EXTRACTED / "sg13g2_inv_1.spice"
    path.parent.mkdir(parents=True)
    path.write_text(kit_netlist())


def inverter_kit(path=LIBERTY, cell="sg13g2_inv_1", corner=TYP):
    return read_kit(path, cell, load("ug_inv_1"), corner, INVERTER)


def latch_kit(path=LATCH_LIBERTY):
    return read_kit(path, "sg13g2_dlhq_1", load("ug_dlhq_1"), TYP, LATCH)


def gate_kit(path=GATE_LIBERTY):
    return read_kit(path, "sg13g2_lgcp_1", load("ug_icg_1"), TYP, GATE)


def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) >= count
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


# Kit Liberty reader

def test_kit_entry_at_index_1_1():
    found = inverter_kit()
    print(f"sg13g2_inv_1 from the case: {found}")
    assert found[("area",)] == pytest.approx(5.4432)
    assert found[("delay", "A", 1)] == pytest.approx(0.011e-9)
    assert found[("delay", "A", 0)] == pytest.approx(0.014e-9)
    assert found[("slew", "A", 1)] == pytest.approx(0.0041e-9)
    assert found[("energy", "A")] == pytest.approx((0.0011 + 0.0014) * 1e-12)

    # The fall_transition table starts one index earlier on both axes, so its entry sits at (2,2)
    assert found[("slew", "A", 0)] == pytest.approx(0.0082e-9)


def test_kit_leakage_of_the_cell():
    found, other = inverter_kit(), inverter_kit(cell="sg13g2_inv_2")
    print(f"leakage mean and largest: inv_1 {found[('leakage', 'mean')]:.3g} {found[('leakage', 'largest')]:.3g} W, "
          f"inv_2 {other[('leakage', 'mean')]:.3g} {other[('leakage', 'largest')]:.3g} W")

    # The largest state comes first in one cell and last in the other
    assert (found[("leakage", "mean")], found[("leakage", "largest")]) == pytest.approx((60e-12, 80e-12))
    assert (other[("leakage", "mean")], other[("leakage", "largest")]) == pytest.approx((140e-12, 160e-12))
    assert other[("delay", "A", 1)] == pytest.approx(0.111e-9)
    assert other[("energy", "A")] == pytest.approx((0.0101 + 0.0201) * 1e-12)


def test_kit_missing_cell():
    with pytest.raises(CharacteriseError, match="0 cells named sg13g2_inv_4"):
        inverter_kit(cell="sg13g2_inv_4")
    print("missing cell rejected")


def test_kit_missing_related_pin(tmp_path):
    path = edited(tmp_path, LIBERTY, 'related_pin : "A";', 'related_pin : "B";')
    with pytest.raises(CharacteriseError, match="0 groups timing of related pin A"):
        inverter_kit(path)
    print("arc from a missing pin rejected")


def test_kit_garbled_and_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="not closed"):
        inverter_kit(CASES / "kit_compare_garbled.lib")
    with pytest.raises(LibertyError, match="cannot read"):
        inverter_kit(tmp_path / "none.lib")
    print("garbled and missing Liberty rejected")


def test_kit_file_of_another_corner():
    with pytest.raises(CharacteriseError, match="nom_voltage"):
        inverter_kit(corner=SLOW)
    print("typ file refused for the slow corner")


@pytest.mark.parametrize("old, new", [('time_unit : "1ns"', 'time_unit : "1ps"'),
                                      ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"'),
                                      ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)")])
def test_kit_other_units_refused(tmp_path, old, new):
    path = edited(tmp_path, LIBERTY, old, new)
    with pytest.raises(CharacteriseError, match="unit"):
        inverter_kit(path)
    print(f"{new} refused")


def test_kit_units_in_si():
    _, scale = kit_compare.kit_units(TYP)
    print(f"kit units at typ in SI: {scale}")
    assert scale == {"time_unit": 1e-9, "voltage_unit": 1.0, "leakage_power_unit": 1e-12,
                     "capacitive_load_unit": 1e-12, "energy": 1e-12}
    with pytest.raises(CharacteriseError, match="not a multiple of s"):
        kit_compare.si_factor("1 hour", "s", "case")


def test_kit_garbled_table_value(tmp_path):
    path = edited(tmp_path, LIBERTY, '"0.011, 0.012, 0.013"', '"0.011, x, 0.013"')
    with pytest.raises(LibertyError, match="not a number"):
        inverter_kit(path)
    print("garbled table value rejected")


@pytest.mark.parametrize("slew, passes", [(0.0186, True), (0.0186 * (1 + 0.9e-6), True),
                                          (0.0186 * (1 + 1.1e-6), False)])
def test_kit_index_tolerance(slew, passes):
    table = Group("cell_rise", ["T"], 1, complex={"index_1": [["0.0186, 0.0966"]], "index_2": [["0.001, 0.0234"]],
                                                 "values": [["1, 2", "3, 4"]]})
    print(f"slew {slew!r}: {'found' if passes else 'refused'}")
    if passes:
        assert kit_compare.entry(table, slew, 0.001, "case") == 1
    else:
        with pytest.raises(CharacteriseError, match="does not hold"):
            kit_compare.entry(table, slew, 0.001, "case")


def test_kit_table_of_the_wrong_size():
    table = Group("cell_rise", ["T"], 1, complex={"index_1": [["0.0186, 0.0966"]], "index_2": [["0.001, 0.0234"]],
                                                 "values": [["1, 2", "3"]]})
    with pytest.raises(CharacteriseError, match="3 values"):
        kit_compare.entry(table, 0.0186, 0.001, "case")
    print("short table rejected")


def test_kit_library_of_the_pdk():
    inverter = read_kit(kit.liberty_path(TYP.name), "sg13g2_inv_1", load("ug_inv_1"), TYP, INVERTER)
    latch = read_kit(kit.liberty_path(TYP.name), "sg13g2_dlhq_1", load("ug_dlhq_1"), TYP, LATCH)
    print(f"sg13g2_inv_1 at typ from the kit: {inverter}\nsg13g2_dlhq_1: {latch}")
    assert inverter[("delay", "A", 1)] == pytest.approx(0.0205647e-9)
    assert inverter[("slew", "A", 0)] == pytest.approx(0.0103667e-9)
    assert inverter[("leakage", "mean")] == pytest.approx(63.0032e-12, rel=1e-5)

    # The latch's mean over the states is the kit's own cell_leakage_power
    assert latch[("delay", "D", 1)] == pytest.approx(0.444332e-9)
    assert latch[("setup", 1)] == pytest.approx(0.190985e-9)
    assert latch[("leakage", "mean")] == pytest.approx(368.537e-12, rel=1e-5)
    assert latch[("area",)] == pytest.approx(30.8448)


def test_kit_clock_gate_of_the_pdk():
    found = read_kit(kit.liberty_path(TYP.name), "sg13g2_lgcp_1", load("ug_icg_1"), TYP, GATE)
    print(f"sg13g2_lgcp_1 at typ from the kit: {found}")
    assert found[("delay", "CLK", 1)] == pytest.approx(0.345389e-9, rel=1e-5)
    assert found[("delay", "CLK", 0)] == pytest.approx(0.308486e-9, rel=1e-5)
    assert found[("setup", 1)] == pytest.approx(0.150626e-9, rel=1e-5)
    assert found[("hold", 1)] == pytest.approx(-0.102603e-9, rel=1e-5)

    # The mean over the kit's three states is its own cell_leakage_power
    assert found[("leakage", "mean")] == pytest.approx(389.668e-12, rel=1e-5)
    assert found[("area",)] == pytest.approx(27.216)


# Kit Liberty of the latch

def test_kit_latch_entries():
    found = latch_kit()
    print(f"sg13g2_dlhq_1 from the case: {found}")
    expected = {("delay", "D", 1): 0.114, ("slew", "D", 1): 0.124, ("delay", "D", 0): 0.134, ("slew", "D", 0): 0.144,
                ("delay", "GATE", 1): 0.214, ("slew", "GATE", 1): 0.224, ("delay", "GATE", 0): 0.234,
                ("slew", "GATE", 0): 0.244, ("setup", 1): 0.104, ("setup", 0): 0.204, ("hold", 1): -0.104,
                ("hold", 0): -0.204}
    for key, ns in expected.items():
        assert found[key] == pytest.approx(ns * 1e-9), key
    assert found[("energy", "D")] == pytest.approx((0.0114 + 0.0124) * 1e-12)
    assert found[("energy", "GATE")] == pytest.approx((0.0214 + 0.0224) * 1e-12)

    # The largest leakage state sits between the two others
    assert (found[("leakage", "mean")], found[("leakage", "largest")]) == pytest.approx((300e-12, 410e-12))


def test_kit_latch_without_a_setup_group(tmp_path):
    path = edited(tmp_path, LATCH_LIBERTY, "timing_type : setup_falling;", "timing_type : setup_rising;")
    with pytest.raises(CharacteriseError, match="0 groups timing of related pin GATE of type setup_falling"):
        latch_kit(path)
    print("latch without setup_falling rejected")


def test_kit_latch_constraint_on_other_slews(tmp_path):
    path = edited(tmp_path, LATCH_LIBERTY, '"0.0186, 0.51636"', '"0.0186, 0.5"')
    with pytest.raises(CharacteriseError, match="does not hold 0.51636 once"):
        latch_kit(path)
    print("constraint table without the kit's second slew rejected")


def test_kit_latch_garbled_constraint(tmp_path):
    path = edited(tmp_path, LATCH_LIBERTY, '"0.103, 0.104"', '"0.103, 0.1.04"')
    with pytest.raises(LibertyError, match="not a number"):
        latch_kit(path)
    print("garbled constraint value rejected")


# Kit Liberty of the clock gate

def test_kit_gate_entries():
    found = gate_kit()
    print(f"sg13g2_lgcp_1 from the case: {found}")
    expected = {("delay", "CLK", 1): 0.314, ("slew", "CLK", 1): 0.324, ("delay", "CLK", 0): 0.334,
                ("slew", "CLK", 0): 0.344, ("setup", 1): 0.304, ("setup", 0): 0.404, ("hold", 1): -0.098,
                ("hold", 0): 0.204}
    for key, ns in expected.items():
        assert found[key] == pytest.approx(ns * 1e-9), key
    assert set(found) == set(expected) | {("energy", "CLK"), ("leakage", "mean"), ("leakage", "largest"), ("area",)}

    # Only the arc's own power counts, not the passive power of CLK or GATE
    assert found[("energy", "CLK")] == pytest.approx((0.0114 + 0.0124) * 1e-12)

    # The largest leakage state sits between the two others
    assert (found[("leakage", "mean")], found[("leakage", "largest")]) == pytest.approx((500e-12, 720e-12))
    assert found[("area",)] == pytest.approx(27.216)


def test_kit_gate_without_a_setup_rising_group(tmp_path):
    path = edited(tmp_path, GATE_LIBERTY, "timing_type : setup_rising;", "timing_type : setup_falling;")
    with pytest.raises(CharacteriseError, match="0 groups timing of related pin CLK of type setup_rising"):
        gate_kit(path)
    print("clock gate without setup_rising rejected")


def test_kit_gate_constraint_against_another_pin(tmp_path):
    path = edited(tmp_path, GATE_LIBERTY, 'related_pin : "CLK";\n        sdf_edges : both_edges;\n'
                  '        timing_type : hold_rising;', 'related_pin : "GATE";\n        sdf_edges : both_edges;\n'
                  '        timing_type : hold_rising;')
    with pytest.raises(CharacteriseError, match="0 groups timing of related pin CLK of type hold_rising"):
        gate_kit(path)
    print("hold taken against GATE rejected")


def test_kit_gate_internal_pin_as_an_output(tmp_path):
    path = edited(tmp_path, GATE_LIBERTY, 'direction : "internal";', 'direction : "output";')
    with pytest.raises(CharacteriseError, match="2 output pins, expected one"):
        gate_kit(path)
    print("second output pin rejected")


def test_kit_gate_garbled_and_missing(tmp_path):
    path = edited(tmp_path, GATE_LIBERTY, '"0.403, 0.404"', '"0.403, 0.4o4"')
    with pytest.raises(LibertyError, match="not a number"):
        gate_kit(path)
    path = edited(tmp_path, GATE_LIBERTY, "    pin (GCLK) {\n", "    pin (GCLK) \n")
    with pytest.raises(LibertyError, match="closes no group"):
        gate_kit(path)
    with pytest.raises(LibertyError, match="cannot read"):
        gate_kit(tmp_path / "none.lib")
    with pytest.raises(CharacteriseError, match="0 cells named sg13g2_lgcp_1"):
        gate_kit(LATCH_LIBERTY)
    print("garbled value, garbled group, missing file and missing cell rejected")


# Ratio, difference and leakage

@pytest.mark.parametrize("ours, theirs, expected", [(2.0, 4.0, 0.5), (4.0, 2.0, 2.0), (-3.0, 1.5, -2.0)])
def test_ratio_both_orders(ours, theirs, expected):
    print(f"{ours}/{theirs} = {ratio(ours, theirs)}")
    assert ratio(ours, theirs) == pytest.approx(expected)


@pytest.mark.parametrize("ours, theirs", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_ratio_refuses_no_number(ours, theirs):
    with pytest.raises(CharacteriseError):
        ratio(ours, theirs)
    print(f"{ours}/{theirs} refused")


@pytest.mark.parametrize("ours, theirs, expected", [(30e-12, -20e-12, "+50.0"), (-20e-12, 30e-12, "-50.0")])
def test_difference_both_orders(ours, theirs, expected):
    assert kit_compare.difference_text(ours, theirs, 1e12) == expected
    with pytest.raises(CharacteriseError, match="not a number"):
        kit_compare.difference_text(ours, math.nan, 1e12)
    print(f"{ours} - {theirs}: {expected} ps")


@pytest.mark.parametrize("watts", [[1e-12, 3e-12], [3e-12, 1e-12]])
def test_leakage_mean_and_largest_both_orders(watts):
    mean, largest = leakage_summary(watts)
    print(f"{watts}: mean {mean}, largest {largest}")
    assert mean == pytest.approx(2e-12)
    assert largest == 3e-12


def test_leakage_of_no_state():
    with pytest.raises(CharacteriseError, match="no leakage state"):
        leakage_summary([])
    print("empty leakage rejected")


# Bench figures at the kit's entries

def row_result(logic, order=1, loads=2):
    # Two side states for every arc, the second slower at every load; each entry different
    found = {}
    for number, key in enumerate(logic.arcs()):
        sides = [[Entry(f"side{side}", (10 + number * 10 + side * 5 + load) * 1e-12, (4 + load) * 1e-12,
                        (1 + number + load) * 1e-15) for load in range(loads)] for side in (0, 1)]
        found[key] = sides[::order]
    return found


def results_for(cell, logic, slew_index, order=1, tables=None):
    found = {(cell, TYP.name, "row", slew_index): (row_result(logic, order), 1.0),
             (cell, TYP.name, "leakage", 0): ([("s0", 50e-12), ("s1", 90e-12), ("s2", 70e-12)][::order], 1.0)}
    for (kind, edge), table in (tables or {}).items():
        found[(cell, TYP.name, kind, edge)] = (Searched(table, 10), 1.0)
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_bench_figures_of_the_inverter_both_orders(order):
    logic = load("ug_inv_1")
    found = bench_figures(results_for("ug_inv_1", logic, 0, order), "ug_inv_1", TYP, logic, INVERTER, 5.4432)
    print(f"bench figures, side states in order {order}: {found}")

    # The slower side state at the first load, and both edges' energy of A
    assert found[("delay", "A", 1)] == pytest.approx(15e-12)
    assert found[("delay", "A", 0)] == pytest.approx(25e-12)
    assert found[("slew", "A", 1)] == pytest.approx(4e-12)
    assert found[("energy", "A")] == pytest.approx(1e-15 + 2e-15)
    assert (found[("leakage", "mean")], found[("leakage", "largest")]) == pytest.approx((70e-12, 90e-12))
    assert found[("area",)] == 5.4432


def constraint_tables():
    # Tables of 2 by 2 with only entry (2,2) searched, each with its own value
    return {key: [[None, None], [None, 0.1 + number * 0.01]]
            for number, key in enumerate([("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)])}


def test_bench_figures_of_the_latch():
    logic = load("ug_dlhq_1")
    results = results_for("ug_dlhq_1", logic, 3, tables=constraint_tables())
    latch = kit_compare.Pair("ug_dlhq_1", "sg13g2_dlhq_1", 3, 1, constraint_index=1)
    found = bench_figures(results, "ug_dlhq_1", TYP, logic, latch, None)
    print(f"latch bench figures: {found}")
    assert found[("delay", "D", 1)] == pytest.approx(16e-12)
    assert found[("delay", "GATE", 0)] == pytest.approx(46e-12)
    assert found[("energy", "GATE")] == pytest.approx(4e-15 + 5e-15)
    assert [found[(kind, edge)] for kind, edge in [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)]] == \
        pytest.approx([0.10e-9, 0.11e-9, 0.12e-9, 0.13e-9])
    assert found[("area",)] is None


def test_bench_figures_of_the_clock_gate():
    logic = load("ug_icg_1")
    results = results_for("ug_icg_1", logic, 3, tables=constraint_tables())
    found = bench_figures(results, "ug_icg_1", TYP, logic, kit_compare.Pair("ug_icg_1", "sg13g2_lgcp_1", 3, 1,
                                                                            constraint_index=1), None)
    print(f"clock gate bench figures: {found}")

    # CLK rises GCLK from one side state and falls it from two; the slower of the two is taken
    assert [len(moves) for moves in logic.arcs().values()] == [1, 2]
    assert found[("delay", "CLK", 1)] == pytest.approx(16e-12)
    assert found[("delay", "CLK", 0)] == pytest.approx(26e-12)
    assert found[("energy", "CLK")] == pytest.approx(2e-15 + 3e-15)
    assert [found[(kind, edge)] for kind, edge in [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)]] == \
        pytest.approx([0.10e-9, 0.11e-9, 0.12e-9, 0.13e-9])
    assert ("energy", "GATE") not in found


def test_bench_figures_without_the_searched_entry():
    logic = load("ug_dlhq_1")
    results = results_for("ug_dlhq_1", logic, 3, tables=constraint_tables())
    results[("ug_dlhq_1", TYP.name, "hold", 0)] = (Searched([[0.1, None], [None, None]], 10), 1.0)
    latch = kit_compare.Pair("ug_dlhq_1", "sg13g2_dlhq_1", 3, 1, constraint_index=1)
    with pytest.raises(CharacteriseError, match=r"Hold, D falling not searched at entry \(2,2\)"):
        bench_figures(results, "ug_dlhq_1", TYP, logic, latch, None)
    print("latch without its searched entry rejected")


def test_bench_figures_without_a_run():
    logic = load("ug_inv_1")
    results = results_for("ug_inv_1", logic, 0)
    del results[("ug_inv_1", TYP.name, "leakage", 0)]
    with pytest.raises(CharacteriseError, match="no leakage run"):
        bench_figures(results, "ug_inv_1", TYP, logic, INVERTER, 5.4432)
    results = results_for("ug_inv_1", logic, 0)
    del results[("ug_inv_1", TYP.name, "row", 0)][0][("A", 0)]
    with pytest.raises(CharacteriseError, match="no fall entry of A"):
        bench_figures(results, "ug_inv_1", TYP, logic, INVERTER, 5.4432)
    print("bench without its leakage run or a fall arc rejected")


def test_bench_figures_past_the_last_load():
    logic = load("ug_inv_1")
    beyond = kit_compare.Pair("ug_inv_1", "sg13g2_inv_1", 0, 2)
    with pytest.raises(CharacteriseError, match="at load 3"):
        bench_figures(results_for("ug_inv_1", logic, 0), "ug_inv_1", TYP, logic, beyond, 5.4432)
    print("load past the row rejected")


# LEF area

def test_area_of_the_named_macro(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO sg13g2_inv_16\n  SIZE 5.76 BY 3.78 ;\nEND sg13g2_inv_16\n"
                   "MACRO sg13g2_inv_1\n  SIZE 1.44 BY 3.78 ;\nEND sg13g2_inv_1\n")
    assert runs.read_area(lef, "sg13g2_inv_1") == pytest.approx(5.4432)
    assert runs.read_area(lef, "sg13g2_inv_16") == pytest.approx(21.7728)
    with pytest.raises(LefError, match="no MACRO sg13g2_inv_2"):
        runs.read_area(lef, "sg13g2_inv_2")
    print("areas of two macros read, missing macro rejected")


def test_area_of_both_inverters():
    ours = runs.read_area(ROOT / kit_compare.LEF_ROOT / "ug_inv_1.lef", "ug_inv_1")
    theirs = runs.read_area(kit.kit_path(kit.STDCELL_LEF), "sg13g2_inv_1")
    print(f"ug_inv_1 {ours} um2, sg13g2_inv_1 {theirs} um2")
    assert theirs == pytest.approx(1.44 * 3.78)
    assert ours > 0


def test_area_before_the_layout(tmp_path):
    # A schematic run may come before the LEF; an extracted run may not
    assert kit_compare.cell_area(LATCH, {"ug_dlhq_1"}, tmp_path) is None
    with pytest.raises(CharacteriseError, match="no LEF"):
        kit_compare.cell_area(LATCH, set(), tmp_path)
    lef = tmp_path / kit_compare.LEF_ROOT / "ug_dlhq_1.lef"
    lef.parent.mkdir(parents=True)
    lef.write_text("MACRO ug_dlhq_1\n  SIZE 8.16 BY\nEND ug_dlhq_1\n")
    with pytest.raises(LefError):
        kit_compare.cell_area(LATCH, {"ug_dlhq_1"}, tmp_path)
    print("no area before the layout on the schematic only; garbled LEF rejected")


# Netlists

def test_device_sizes_of_both_inverters():
    ours = device_sizes(ROOT / "views" / "cdl" / "ug_inv_1.cdl", "ug_inv_1")
    theirs = device_sizes(kit.kit_path(kit.STDCELL_CDL), "sg13g2_inv_1")
    print(f"ug_inv_1 {ours}, sg13g2_inv_1 {theirs}")
    assert theirs == [("nmos", pytest.approx(0.74), pytest.approx(0.13)),
                      ("pmos", pytest.approx(1.12), pytest.approx(0.13))]
    assert [kind for kind, _, _ in ours] == ["nmos", "pmos"]


def test_device_sizes_missing_and_garbled(tmp_path):
    cdl = tmp_path / "cells.cdl"
    cdl.write_text(".SUBCKT nokit_inv Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.6u l=130.00n\n.ENDS\n")
    with pytest.raises(SpiceError, match="no subcircuit named sg13g2_inv_1"):
        device_sizes(cdl, "sg13g2_inv_1")
    cdl.write_text(".SUBCKT nokit_inv Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.6x l=130.00n\n.ENDS\n")
    with pytest.raises(SpiceError, match="not a length"):
        device_sizes(cdl, "nokit_inv")
    cdl.write_text(".SUBCKT nokit_inv Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 l=130.00n\n.ENDS\n")
    with pytest.raises(CharacteriseError, match="no w or l"):
        device_sizes(cdl, "nokit_inv")
    print("missing subcircuit, garbled and missing widths rejected")


def test_runnable_kit_schematic(tmp_path):
    path = kit_compare.runnable(kit.kit_path(kit.STDCELL_CDL), "sg13g2_dlhq_1", tmp_path)
    lines = path.read_text().splitlines()
    print("\n".join(lines[:4]))
    assert lines[0].startswith("* Generated by unison.kit_compare from sg13g2_dlhq_1 of sg13g2_stdcell.cdl")
    assert lines[1] == ".subckt sg13g2_dlhq_1 Q D GATE VDD VSS" and lines[-1] == ".ends sg13g2_dlhq_1"
    assert "XMP8 Q qint_b VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1" in lines
    assert len([line for line in lines if line.startswith("XM")]) == 18


def test_runnable_kit_spice_keeps_its_instances(tmp_path):
    path = kit_compare.runnable(kit.kit_path(kit.STDCELL_SPICE), "sg13g2_dlhq_1", tmp_path)
    lines = path.read_text().splitlines()
    print(lines[2])
    assert lines[2].startswith("XP8 Q qint_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13")
    assert len([line for line in lines if line.startswith("X")]) == 18


def test_runnable_refuses_other_elements_and_missing_cells(tmp_path):
    cdl = tmp_path / "cells.cdl"
    cdl.write_text(".SUBCKT nokit_inv Y A VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.6u l=130.00n\n"
                   "R0 Y A 100\n.ENDS\n.SUBCKT nokit_empty Y A VDD VSS\n.ENDS\n")
    with pytest.raises(CharacteriseError, match="holds R0, which is not a transistor"):
        kit_compare.runnable(cdl, "nokit_inv", tmp_path / "out")
    with pytest.raises(CharacteriseError, match="nokit_empty has no transistors"):
        kit_compare.runnable(cdl, "nokit_empty", tmp_path / "out")
    with pytest.raises(SpiceError, match="no subcircuit named nokit_nand"):
        kit_compare.runnable(cdl, "nokit_nand", tmp_path / "out")
    print("resistor, empty and missing subcircuits refused")


# Another cell's netlist under the project's function

def test_renamed_function_instantiates_the_kit_cell():
    logic = load("ug_inv_1", ROOT)
    renamed = logic.named("sg13g2_inv_1")
    netlist = kit_netlist()
    ports = decks.subcircuit_ports(netlist, "sg13g2_inv_1")
    deck = decks.row_deck(renamed, TYP, ports, 0)
    print(deck.text.splitlines()[0])
    assert logic.name == "ug_inv_1" and renamed.states == logic.states
    assert '.include "sg13g2_inv_1.spice"' in deck.text
    assert "x0 y0 a vdd0 0 sg13g2_inv_1" in deck.text


def test_leakage_job_on_the_kit_netlist(tmp_path):
    # Run one short leakage job in a root of its own, with ug_inv_1's rules on the kit's netlist
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "ug_inv_1.prs", tmp_path / "cells")
    place_kit_netlist(tmp_path)
    job = runs.Job("sg13g2_inv_1", TYP, "leakage", 0, str(tmp_path), "ug_inv_1", "runs")
    _, found, cpu = runs.work(job)
    print(f"leakage of sg13g2_inv_1 by state: {[(state.vector, watts) for state, watts in found]}, {cpu:.2f} CPU-s")
    assert (tmp_path / "runs" / TYP.name / "sg13g2_inv_1" / "leakage" / "deck.sp").is_file()
    assert len(found) == 2 and all(watts > 0 for _, watts in found)


def test_leakage_job_on_the_kit_spice_netlist(tmp_path):
    # Run the latch's leakage job on the kit's SPICE netlist, through the job's own netlist file
    netlist = kit_compare.runnable(kit.kit_path(kit.STDCELL_SPICE), "sg13g2_dlhq_1", tmp_path / "netlists")
    job = runs.Job("sg13g2_dlhq_1", TYP, "leakage", 0, str(ROOT), "ug_dlhq_1", str(tmp_path / "runs"), str(netlist))
    _, found, cpu = runs.work(job)
    watts = [watts for _, watts in found]
    print(f"leakage of sg13g2_dlhq_1 by state: {watts}, {cpu:.2f} CPU-s")

    # The kit's Liberty gives 340 to 417 pW over its six states at typ
    assert len(found) == 6 and 200e-12 < min(watts) and max(watts) < 600e-12


def test_job_without_the_rules_fails(tmp_path):
    place_kit_netlist(tmp_path)
    job = runs.Job("sg13g2_inv_1", TYP, "leakage", 0, str(tmp_path), "ug_inv_1", "runs")
    with pytest.raises(CharacteriseError, match="no cell source cells/ug_inv_1.prs"):
        runs.work(job)
    print("job without the rules' cell source rejected")


# Preparing the runs

def project_root(tmp_path, extracted_cells=()):
    # A root with the cell sources, the configuration, the LEF of both cells and the extracted netlists asked for
    root = tmp_path / "root"
    shutil.copytree(ROOT / "cells", root / "cells")
    (root / "signoff").mkdir(parents=True)
    for name in ("central.toml", "central.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, root / "signoff" / name)
    (root / kit_compare.LEF_ROOT).mkdir(parents=True)
    for cell, (width, height) in LEF_SIZES.items():
        (root / kit_compare.LEF_ROOT / f"{cell}.lef").write_text(
            f"MACRO {cell}\n  SIZE {width} BY {height} ;\nEND {cell}\n")
    (root / runs.EXTRACTED).mkdir(parents=True)
    for cell in extracted_cells:
        cdl = generate_cdl(ROOT / "cells" / f"{cell}.prs", tmp_path / "cdl", load_template())
        (root / runs.EXTRACTED / f"{cell}.spice").write_text(extracted(cdl, cell))
    return root


def test_missing_extracted_netlist_fails_plainly(tmp_path):
    root = project_root(tmp_path, ["ug_inv_1"])
    with pytest.raises(CharacteriseError, match="no extracted netlist of ug_dlhq_1; draw its layout and run signoff "
                                                "extract signoff/central.toml ug_dlhq_1"):
        kit_compare.compare(root=root, runs=Path("build") / "kit_compare")
    assert not (root / "build" / "kit_compare").exists() and not (root / kit_compare.REPORT).exists()
    print("comparison without the latch's extracted netlist stopped before any run")


def test_undrawn_clock_gate_stops_the_extracted_run(tmp_path):
    root = project_root(tmp_path, ["ug_inv_1", "ug_dlhq_1"])
    with pytest.raises(CharacteriseError, match="no extracted netlist of ug_icg_1; .* or compare its schematic "
                                                "with --schematic ug_icg_1"):
        kit_compare.compare(root=root, runs=Path("build") / "kit_compare")
    assert not (root / "build" / "kit_compare").exists()
    print("comparison without the clock gate's extracted netlist stopped before any run")


def test_extracted_run_takes_the_kit_spice_beside_the_latch(tmp_path):
    root = project_root(tmp_path, ["ug_inv_1", "ug_dlhq_1", "ug_icg_1"])
    corners, sections = kit_compare.prepare(kit_compare.CONFIG, root, Path("runs"), set())
    inverter, latch, gate = sections
    print(f"netlists: {inverter.netlists} {latch.netlists} {gate.netlists}")
    assert inverter.netlists == {"ug_inv_1": "", "sg13g2_inv_1": ""}
    assert latch.netlists["ug_dlhq_1"] == ""
    assert "ad=3.808e-13" in Path(latch.netlists["sg13g2_dlhq_1"]).read_text()
    assert latch.areas == {"ug_dlhq_1": pytest.approx(8.16 * 3.78), "sg13g2_dlhq_1": pytest.approx(30.8448)}
    assert latch.ports == ["Q", "D", "GATE", "VDD", "VSS"] and len(corners) == 3

    # The clock gate's kit cell also comes from the kit's SPICE netlist
    assert gate.netlists["ug_icg_1"] == ""
    assert Path(gate.netlists["sg13g2_lgcp_1"]).read_text().splitlines()[1] == \
        ".subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS"
    assert gate.areas == {"ug_icg_1": pytest.approx(7.68 * 3.78), "sg13g2_lgcp_1": pytest.approx(27.216)}
    assert gate.ports == ["GCLK", "CLK", "GATE", "VDD", "VSS"]


def test_schematic_run_jobs(tmp_path):
    corners, sections = kit_compare.prepare(kit_compare.CONFIG, ROOT, tmp_path / "runs",
                                            {"ug_inv_1", "ug_dlhq_1", "ug_icg_1"})
    jobs = kit_compare.jobs_for(sections, corners, ROOT, tmp_path / "runs")
    kinds = sorted({(job.cell, job.label, job.entries) for job in jobs if job.corner == corners[0]})
    print(f"{len(jobs)} jobs; at {corners[0].name}: {kinds}")
    assert len(jobs) == 3 * (2 * 2 + 2 * 6 + 2 * 6)
    assert ("ug_dlhq_1", "hold_fall", ((1, 1),)) in kinds and ("sg13g2_dlhq_1", "row3", ((1, 1),)) in kinds

    # The clock gate runs its setup and hold searches, but no pulse width search
    assert {label for cell, label, _ in kinds if cell == "sg13g2_lgcp_1"} == \
        {"row3", "leakage", "setup_rise", "setup_fall", "hold_rise", "hold_fall"}
    assert sections[2].netlists["sg13g2_lgcp_1"].endswith("sg13g2_lgcp_1.spice")
    assert all(Path(job.netlist).parent == tmp_path / "runs" / "netlists" for job in jobs)
    assert sections[1].sizes["ug_dlhq_1"] == device_sizes(tmp_path / "runs" / "schematic" / "ug_dlhq_1.cdl",
                                                          "ug_dlhq_1")


def test_unknown_schematic_cell_refused(capsys):
    with pytest.raises(SystemExit):
        kit_compare.main(["--schematic", "ug_c2_1"])
    print(capsys.readouterr().err.splitlines()[-1])


def test_cell_option_picks_the_pairs(monkeypatch):
    calls = []
    monkeypatch.setattr(kit_compare, "compare", lambda *args, **options: calls.append(options))
    assert kit_compare.main(["--cell", "ug_icg_1", "--schematic", "ug_icg_1", "--workers", "4", "--runs", "runs",
                             "--out", "out.md"]) == 0
    assert kit_compare.main([]) == 0
    print(f"pairs chosen: {[[pair.cell for pair in call['pairs']] for call in calls]}")
    assert calls[0]["pairs"] == (GATE,) and calls[0]["schematic"] == {"ug_icg_1"} and calls[0]["workers"] == 4
    assert calls[0]["command"] == "python3 -m unison.kit_compare --cell ug_icg_1 --schematic ug_icg_1 --workers 4 " \
                                  "--runs runs --out out.md"
    assert calls[1]["pairs"] == kit_compare.PAIRS and calls[1]["workers"] is None


@pytest.mark.parametrize("argv", [["--cell", "ug_icg_1", "--schematic", "ug_dlhq_1"], ["--cell", "ug_c2_1"],
                                  ["--workers", "0"]])
def test_options_refused(argv, monkeypatch, capsys):
    monkeypatch.setattr(kit_compare, "compare", lambda *args, **options: pytest.fail("compare ran"))
    with pytest.raises(SystemExit):
        kit_compare.main(argv)
    print(f"{' '.join(argv)}: {capsys.readouterr().err.splitlines()[-1]}")


# Report

def section(schematic, area=5.0):
    pair = kit_compare.Pair("ug_dlhq_1", "sg13g2_dlhq_1", 3, 3, constraint_index=1)
    logic = load("ug_dlhq_1")
    found = Section(pair, logic, schematic, ports=["Q", "D", "GATE", "VDD", "VSS"],
                    sizes={"ug_dlhq_1": [("nmos", 0.6, 0.13), ("pmos", 1.2, 0.13)],
                           "sg13g2_dlhq_1": [("nmos", 0.74, 0.13), ("nmos", 0.42, 0.13), ("pmos", 1.12, 0.13)]})
    kit_figures = {row.key: 2e-12 for row in kit_compare.ratio_rows(logic) + kit_compare.constraint_rows(logic)}
    kit_figures[("area",)] = 30.8448
    ours = kit_figures | {("area",): area, ("delay", "D", 1): 1e-12, ("setup", 1): -3e-12}
    found.points[TYP.name] = (ours, kit_figures, kit_figures)
    return found


def gate_section(schematic):
    pair = kit_compare.Pair("ug_icg_1", "sg13g2_lgcp_1", 3, 3, constraint_index=1)
    logic = load("ug_icg_1")
    found = Section(pair, logic, schematic, ports=["GCLK", "CLK", "GATE", "VDD", "VSS"],
                    sizes={"ug_icg_1": [("nmos", 0.6, 0.13), ("pmos", 1.2, 0.13)],
                           "sg13g2_lgcp_1": [("nmos", 0.74, 0.13), ("pmos", 0.84, 0.13), ("pmos", 1.12, 0.13)]})
    kit_figures = {row.key: 2e-12 for row in kit_compare.ratio_rows(logic) + kit_compare.constraint_rows(logic)}
    kit_figures[("area",)] = 27.216
    ours = kit_figures | {("area",): None, ("delay", "CLK", 0): 3e-12, ("hold", 1): -1.5e-12}
    found.points[TYP.name] = (ours, kit_figures, kit_figures)
    return found


def test_report_of_the_clock_gate_on_its_schematic():
    text = kit_compare.report_text([gate_section(True)], [TYP], "python3 -m unison.kit_compare --cell ug_icg_1 "
                                   "--schematic ug_icg_1", Path("build") / "kit_compare", 1.0, 2.0, 4)
    print("\n".join(line for line in text.splitlines() if "GATE" in line or "GCLK" in line))
    assert "## ug_icg_1 against sg13g2_lgcp_1" in text
    assert "sg13g2_lgcp_1 has the ports of ug_icg_1 in the same order (GCLK CLK GATE VDD VSS)" in text
    assert "entry (2,2) of its constraint tables, with the slew of GATE first and that of CLK second" in text
    assert "| sg13g2_lgcp_1 | the kit's schematic (CDL), without wiring |" in text
    assert "| CLK to GCLK, fall delay | ps | cell_fall of CLK | 3.000 | 2.000 | 2.000 | 1.500 | 1.500 | 1.000 |" in text
    assert "| CLK to GCLK, internal energy, rise plus fall | fJ | rise_power and fall_power of CLK |" in text
    assert "| Setup, GATE rising | ps | rise_constraint of setup_rising | 2.0 | 2.0 | 2.0 | +0.0 | +0.0 | +0.0 |" \
        in text
    assert "| Hold, GATE rising | ps | rise_constraint of hold_rising | -1.5 | 2.0 | 2.0 | -3.5 | -3.5 | +0.0 |" in text
    assert "The latch of a clock gate closes on the rising edge of CLK, and the searches judge the GCLK pulse" in text
    assert "falls more than 10% of its fall delay early, or when GCLK moves 10% of the supply where GATE has shut " \
           "the clock." in text
    assert "with the setup and hold searches of GATE rising and falling at entry (2,2) only" in text
    assert "This run left out the pairs of ug_inv_1 and ug_dlhq_1." in text

    assert "our benches give ug_icg_1 1.00 to 1.50 times the delays of sg13g2_lgcp_1" in text

    # GATE moves GCLK on no edge, so it has no arc of its own
    assert "GATE to GCLK" not in text


def test_report_delay_range_at_three_decimals():
    # Both delay ratios round to 1.00 at two decimals, so the range takes a third
    found = gate_section(False)
    ours, theirs, library = found.points[TYP.name]
    found.points[TYP.name] = (ours | {("delay", "CLK", 1): 2.002e-12, ("delay", "CLK", 0): 1.994e-12}, theirs, library)
    text = kit_compare.report_text([found], [TYP], "python3 -m unison.kit_compare", Path("build") / "kit_compare",
                                   1.0, 2.0, 4)
    line = next(line for line in text.splitlines() if line.startswith("At typ_1p20V_25C"))
    print(line)
    assert "give ug_icg_1 0.997 to 1.001 times the delays" in line
    assert "| sg13g2_lgcp_1 | the kit's SPICE netlist, with diffusion areas and without wiring |" in text


def test_report_of_the_latch_on_its_schematic():
    text = kit_compare.report_text([section(True, None)], [TYP], "python3 -m unison.kit_compare --schematic ug_dlhq_1",
                                   Path("build") / "kit_compare", 1.0, 2.0, 4)
    print("\n".join(text.splitlines()[:8]))
    assert text.splitlines()[0].startswith("<!-- Generated by unison.kit_compare")
    assert "    python3 -m unison.kit_compare --schematic ug_dlhq_1" in text
    assert "The ug_dlhq_1 column is from the schematic netlist, not from an extracted one" in text
    assert "| ug_dlhq_1 | the schematic from `cells/ug_dlhq_1.prs`, without wiring |" in text
    assert "| Area | µm² | area | no layout | 30.84 | 30.84 | – | – | 1.000 |" in text
    assert "| D to Q, rise delay | ps | cell_rise of D | 1.000 | 2.000 | 2.000 | 0.500 | 0.500 | 1.000 |" in text
    assert "| Setup, D rising | ps | rise_constraint of setup_falling | -3.0 | 2.0 | 2.0 | -5.0 | -5.0 | +0.0 |" in text
    assert "entry (4,4)" in text and "entry (2,2)" in text and "/opt" not in text
    assert "| NMOS | 1 | 0.60 | 2 | 1.16 |" in text


def test_report_of_the_extracted_latch():
    text = kit_compare.report_text([section(False)], [TYP], "python3 -m unison.kit_compare",
                                   Path("build") / "kit_compare", 1.0, 2.0, 4)
    assert "schematic netlist of" not in text and "column is from the schematic" not in text
    assert "| ug_dlhq_1 | extracted by `signoff extract` |" in text
    assert "| sg13g2_dlhq_1 | the kit's SPICE netlist, with diffusion areas and without wiring |" in text
    assert "clock gate" not in text and "This run left out the pairs of ug_inv_1 and ug_icg_1." in text
    assert "| Area | µm² | area | 5.000 | 30.84 | 30.84 | 0.162 | 0.162 | 1.000 |" in text
    print("extracted latch report names its netlists")


def test_report_row_labels():
    rows = kit_compare.ratio_rows(load("ug_dlhq_1")) + kit_compare.constraint_rows(load("ug_dlhq_1"))
    print([row.label for row in rows])
    assert Row(("hold", 0), "Hold, D falling", "ps", 1e12, "fall_constraint of hold_falling") in rows
    assert kit_compare.constraint_rows(load("ug_inv_1")) == []


def test_report_row_labels_of_the_clock_gate():
    logic = load("ug_icg_1")
    rows = kit_compare.ratio_rows(logic) + kit_compare.constraint_rows(logic)
    print([(row.label, row.table) for row in rows])
    assert [(row.label, row.table) for row in rows] == [
        ("Area", "area"),
        ("CLK to GCLK, rise delay", "cell_rise of CLK"), ("CLK to GCLK, rise slew", "rise_transition of CLK"),
        ("CLK to GCLK, fall delay", "cell_fall of CLK"), ("CLK to GCLK, fall slew", "fall_transition of CLK"),
        ("CLK to GCLK, internal energy, rise plus fall", "rise_power and fall_power of CLK"),
        ("Leakage, mean of the states", "leakage_power"), ("Leakage, largest state", "leakage_power"),
        ("Setup, GATE rising", "rise_constraint of setup_rising"),
        ("Setup, GATE falling", "fall_constraint of setup_rising"),
        ("Hold, GATE rising", "rise_constraint of hold_rising"),
        ("Hold, GATE falling", "fall_constraint of hold_rising")]
