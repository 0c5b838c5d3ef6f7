# Internal energy bench tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import energy  # noqa: E402
from energy import BenchError  # noqa: E402
from unison.characterise import CharacteriseError  # noqa: E402
from unison.characterise.decks import Corner  # noqa: E402
from unison.characterise.figures import Entry  # noqa: E402
from unison.characterise.logic import load  # noqa: E402
from unison.formats.liberty import LibertyError  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIBERTY = CASES / "energy_inverter.lib"
FAST = Corner("fast_1p32V_m40C", "ff", 1.32, -40.0)
SLEW, LOAD = 0.0186, 0.3


def inverter():
    return load("ug_inv_1", ROOT)


def edited(tmp_path, old, new):
    text = LIBERTY.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new))
    return path


# Liberty energy

def test_liberty_energy_sums_rise_and_fall_at_the_entry():
    found = energy.liberty_energy(LIBERTY, inverter(), FAST, SLEW, LOAD)
    print(f"Liberty rise plus fall: {found['A'] * 1e15:.4f} fJ")
    assert list(found) == ["A"]
    assert found["A"] == pytest.approx((0.0051367 - 0.0004147) * 1e-12, rel=1e-9)


def test_liberty_energy_at_another_entry():
    # The other slew row, so a table read by place rather than by index would fail one of the two tests
    found = energy.liberty_energy(LIBERTY, inverter(), FAST, 2.5074, 0.001)
    assert found["A"] == pytest.approx((0.033239 + 0.0268338) * 1e-12, rel=1e-9)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        energy.liberty_energy(tmp_path / "absent.lib", inverter(), FAST, SLEW, LOAD)


def test_missing_fall_power_fails(tmp_path):
    path = edited(tmp_path, "fall_power (POWER_7x7ds1)", "fall_other (POWER_7x7ds1)")
    with pytest.raises(CharacteriseError, match="0 groups fall_power"):
        energy.liberty_energy(path, inverter(), FAST, SLEW, LOAD)


def test_missing_internal_power_fails(tmp_path):
    path = edited(tmp_path, 'related_pin : "A";', 'related_pin : "B";')
    with pytest.raises(CharacteriseError, match="0 groups internal_power of related pin A"):
        energy.liberty_energy(path, inverter(), FAST, SLEW, LOAD)


def test_missing_cell_fails(tmp_path):
    path = edited(tmp_path, "cell (ug_inv_1)", "cell (ug_other)")
    with pytest.raises(CharacteriseError, match="0 cells named ug_inv_1"):
        energy.liberty_energy(path, inverter(), FAST, SLEW, LOAD)


def test_garbled_value_fails(tmp_path):
    path = edited(tmp_path, '"-0.00107961, -0.0004147"', '"-0.00107961, oops"')
    with pytest.raises(LibertyError, match="oops"):
        energy.liberty_energy(path, inverter(), FAST, SLEW, LOAD)


def test_short_table_fails(tmp_path):
    path = edited(tmp_path, '"0.00492292, 0.0051367", ', "")
    with pytest.raises(CharacteriseError, match="2 values for indices of 2 and 2"):
        energy.liberty_energy(path, inverter(), FAST, SLEW, LOAD)


def test_load_off_the_index_fails(tmp_path):
    path = edited(tmp_path, 'index_2 ("0.001, 0.3");\n          values ("-0.00107961',
                  'index_2 ("0.001, 0.31");\n          values ("-0.00107961')
    with pytest.raises(CharacteriseError, match="does not hold 0.3 once"):
        energy.liberty_energy(path, inverter(), FAST, SLEW, LOAD)


def test_other_energy_unit_fails(tmp_path):
    path = edited(tmp_path, 'voltage_unit : "1V";', 'voltage_unit : "1mV";')
    with pytest.raises(CharacteriseError, match="voltage_unit"):
        energy.liberty_energy(path, inverter(), FAST, SLEW, LOAD)


def test_liberty_of_another_corner_fails():
    typical = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    with pytest.raises(CharacteriseError, match="nom_voltage"):
        energy.liberty_energy(LIBERTY, inverter(), typical, SLEW, LOAD)


# Simulated edges

