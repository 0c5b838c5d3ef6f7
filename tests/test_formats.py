# Format reader tests

import pytest

from unison.formats import lef, liberty, ngspice, spice

CELL = """* two cells
.SUBCKT ug_x Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n
+ l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=2 w=1.12u l=0.13u
.ENDS
.subckt ug_y Z B VDD VSS
X1 Z B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
R1 Z z_1 12.5
C1 z_1 VSS 0.5fF
.ends ug_y
"""


def test_two_subcircuits():
    netlist = spice.parse(CELL, "cells.cdl")
    first = netlist.subcircuit("UG_X")
    print([t.name for t in first.transistors()], first.pins)
    assert first.ports == ["Y", "A", "VDD", "VSS"]
    assert first.pins == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    devices = first.transistors()
    assert [(d.kind, d.width_um, d.length_um, d.multiplier) for d in devices] == [
        ("nmos", pytest.approx(0.74), pytest.approx(0.13), 1), ("pmos", pytest.approx(1.12), pytest.approx(0.13), 2)]
    second = netlist.subcircuit("ug_y")
    assert [d.gate for d in second.transistors()] == ["B"]
    assert second.passives("r") == [("R1", "Z", "z_1", 12.5)]
    assert second.passives("c")[0][3] == pytest.approx(0.5e-15)
    with pytest.raises(spice.SpiceError, match="2 subcircuits, expected one"):
        netlist.only()
    with pytest.raises(spice.SpiceError, match="no subcircuit named ug_z"):
        netlist.subcircuit("ug_z")


@pytest.mark.parametrize("number, value", [("1.5u", 1.5e-6), ("2meg", 2e6), ("3m", 3e-3), ("-1e-3", -1e-3),
                                           (".5p", 0.5e-12), ("4", 4.0), ("1.2fF", 1.2e-15)])
def test_numbers(number, value):
    assert spice.number(number) == pytest.approx(value)


