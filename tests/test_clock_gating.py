# Clock-gating tests with Yosys and OpenSTA

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from unison import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BANK = CASES / "gated_bank.v"
TOP = "gated_bank"
WIDTH = 8
CORNER = "typ_1p20V_25C"
LIBERTY = ROOT / "views" / "lib" / f"ug_central_{CORNER}.lib"
GATE_CELL = "ug_icg_1"
KIT_GATE_CELL = "sg13g2_lgcp_1"
PERIOD_NS = 10.0
INPUT_DELAY_NS = 2.0

NETLIST_KEYWORDS = ("module", "input", "output", "inout", "wire", "reg", "assign")
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.S)
CONNECTIONS = re.compile(r"\s*(?:\.\w+\s*\([^()]*\)\s*(?:,\s*|$))*")
PIN = re.compile(r"\.(\w+)\s*\(([^()]*)\)")


UNDRAWN = pytest.mark.xfail(strict=True, reason="miss: ug_icg_1 is not drawn, so it is neither extracted nor "
                                                 "characterised and the project's typical Liberty holds no clock gate")


class ToolError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass(frozen=True)
class Mapping:
    netlist: Path
    instances: list
    converted: int


@dataclass(frozen=True)
class Check:
    endpoint: str
    kind: str
    path: str
    check: str
    library_ns: float
    slack_ns: float
    met: bool


# Tools

def kit_liberty():
    return kit.existing(kit.liberty_path(CORNER), "standard-cell Liberty")


def run(command, folder, what):
    if shutil.which(command[0]) is None:
        raise ToolError(f"{command[0]} is not on PATH, so {what} cannot run")
    print(f"{what}: {' '.join(map(str, command))}")
    done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise ToolError(f"{what} exited with {done.returncode}:\n{tail}")
    return done


def synthesise(folder, liberty):
    # Offer the kit's Liberty to clockgate too; its sg13g2_lgcp_1 is dont_use, so the gate must be the project's
    folder.mkdir(parents=True, exist_ok=True)
    libraries = list(dict.fromkeys([str(liberty), str(kit_liberty())]))
    offered = " ".join(f"-liberty {path}" for path in libraries)
    netlist = folder / "mapped.v"
    script = folder / "synth.ys"
    script.write_text("\n".join([
        f"read_verilog {BANK}",
        f"synth -top {TOP}",
        f"clockgate {offered}",
        f"dfflibmap -liberty {kit_liberty()}",
        f"abc -liberty {kit_liberty()}",
        "opt_clean",
        f"write_verilog -noattr {netlist}",
    ]) + "\n")
    log = folder / "yosys.log"
    run(["yosys", "-q", "-l", str(log), "-s", str(script)], folder, "yosys")

    text = log.read_text()
    warnings = [line for line in text.splitlines() if line.startswith("Warning:")]
    if warnings:
        raise ToolError(f"{log}: yosys warned:\n" + "\n".join(warnings[:5]))
    converted = re.findall(r"^Converted (\d+) FFs\.$", text, re.M)
    if len(converted) != 1:
        raise ToolError(f"{log}: {len(converted)} clockgate summaries, expected one")
    return Mapping(netlist, read_netlist(netlist), int(converted[0]))


