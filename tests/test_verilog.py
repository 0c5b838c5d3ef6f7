# Verilog writer tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from unison import verilog
from unison.formats.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = CASES / "verilog_cells.lib"


def write(tmp_path, library=CELLS):
    out = tmp_path / "verilog"
    written = verilog.write_models(library, out, progress=print)
    return out, {path.stem: path.read_text() for path in written}


def variant(tmp_path, old, new, count=1, text=None):
    text = text or CELLS.read_text()
    assert old in text, f"case text lacks {old!r}"
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, count))
    return path


def case_tables(cell, related):
    # Read the case's tables with a plain regex, apart from the writer's reader
    text = CELLS.read_text()
    body = text[text.index(f"cell ({cell})"):]
    timing = body[body.index(f'related_pin : "{related}"'):]
    tables = {}
    for edge in ("rise", "fall"):
        block = timing[timing.index(f"cell_{edge}"):]
        block = block[:block.index(");")]
        tables[edge] = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]+)"', block)]
    return tables


def specify_delays(text):
    return {(a, b): (float(rise), float(fall))
            for a, b, rise, fall in re.findall(r"\((\w+) => (\w+)\) = \(([\d.eE+-]+), ([\d.eE+-]+)\);", text)}


# Table entries

def test_case_tables_are_all_different():
    entries = [value for cell, related in (("ug_inv_1", "A"), ("ug_c2_1", "A"), ("ug_c2_1", "B"))
               for table in case_tables(cell, related).values() for row in table for value in row]
    print(f"{len(entries)} entries, {len(set(entries))} different")
    assert len(entries) == 6 * 49 and len(set(entries)) == len(entries)


@pytest.mark.parametrize("cell, related, output", [("ug_inv_1", "A", "Y"), ("ug_c2_1", "A", "Q"), ("ug_c2_1", "B", "Q")])
def test_delays_are_row_4_column_4(tmp_path, cell, related, output):
    _, texts = write(tmp_path)
    tables = case_tables(cell, related)
    rise, fall = specify_delays(texts[cell])[(related, output)]
    print(f"{cell} {related}->{output}: rise {rise}, fall {fall}; "
          f"cell_rise[4][4] {tables['rise'][3][3]}, cell_fall[4][4] {tables['fall'][3][3]}")
    assert rise == tables["rise"][3][3]
    assert fall == tables["fall"][3][3]

    # Name the entries a slip would give, so the failure says which
    slips = {"cell_rise[4][3]": tables["rise"][3][2], "cell_rise[3][4]": tables["rise"][2][3],
             "cell_rise[5][5]": tables["rise"][4][4], "cell_rise[3][3]": tables["rise"][2][2],
             "cell_fall[4][4]": tables["fall"][3][3]}
    assert not [name for name, value in slips.items() if value == rise and name != "cell_fall[4][4]"]
    assert rise != fall


def test_every_arc_has_one_path(tmp_path):
    _, texts = write(tmp_path)
    paths = {cell: sorted(specify_delays(text)) for cell, text in texts.items()}
    print(paths)
    assert paths == {"ug_inv_1": [("A", "Y")], "ug_c2_1": [("A", "Q"), ("B", "Q")]}


def test_time_unit_scales_delays(tmp_path):
    path = variant(tmp_path, 'time_unit : "1ns"', 'time_unit : "1ps"')
    path.write_text(path.read_text().replace('index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074")',
                                             'index_1 ("18.6, 96.6, 174, 329.4, 640.8, 1263, 2507.4")'))
    _, texts = write(tmp_path, path)
    rise, fall = specify_delays(texts["ug_inv_1"])[("A", "Y")]
    print(f"in ps the middle entries 0.43 and 0.485 become {rise} and {fall} ns")
    assert (rise, fall) == (pytest.approx(0.00043), pytest.approx(0.000485))


def test_load_index_in_femtofarads(tmp_path):
    path = variant(tmp_path, "capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)")
    path.write_text(path.read_text().replace('index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3")',
                                             'index_2 ("1, 23.4, 39, 64.8, 108, 180, 300")'))
    _, texts = write(tmp_path, path)
    print("loads in fF accepted")
    assert specify_delays(texts["ug_inv_1"])[("A", "Y")] == (0.43, 0.485)


