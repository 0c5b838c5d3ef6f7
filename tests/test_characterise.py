# Characteriser and library assembler tests

import dataclasses
import os
import re
from pathlib import Path

import pytest

from unison import kit
from unison.characterise import CharacteriseError, decks, figures, liberty, runs, spice
from unison.characterise.decks import Corner, Deck
from unison.characterise.figures import Entry, internal_energy, merge_rows, settled, slowest
from unison.characterise.library import assemble, read_fragment, templates
from unison.characterise.logic import load
from unison.formats import liberty as reader
from unison.formats.lef import LefError
from unison.formats.liberty import LibertyError
from unison.formats import ngspice
from unison.formats.ngspice import NgspiceError
from unison.formats.spice import SpiceError

from netlists import extracted, project_cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
TEMPLATES = templates(TYP.name)
SLEWS_NS, LOADS_PF = decks.slews_ns(TYP), decks.loads_pf(TYP)

# ug_inv_1 from its committed schematic in the form signoff extract writes; the capacitances are
# made up for these tests, of the size extraction gives this cell
CAPACITORS = [("A", "VDD", 0.1e-15), ("A", "VSS", 0.2e-15), ("A", "Y", 0.1e-15),
              ("VDD", "VSS", 0.15e-15), ("Y", "VDD", 0.15e-15), ("Y", "VSS", 0.15e-15)]


def inverter_netlist():
    return extracted(project_cdl("ug_inv_1"), "ug_inv_1", CAPACITORS)


# Kit indices and thresholds

@pytest.mark.parametrize("corner", CORNERS)
def test_indices_and_thresholds_are_the_kits(corner):
    # Read the kit's Liberty with plain regexes, apart from the kit module's reader
    path = Path(os.environ["PDK_ROOT"]) / f"ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
    head = path.read_text()[:20000]
    template = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\) \{(.*?)\}", head, re.DOTALL)[1]
    slews, loads = (tuple(float(v) for v in re.search(rf'index_{k} \("([^"]*)"\)', template)[1].split(","))
                    for k in (1, 2))
    print(f"kit slews {slews}, loads {loads}")
    named = {locked.name: locked for locked in runs.load_config()[1]}[corner]
    assert slews == decks.slews_ns(named) and loads == decks.loads_pf(named)
    levels = decks.thresholds(named)
    for name, share in (("slew_lower", levels.slew_low), ("slew_upper", levels.slew_high),
                        ("input", levels.input), ("output", levels.output)):
        for edge in ("rise", "fall"):
            found = float(re.search(rf"{name}_threshold_pct_{edge} : ([\d.]+);", head)[1])
            assert found == share * 100, f"{name} {edge}"
    assert "slew_derate_from_library : 1;" in head


def test_uneven_thresholds_refused(monkeypatch):
    facts = kit.library(TYP.name)
    uneven = dict(facts.thresholds, slew_lower_threshold_pct_fall=10.0)
    monkeypatch.setattr(kit, "library", lambda corner: dataclasses.replace(facts, thresholds=uneven))
    with pytest.raises(CharacteriseError, match="slew_lower threshold 20 % on rise and 10 % on fall"):
        decks.thresholds(TYP)
    print("thresholds that differ between rise and fall refused")


# Cell functions

def test_inverter_function():
    logic = load("ug_inv_1")
    print(f"ug_inv_1: function {logic.function()}, states {[logic.when(s) for s in logic.states]}")
    assert not logic.stores and logic.function() == "!A"
    assert sorted(logic.when(state) for state in logic.states) == ["!A&Y", "A&!Y"]


def test_c_element_statetable_and_side_states():
    logic = load("ug_c2_1")
    rows = logic.statetable()
    print(f"ug_c2_1: {rows}")
    assert logic.stores
    assert rows == ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]
    assert len(logic.states) == 6

    # Q follows A only with B at the value that lets it
    sides = {key: [logic.text(move.before) for move in moves] for key, moves in logic.arcs().items()}
    print(f"ug_c2_1 arcs: {sides}")
    assert sides == {("A", 1): ["A=0 B=1 Q=0"], ("A", 0): ["A=1 B=0 Q=1"],
                     ("B", 1): ["A=1 B=0 Q=0"], ("B", 0): ["A=0 B=1 Q=1"]}
    assert liberty.senses(logic, "A") == "positive_unate"


