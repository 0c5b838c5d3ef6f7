# Rail bench tests

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rails  # noqa: E402
from hold import BenchError  # noqa: E402

CONFIG = ROOT / "signoff" / "central.toml"
LIMITS = ROOT / "signoff" / "central.limits.toml"

# ug_tap and ug_fill_1 in extracted form
TAP = """\
* ug_tap in the form that extraction gives, written for this test with made-up values
.subckt ug_tap VDD VSS
Cw0 VDD VSS 5e-17
.ends ug_tap
"""

FILL = """\
* ug_fill_1 in the form that extraction gives, written for this test with made-up values
.subckt ug_fill_1 VDD VSS
Cw0 VDD VSS 4e-18
Cw1 VDD untied_substrate 5e-17
Cw2 VDD well_n0 2e-17
Cw3 VSS untied_substrate 7e-17
Cw4 VSS well_n0 4e-18
Rfloat0 untied_substrate 0 1e15
Rfloat1 well_n0 0 1e15
Rsubstrate untied_substrate 0 1m
.ends ug_fill_1
"""


def planted(element, cell="ug_tap", ports="VDD VSS"):
    return f"* {cell} with a planted leak\n.subckt {cell} {ports}\n{element}\n.ends {cell}\n"


def corner(process="tt"):
    return next(row for row in tomllib.loads(LIMITS.read_text())["corner"] if row["process"] == process)


def write_header(folder, process="tt", extra=""):
    chosen = corner(process)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path = Path(folder) / "header.spice"
    path.write_text(f"* {chosen['name']}\n.lib {models / 'cornerMOSlv.lib'} mos_{process}\n.option seed=1\n"
                    f".temp {chosen['temp']}\n.param vdd={chosen['vdd']}\n{extra}")
    return path, chosen


def held_source(volts):
    # A planted source goes in the header as a subcircuit, since the bench reads no V line in a cell netlist
    return f".subckt held_source plus minus\nVheld plus minus {volts}\n.ends held_source\n"


def run(folder, text, cell="ug_tap", process="tt", extra=""):
    header, chosen = write_header(folder, process, extra)
    netlist = Path(folder) / "cells.spice"
    netlist.write_text(text)
    return rails.measure(cell, netlist, header, Path(folder) / "run", progress=print), chosen


def spec_limit(name):
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    return next(row for row in rows if row["name"] == name)["max"]


# Ports

def test_reads_rail_ports():
    assert rails.rail_ports(TAP, "ug_tap") == ["VDD", "VSS"]
    assert rails.rail_ports(FILL, "ug_fill_1") == ["VDD", "VSS"]
    assert rails.rail_ports(planted("", ports="VSS VDD"), "ug_tap") == ["VSS", "VDD"]
    print("rail ports read in either order")


GARBLED = [
    ("empty", "", "no .SUBCKT"),
    ("other cell", TAP.replace("ug_tap", "ug_fill_1"), "no subcircuit named ug_tap"),
    ("two copies", TAP + TAP, "2 subcircuits named ug_tap"),
    ("unclosed", TAP.replace(".ends ug_tap", ""), "is not closed by .ENDS"),
    ("stray ends", TAP + ".ends\n", ".ENDS without an open .SUBCKT"),
    ("nested", TAP.replace("Cw0", ".subckt inner a\nCw0"), ".SUBCKT inside subcircuit ug_tap"),
    ("signal pin", TAP.replace("VDD VSS\n", "A VDD VSS\n", 1), "has ports A VDD VSS"),
    ("one rail", TAP.replace("VDD VSS\n", "VDD\n", 1), "has ports VDD"),
]