def read_netlist(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ToolError(f"cannot read {path} ({error.strerror})") from error
    body = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    statements = [statement.strip() for statement in body.split(";")]
    if statements[-1] != "endmodule" or sum(s.startswith("module ") for s in statements) != 1:
        raise ToolError(f"{path}: not one module closed by endmodule")

    instances = []
    for statement in statements[:-1]:
        if not statement or statement.split()[0] in NETLIST_KEYWORDS:
            continue
        match = INSTANCE.fullmatch(statement)
        if not match or not CONNECTIONS.fullmatch(match[3]):
            raise ToolError(f"{path}: cannot read {statement[:80]!r}")
        pins = {pin: net.strip() for pin, net in PIN.findall(match[3])}
        instances.append(Instance(match[1], match[2], pins))
    if not instances:
        raise ToolError(f"{path}: no instances")
    return instances


def time_checks(folder, liberty, netlist, instance):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "checks.tcl"
    pin = f"{instance}/GATE"
    script.write_text("\n".join([
        f"read_liberty {kit_liberty()}",
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        f"create_clock -name clk -period {PERIOD_NS} [get_ports clk]",
        f"set_input_delay {INPUT_DELAY_NS} -clock clk [get_ports {{en rst_n d[*]}}]",
        f"report_checks -to [get_pins {{{pin}}}] -path_delay max -format full -digits 4",
        f"report_checks -to [get_pins {{{pin}}}] -path_delay min -format full -digits 4",
    ]) + "\n")
    done = run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], folder, "sta")
    (folder / "checks.rpt").write_text(done.stdout)
    complaints = re.findall(r"^(?:Warning|Error).*$", done.stdout + done.stderr, re.M)
    if complaints:
        raise ToolError("sta complained:\n" + "\n".join(complaints[:5]))
    return read_checks(done.stdout)


# Timing report