def test_tour_makes_every_wanted_move():
    logic = load("ug_c2_1")
    wanted = logic.all_moves()
    walk = logic.tour(wanted)
    print(f"ug_c2_1: {len(walk)} moves cover {len(wanted)}")
    assert set(wanted) <= set(walk)
    for before, after in zip(walk, walk[1:]):
        assert before.after == after.before


# ngspice measures

GOOD_NAMES = ("d0_0", "s0_0", "c0_0", "i0_0", "u0_0", "v0_0", "d1_0", "s1_0", "c1_0", "i1_0", "u1_0", "v1_0")


def test_read_good_measures():
    values = ngspice.read_measures((CASES / "characterise_measures_good.out").read_text(), GOOD_NAMES)
    print(f"read {values}")
    assert values["d1_0"] == 2.704803e-10 and values["c1_0"] == -3.17305e-14 and values["v1_0"] == 1.2


@pytest.mark.parametrize("case, message", [("missing", "no value printed for s1_0"),
                                           ("garbled", "garbled value for c1_0"),
                                           ("failed", "measure d1_0 failed")])
def test_read_bad_measures(case, message):
    text = (CASES / f"characterise_measures_{case}.out").read_text()
    with pytest.raises(NgspiceError, match=message):
        ngspice.read_measures(text, GOOD_NAMES)
    print(f"{case} measure rejected")


@pytest.mark.parametrize("token", ["nan", "inf", "", "1.2e-10,0.0"])
def test_read_unusable_value(token):
    text = (CASES / "characterise_measures_good.out").read_text().replace("2.704803e-10", token, 1)
    with pytest.raises(NgspiceError, match="garbled value for d1_0"):
        ngspice.read_measures(text, GOOD_NAMES)
    print(f"value {token!r} rejected")


def test_read_repeated_measure():
    text = (CASES / "characterise_measures_good.out").read_text() + "d1_0 = 1.0e-10\n"
    with pytest.raises(NgspiceError, match="2 values printed for d1_0"):
        ngspice.read_measures(text, GOOD_NAMES)
    print("repeated measure rejected")


def test_ngspice_error_fails_the_run(tmp_path):
    deck = Deck("broken", "* no such cell\nx0 a b nokit_cell\n.tran 1p 1n\n.end\n", ("d0_0",))
    with pytest.raises(NgspiceError):
        spice.run(deck, tmp_path / "broken", "* empty\n", "nokit_cell")
    print("ngspice error raised")


# Netlists and other inputs

def test_netlist_ports_of_the_case():
    text = inverter_netlist()
    ports = decks.subcircuit_ports(text, "ug_inv_1")
    print(f"ports {ports}")
    assert decks.connections(load("ug_inv_1"), ports, "y0", "vdd0") == "y0 a vdd0 0"


def test_netlist_without_the_cell():
    text = inverter_netlist().replace("ug_inv_1", "nokit_inv")
    with pytest.raises(SpiceError, match="no subcircuit named ug_inv_1"):
        decks.subcircuit_ports(text, "ug_inv_1")
    print("netlist without the cell rejected")


def test_netlist_with_other_ports():
    with pytest.raises(CharacteriseError, match="are not"):
        decks.connections(load("ug_inv_1"), ["Y", "A", "VDD", "VNW"], "y0", "vdd0")
    print("netlist with a port too many rejected")


def test_missing_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read the extracted netlist"):
        decks.netlist_text(tmp_path / "ug_inv_1.spice", "ug_inv_1")
    print("missing netlist rejected")


def test_row_deck_options_step_and_models():
    logic = load("ug_inv_1")
    ports = decks.subcircuit_ports(inverter_netlist(), "ug_inv_1")
    plain = decks.row_deck(logic, TYP, ports, 0)
    assert decks.OPTIONS in plain.text.splitlines()
    assert re.search(rf"^\.tran {decks.STEP_PS}p ", plain.text, re.M)
    assert kit.mos_library_line("tt") in plain.text.splitlines()

    # Each load hangs on a source of its own, and its charge is measured over the supply's window
    lines = plain.text.splitlines()
    assert "vload0 y0 load0 0" in lines and "cload0 load0 0 0.001p" in lines
    supply = next(line for line in lines if line.startswith(".meas tran c0_0 "))
    assert supply.replace("c0_0 INTEG i(vdd0)", "q0_0 INTEG i(vload0)") in lines
    assert "q0_0" in plain.measures

    # Give the deck its own options, step and models, with one copy on one load
    options = ".option method=gear reltol=1e-5 chgtol=1e-18"
    tight = decks.row_deck(logic, TYP, ports, 0, (0.3,), options, 1, ['.include "header.spice"'])
    lines = tight.text.splitlines()
    print("\n".join(lines[:6]))
    assert options in lines and decks.OPTIONS not in lines
    assert '.include "header.spice"' in lines and kit.mos_library_line("tt") not in lines
    assert re.search(r"^\.tran 1p ", tight.text, re.M)
    assert tight.copies == (0.3,) and "cload1" not in tight.text
    assert [step.end for step in tight.steps] == [step.end for step in plain.steps]