def test_axes_are_read_by_variable_name(tmp_path):
    # With the variables swapped, index_1 holds loads, and 0.3294 is no load of the kit's
    path = variant(tmp_path, "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                   "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    with pytest.raises(LibertyError, match="total_output_net_capacitance point 4 is 0.3294"):
        write(tmp_path, path)
    print("swapped variables refused against the kit's index")


# Refused libraries

REFUSED = [
    ("verilog_no_fall.lib", "has no cell_fall table"),
    ("verilog_middle_moved.lib", "input_net_transition point 4 is 0.6408 ns, not the kit's middle 0.3294 ns"),
    ("verilog_middle_load.lib", "total_output_net_capacitance point 4 is 0.108 pF, not the kit's middle 0.0648 pF"),
    ("verilog_garbled.lib", "cannot read an unclosed string"),
]


@pytest.mark.parametrize("name, message", REFUSED, ids=[case[0] for case in REFUSED])
def test_refused_case(tmp_path, name, message):
    out = tmp_path / "verilog"
    with pytest.raises(LibertyError, match=re.escape(message)) as caught:
        verilog.write_models(CASES / name, out, progress=print)
    print(f"{name}: {caught.value}")
    assert not out.exists()


GARBLED = [
    ("value not a number", '"0.4, 0.41, 0.42, 0.43', '"0.4, 0.41, 0.42, 0.4x3', "holds '0.4x3', which is not a number"),
    ("short row", '"0.4, 0.41, 0.42, 0.43, 0.44, 0.45, 0.46"', '"0.4, 0.41, 0.42, 0.43, 0.44, 0.45"',
     "not 7 rows of 7"),
    ("missing row", '"0.4, 0.41, 0.42, 0.43, 0.44, 0.45, 0.46", \\\n', "", "not 7 rows of 7"),
    ("unknown template", "cell_rise (delay_7x7)", "cell_rise (delay_5x5)", "template delay_5x5 is not defined"),
    ("scalar table", "cell_rise (delay_7x7)", "cell_rise (scalar)", "template scalar is not defined"),
    ("six slews", "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074", "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263",
     "has 6 points"),
    ("no time unit", 'time_unit : "1ns";', "", "time_unit is missing"),
    ("odd time unit", 'time_unit : "1ns"', 'time_unit : "1us"', "time_unit is 1us"),
    ("no load unit", "capacitive_load_unit (1,pf);", "", "capacitive_load_unit must be given once"),
    ("unclosed group", "  cell (ug_tap) {\n    area : 1.8144;\n  }\n", "  cell (ug_tap) {\n    area : 1.8144;\n",
     "is not closed"),
    ("missing colon", "area : 5.4432;", "area 5.4432;", "expected ':' or '('"),
    ("unclosed comment", "  cell (ug_tap) {", "  /* cell (ug_tap) {", "cannot read an unclosed comment"),
    ("second library", "library (ug_test_typ_1p20V_25C) {", "library (other) { }\nlibrary (ug_test_typ_1p20V_25C) {",
     "expected one library group"),
    ("negative delay", '"0.4, 0.41, 0.42, 0.43', '"0.4, 0.41, 0.42, -0.43', "which is no delay"),
    ("function of an unknown pin", 'function : "!(A)"', 'function : "!(C)"', "names C, which is not one of A"),
    ("dangling operator", 'function : "!(A)"', 'function : "!(A) &"', "cannot read '!(A) &'"),
    ("no function", 'function : "!(A)";', "", "output Y has no function"),
    ("two functions", 'function : "!(A)";', 'function : "!(A)";\n      function : "A";', "states function 2 times"),
    ("related pin not an input", 'related_pin : "A";\n        timing_sense : negative', 'related_pin : "Z";\n        timing_sense : negative',
     "related_pin Z is no input pin"),
    ("no related pin", 'related_pin : "A";\n        timing_sense : negative', 'timing_sense : negative', "timing has no related_pin"),
    ("edge arc", "timing_type : combinational;\n        cell_rise (delay_7x7) {\n          values ( \\\n          \"0.1,",
     "timing_type : rising_edge;\n        cell_rise (delay_7x7) {\n          values ( \\\n          \"0.1,",
     "a rising_edge arc must come from the enable of the cell's latch group"),
    ("flip-flop group", "  cell (ug_tap) {\n", "  cell (ug_tap) {\n    ff (IQ, IQN) { clocked_on : \"G\"; next_state : \"D\"; }\n"
     "    pin (Q) { direction : output; function : \"IQ\"; }\n", "ff groups are not written"),
    ("statetable edge", "L L : - : L", "R L : - : L", "holds an entry other than"),
    ("statetable short row", "H H : - : H", "H : - : H", "is not 'inputs : node : next'"),
    ("statetable unknown input", 'statetable ("A B", "IQ")', 'statetable ("A C", "IQ")', "statetable reads C"),
    ("statetable two nodes", 'statetable ("A B", "IQ")', 'statetable ("A B", "IQ IQN")', "2 nodes"),
    ("two arcs from A", 'related_pin : "B";', 'related_pin : "A";', "a second cell_rise from A"),
]


@pytest.mark.parametrize("label, old, new, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_library_refused(tmp_path, label, old, new, message):
    path = variant(tmp_path, old, new)
    with pytest.raises(LibertyError, match=re.escape(message)) as caught:
        write(tmp_path, path)
    print(f"{label}: {caught.value}")
    assert not (tmp_path / "verilog").exists()


def test_input_with_no_arc_refused(tmp_path):
    # Drop the arc from B, so Q hangs on B through the statetable with no delay
    text = CELLS.read_text()
    start = text.index('      timing () {\n        related_pin : "B";')
    end = text.index("    pin (A)", start)
    path = tmp_path / "variant.lib"
    path.write_text(text[:start] + "    }\n" + text[end:])
    with pytest.raises(LibertyError, match="Q hangs on B with no timing arc"):
        write(tmp_path, path)
    print("C-element with no arc from B refused")


def test_missing_library_refused(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        write(tmp_path, tmp_path / "absent.lib")
    print("missing library refused")


def test_binary_library_refused(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"\xff\xfe\x00library")
    with pytest.raises(LibertyError, match="not text"):
        write(tmp_path, path)
    print("binary file refused")


def test_library_with_no_logic_refused(tmp_path):
    path = tmp_path / "taps.lib"
    text = CELLS.read_text()
    path.write_text(text[:text.index("  cell (ug_inv_1)")] + "  cell (ug_tap) {\n    area : 1.8144;\n  }\n}\n")
    with pytest.raises(LibertyError, match="no cell with an output"):
        write(tmp_path, path)
    print("library of taps only refused")


# Conditional arcs

def test_conditional_arcs(tmp_path):
    text = CELLS.read_text()
    timing = text[text.index('      timing () {\n        related_pin : "A";\n        timing_sense : positive'):]
    timing = timing[:timing.index('      timing () {\n        related_pin : "B"')]
    when_b = timing.replace("timing_type : combinational;", 'timing_type : combinational;\n        when : "B";')
    plain = timing.replace('"1.4, 1.41, 1.42, 1.43', '"1.4, 1.41, 1.42, 3.43')
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(timing, when_b + plain))
    _, texts = write(tmp_path, path)
    lines = [line.strip() for line in texts["ug_c2_1"].splitlines() if "=> Q" in line]
    print("\n".join(lines))
    assert lines[:2] == ["if (B) (A => Q) = (1.43, 1.485);", "ifnone (A => Q) = (3.43, 1.485);"]


def test_condition_on_the_output_reads_the_state(tmp_path):
    path = variant(tmp_path, 'related_pin : "A";\n        timing_sense : positive_unate;\n        timing_type : combinational;',
                   'related_pin : "A";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n'
                   '        when : "!B&Q";')
    _, texts = write(tmp_path, path)
    lines = [line.strip() for line in texts["ug_c2_1"].splitlines() if "(A => Q)" in line]
    print(lines)
    assert lines == ["if (~B & IQ) (A => Q) = (1.43, 1.485);"]


# Expressions

@pytest.mark.parametrize("text, wanted", [
    ("!(A)", "~A"), ("A'", "~A"), ("A & B", "A & B"), ("A B", "A & B"), ("A*B", "A & B"),
    ("A | B & C", "A | (B & C)"), ("A + B", "A | B"), ("!(A ^ B)", "~(A ^ B)"), ("A ^ B & C", "(A ^ B) & C"),
    ("(A | B)'", "~(A | B)"), ("1", "1'b1"), ("!A B", "~A & B"),
])
def test_expression(text, wanted):
    found = verilog.expression(text, ["A", "B", "C"], "test")
    print(f"{text!r} -> {found!r}")
    assert found == wanted


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A # B", "A & & B", "!"])
def test_garbled_expression(text):
    with pytest.raises(LibertyError):
        verilog.expression(text, ["A", "B"], "test")
    print(f"{text!r} refused")


# Simulation with Icarus

def simulate(folder, models, bench, specify=False):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH, so the model cannot be simulated")
    (folder / "bench.v").write_text(bench)
    flags = ["-gspecify"] if specify else []
    subprocess.run(["iverilog", "-g2012", *flags, "-s", "bench", "-o", str(folder / "bench.vvp"), str(folder / "bench.v"),
                    *map(str, models)], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], check=True, capture_output=True, text=True)
    return done.stdout


C2_STEPS = [  # A, B, Q after the step
    (1, 0, "x"), (0, 0, "0"), (1, 0, "0"), (0, 1, "0"), (1, 1, "1"), (0, 1, "1"), (1, 0, "1"), (1, 1, "1"),
    (0, 0, "0"), (0, 1, "0"),
]


@pytest.mark.parametrize("specify", [False, True], ids=["zero delay", "specify"])
def test_c_element_holds_and_follows(tmp_path, specify):
    out, _ = write(tmp_path)
    steps = "\n".join(f"    A = 1'b{a}; B = 1'b{b}; #10 $display(\"STEP %b %b %b\", A, B, Q);" for a, b, _ in C2_STEPS)
    bench = ("`timescale 1ns/1ps\nmodule bench;\n  reg A, B;\n  wire Q;\n  ug_c2_1 dut (.Q(Q), .A(A), .B(B));\n"
             f"  initial begin\n{steps}\n    $finish;\n  end\nendmodule\n")
    rows = re.findall(r"^STEP (\S) (\S) (\S)$", simulate(tmp_path, [out / "ug_c2_1.v"], bench, specify), re.M)
    for (a, b, q), (want_a, want_b, want_q) in zip(rows, C2_STEPS):
        print(f"A={a} B={b}: Q={q}, expected {want_q}")
    assert rows == [(str(a), str(b), q) for a, b, q in C2_STEPS]


def test_inverter_rise_and_fall_delays(tmp_path):
    # Rise is 0.43 ns and fall 0.485 ns, so at 0.45 ns only the rise has happened
    out, _ = write(tmp_path)
    bench = """`timescale 1ns/1ps
module bench;
  reg A;
  wire Y;
  ug_inv_1 dut (.Y(Y), .A(A));
  initial begin
    A = 1'b1; #10;
    A = 1'b0; #0.41 $display("RISE 0.41 %b", Y); #0.04 $display("RISE 0.45 %b", Y); #10;
    A = 1'b1; #0.45 $display("FALL 0.45 %b", Y); #0.05 $display("FALL 0.50 %b", Y);
    $finish;
  end
endmodule
"""
    rows = re.findall(r"^(RISE|FALL) (\S+) (\S)$", simulate(tmp_path, [out / "ug_inv_1.v"], bench, specify=True), re.M)
    print(rows)
    assert rows == [("RISE", "0.41", "0"), ("RISE", "0.45", "1"), ("FALL", "0.45", "1"), ("FALL", "0.50", "0")]


# Files and command

def test_first_line_names_the_generator(tmp_path):
    _, texts = write(tmp_path)
    for cell, text in texts.items():
        print(f"{cell}: {text.splitlines()[0]}")
        assert text.splitlines()[0] == "// Generated by unison.verilog from tests/cases/verilog_cells.lib; do not edit"
        assert "VDD" not in text and "VSS" not in text


def test_stale_models_removed(tmp_path):
    out = tmp_path / "verilog"
    out.mkdir()
    (out / "ug_gone_1.v").write_text("// Generated by unison.verilog from old.lib; do not edit\n")
    (out / "kept.v").write_text("// written elsewhere\n")
    write(tmp_path)
    names = sorted(path.name for path in out.glob("*.v"))
    print(names)
    assert names == ["kept.v", "ug_c2_1.v", "ug_inv_1.v"]


def test_middle_is_the_kits():
    middle = verilog.kit_middle()
    print(middle)
    assert (middle[verilog.SLEW].points, middle[verilog.SLEW].middle, middle[verilog.SLEW].value) == (7, 3, 0.3294)
    assert (middle[verilog.LOAD].points, middle[verilog.LOAD].middle, middle[verilog.LOAD].value) == (7, 3, 0.0648)


def test_default_library_is_the_typical_corner():
    print(verilog.LIBRARY)
    assert verilog.LIBRARY == Path("build/views/lib/ug_central_typ_1p20V_25C.lib")


@pytest.mark.parametrize("name, code", [("verilog_cells.lib", 0), ("verilog_garbled.lib", 1)])
def test_command(tmp_path, name, code):
    done = subprocess.run([sys.executable, "-m", "unison.verilog", "--lib", str(CASES / name), "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True)
    print(f"{name}: exit {done.returncode}; {done.stdout.strip()} {done.stderr.strip()}")
    assert done.returncode == code
    assert (tmp_path / "out").exists() == (code == 0)


# Latch

LATCH = CASES / "verilog_latch.lib"


def test_latch_model(tmp_path):
    _, texts = write(tmp_path, LATCH)
    text = texts["ug_dlhq_1"]
    lines = [line.strip() for line in text.splitlines() if "=> " in line]
    print("\n".join(lines))
    assert lines == ["(D => Q) = (1.33, 2.13);", "(posedge GATE => (Q : D)) = (2.93, 3.73);"]
    assert "ug_dlhq_1_iq state (IQ, D, GATE);" in text and "assign Q = IQ;" in text


LATCH_STEPS = [  # D, GATE, Q after the step, one input changing at a time
    (0, 0, "x"), (0, 1, "0"), (1, 1, "1"), (1, 0, "1"), (0, 0, "1"), (0, 1, "0"), (0, 0, "0"), (1, 0, "0"), (1, 1, "1"),
]


@pytest.mark.parametrize("specify", [False, True], ids=["zero delay", "specify"])
def test_latch_follows_and_holds(tmp_path, specify):
    out, _ = write(tmp_path, LATCH)
    steps = "\n".join(f"    D = 1'b{d}; GATE = 1'b{g}; #10 $display(\"STEP %b %b %b\", D, GATE, Q);"
                      for d, g, _ in LATCH_STEPS)
    bench = ("`timescale 1ns/1ps\nmodule bench;\n  reg D, GATE;\n  wire Q;\n  ug_dlhq_1 dut (.Q(Q), .D(D), .GATE(GATE));\n"
             f"  initial begin\n{steps}\n    $finish;\n  end\nendmodule\n")
    rows = re.findall(r"^STEP (\S) (\S) (\S)$", simulate(tmp_path, [out / "ug_dlhq_1.v"], bench, specify), re.M)
    print(rows)
    assert rows == [(str(d), str(g), q) for d, g, q in LATCH_STEPS]


def test_latch_delays(tmp_path):
    # D to Q rises after 1.33 ns; GATE opening onto a new D makes Q fall after 3.73 ns
    out, _ = write(tmp_path, LATCH)
    bench = """`timescale 1ns/1ps
module bench;
  reg D, GATE;
  wire Q;
  ug_dlhq_1 dut (.Q(Q), .D(D), .GATE(GATE));
  initial begin
    D = 1'b0; GATE = 1'b1; #10;
    D = 1'b1; #1.3 $display("D 1.30 %b", Q); #0.05 $display("D 1.35 %b", Q); #10;
    GATE = 1'b0; #10 D = 1'b0; #10;
    GATE = 1'b1; #3.7 $display("GATE 3.70 %b", Q); #0.05 $display("GATE 3.75 %b", Q);
    $finish;
  end
endmodule
"""
    rows = re.findall(r"^(D|GATE) (\S+) (\S)$", simulate(tmp_path, [out / "ug_dlhq_1.v"], bench, specify=True), re.M)
    print(rows)
    assert rows == [("D", "1.30", "0"), ("D", "1.35", "1"), ("GATE", "3.70", "1"), ("GATE", "3.75", "0")]


LATCH_GARBLED = [
    ("latch with clear", 'data_in : "D";', 'data_in : "D";\n      clear : "!GATE";', "latch clear is not written"),
    ("enable not an input", 'enable : "GATE";', 'enable : "G";', "must be two input pins"),
    ("no data", 'data_in : "D";', "", "data_in 'missing'"),
    ("edge arc from the data", 'related_pin : "D";\n        timing_sense : positive_unate;\n        timing_type : combinational;',
     'related_pin : "D";\n        timing_sense : positive_unate;\n        timing_type : rising_edge;', "must come from the enable"),
    ("latch and statetable", "    latch (IQ, IQN) {", '    statetable ("D GATE", "IQ") { table : "H H : - : H"; }\n    latch (IQ, IQN) {',
     "a statetable and a latch group"),
]


@pytest.mark.parametrize("label, old, new, message", LATCH_GARBLED, ids=[case[0] for case in LATCH_GARBLED])
def test_garbled_latch_refused(tmp_path, label, old, new, message):
    path = variant(tmp_path, old, new, text=LATCH.read_text())
    with pytest.raises(LibertyError, match=re.escape(message)) as caught:
        write(tmp_path, path)
    print(f"{label}: {caught.value}")
