# Loaded constraint bench tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loaded  # noqa: E402
from loaded import BenchError  # noqa: E402
from unison.characterise.logic import load  # noqa: E402
from unison.formats.liberty import LibertyError  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIBERTY = CASES / "loaded_latch.lib"
SLEW = 0.0186


def latch():
    return load("ug_dlhq_1", ROOT)


def edited(tmp_path, old, new):
    text = LIBERTY.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


# Liberty figures

def test_liberty_figures_at_the_fastest_slews():
    setup, pulse, loads = loaded.liberty_figures(LIBERTY, latch(), SLEW)
    print(f"setup {setup}, pulse {pulse}, loads {loads}")
    assert setup == {1: 0.0693, 0: 0.0579}
    assert pulse == 0.0649


def test_loads_stop_at_max_capacitance():
    # 0.3 equals max_capacitance and stays; 0.3000001 lies just past it
    _, _, loads = loaded.liberty_figures(LIBERTY, latch(), SLEW)
    assert loads == [0.001, 0.0234, 0.3]


@pytest.mark.parametrize("most, expected", [("0.0234", [0.001, 0.0234]), ("0.0233", [0.001])])
def test_loads_past_a_lower_max_capacitance_are_left(tmp_path, most, expected):
    path = edited(tmp_path, "max_capacitance : 0.3;", f"max_capacitance : {most};")
    _, _, loads = loaded.liberty_figures(path, latch(), SLEW)
    assert loads == expected


def test_no_load_within_max_capacitance_fails(tmp_path):
    path = edited(tmp_path, "max_capacitance : 0.3;", "max_capacitance : 0.0005;")
    with pytest.raises(BenchError, match="no load of the delay index"):
        loaded.liberty_figures(path, latch(), SLEW)


def test_missing_max_capacitance_fails(tmp_path):
    path = edited(tmp_path, "max_capacitance : 0.3;", "")
    with pytest.raises(BenchError, match="has no max_capacitance"):
        loaded.liberty_figures(path, latch(), SLEW)


def test_slew_off_the_index_fails():
    with pytest.raises(Exception, match="does not hold 0.02 once"):
        loaded.liberty_figures(LIBERTY, latch(), 0.02)


def test_garbled_value_fails(tmp_path):
    path = edited(tmp_path, '"0.0693, 0.05, 0.04"', '"0.0693, oops, 0.04"')
    with pytest.raises(LibertyError, match="oops"):
        loaded.liberty_figures(path, latch(), SLEW)


def test_short_table_fails(tmp_path):
    path = edited(tmp_path, '"0.0649, 0.3, 0.7, 1.4"', '"0.0649, 0.3, 0.7"')
    with pytest.raises(BenchError, match="3 values for indices of 4"):
        loaded.liberty_figures(path, latch(), SLEW)


def test_missing_pulse_width_fails(tmp_path):
    path = edited(tmp_path, "timing_type : min_pulse_width;", "timing_type : recovery_falling;")
    with pytest.raises(Exception, match="min_pulse_width"):
        loaded.liberty_figures(path, latch(), SLEW)


def test_cell_absent_fails(tmp_path):
    path = edited(tmp_path, "cell (ug_dlhq_1)", "cell (ug_other)")
    with pytest.raises(BenchError, match="0 cells named ug_dlhq_1"):
        loaded.liberty_figures(path, latch(), SLEW)


def test_no_positive_setup_fails(tmp_path):
    path = edited(tmp_path, '"0.0579, 0.05, 0.04"', '"0, 0.05, 0.04"')
    with pytest.raises(BenchError, match="setup 0 ns is no positive figure"):
        loaded.liberty_figures(path, latch(), SLEW)


# Worst ratios

SETUP = {1: 0.1, 0: 0.05}
PULSE = 0.1


@pytest.mark.parametrize("rows, expected", [
    # the worst edge and load in both orders
    ([(0.001, {1: 0.1, 0: 0.05}, 0.1), (0.3, {1: 0.2, 0: 0.05}, 0.1)], ((2.0, 0.3, 1), (1.0, 0.001))),
    ([(0.3, {1: 0.2, 0: 0.05}, 0.1), (0.001, {1: 0.1, 0: 0.05}, 0.1)], ((2.0, 0.3, 1), (1.0, 0.3))),
    ([(0.001, {1: 0.1, 0: 0.15}, 0.1), (0.3, {1: 0.1, 0: 0.05}, 0.1)], ((3.0, 0.001, 0), (1.0, 0.3))),
    ([(0.001, {1: 0.1, 0: 0.05}, 0.1), (0.3, {1: 0.1, 0: 0.05}, 0.12)], ((1.0, 0.3, 1), (1.2, 0.3))),
    ([(0.3, {1: 0.1, 0: 0.05}, 0.12), (0.001, {1: 0.1, 0: 0.05}, 0.1)], ((1.0, 0.3, 1), (1.2, 0.3))),
])
def test_worst_ratios(rows, expected):
    (setup, setup_load, edge), (pulse, pulse_load) = loaded.worst_ratios(SETUP, PULSE, rows)
    print(f"setup {setup:g} at {setup_load:g} pF edge {edge}, pulse {pulse:g} at {pulse_load:g} pF")
    assert (round(setup, 9), setup_load, edge) == expected[0]
    assert round(pulse, 9) == expected[1][0]


def test_worst_ratios_of_nothing_fail():
    with pytest.raises(BenchError, match="no load was searched"):
        loaded.worst_ratios(SETUP, PULSE, [])


# Environment

def test_unknown_corner_fails():
    with pytest.raises(BenchError, match="no corner 'nokit_corner'"):
        loaded.corner_named("nokit_corner", ROOT)


def test_supply_that_disagrees_with_the_corner_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    with pytest.raises(BenchError, match="SIGNOFF_VDD = 1.5"):
        loaded.corner_named("typ_1p20V_25C", ROOT)


def test_not_a_latch_fails(tmp_path):
    with pytest.raises(BenchError, match="ug_inv_1 is not a latch"):
        loaded.measure("ug_inv_1", "typ_1p20V_25C", tmp_path / "absent.spice", tmp_path / "header.spice", tmp_path,
                       ROOT, progress=print)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    # Point the bench at a tree whose build holds the case Liberty, so that the netlist is the missing part
    monkeypatch.setattr(loaded, "LIB_ROOT", Path("lib"))
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "ug_central_typ_1p20V_25C.lib").write_text(LIBERTY.read_text())
    for name in ("cells", "signoff"):
        (tmp_path / name).symlink_to(ROOT / name)
    with pytest.raises(BenchError, match="cannot read the extracted netlist"):
        loaded.measure("ug_dlhq_1", "typ_1p20V_25C", tmp_path / "absent.spice", tmp_path / "header.spice",
                       tmp_path / "run", tmp_path, progress=print)


def test_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loaded.py"), "ug_dlhq_1"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "not set; run this bench through signoff" in result.stderr
    assert result.stdout == ""


def test_bench_usage():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loaded.py")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage" in result.stderr