def test_node_file_read_and_garbled():
    text = "* Intermediate Transient Solution\n.ic v(a0) = 1.2\n.ic v(x0.q_) = 1.19\n.ic v(q0) = 2e-07\n"
    found = decks.nodesets(text, ["q0"])
    print(f"nodesets {found}")
    assert found == [".nodeset v(x0.q_)=1.19", ".nodeset v(q0)=2e-07"]
    with pytest.raises(CharacteriseError, match="cannot read"):
        decks.nodesets(text + ".ic v(x0.q_n0) 0.6\n", ["q0"])
    with pytest.raises(CharacteriseError, match="no node voltages"):
        decks.nodesets("* Intermediate Transient Solution\n", ["q0"])
    print("garbled and empty node files rejected")


def test_area_from_lef(tmp_path):
    lef = tmp_path / "ug_inv_1.lef"
    lef.write_text("MACRO ug_inv_1\n  CLASS CORE ;\n  SIZE 1.44 BY 3.78 ;\nEND ug_inv_1\n")
    assert runs.read_area(lef, "ug_inv_1") == pytest.approx(5.4432)
    lef.write_text("MACRO ug_inv_1\n  CLASS CORE ;\nEND ug_inv_1\n")
    with pytest.raises(LefError, match="0 SIZE statements"):
        runs.read_area(lef, "ug_inv_1")
    with pytest.raises(CharacteriseError, match="no LEF; run make cells"):
        runs.read_area(tmp_path / "absent.lef", "ug_inv_1")
    print("area read, LEF without SIZE and missing LEF rejected")


def test_listed_cells_with_logic(tmp_path):
    (tmp_path / "cells").mkdir()
    for source in (ROOT / "cells" / "ug_inv_1.prs", ROOT / "cells" / "ug_tap.prs", CASES / "ug_undrawn_1.prs",
                   ROOT / "cells" / "ug_c2_1.prs"):
        (tmp_path / "cells" / source.name).write_text(source.read_text())
    cells, left = runs.with_logic(["ug_inv_1", "ug_tap", "ug_undrawn_1", "ug_absent_1", "ug_c2_1"], tmp_path)
    print(f"kept {cells}, left out {left}")
    assert cells == ["ug_inv_1", "ug_c2_1"]
    assert left[0] == ("ug_tap", "kind tap, no logic")
    assert left[1] == ("ug_undrawn_1", "not drawn, so not extracted (a test case for cells left undrawn)")
    assert left[2] == ("ug_absent_1", "no cell source cells/ug_absent_1.prs")


def test_drawn_latch_is_kept(tmp_path):
    # the same latch with a back end that draws it is characterised
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / "ug_dlhq_1.prs").read_text()
    text = "\n".join("  layout klayout" if line.strip().startswith("layout") else line for line in text.splitlines())
    (tmp_path / "cells" / "ug_dlhq_1.prs").write_text(text + "\n")
    cells, left = runs.with_logic(["ug_dlhq_1"], tmp_path)
    print(f"kept {cells}, left out {left}")
    assert (cells, left) == (["ug_dlhq_1"], [])


# Figures

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state(order):
    sides = [Entry("B=1", 120e-12, 40e-12, 1e-15), Entry("B=0", 150e-12, 30e-12, 2e-15)]
    sides = [sides[k] for k in order]
    picked = slowest(sides)
    print(f"order {order}: picked {picked.side}")
    assert picked.side == "B=0" and picked.slew == 30e-12