def read_checks(report):
    blocks = re.split(r"^Startpoint: ", report, flags=re.M)
    if blocks[0].strip():
        raise ToolError(f"sta printed {blocks[0].strip()[:200]!r} where a path was expected")
    if len(blocks) == 1:
        raise ToolError("sta reported no path")

    checks = []
    for block in blocks[1:]:
        endpoint = re.findall(r"^Endpoint: (\S+) \((.+)\)$", block, re.M)
        path = re.findall(r"^Path Type: (\S+)$", block, re.M)
        library = re.findall(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+library (\w+) time$", block, re.M)
        slack = re.findall(r"^\s*(\S+)\s+slack \((\w+)\)$", block, re.M)
        if len(endpoint) != 1 or len(path) != 1 or len(library) != 1 or len(slack) != 1:
            raise ToolError(f"cannot read the path from {block.splitlines()[0]!r}: {len(endpoint)} endpoints, "
                            f"{len(path)} path types, {len(library)} library times, {len(slack)} slacks")
        try:
            slack_ns = float(slack[0][0])
        except ValueError:
            raise ToolError(f"slack {slack[0][0]!r} is not a number") from None
        met = slack[0][1]
        if (path[0], library[0][1]) not in (("max", "setup"), ("min", "hold")) or met not in ("MET", "VIOLATED") \
                or (met == "MET") != (slack_ns >= 0):
            raise ToolError(f"cannot read a {path[0]} path with a library {library[0][1]} time and slack "
                            f"{slack_ns} ({met})")
        checks.append(Check(endpoint[0][0], endpoint[0][1], path[0], library[0][1], -float(library[0][0]),
                            slack_ns, met == "MET"))
    return checks


# Libraries

def without_gating(tmp_path):
    # Drop the attribute from ug_icg_1 alone, so the group stays and only its clock-gating role goes
    text = LIBERTY.read_text()
    assert f"cell ({GATE_CELL})" in text, f"{LIBERTY}: no {GATE_CELL} group"
    start = text.index(f"cell ({GATE_CELL})")
    end = text.index("\n  cell (", start) if "\n  cell (" in text[start:] else len(text)
    group = text[start:end]
    lines = [line for line in group.splitlines(keepends=True) if "clock_gating_integrated_cell" in line]
    assert len(lines) == 1, f"{LIBERTY}: {GATE_CELL} states clock_gating_integrated_cell {len(lines)} times"
    path = tmp_path / LIBERTY.name
    path.write_text(text[:start] + group.replace(lines[0], "") + text[end:])
    return path


def gates(mapping):
    return [instance for instance in mapping.instances if instance.cell == GATE_CELL]


def clocked(mapping, net):
    return [instance for instance in mapping.instances if instance.pins.get("CLK") == net]


# Yosys clockgate

@UNDRAWN
def test_enable_mapped_onto_clock_gate(tmp_path):
    mapping = synthesise(tmp_path / "yosys", LIBERTY)
    print(f"{mapping.converted} flip-flops converted; cells "
          f"{sorted({instance.cell for instance in mapping.instances})}")
    assert mapping.converted == WIDTH

    found = gates(mapping)
    assert len(found) == 1, f"{len(found)} {GATE_CELL} instances"
    gate = found[0]
    print(f"{gate.name}: {gate.pins}")
    assert (gate.pins.get("CLK"), gate.pins.get("GATE")) == ("clk", "en")

    # Check that GCLK clocks every flop and the enable reaches nothing else
    flops = clocked(mapping, gate.pins.get("GCLK"))
    print(f"GCLK clocks {len(flops)} flip-flops: {sorted({flop.cell for flop in flops})}")
    assert len(flops) == WIDTH
    assert all(flop.cell.startswith("sg13g2_df") for flop in flops)
    assert sorted(flop.pins.get("D") for flop in flops) == sorted(f"d[{bit}]" for bit in range(WIDTH))
    assert sorted(flop.pins.get("Q") for flop in flops) == sorted(f"q[{bit}]" for bit in range(WIDTH))
    assert clocked(mapping, "clk") == [gate]
    assert [instance for instance in mapping.instances if "en" in instance.pins.values()] == [gate]


@UNDRAWN
def test_no_gating_cell_maps_none(tmp_path):
    mapping = synthesise(tmp_path / "yosys", without_gating(tmp_path))
    cells = sorted({instance.cell for instance in mapping.instances})
    print(f"without the attribute: {mapping.converted} flip-flops converted; cells {cells}")
    assert mapping.converted == 0
    assert GATE_CELL not in cells and KIT_GATE_CELL not in cells
    assert len(clocked(mapping, "clk")) == WIDTH


# OpenSTA clock-gating checks

@UNDRAWN
def test_gating_checks_reported(tmp_path):
    mapping = synthesise(tmp_path / "yosys", LIBERTY)
    found = gates(mapping)
    assert len(found) == 1, f"{len(found)} {GATE_CELL} instances"
    checks = time_checks(tmp_path / "sta", LIBERTY, mapping.netlist, found[0].name)
    for check in checks:
        print(f"{check.endpoint} ({check.kind}), {check.path}: library {check.check} time {check.library_ns} ns, "
              f"slack {check.slack_ns} ns")
    assert sorted((check.path, check.check) for check in checks) == [("max", "setup"), ("min", "hold")]
    for check in checks:
        assert check.endpoint == found[0].name
        assert check.kind == "rising clock gating-check end-point clocked by clk"
        assert check.met


# Refused inputs

def garbled(tmp_path):
    # Cut the project's library inside its second cell
    path = tmp_path / "garbled.lib"
    text = LIBERTY.read_text()
    path.write_text(text[:text.index("cell (", text.index("cell (") + 1) + 20])
    return path


@pytest.mark.parametrize("case, message", [
    ("missing", r"absent\.lib' not found"),
    ("garbled", r"Syntax error in liberty file"),
])
def test_yosys_refuses_liberty(tmp_path, case, message):
    liberty = tmp_path / "absent.lib" if case == "missing" else garbled(tmp_path)
    with pytest.raises(ToolError, match=message) as caught:
        synthesise(tmp_path / "yosys", liberty)
    print(f"{case}: {caught.value}")


@pytest.mark.parametrize("case, message", [
    ("missing", r"cannot read file .*absent\.lib"),
    ("garbled", r"garbled\.lib line \d+, syntax error"),
])
def test_sta_refuses_liberty(tmp_path, case, message):
    # Map with the kit's Liberty alone, so the netlist is sound whatever the project's library holds
    mapping = synthesise(tmp_path / "yosys", kit_liberty())
    liberty = tmp_path / "absent.lib" if case == "missing" else garbled(tmp_path)
    with pytest.raises(ToolError, match=message) as caught:
        time_checks(tmp_path / "sta", liberty, mapping.netlist, "_1_")
    print(f"{case}: {caught.value}")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="yosys is not on PATH"):
        synthesise(tmp_path / "yosys", LIBERTY)
    print("yosys missing from PATH refused")