@pytest.mark.parametrize("text, message", [
    ("MN0 Y A VSS VSS sg13_lv_nmos\n", ":1: 'MN0' outside .SUBCKT"),
    (".SUBCKT a Y\n.SUBCKT b Y\n.ENDS\n", ":2: .SUBCKT inside subcircuit a"),
    (".SUBCKT a Y\nMN0 Y A VSS VSS sg13_lv_nmos\n", ":1: .SUBCKT a is not closed by .ENDS"),
    (".ENDS\n", ":1: .ENDS without an open .SUBCKT"),
    (".SUBCKT a Y\n.ENDS b\n", "does not close .SUBCKT a"),
    (".SUBCKT a Y Y\n.ENDS\n", "names a port twice"),
    (".SUBCKT a Y\nMN0 Y A VSS VSS sg13_lv_nmos w=x\n.ENDS\n", ":2: w=x of MN0 is not a length"),
    (".SUBCKT a Y\nMN0 Y A VSS VSS sg13_lv_nmos w=\n.ENDS\n", "parameter 'w=' of MN0 is not NAME=VALUE"),
    (".SUBCKT a Y\nMN0 Y A VSS VSS nfet\n.ENDS\n", "model nfet of MN0 is neither nmos nor pmos"),
    (".SUBCKT a Y\nMN0 Y A VSS sg13_lv_nmos\n.ENDS\n", "element MN0 has too few nets"),
    (".SUBCKT a Y\nMN0 Y A VSS VSS sg13_lv_nmos m=0\n.ENDS\n", "multiplier m=0 of MN0"),
    (".SUBCKT a Y\nMN0 Y A VSS VSS sg13_lv_nmos\nMN0 Y A VSS VSS sg13_lv_nmos\n.ENDS\n", "MN0 given twice"),
    (".SUBCKT a Y\nR1 Y Z ohm\n.ENDS\n", "R1 is not NAME NET NET VALUE"),
    (".SUBCKT a Y\nV1 Y 0 1\n.ENDS\n", "unsupported statement 'V1'"),
    (".SUBCKT a Y\n*.PININFO Y:Q\n.ENDS\n", "pin 'Y:Q' is not NAME:I"),
    ("+ w=1u\n", ":1: continuation line without a statement"),
    ("* nothing\n", "no .SUBCKT"),
])
def test_garbled_netlists(text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(text, "case.sp")


def test_missing_netlist(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read the netlist"):
        spice.read(tmp_path / "absent.cdl")


LIBRARY = """/* a comment */
library (nokit) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (ug_x) {
    area : 3.2;
    pin (Y) { direction : output; }
  }
}
"""


def test_liberty_groups():
    library = liberty.library_of(liberty.parse(LIBRARY, "nokit.lib"), "nokit.lib")
    assert library.attribute("time_unit", "nokit.lib") == "1ns"
    assert library.arguments("capacitive_load_unit", "nokit.lib") == ["1", "pf"]
    cell = library.all("cell")[0]
    assert cell.line == 5 and cell.names == ["ug_x"]
    assert [group.kind for group in library.walk()] == ["cell", "pin"]
    assert liberty.numbers(['"0.1, 0.2"'.strip('"')], "index", "nokit.lib") == [0.1, 0.2]


@pytest.mark.parametrize("text, message", [
    ("library (a) {\n  cell (b) {\n", ":2: cell \\(b\\) is not closed"),
    ("library (a) {\n  x : 1 ; }\n}\n", ":3: a '}' closes no group"),
    ('library (a) {\n  x : "open;\n}\n', ":2: cannot read an unclosed string"),
    ("library (a) { /* open\n}\n", "cannot read an unclosed comment"),
    ("library (a) {\n  x : ;\n}\n", ":2: expected a string or a word, found ';'"),
    ("library (a) { x : 1; x : 2; }\n", "states x 2 times"),
])
def test_garbled_liberty(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        library = liberty.library_of(liberty.parse(text, "case.lib"), "case.lib")
        library.attribute("x", "case.lib")


def test_liberty_numbers():
    with pytest.raises(liberty.LibertyError, match="holds 'fast'"):
        liberty.numbers(["0.1, fast"], "index_1", "case.lib")
    with pytest.raises(liberty.LibertyError, match="holds 'inf'"):
        liberty.numbers(["inf"], "index_1", "case.lib")


def test_two_libraries():
    with pytest.raises(liberty.LibertyError, match="expected one library group"):
        liberty.library_of(liberty.parse("library (a) { }\nlibrary (b) { }\n", "two.lib"), "two.lib")


def test_measures():
    text = "tpd = 1.25e-11\ni(vmain) = -3e-05\nerror: measure tslew failed\nlate = nan\ntwice = 1\ntwice = 2\n"
    found = ngspice.read_measures(text, ["tpd", "i(vmain)"], "run.log")
    assert found == {"tpd": 1.25e-11, "i(vmain)": -3e-05}
    for name, message in (("tslew", "measure tslew failed"), ("late", "garbled value"),
                          ("twice", "2 values printed"), ("gone", "no value printed")):
        with pytest.raises(ngspice.NgspiceError, match=message):
            ngspice.read_measures(text, [name], "run.log")


def test_errors_of_a_log():
    log = "Circuit: x\nError: measure tslew failed\nError on line 4: unknown model\ntimestep too small\n"
    assert ngspice.errors(log) == ["Error on line 4: unknown model", "timestep too small"]


def test_run(tmp_path):
    deck = "* divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    run = ngspice.run(deck, tmp_path / "run", "divider")
    assert ngspice.read_measures(run.log, ["half"], str(run.log_path))["half"] == pytest.approx(0.6)
    assert (tmp_path / "run" / ".spiceinit").read_text().endswith("set num_threads=1\n")


def test_run_error(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run("* broken\nV1 a 0 1.2\nR1 a 0 fast\n.control\nop\n.endc\n.end\n", tmp_path / "bad")


LEF = """MACRO ug_x
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
  END A
END ug_x
"""


def test_lef_macro():
    found = lef.macros(LEF, "x.lef")["ug_x"]
    assert (found.width_um, found.height_um) == (1.44, 3.78)
    assert found.area_um2 == pytest.approx(1.44 * 3.78)


@pytest.mark.parametrize("text, message", [
    (LEF.replace("END ug_x", "END ug_y"), "MACRO ug_x is not closed by END ug_x"),
    (LEF.replace("  SIZE 1.44 BY 3.78 ;\n", ""), "has 0 SIZE statements"),
    (LEF.replace("1.44", "wide"), "SIZE of MACRO ug_x is not two numbers"),
    (LEF.replace("1.44", "-1.44"), "SIZE of MACRO ug_x is not positive"),
    (LEF + LEF, "MACRO ug_x given twice"),
])
def test_garbled_lef(text, message):
    with pytest.raises(lef.LefError, match=message):
        lef.macros(text, "x.lef")


def test_lef_missing(tmp_path):
    with pytest.raises(lef.LefError, match="cannot read the LEF"):
        lef.macro(tmp_path / "absent.lef", "ug_x")
    (tmp_path / "x.lef").write_text(LEF)
    with pytest.raises(lef.LefError, match="no MACRO ug_y"):
        lef.macro(tmp_path / "x.lef", "ug_y")


def test_measure_with_trailing_times():
    text = "tpd                 =  1.234e-10 targ=  2.300e-09 trig=  2.177e-09\nenergy = -3.1e-15 from= 0 to= 5e-09\n"
    assert ngspice.read_measures(text, ["tpd", "energy"], "run.log") == {"tpd": 1.234e-10, "energy": -3.1e-15}


@pytest.mark.parametrize("token", ["1_831e-08", "0x10", "inf", "1.2.3"])
def test_measure_strict_number(token):
    with pytest.raises(ngspice.NgspiceError, match="garbled value"):
        ngspice.read_measures(f"tpd = {token}\n", ["tpd"], "run.log")


@pytest.mark.parametrize("token", ["0.6x", "1.5uu", "2q"])
def test_number_with_stray_letters(token):
    assert spice.number(token) is None