def test_slowest_of_nothing():
    with pytest.raises(CharacteriseError, match="no side state"):
        slowest([])
    print("no side state rejected")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_merge_takes_slowest_side_at_each_entry(order):
    first = [Entry("B=1", 100e-12, 1, 0), Entry("B=1", 300e-12, 1, 0)]
    second = [Entry("B=0", 200e-12, 2, 0), Entry("B=0", 250e-12, 2, 0)]
    sides = [first, second]
    sides = [sides[k] for k in order]
    merged = merge_rows({0: {("A", 1): sides}})
    print(f"order {order}: {[entry.side for entry in merged[('A', 1)][0]]}")
    assert [entry.side for entry in merged[("A", 1)][0]] == ["B=0", "B=1"]


def test_merge_refuses_a_missing_row():
    row = {("A", 1): [[Entry("", 1e-10, 1e-10, 0)]]}
    with pytest.raises(CharacteriseError, match="rows"):
        merge_rows({0: row, 2: row})
    print("missing row rejected")


def test_internal_energy_against_hand_calculation():
    # A falling on ug_inv_1 at typ_1p20V_25C, slew 0.6408 ns, load 0.0234 pF, from make characterise
    # (build/characterise/typ_1p20V_25C/ug_inv_1/row4): integ i(vdd1) = -3.20207e-14 C over the window from
    # 13.102 to 25.704 ns, i(vdd1) = -2.865026e-11 A at its end, integ i(vload1) = 2.80801e-14 C as Y rises
    supplied = 3.20207e-14 - 2.865026e-11 * 12.602e-9
    hand = 1.2 * (supplied - 2.80801e-14)
    print(f"hand: 1.2 V * ({supplied:.6g} C - 2.80801e-14 C) = {hand:.6g} J")
    assert hand == pytest.approx(4.72829e-15, rel=1e-5)
    energy = internal_energy(1.2, -3.20207e-14, -2.865026e-11, 12.602e-9, 2.80801e-14)
    assert energy == pytest.approx(hand, rel=1e-9)

    # A falling output discharges its load to ground, so the supply gives it nothing and the load's charge is left
    falling = internal_energy(1.2, -3.20207e-14, -2.865026e-11, 12.602e-9, -2.80801e-14)
    print(f"as a falling edge: {falling:.6g} J")
    assert falling == pytest.approx(1.2 * supplied, rel=1e-9)
    assert falling > 2 * hand


@pytest.mark.parametrize("share, passes", [(0.019, True), (0.021, False)])
def test_settled_limit(share, passes):
    volts = 1.2 - share * 1.2
    if passes:
        settled(volts, 1, 1.2, "case")
    else:
        with pytest.raises(CharacteriseError, match="window is too short"):
            settled(volts, 1, 1.2, "case")
    print(f"{share:.1%} from the rail: {'settled' if passes else 'rejected'}")


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_leakage_state_held_limit(share, passes):
    logic = load("ug_c2_1")
    deck = Deck("leakage", "", (), copies=tuple(logic.states))
    values = {f"p{k}": 1e-10 for k in range(len(logic.states))}
    values |= {f"o{k}": logic.output_of(state) * 1.2 for k, state in enumerate(logic.states)}
    values["o1"] = abs(logic.output_of(logic.states[1]) * 1.2 - share * 1.2)
    if passes:
        assert len(figures.leakage(logic, 1.2, deck, values, "case")) == len(logic.states)
    else:
        with pytest.raises(CharacteriseError, match="is lost"):
            figures.leakage(logic, 1.2, deck, values, "case")
    print(f"output {share:.1%} from its rail: {'held' if passes else 'lost'}")


def test_leakage_refuses_negative_power():
    logic = load("ug_inv_1")
    deck = Deck("leakage", "", (), copies=tuple(logic.states))
    values = {"p0": -1e-11, "o0": logic.output_of(logic.states[0]) * 1.2,
              "p1": 1e-11, "o1": logic.output_of(logic.states[1]) * 1.2}
    with pytest.raises(CharacteriseError, match="draws"):
        figures.leakage(logic, 1.2, deck, values, "case")
    print("negative leakage rejected")


# Tables and fragments

def fragment_text():
    return (CASES / "characterise_fragment.lib").read_text()


def test_good_fragment_passes():
    group = liberty.check_fragment(fragment_text(), "ug_inv_1", "typ_1p20V_25C", TEMPLATES, "case")
    print(f"fragment of {group.names[0]} read")


