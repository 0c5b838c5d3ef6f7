# Kit comparison tests

import math
import shutil
from pathlib import Path

import pytest

from unison import kit, kit_compare
from unison.characterise import CharacteriseError, decks, runs
from unison.characterise.decks import Corner
from unison.characterise.figures import Entry, Figures
from unison.characterise.logic import load
from unison.formats.lef import LefError
from unison.formats.liberty import Group, LibertyError
from unison.formats.spice import SpiceError
from unison.kit_compare import Point, bench_point, device_sizes, leakage_summary, ratio, read_kit

from netlists import extracted, kit_cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBERTY = CASES / "kit_compare_stdcell.lib"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125.0)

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


# Kit Liberty reader

def test_kit_entry_at_index_1_1():
    point = read_kit(LIBERTY, "sg13g2_inv_1", "A", TYP)
    print(f"sg13g2_inv_1 from the case: {point}")
    assert point.area == pytest.approx(5.4432)
    assert point.rise_delay == pytest.approx(0.011e-9)
    assert point.fall_delay == pytest.approx(0.014e-9)
    assert point.rise_slew == pytest.approx(0.0041e-9)
    assert point.energy == pytest.approx((0.0011 + 0.0014) * 1e-12)

    # The fall_transition table starts one index earlier on both axes, so its entry sits at (2,2)
    assert point.fall_slew == pytest.approx(0.0082e-9)


def test_kit_leakage_of_the_cell():
    point = read_kit(LIBERTY, "sg13g2_inv_1", "A", TYP)
    other = read_kit(LIBERTY, "sg13g2_inv_2", "A", TYP)
    print(f"leakage mean and largest: inv_1 {point.leakage_mean:.3g} {point.leakage_largest:.3g} W, "
          f"inv_2 {other.leakage_mean:.3g} {other.leakage_largest:.3g} W")

    # The largest state comes first in one cell and last in the other
    assert (point.leakage_mean, point.leakage_largest) == pytest.approx((60e-12, 80e-12))
    assert (other.leakage_mean, other.leakage_largest) == pytest.approx((140e-12, 160e-12))
    assert other.rise_delay == pytest.approx(0.111e-9)
    assert other.energy == pytest.approx((0.0101 + 0.0201) * 1e-12)


def test_kit_missing_cell():
    with pytest.raises(CharacteriseError, match="0 cells named sg13g2_inv_4"):
        read_kit(LIBERTY, "sg13g2_inv_4", "A", TYP)
    print("missing cell rejected")


def test_kit_missing_related_pin():
    with pytest.raises(CharacteriseError, match="0 groups timing of related pin B"):
        read_kit(LIBERTY, "sg13g2_inv_1", "B", TYP)
    print("arc from a missing pin rejected")


def test_kit_garbled_and_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="not closed"):
        read_kit(CASES / "kit_compare_garbled.lib", "sg13g2_inv_1", "A", TYP)
    with pytest.raises(LibertyError, match="cannot read"):
        read_kit(tmp_path / "none.lib", "sg13g2_inv_1", "A", TYP)
    print("garbled and missing Liberty rejected")


def test_kit_file_of_another_corner():
    with pytest.raises(CharacteriseError, match="nom_voltage"):
        read_kit(LIBERTY, "sg13g2_inv_1", "A", SLOW)
    print("typ file refused for the slow corner")


