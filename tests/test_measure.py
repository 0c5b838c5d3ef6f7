# Size measure tests

from pathlib import Path

import pytest

from unison.checks import check_cell
from unison.generate import generate_cdl
from unison.measure import NetlistError, read_spice_netlist, size_measure
from unison.netlist import Device, Netlist, build_netlist
from unison.prs import parse_file
from unison.template import load_template

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"

# The examples of section 1.4 and section 2.2.2 of the first document
EXAMPLES = [
    ("di_inverter", "1.3a", (1, 2, 2)),
    ("di_nor", "1.4a", (2, 2, 4)),
    ("di_and", "1.4b", (3, 2, 6)),
    ("di_c_element", "1.4c", (4, 4, 12)),
    ("di_asymmetric_c", "2.5", (4, 2, 8)),
]


@pytest.mark.parametrize("name, figure, size", EXAMPLES)
def test_document_examples(name, figure, size):
    path = FIXTURES / f"{name}.sp"
    assert path.read_text().startswith(f"* Figure {figure} of the first document")
    measured = size_measure(read_spice_netlist(path))
    print(f"{name} (figure {figure}): {measured}, document gives {size}")
    assert measured == size


def device(gate, kind="nmos"):
    return Device(f"M{gate}", kind, "Y", gate, "VSS", "VSS", None, None, kind)


@pytest.mark.parametrize("gates", [["A", "A", "A", "B"], ["B", "A", "A", "A"]])
def test_height_takes_the_busiest_gate(gates):
    measured = size_measure(Netlist("order", ["Y", "A", "B", "VDD", "VSS"], [device(g) for g in gates]))
    print(f"gates {gates}: {measured}")
    assert measured == (2, 3, 4)


def test_generated_inverter(tmp_path):
    built = size_measure(build_netlist(check_cell(parse_file(CELLS / "ug_inv_1.prs")), load_template()))
    read = size_measure(read_spice_netlist(generate_cdl(CELLS / "ug_inv_1.prs", tmp_path, load_template())))
    print(f"ug_inv_1: built {built}, read back from CDL {read}")
    assert built == read == (1, 2, 2)


def test_cell_without_devices():
    measured = size_measure(build_netlist(parse_file(CELLS / "ug_tap.prs"), load_template()))
    print(f"ug_tap: {measured}")
    assert measured == (0, 0, 0)


def test_read_sizes():
    netlist = read_spice_netlist(FIXTURES / "di_nor.sp")
    print(f"di_nor ports {netlist.ports}")
    assert netlist.ports == ["x", "a", "b", "VDD", "VSS"]
    assert [d.kind for d in netlist.devices] == ["pmos", "pmos", "nmos", "nmos"]


@pytest.mark.parametrize("name, reason", [
    ("garbled.sp", "garbled.sp:3: element MN0 has too few nets"),
    ("unclosed.sp", "unclosed.sp:2: .SUBCKT unclosed is not closed by .ENDS"),
    ("no_such_netlist.sp", "no_such_netlist.sp: cannot read the netlist"),
])
def test_bad_netlist_fails(name, reason):
    with pytest.raises(NetlistError) as caught:
        read_spice_netlist(CASES / name)
    print(f"{name}: {caught.value}")
    assert str(caught.value).startswith(f"{CASES}/{reason}")


def test_element_other_than_a_transistor_fails(tmp_path):
    path = tmp_path / "resistor.sp"
    path.write_text(".SUBCKT resistor Y A VDD VSS\nMN0 Y A VSS VSS nmos\nR0 Y A 1k\n.ENDS\n")
    with pytest.raises(NetlistError) as caught:
        read_spice_netlist(path)
    print(f"resistor.sp: {caught.value}")
    assert str(caught.value) == f"{path}:3: element R0 is not a transistor"