def test_table_out_of_order_refused():
    text = (CASES / "characterise_index_order.lib").read_text()
    with pytest.raises(CharacteriseError, match="index_2 of cell_rise is out of order"):
        liberty.check_fragment(text, "ug_inv_1", "typ_1p20V_25C", TEMPLATES, "case")
    print("disordered index rejected")


@pytest.mark.parametrize("index", ['index_1 ("0.0186, 0.0186, 0.174, 0.3294, 0.6408, 1.263, 2.5074")',
                                   'index_1 ("2.5074, 1.263, 0.6408, 0.3294, 0.174, 0.0966, 0.0186")',
                                   'index_1 ("-0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074")'])
def test_table_index_rules(index):
    group = reader.parse(f"cell_fall ({liberty.DELAY_TEMPLATE}) {{ {index}; values (\"{', '.join(['1'] * 49)}\"); }}")
    with pytest.raises(CharacteriseError, match="out of order"):
        liberty.check_table(group.groups[0], TEMPLATES, "case")
    print(f"{index}: rejected")


def test_table_value_count_and_slew():
    short = reader.parse(f'cell_fall ({liberty.DELAY_TEMPLATE}) {{ values ("{", ".join(["1"] * 48)}"); }}')
    with pytest.raises(CharacteriseError, match="48 values for a table of 7 by 7"):
        liberty.check_table(short.groups[0], TEMPLATES, "case")
    zero = reader.parse(f'fall_transition ({liberty.DELAY_TEMPLATE}) {{ values ("{", ".join(["0"] * 49)}"); }}')
    with pytest.raises(CharacteriseError, match="slew of zero"):
        liberty.check_table(zero.groups[0], TEMPLATES, "case")
    print("short table and zero slew rejected")


def test_fragment_for_another_corner_refused():
    with pytest.raises(CharacteriseError, match="first line"):
        liberty.check_fragment(fragment_text(), "ug_inv_1", "slow_1p08V_125C", TEMPLATES, "case")
    print("fragment of another corner rejected")


# Library assembler

def place(out, text, cell, corner):
    path = out / corner / f"{cell}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    body = text.replace("ug_inv_1", cell).replace("typ_1p20V_25C", corner)
    path.write_text(body)
    return path


def every_fragment(out):
    for corner in CORNERS:
        for cell in ("ug_inv_1", "ug_dlhq_1", "ug_icg_1", "ug_c2_1"):
            place(out, fragment_text(), cell, corner)


def test_assembler_writes_each_corner(tmp_path):
    every_fragment(tmp_path)
    written = assemble("signoff/central.toml", ROOT, tmp_path)
    print(f"wrote {[path.name for path in written]}")
    assert [path.name for path in written] == [f"ug_central_{corner}.lib" for corner in CORNERS]
    text = (tmp_path / "ug_central_slow_1p08V_125C.lib").read_text()
    assert text.startswith("/* Generated by unison.characterise assemble")
    assert "nom_voltage : 1.08;" in text and "nom_temperature : 125;" in text
    assert "default_operating_conditions : slow_1p08V_125C;" in text
    assert "cell (ug_inv_1)" in text and "cell (ug_c2_1)" in text and "cell (ug_tap)" not in text
    assert "lu_table_template (CONSTRAINT_4x4)" in text and "lu_table_template (mpw_CONSTRAINT_4x4)" in text
    reader.library_of(reader.parse(text, "assembled"), "assembled")


def test_assembler_fails_on_a_missing_fragment(tmp_path):
    every_fragment(tmp_path)
    (tmp_path / "fast_1p32V_m40C" / "ug_c2_1.lib").unlink()
    with pytest.raises(CharacteriseError, match="no fragment of ug_c2_1 at fast_1p32V_m40C"):
        assemble("signoff/central.toml", ROOT, tmp_path)
    assert not list(tmp_path.glob("*.lib"))
    print("missing fragment rejected, no library written")


def test_assembler_fails_on_a_garbled_fragment(tmp_path):
    every_fragment(tmp_path)
    place(tmp_path, (CASES / "characterise_garbled.lib").read_text(), "ug_c2_1", "slow_1p08V_125C")
    with pytest.raises(LibertyError, match="is not closed"):
        assemble("signoff/central.toml", ROOT, tmp_path)
    assert not list(tmp_path.glob("*.lib"))
    print("garbled fragment rejected, no library written")