@pytest.mark.parametrize("old, new", [('time_unit : "1ns"', 'time_unit : "1ps"'),
                                      ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"'),
                                      ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)")])
def test_kit_other_units_refused(tmp_path, old, new):
    path = tmp_path / "units.lib"
    path.write_text(LIBERTY.read_text().replace(old, new))
    with pytest.raises(CharacteriseError, match="unit"):
        read_kit(path, "sg13g2_inv_1", "A", TYP)
    print(f"{new} refused")


def test_kit_units_in_si():
    _, scale = kit_compare.kit_units(TYP)
    print(f"kit units at typ in SI: {scale}")
    assert scale == {"time_unit": 1e-9, "voltage_unit": 1.0, "leakage_power_unit": 1e-12,
                     "capacitive_load_unit": 1e-12, "energy": 1e-12}
    with pytest.raises(CharacteriseError, match="not a multiple of s"):
        kit_compare.si_factor("1 hour", "s", "case")


def test_kit_garbled_table_value(tmp_path):
    path = tmp_path / "value.lib"
    path.write_text(LIBERTY.read_text().replace('"0.011, 0.012, 0.013"', '"0.011, x, 0.013"'))
    with pytest.raises(LibertyError, match="not a number"):
        read_kit(path, "sg13g2_inv_1", "A", TYP)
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
    point = read_kit(kit.liberty_path(TYP.name), "sg13g2_inv_1", "A", TYP)
    print(f"sg13g2_inv_1 at typ from the kit: {point}")
    assert point.rise_delay == pytest.approx(0.0205647e-9)
    assert point.fall_slew == pytest.approx(0.0103667e-9)
    assert point.leakage_mean == pytest.approx(63.0032e-12, rel=1e-5)


# Ratio and leakage

@pytest.mark.parametrize("ours, theirs, expected", [(2.0, 4.0, 0.5), (4.0, 2.0, 2.0), (-3.0, 1.5, -2.0)])
def test_ratio_both_orders(ours, theirs, expected):
    print(f"{ours}/{theirs} = {ratio(ours, theirs)}")
    assert ratio(ours, theirs) == pytest.approx(expected)


@pytest.mark.parametrize("ours, theirs", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_ratio_refuses_no_number(ours, theirs):
    with pytest.raises(CharacteriseError):
        ratio(ours, theirs)
    print(f"{ours}/{theirs} refused")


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


# Bench figures at the kit's point

def figures(order):
    rise = [Entry("A=0", 10e-12, 5e-12, 1e-15), Entry("A=0", 30e-12, 15e-12, 2e-15)]
    fall = [Entry("A=1", 20e-12, 7e-12, 3e-15), Entry("A=1", 40e-12, 17e-12, 4e-15)]
    found = Figures("ug_inv_1", "typ_1p20V_25C", tables={("A", 1): [rise], ("A", 0): [fall]})
    found.leakage = [("A=0", 50e-12), ("A=1", 90e-12)][::order]
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_bench_point_takes_the_lightest_load(order):
    point = bench_point(figures(order), "A", 5.4432)
    print(f"bench point, leakage order {order}: {point}")
    assert point == Point(5.4432, 10e-12, 20e-12, 5e-12, 7e-12, pytest.approx(4e-15), pytest.approx(70e-12), 90e-12)


def test_bench_point_without_an_arc():
    found = figures(1)
    del found.tables[("A", 0)]
    with pytest.raises(CharacteriseError, match="no rise and fall entry"):
        bench_point(found, "A", 5.4432)
    print("bench without a fall arc rejected")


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


def test_area_of_both_cells():
    ours = runs.read_area(ROOT / kit_compare.LEF, "ug_inv_1")
    theirs = runs.read_area(kit.kit_path(kit.STDCELL_LEF), "sg13g2_inv_1")
    print(f"ug_inv_1 {ours} um2, sg13g2_inv_1 {theirs} um2")
    assert theirs == pytest.approx(1.44 * 3.78)
    assert ours > 0


# Device sizes

def test_device_sizes_of_both_cells():
    ours = device_sizes(ROOT / kit_compare.CDL, "ug_inv_1")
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


def test_job_without_the_rules_fails(tmp_path):
    place_kit_netlist(tmp_path)
    job = runs.Job("sg13g2_inv_1", TYP, "leakage", 0, str(tmp_path), "ug_inv_1", "runs")
    with pytest.raises(CharacteriseError, match="no cell source cells/ug_inv_1.prs"):
        runs.work(job)
    print("job without the rules' cell source rejected")


# Report

def test_report_names_its_generator_and_ratios():
    kit = Point(5.0, 20e-12, 20e-12, 10e-12, 10e-12, 3e-15, 60e-12, 80e-12)
    ours = Point(5.0, 10e-12, 30e-12, 10e-12, 10e-12, 3e-15, 60e-12, 80e-12)
    sizes = {"ug_inv_1": [("nmos", 0.6, 0.13), ("pmos", 1.2, 0.13)],
             "sg13g2_inv_1": [("nmos", 0.74, 0.13), ("pmos", 1.12, 0.13)]}
    text = kit_compare.report_text([TYP], {TYP.name: (ours, kit, kit)}, sizes, 1.0, 2.0, 4)
    print(text.splitlines()[0])
    assert text.splitlines()[0].startswith("<!-- Generated by unison.kit_compare")
    assert "| Rise delay | ps | 10.00 | 20.00 | 20.00 | 0.500 | 0.500 | 1.000 |" in text
    assert "| Fall delay | ps | 30.00 | 20.00 | 20.00 | 1.500 | 1.500 | 1.000 |" in text
    assert "a PMOS 1.20 µm wide" in text and "/opt" not in text