def entry(side, delay_ps, energy_fj):
    return Entry(side, delay_ps * 1e-12, 1e-11, energy_fj * 1e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_edges_take_the_slowest_side_in_both_orders(order):
    found = {("A", 1): [[entry("B=0", 100, 5.0)], [entry("B=1", 120, 6.0)]][::order],
             ("A", 0): [[entry("B=0", 90, -0.4)], [entry("B=1", 80, -0.2)]][::order]}
    edges = energy.edge_energies(found, "Y", "case")
    print(f"edges {edges}")
    assert list(edges) == ["A"]
    assert edges["A"] == {1: pytest.approx(6.0e-15), 0: pytest.approx(-0.4e-15)}


def test_arc_with_one_edge_fails():
    with pytest.raises(BenchError, match="arc A to Y has no falling output edge"):
        energy.edge_energies({("A", 1): [[entry("", 100, 5.0)]]}, "Y", "case")


def test_no_arc_fails():
    with pytest.raises(BenchError, match="no arc was measured"):
        energy.edge_energies({}, "Y", "case")


# Differences

def test_difference_is_a_positive_share_of_the_simulation():
    low, high = energy.error_pct(4.722e-15, 5.0756e-15), energy.error_pct(5.4292e-15, 5.0756e-15)
    print(f"Liberty low by {low:.3f}%, high by {high:.3f}%")
    assert low == pytest.approx(6.967, abs=1e-3)
    assert high == pytest.approx(6.967, abs=1e-3)


@pytest.mark.parametrize("simulated", [0.0, -1e-15])
def test_no_positive_simulated_energy_fails(simulated):
    with pytest.raises(BenchError, match="no positive figure"):
        energy.error_pct(1e-15, simulated)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_arc_in_both_orders(order):
    pins = ["A", "B"][::order]
    simulated = {pin: {1: 6e-15, 0: -1e-15} for pin in pins}
    liberty = {"A": 5.1e-15, "B": 4.5e-15}
    error, pin = energy.worst_error(liberty, simulated)
    print(f"worst {error:.2f}% at {pin}")
    assert (round(error, 6), pin) == (10.0, "B")


def test_arc_missing_from_the_liberty_fails():
    with pytest.raises(BenchError, match="arcs of B are not both"):
        energy.worst_error({"A": 5e-15}, {"A": {1: 6e-15, 0: -1e-15}, "B": {1: 6e-15, 0: -1e-15}})


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError, match="no arc was simulated"):
        energy.worst_error({"A": 5e-15}, {})


# Environment

def test_missing_netlist_fails(tmp_path, monkeypatch):
    # Point the bench at a tree whose build holds the case Liberty, so that the netlist is the missing part
    monkeypatch.setattr(energy, "LIB_ROOT", Path("lib"))
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "ug_central_fast_1p32V_m40C.lib").write_text(LIBERTY.read_text())
    for name in ("cells", "signoff"):
        (tmp_path / name).symlink_to(ROOT / name)
    with pytest.raises(BenchError, match="cannot read the extracted netlist"):
        energy.measure("ug_inv_1", FAST.name, tmp_path / "absent.spice", tmp_path / "header.spice",
                       tmp_path / "run", tmp_path, progress=print)


def test_missing_liberty_of_the_corner_fails(tmp_path):
    for name in ("cells", "signoff"):
        (tmp_path / name).symlink_to(ROOT / name)
    with pytest.raises(BenchError, match="cannot read"):
        energy.measure("ug_inv_1", FAST.name, tmp_path / "absent.spice", tmp_path / "header.spice",
                       tmp_path / "run", tmp_path, progress=print)


@pytest.mark.parametrize("missing", ["SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"])
def test_bench_without_one_variable_fails(tmp_path, missing):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({name: str(tmp_path / name.lower()) for name in
                        ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if name != missing})
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "energy.py"), "ug_inv_1"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert f"{missing} not set; run this bench through signoff" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [[], ["ug_inv_1", "ug_c2_1"], ["ug inv"]])
def test_bench_usage(arguments):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "energy.py"), *arguments], capture_output=True,
                            text=True)
    assert result.returncode == 2
    assert "usage: python3 benches/energy.py CELL" in result.stderr