def test_assembler_refuses_a_table_out_of_order(tmp_path):
    every_fragment(tmp_path)
    place(tmp_path, (CASES / "characterise_index_order.lib").read_text(), "ug_inv_1", "typ_1p20V_25C")
    with pytest.raises(CharacteriseError, match="out of order"):
        assemble("signoff/central.toml", ROOT, tmp_path)
    print("disordered table rejected")


def test_read_fragment_names_the_file(tmp_path):
    path = tmp_path / "ug_inv_1.lib"
    path.write_text("/* Generated by unison.characterise for ug_inv_1 at typ_1p20V_25C */\ncell (ug_inv_1) { area : 1 }\n")
    # The Liberty reader takes a simple attribute without its semicolon, so the missing output pin fails it
    with pytest.raises(CharacteriseError, match="ug_inv_1.lib") as caught:
        read_fragment(path, "ug_inv_1", "typ_1p20V_25C")
    print(f"fragment with a bad statement rejected: {caught.value}")


# ngspice comparisons

SLEW_AT, LOAD_AT = 4, 1


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    # Run one row of ug_inv_1 at typ from the multi-copy deck, and a single-copy deck written here at one entry
    folder = tmp_path_factory.mktemp("characterise")
    netlist = inverter_netlist()
    logic = load("ug_inv_1")
    ports = decks.subcircuit_ports(netlist, "ug_inv_1")
    deck = decks.row_deck(logic, TYP, ports, SLEW_AT)
    values, cpu = spice.run(deck, folder / "row", netlist, "ug_inv_1")
    print(f"multi-copy row {SLEW_AT}: {cpu:.2f} CPU-s")
    row = merge_rows({0: figures.row_entries(logic, TYP.vdd, deck, values, "row")})

    ramp = SLEWS_NS[SLEW_AT] / 0.6
    single = "\n".join([
        "* ug_inv_1 at typ_1p20V_25C, A falling at one slew onto one load",
        kit.mos_library_line("tt"), ".temp 25", '.include "ug_inv_1.spice"', decks.OPTIONS,
        f"va a 0 pwl(0 1.2 1n 1.2 {1 + ramp:.6g}n 0)", "vdd vdd 0 1.2",
        "x0 y a vdd 0 ug_inv_1", f"cload y 0 {LOADS_PF[LOAD_AT]}p",
        ".meas tran delay TRIG v(a) VAL=0.6 FALL=1 TARG v(y) VAL=0.6 RISE=1",
        ".meas tran charge INTEG i(vdd) FROM=0.9n TO=12n",
        ".meas tran rest FIND i(vdd) AT=12n",
        ".meas tran top FIND v(y) AT=12n", ".tran 10p 12n", ".end", ""])
    measured, cpu = spice.run(Deck("single", single, ("delay", "charge", "rest", "top")), folder / "single",
                              netlist, "ug_inv_1")
    print(f"single copy: {measured}, {cpu:.2f} CPU-s")
    return row, measured


def test_multi_copy_delay_matches_single_copy(inverter):
    row, single = inverter
    rise, fall = row[("A", 1)][0][LOAD_AT], row[("A", 0)][0][LOAD_AT]
    print(f"Y rise: multi-copy {rise.delay * 1e12:.2f} ps, single copy {single['delay'] * 1e12:.2f} ps; "
          f"Y fall {fall.delay * 1e12:.2f} ps")
    assert rise.delay == pytest.approx(single["delay"], rel=0.01, abs=0.5e-12)

    # The other edge lies well outside that bound, so a swapped table would fail here
    assert abs(fall.delay - single["delay"]) > 0.05 * single["delay"]


def test_multi_copy_energy_matches_hand_calculation(inverter):
    row, single = inverter
    rise = row[("A", 1)][0][LOAD_AT]

    # Supply charge less the load's, from the single-copy run, times the supply
    load = LOADS_PF[LOAD_AT] * 1e-12
    supplied = -single["charge"] + single["rest"] * 11.1e-9
    hand = 1.2 * (supplied - load * single["top"])
    print(f"Y rise: characteriser {rise.energy * 1e15:.4f} fJ, hand {hand * 1e15:.4f} fJ "
          f"from {supplied * 1e15:.4f} fC supplied")
    assert rise.energy == pytest.approx(hand, rel=0.03)
    assert hand > 0.5e-15
