# Stability check tests

import shutil
from pathlib import Path

import pytest

from unison.generate import generate_cdl
from unison.stability import (FULL, MAX_SIGNALS, NONE, WEAK, check_cell, check_netlist, extractable,
                              read_pins, resolve)
from unison.template import load_template

from netlists import extracted, project_cdl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"

# ug_c2_1 from its committed schematic in the form signoff extract writes, the output inverter's PMOS
# folded in two fingers and Q split by a resistor from the keeper's gates on Q_1; the capacitances are
# made up for these tests
CAPACITORS = [("A", "B", 0.2e-15), ("A", "_q", 0.1e-15), ("Q", "VDD", 0.1e-15), ("Q_1", "VSS", 0.4e-15),
              ("_q", "VSS", 1e-15)]

# The latch in the same form, the first PMOS of its pull-up folded and the feedback gated from Q_1
LATCH_CAPACITORS = [("D", "GATE", 0.2e-15), ("_gn", "VSS", 0.3e-15), ("_q", "VSS", 1e-15), ("Q_1", "VSS", 0.4e-15)]


def write_extracted(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(extracted(project_cdl("ug_c2_1"), "ug_c2_1", CAPACITORS, fold=["MP2"], split=("Q", "Q_1", 12.5)))
    return path


def generated(source, out):
    return generate_cdl(source, out, load_template())


def report(result):
    print(f"{'pass' if result.passed else 'fail'}: {result.message}")
    return result


def settled_in(result, **inputs):
    # Return the settled values of the nodes for one input vector
    states = [s for s in result.settled if all(s[name] == value for name, value in inputs.items())]
    return sorted(tuple(sorted((k, v) for k, v in s.items() if k not in inputs and k not in ("VDD", "VSS")))
                  for s in states)


# Strength resolution

@pytest.mark.parametrize("up, down, value", [(FULL, WEAK, 1), (WEAK, FULL, 0), (WEAK, NONE, 1), (NONE, WEAK, 0),
                                             (FULL, FULL, "FIGHTS"), (WEAK, WEAK, "FIGHTS"), (NONE, NONE, "FLOATS")])
def test_resolve(up, down, value):
    print(f"pull-up {up}, pull-down {down}: {value}")
    assert resolve(up, down) == value


# Generated cells

def test_kept_c_element_passes(tmp_path):
    result = report(check_netlist(generated(CELLS / "ug_c2_1.prs", tmp_path)))
    assert result.passed
    assert result.loop == ["_q", "Q"] and result.held == ["_q", "Q"]
    assert len(result.weak) == sum(load_template()["staticizer"][k] for k in ("nmos_depth", "pmos_depth"))

    # a write overrides the staticizer in either direction, and a hold keeps both states
    assert settled_in(result, A=1, B=1) == [(("Q", 1), ("_q", 0))]
    assert settled_in(result, A=0, B=0) == [(("Q", 0), ("_q", 1))]
    assert settled_in(result, A=0, B=1) == [(("Q", 0), ("_q", 1)), (("Q", 1), ("_q", 0))]


def test_c_element_without_keeper_floats(tmp_path):
    result = report(check_netlist(generated(CASES / "stability_c2_bare.prs", tmp_path)))
    assert not result.passed and result.weak == []
    assert result.message.startswith("stability_c2_bare stability_c2_bare.cdl: node _q FLOATS in state A=0 B=1 _q=0 Q=1")
    assert "node _q FLOATS in state A=1 B=0" not in result.message


def test_inverter_passes(tmp_path):
    result = report(check_netlist(generated(CELLS / "ug_inv_1.prs", tmp_path)))
    assert result.passed and result.loop == [] and result.held == []
    assert settled_in(result, A=0) == [(("Y", 1),)] and settled_in(result, A=1) == [(("Y", 0),)]


def test_latch_holds_through_its_feedback(tmp_path):
    result = report(check_netlist(generated(CELLS / "ug_dlhq_1.prs", tmp_path)))
    assert result.passed and result.loop == ["_q", "qf"] and result.held == ["_q", "qf", "_qo", "Q"]
    assert "held nodes _q qf _qo Q" in result.message

    # The feedback is not ratioed, because the clock cuts it during a write
    assert result.weak == []

    # A write sets one state whatever was held, and GATE = 0 keeps both with either D
    one = (("Q", 1), ("_gn", 0), ("_q", 0), ("_qo", 0), ("qf", 1))
    zero = (("Q", 0), ("_gn", 0), ("_q", 1), ("_qo", 1), ("qf", 0))
    assert settled_in(result, D=1, GATE=1) == [one]
    assert settled_in(result, D=0, GATE=1) == [zero]
    both = [(("Q", 0), ("_gn", 1), ("_q", 1), ("_qo", 1), ("qf", 0)),
            (("Q", 1), ("_gn", 1), ("_q", 0), ("_qo", 0), ("qf", 1))]
    assert settled_in(result, D=0, GATE=0) == both and settled_in(result, D=1, GATE=0) == both


def test_latch_without_feedback_floats(tmp_path):
    result = report(check_netlist(generated(CASES / "stability_latch_bare.prs", tmp_path)))
    assert not result.passed and result.weak == []
    assert result.message == ("stability_latch_bare stability_latch_bare.cdl: "
                              "node _q FLOATS in state D=0 GATE=0 _gn=1 _q=0 Q=1")


def test_latch_feedback_left_on_during_a_write_fights():
    result = report(check_netlist(CASES / "stability_latch_uncut.cdl"))
    assert not result.passed
    assert "node _q FIGHTS in state D=0 GATE=1 _gn=0 _q=0 Q=1" in result.message


# Written netlists

def test_nor_pair_holds_both_states():
    result = report(check_netlist(CASES / "stability_nor_pair.cdl"))
    assert result.passed and result.loop == ["Q", "QB"]
    assert settled_in(result, S=0, R=0) == [(("Q", 0), ("QB", 1)), (("Q", 1), ("QB", 0))]
    assert settled_in(result, S=1, R=0) == [(("Q", 1), ("QB", 0))]
    assert settled_in(result, S=0, R=1) == [(("Q", 0), ("QB", 1))]


def test_full_strength_fight():
    result = report(check_netlist(CASES / "stability_fight.cdl"))
    assert not result.passed
    assert result.message == "stability_fight tests/cases/stability_fight.cdl: node Y FIGHTS in state A=1 B=0 Y=0"


def test_odd_ring_never_settles():
    result = report(check_netlist(CASES / "stability_ring.cdl"))
    assert not result.passed and result.loop == ["_r1", "_r2", "Y"]
    for vector in ("A=0", "A=1"):
        assert f"nodes _r1 _r2 Y UNSETTLED, no settled state for inputs {vector}" in result.message


def test_keeper_with_a_loaded_chain_net_is_full_strength():
    result = report(check_netlist(CASES / "stability_keeper_gate.cdl"))
    assert not result.passed
    assert result.weak == ["MP3", "MP4"]
    assert "node _q FIGHTS in state A=0 B=0 _q=0 _q_kn0=0 Q=1" in result.message


def test_extracted_c_element_passes(tmp_path):
    pins = read_pins(generated(CELLS / "ug_c2_1.prs", tmp_path))[1]
    netlist = write_extracted(tmp_path / "ug_c2_1.spice")
    result = report(check_netlist(netlist, pins, cell="ug_c2_1"))
    assert result.passed and result.loop == ["q_", "Q"]

    # The keeper's eight devices are the ones gated from Q_1
    keepers = sorted(line.split()[0] for line in netlist.read_text().splitlines()
                     if line.startswith("X") and line.split()[2] == "Q_1")
    assert len(keepers) == 8 and result.weak == keepers
    assert settled_in(result, A=1, B=1) == [(("Q", 1), ("q_", 0))]


def test_extracted_latch_passes(tmp_path):
    cdl = generated(CELLS / "ug_dlhq_1.prs", tmp_path)
    pins = read_pins(cdl)[1]
    netlist = tmp_path / "ug_dlhq_1.spice"
    netlist.write_text(extracted(cdl, "ug_dlhq_1", LATCH_CAPACITORS, fold=["MP1"], split=("Q", "Q_1", 12.5)))
    result = report(check_netlist(netlist, pins, cell="ug_dlhq_1"))
    assert result.passed and result.loop == ["q_", "qf"] and result.held == ["q_", "qf", "qo_", "Q"]
    assert settled_in(result, D=0, GATE=1) == [(("Q", 0), ("gn_", 0), ("q_", 1), ("qf", 0), ("qo_", 1))]


def test_extracted_needs_the_cdl_pins(tmp_path):
    pins = {"A": "I", "B": "I", "C": "I", "Q": "O", "VDD": "B", "VSS": "B"}
    netlist = write_extracted(tmp_path / "ug_c2_1.spice")
    result = report(check_netlist(netlist, pins, cell="ug_c2_1"))
    assert not result.passed and "differ from the pins" in result.message
    result = report(check_netlist(netlist, cell="ug_c2_1"))
    assert not result.passed and "no *.PININFO line" in result.message


# Limits

def test_signal_limit():
    at_limit = report(check_netlist(CASES / f"stability_chain_{MAX_SIGNALS}.cdl"))
    assert at_limit.passed
    past = report(check_netlist(CASES / f"stability_chain_{MAX_SIGNALS + 1}.cdl"))
    assert not past.passed
    assert past.message.endswith(f"cannot check, {MAX_SIGNALS + 1} inputs and nodes exceed the limit of {MAX_SIGNALS}")


# Unreadable netlists

@pytest.mark.parametrize("name, reason", [
    ("stability_garbled_model", "line 5: model nokit_switch of MN0 is neither nmos nor pmos"),
    ("stability_garbled_short", "line 5: element MN0 has too few nets"),
    ("stability_garbled_element", "line 7: unsupported statement 'D0'"),
    ("stability_garbled_unclosed", "line 3: .SUBCKT stability_garbled_unclosed is not closed by .ENDS"),
])
def test_garbled_netlist_fails(name, reason):
    result = report(check_netlist(CASES / f"{name}.cdl"))
    assert not result.passed and result.message.endswith(f"cannot check, {reason}")


INVERTER = """.SUBCKT inverter Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=600.00n l=130.00n
MP0 Y A VDD VDD sg13_lv_pmos w=1.20u l=130.00n
.ENDS
"""


@pytest.mark.parametrize("label, text, reason", [
    ("instance", INVERTER.replace(".ENDS", "Xbuffer Y A VDD VSS nokit_buffer\n.ENDS"),
     "line 5: model nokit_buffer of Xbuffer is neither nmos nor pmos"),
    ("directive", ".include nokit.lib\n" + INVERTER, "line 1: '.include' outside .SUBCKT"),
    ("two cells", INVERTER + INVERTER.replace("inverter", "other"), "2 subcircuits, expected one"),
    ("joined ports", INVERTER.replace(".ENDS", "R0 Y A 10\n.ENDS"), "line 5: resistor joins ports Y and A"),
])
def test_netlist_beyond_the_switch_model_fails(tmp_path, label, text, reason):
    path = tmp_path / "inverter.cdl"
    path.write_text(text)
    result = report(check_netlist(path))
    assert not result.passed and result.message.endswith(f"cannot check, {reason}")


def test_missing_netlist_fails(tmp_path):
    result = report(check_netlist(tmp_path / "absent.cdl"))
    assert not result.passed and "cannot read the netlist" in result.message


# Cells in a project tree

def project(tmp_path, *names):
    (tmp_path / "cells").mkdir()
    for name in names:
        shutil.copyfile(CELLS / f"{name}.prs", tmp_path / "cells" / f"{name}.prs")
        generated(tmp_path / "cells" / f"{name}.prs", tmp_path / "build" / "views" / "cdl")
    return tmp_path


def test_cell_without_extracted_netlist_fails(tmp_path):
    root = project(tmp_path, "ug_inv_1")
    results = check_cell("ug_inv_1", root)
    for result in results:
        report(result)
    assert [r.passed for r in results] == [True, False]
    assert "cannot read the netlist" in results[1].message


def test_cell_with_extracted_netlist_passes(tmp_path):
    root = project(tmp_path, "ug_c2_1")
    write_extracted(root / "build" / "extracted" / "ug_c2_1.spice")
    results = [report(r) for r in check_cell("ug_c2_1", root)]
    assert [r.passed for r in results] == [True, True]


def test_tap_passes_with_a_note(tmp_path):
    root = project(tmp_path, "ug_tap")
    results = [report(r) for r in check_cell("ug_tap", root)]
    assert len(results) == 1 and results[0].passed
    assert results[0].message.endswith("pass, no devices to check (kind tap, not extracted)")


def test_extractable_needs_every_layout(tmp_path):
    root = project(tmp_path, "ug_inv_1", "ug_tap", "ug_c2_1")
    (root / "build" / "gds").mkdir()
    for name in ("ug_inv_1", "ug_tap"):
        (root / "build" / "gds" / f"{name}.gds").write_bytes(b"")
    names, missing = extractable(root)
    print(f"extract {names}, without layout {missing}")
    assert (names, missing) == (["ug_inv_1"], ["ug_c2_1"])
