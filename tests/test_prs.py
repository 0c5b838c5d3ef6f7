# Cell source parser tests

from pathlib import Path

import pytest

from unison.generate import generate_cdl
from unison.prs import Literal, SourceError, parse_file
from unison.template import load_template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"


def test_inverter_source():
    cell = parse_file(CELLS / "ug_inv_1.prs")
    print(f"parsed {cell.name}: {[str(r) for r in cell.rules]}")
    assert (cell.name, cell.kind, cell.layout) == ("ug_inv_1", "logic", "klayout")
    assert (cell.inputs, cell.outputs, cell.nodes) == (["A"], ["Y"], ["Y"])
    assert [(r.node, r.direction, r.line) for r in cell.rules] == [("Y", "-", 7), ("Y", "+", 8)]
    assert cell.rules[0].guard == Literal("A", False, 2)
    assert str(cell.rules[1].guard) == "~A<4>"


@pytest.mark.parametrize("name, kind", [("ug_tap", "tap"), ("ug_fill_1", "fill")])
def test_cells_without_logic(name, kind):
    cell = parse_file(CELLS / f"{name}.prs")
    print(f"parsed {name}: kind {cell.kind}")
    assert (cell.name, cell.kind, cell.layout) == (name, kind, "klayout")
    assert cell.inputs == cell.outputs == cell.rules == []


def test_every_syntax_form():
    cell = parse_file(CASES / "syntax.prs")
    rules = [str(r) for r in cell.rules]
    print(f"parsed syntax.prs: {rules}")
    assert cell.layout == "lclayout"
    assert cell.inputs == ["A", "B", "C"] and cell.outputs == ["Y", "Z"]
    assert cell.nodes == ["_x", "Y", "Z"]
    assert rules == ["(A<2> | B) & C -> _x-", "~((A | B) & C) -> _x+", "_x -> Y-", "~_x -> Y+", "Y & A<3> -> Z-", "~(Y | A<5>) -> Z+"]
    assert [r.line for r in cell.rules] == [8, 8, 9, 10, 11, 12]


def test_smallest_width_accepted():
    cell = parse_file(CASES / "width_one.prs")
    print(f"widths of width_one: {[str(r.guard) for r in cell.rules]}")
    assert [r.guard.width for r in cell.rules] == [1, 1]


def test_error_format():
    error = SourceError("cells/x.prs", 4, "undeclared signal C")
    print(f"error reads: {error}")
    assert str(error) == "cells/x.prs:4: undeclared signal C"
    assert (error.path, error.line, error.reason) == ("cells/x.prs", 4, "undeclared signal C")


REJECTED = [
    ("garbled", 7, "expected '->' in rule 'A B -> Y-'"),
    ("empty", 1, "empty source, expected 'cell NAME'"),
    ("width_zero", 7, "width <0> is below one unit"),
    ("width_fraction", 8, "width <1.5> is not a whole number of units"),
    ("prs_unclosed", 8, "prs block is not closed"),
    ("name_mismatch", 2, "cell other_name is in a file named name_mismatch.prs"),
    ("layout_unknown", 5, "layout must be one of klayout, lclayout, none"),
    ("layout_none_bare", 5, "layout none needs the reason in a comment"),
    ("tap_with_pins", 2, "a tap cell has no pins and no prs block"),
]


@pytest.mark.parametrize("name, line, reason", REJECTED)
def test_rejected_source(name, line, reason, tmp_path):
    path = CASES / f"{name}.prs"
    with pytest.raises(SourceError) as caught:
        parse_file(path)
    print(f"{name}: {caught.value}")
    assert (caught.value.path, caught.value.line, caught.value.reason) == (str(path), line, reason)

    # generation writes nothing for a rejected source
    out = tmp_path / "cdl"
    with pytest.raises(SourceError) as again:
        generate_cdl(path, out, load_template())
    assert str(again.value) == f"{path}:{line}: {reason}"
    assert not out.exists() or not any(out.iterdir())


def test_missing_source(tmp_path):
    path = CASES / "no_such_cell.prs"
    with pytest.raises(SourceError) as caught:
        generate_cdl(path, tmp_path, load_template())
    print(f"missing source: {caught.value}")
    assert caught.value.path == str(path) and "cannot read source" in caught.value.reason
    assert not any(tmp_path.iterdir())