@pytest.mark.parametrize("label, text, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_netlist_fails(label, text, message):
    with pytest.raises(BenchError, match=message):
        rails.rail_ports(text, "ug_tap")
    print(f"{label}: rejected")


# Figures

def test_figures_take_the_larger_rail_in_both_orders():
    supply_leaks = {"supply_full": -3e-12, "ground_full": 1e-12, "supply_half": -1e-12, "ground_half": 0.5e-12}
    ground_leaks = {"supply_full": -1e-12, "ground_full": 3e-12, "supply_half": -0.5e-12, "ground_half": 1e-12}
    for label, currents in (("supply larger", supply_leaks), ("ground larger", ground_leaks)):
        leakage, conductance = rails.figures(currents, 1.2)
        print(f"{label}: {leakage:.4g} pA, {conductance:.4g} pS")
        assert leakage == pytest.approx(3.0)
        assert conductance == pytest.approx(2.0 / 0.6)


@pytest.mark.parametrize("currents, message", [
    ({"supply_full": 0.0, "ground_full": 0.0, "supply_half": 0.0}, "not the four"),
    ({"supply_full": float("nan"), "ground_full": 0.0, "supply_half": 0.0, "ground_half": 0.0}, "not finite"),
])
def test_figures_refuse_bad_currents(currents, message):
    with pytest.raises(BenchError, match=message):
        rails.figures(currents, 1.2)
    print(f"refused: {message}")


@pytest.mark.parametrize("current, good", [(1.2e-12 * 0.989, False), (1.2e-12 * 0.991, True),
                                           (1.2e-12 * 1.009, True), (1.2e-12 * 1.011, False), (0.0, False)])
def test_reference_check(current, good):
    if good:
        assert rails.check_reference(current, 1.2) == current
    else:
        with pytest.raises(BenchError, match="does not resolve"):
            rails.check_reference(current, 1.2)
    print(f"reference {current:.4g} A {'accepted' if good else 'refused'}")


# ngspice

@pytest.mark.parametrize("cell, text", [("ug_tap", TAP), ("ug_fill_1", FILL)])
def test_extracted_cells_do_not_leak(tmp_path, cell, text):
    (leakage, conductance), chosen = run(tmp_path, text, cell)
    print(f"{cell} at {chosen['name']}: {leakage:.4g} pA, {conductance:.4g} pS")
    assert leakage < spec_limit(f"leakage_{cell}") and conductance < spec_limit(f"conductance_{cell}")


@pytest.mark.parametrize("share, passes", [(1.01, False), (0.99, True)])
def test_leak_just_past_the_limit(tmp_path, share, passes):
    # A resistor that draws the share of the limit at the typical supply
    limit = spec_limit("leakage_ug_tap")
    ohms = corner()["vdd"] / (share * limit * 1e-12)
    (leakage, conductance), _ = run(tmp_path, planted(f"Rleak VDD VSS {ohms:.6g}"))
    print(f"{ohms:.4g} Ohm: {leakage:.4g} pA against {limit} pA")
    assert leakage == pytest.approx(share * limit, rel=1e-4)
    assert (leakage <= limit) == passes


@pytest.mark.parametrize("share, passes", [(1.01, False), (0.99, True)])
def test_conductance_just_past_the_limit(tmp_path, share, passes):
    # Hold the far end of the resistor at the supply, so it leaks only once the supply is halved
    limit = spec_limit("conductance_ug_tap")
    ohms = 1 / (share * limit * 1e-12)
    text = planted(f"Rleak VDD far {ohms:.6g}\nXfar far VSS held_source")
    (leakage, conductance), _ = run(tmp_path, text, extra=held_source(corner()["vdd"]))
    print(f"{ohms:.4g} Ohm: {conductance:.4g} pS against {limit} pS, leakage {leakage:.4g} pA")
    assert conductance == pytest.approx(share * limit, rel=1e-4)
    assert (conductance <= limit) == passes
    assert leakage < 1e-3


def test_leak_to_ground_rail_only(tmp_path):
    # A leak from VSS to a node held at 1 V is seen by the ground source alone
    (leakage, _), _ = run(tmp_path, planted("Rleak VSS held 1e12\nXheld held 0 held_source"), extra=held_source(1))
    print(f"ground-side leak: {leakage:.4g} pA")
    assert leakage == pytest.approx(1.0, rel=1e-4)


def test_missing_netlist_fails(tmp_path):
    header, _ = write_header(tmp_path)
    with pytest.raises(BenchError, match="cannot read"):
        rails.measure("ug_tap", tmp_path / "absent.spice", header, tmp_path / "run", progress=print)
    print("missing netlist rejected")


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path / 'nokit.lib'} mos_tt\n.temp 25\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(TAP)
    with pytest.raises(BenchError, match="ngspice"):
        rails.measure("ug_tap", netlist, header, tmp_path / "run", progress=print)
    print("simulation with a missing model library rejected")


def test_bench_without_signoff_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for words in ([], ["ug_tap"], ["ug_tap", "ug_fill_1"]):
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "rails.py"), *words], env=environment,
                              cwd=tmp_path, capture_output=True, text=True)
        print(f"rails.py {' '.join(words)}: exit {done.returncode}, {done.stderr.strip()}")
        assert done.returncode != 0 and "=" not in done.stdout


def test_bench_prints_both_figures(tmp_path):
    header, _ = write_header(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FILL)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rails.py"), "ug_fill_1"], env=environment,
                          cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["leakage_pa = 0", "conductance_ps = 0"]