def test_crashed_tool_fails(tmp_path, monkeypatch):
    # Stand in for sta with a script that kills itself
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "sta").write_text("#!/bin/sh\nkill -SEGV $$\n")
    (tools / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(ToolError, match="sta exited with -11") as caught:
        time_checks(tmp_path / "sta", LIBERTY, BANK, "_1_")
    print(caught.value)


# Netlist and report readers

MAPPED = """/* Generated by Yosys */
module gated_bank(clk, en, d, q);
  input clk;
  wire _0_;
  ug_icg_1 _1_ (
    .CLK(clk),
    .GATE(en),
    .GCLK(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(_0_),
    .D(d[0]),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
endmodule
"""


def test_netlist_read(tmp_path):
    path = tmp_path / "mapped.v"
    path.write_text(MAPPED)
    instances = read_netlist(path)
    print(instances)
    assert instances == [Instance("ug_icg_1", "_1_", {"CLK": "clk", "GATE": "en", "GCLK": "_0_"}),
                         Instance("sg13g2_dfrbpq_1", "_2_", {"CLK": "_0_", "D": "d[0]", "Q": "q[0]", "RESET_B": "rst_n"})]


@pytest.mark.parametrize("label, old, new, message", [
    ("no endmodule", "endmodule", "", "not one module"),
    ("stray text", "  wire _0_;", "  wire _0_;\n  garbage", "cannot read"),
    ("unclosed pin", ".GATE(en),", ".GATE(en,", "cannot read"),
    ("positional pins", ".CLK(clk),\n    .GATE(en),\n    .GCLK(_0_)", "clk, en, _0_", "cannot read"),
])
def test_garbled_netlist_refused(tmp_path, label, old, new, message):
    path = tmp_path / "mapped.v"
    path.write_text(MAPPED.replace(old, new))
    with pytest.raises(ToolError, match=message) as caught:
        read_netlist(path)
    print(f"{label}: {caught.value}")


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(ToolError, match="cannot read"):
        read_netlist(tmp_path / "absent.v")
    print("missing netlist refused")


REPORT = """Startpoint: en (input port clocked by clk)
Endpoint: _1_ (rising clock gating-check end-point clocked by clk)
Path Group: clk
Path Type: max

            10.0000 ^ _1_/CLK (ug_icg_1)
  -0.0594    9.9406   library setup time
             9.9406   data required time
-------------------------------------------------------------
             7.9406   slack (MET)


Startpoint: en (input port clocked by clk)
Endpoint: _1_ (rising clock gating-check end-point clocked by clk)
Path Group: clk
Path Type: min

             0.0000 ^ _1_/CLK (ug_icg_1)
  -0.0363   -0.0363   library hold time
            -0.0363   data required time
-------------------------------------------------------------
             2.0363   slack (MET)
"""


def test_report_read():
    checks = read_checks(REPORT)
    print(checks)
    assert [(check.path, check.check, check.library_ns, check.slack_ns, check.met) for check in checks] == \
        [("max", "setup", 0.0594, 7.9406, True), ("min", "hold", 0.0363, 2.0363, True)]


@pytest.mark.parametrize("label, old, new, message", [
    ("empty", REPORT, "", "no path"),
    ("no paths", REPORT, "No paths found.\n", "printed 'No paths found.'"),
    ("warning first", "Startpoint: en", "Warning: _1_/GATE not found\nStartpoint: en", "printed 'Warning"),
    ("no slack", "             2.0363   slack (MET)\n", "", "0 slacks"),
    ("slack not a number", "7.9406   slack (MET)", "7.94x6   slack (MET)", "is not a number"),
    ("met with negative slack", "7.9406   slack (MET)", "-7.9406   slack (MET)", "slack -7.9406 (MET)"),
    ("no library time", "  -0.0594    9.9406   library setup time\n", "", "0 library times"),
    ("setup on a min path", "Path Type: max", "Path Type: min", "a min path with a library setup time"),
])
def test_garbled_report_refused(label, old, new, message):
    with pytest.raises(ToolError, match=re.escape(message)) as caught:
        read_checks(REPORT.replace(old, new, 1))
    print(f"{label}: {caught.value}")
