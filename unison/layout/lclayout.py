# lclayout back end

import argparse
import os
import signal
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..formats import spice
from ..lclayout_tech import TechError, derive, render, rule_values
from ..template import ROOT, TemplateError, load_template
from .lclayout_finish import LayoutInputError, compare_geometry, finish_layout

VENV = ROOT / ".venv-lclayout"

# Counts that bound lclayout's search
PLACEMENT_CANDIDATES = 4
ROUTING_ITERATIONS = 100
HASH_SEED = "0"

# A hang guard only, far above any count-bounded run
WALL_LIMIT_S = 1800

REASON_ERROR = "lclayout raised an error"
REASON_COUNTS = "no placement or routing within the counts"
REASON_LVS = "lclayout reported an LVS mismatch"
REASON_DIFFERENT = "two runs gave different layouts"
REASON_INPUT = "netlist outside the template"
REASON_PINS = "pins do not match the CDL ports"
REASON_TECH = "no technology file"

LVS_MARKS = ("LVS check failed", "not found in reference netlist")
COUNT_MARKS = ("Out of placement candidates", "Tried all placement candidates",
               "Failed to create layout", "reached maximum iterations")

SUPPLY, GROUND = kit.RAILS
LCLAYOUT_MODELS = {"nmos": "NMOS", "pmos": "PMOS"}


@dataclass
class Run:
    index: int
    returncode: int | None = None
    wall_s: float = 0.0
    cpu_s: float = 0.0
    gds: Path | None = None
    log: Path | None = None
    reason: str = ""
    detail: str = ""


@dataclass
class LayoutResult:
    cell: str
    accepted: bool
    reason: str = ""
    detail: str = ""
    gds: Path | None = None
    width_sites: int | None = None
    runs: list = field(default_factory=list)

    def verdict(self):
        if self.accepted:
            return f"{self.cell}: accepted, {self.width_sites} sites, {self.gds}"
        text = f"{self.cell}: not accepted, {self.reason}"
        return f"{text} ({self.detail})" if self.detail else text


# Netlist for lclayout

@dataclass
class CellNetlist:
    name: str
    ports: list
    devices: list


def read_cell_netlist(cdl_path, cell_name):
    try:
        subcircuit = spice.read(cdl_path).only()
        devices = subcircuit.transistors()
    except spice.SpiceError as error:
        raise LayoutInputError(str(error)) from error
    if subcircuit.name != cell_name:
        raise LayoutInputError(f"{cdl_path}: holds {subcircuit.name}, not {cell_name}")
    names = {device.name for device in devices}
    others = [element.name for element in subcircuit.elements if element.name not in names]
    if others:
        raise LayoutInputError(f"{cdl_path}: {cell_name} holds {', '.join(others)}, which are not transistors")
    if not devices:
        raise LayoutInputError(f"{cdl_path}: {cell_name} has no devices")
    for rail in (SUPPLY, GROUND):
        if rail not in subcircuit.ports:
            raise LayoutInputError(f"{cdl_path}: {cell_name} has no {rail} port")
    return CellNetlist(subcircuit.name, subcircuit.ports, devices)


def check_devices(netlist, limits):
    problems = []
    for device in netlist.devices:
        if device.width_um is None or device.length_um is None:
            problems.append(f"{device.name} has no w or l")
            continue
        if device.multiplier != 1:
            problems.append(f"{device.name} m={device.multiplier}, lclayout draws one device per line")
        width = round(device.width_um * 1000)
        length = round(device.length_um * 1000)
        largest = limits["nmos_max"] if device.kind == "nmos" else limits["pmos_max"]
        if length != limits["gate_length"]:
            problems.append(f"{device.name} l={length} nm, lclayout draws every gate at "
                            f"{limits['gate_length']} nm")
        if width < limits["least_width"] or width > largest:
            problems.append(f"{device.name} w={width} nm outside {limits['least_width']} to {largest} nm "
                            f"of its row")
    return problems


def lclayout_netlist_text(netlist):
    # lclayout takes a model whose name starts with n for NMOS, so sg13_lv_nmos would
    # come out as PMOS; its own LVS then needs the same names on both sides.
    lines = [f"* lclayout input written by unison.layout.lclayout for {netlist.name}",
             f".SUBCKT {netlist.name} {' '.join(netlist.ports)}"]
    for d in netlist.devices:
        lines.append(f"{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {LCLAYOUT_MODELS[d.kind]} "
                     f"W={d.width_um:.4f}u L={d.length_um:.4f}u")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


# One lclayout process

# Turn off address randomisation, then become lclayout. Under Python 3.11 hash(None) follows
# the interpreter's load address, and lclayout's placer dedups transistors through sets whose
# hashes include None, so its placement changed from process to process.
FIXED_ADDRESS_LAUNCHER = """
import ctypes, os, sys
libc = ctypes.CDLL(None, use_errno=True)
current = libc.personality(0xFFFFFFFF)
if current == -1 or libc.personality(current | 0x0040000) == -1:
    sys.exit("personality(ADDR_NO_RANDOMIZE) failed, errno %d" % ctypes.get_errno())
os.execv(sys.argv[1], sys.argv[1:])
"""


def classify(returncode, log_text, gds_exists):
    error_lines = [line for line in log_text.splitlines() if " ERROR: " in line]
    if returncode == 0 and gds_exists and not error_lines:
        return "", ""
    if any(mark in log_text for mark in LVS_MARKS):
        return REASON_LVS, "see the run log"
    if any(mark in log_text for mark in COUNT_MARKS):
        return REASON_COUNTS, f"{PLACEMENT_CANDIDATES} placements, {ROUTING_ITERATIONS} routing iterations"
    if error_lines:
        return REASON_ERROR, error_lines[0].split(" ERROR: ", 1)[1].strip()
    lines = [line for line in log_text.strip().splitlines() if line.strip()]
    last = lines[-1].strip() if lines else "no output"
    if returncode == 0:
        return REASON_ERROR, f"exit 0 without a GDS ({last})"
    return REASON_ERROR, f"exit {returncode}: {last}"


def run_once(index, cell_name, netlist_path, tech_path, work_dir, venv=VENV, wall_limit=WALL_LIMIT_S):
    run = Run(index)
    run_dir = Path(work_dir) / f"run{index}"
    run_dir.mkdir(parents=True, exist_ok=True)
    run.log = run_dir / "lclayout.log"
    executable = Path(venv) / "bin" / "lclayout"
    if not executable.is_file():
        run.reason = REASON_ERROR
        run.detail = f"{executable} missing, install it from tech/lclayout-requirements.txt"
        return run

    command = [sys.executable, "-c", FIXED_ADDRESS_LAUNCHER,
               str(executable), "--cell", cell_name, "--netlist", str(netlist_path),
               "--tech", str(tech_path), "--output-dir", str(run_dir), "--placer", "meta",
               "--signal-router", "dijkstra",
               "--place-max-candidates", str(PLACEMENT_CANDIDATES),
               "--route-max-iter", str(ROUTING_ITERATIONS)]
    environment = dict(os.environ, PYTHONHASHSEED=HASH_SEED, PYTHONNOUSERSITE="1",
                       OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    environment.pop("PYTHONPATH", None)

    # run and reap the child directly, to get its own CPU time
    start = time.monotonic()
    timed_out = False
    with open(run.log, "w") as log:
        try:
            process = subprocess.Popen(command, cwd=run_dir, env=environment, stdin=subprocess.DEVNULL,
                                       stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        except (OSError, subprocess.SubprocessError) as error:
            run.reason, run.detail = REASON_ERROR, f"cannot start lclayout ({error})"
            return run
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - start > wall_limit:
                timed_out = True
                os.killpg(process.pid, signal.SIGKILL)
                pid, status, usage = os.wait4(process.pid, 0)
                break
            time.sleep(0.05)
    process.returncode = os.waitstatus_to_exitcode(status)
    run.returncode = process.returncode
    run.wall_s = time.monotonic() - start
    run.cpu_s = usage.ru_utime + usage.ru_stime

    gds = run_dir / f"{cell_name}.gds"
    if timed_out:
        run.reason, run.detail = REASON_ERROR, f"no result within the {wall_limit} s hang guard"
        return run
    run.reason, run.detail = classify(run.returncode, run.log.read_text(errors="replace"), gds.is_file())
    if not run.reason:
        run.gds = gds
    return run


# Driver

def draw(cell_name, cdl_path, out_dir, runs=2, venv=VENV, template=None, work_dir=None,
         wall_limit=WALL_LIMIT_S, progress=print):
    if runs < 2:
        raise ValueError("acceptance needs at least two runs")
    result = LayoutResult(cell_name, False)

    # read the inputs
    try:
        template = template if template is not None else load_template()
        netlist = read_cell_netlist(cdl_path, cell_name)
        rules = rule_values()
        limits = derive(template, rules)
    except LayoutInputError as error:
        result.reason, result.detail = REASON_INPUT, str(error)
        return result
    except (TemplateError, TechError) as error:
        result.reason, result.detail = REASON_TECH, str(error)
        return result
    problems = check_devices(netlist, limits)
    if problems:
        result.reason, result.detail = REASON_INPUT, "; ".join(problems)
        return result

    with tempfile.TemporaryDirectory(prefix=f"lclayout-{cell_name}-") as scratch:
        work = Path(work_dir) if work_dir is not None else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        netlist_path = work / f"{cell_name}.sp"
        netlist_path.write_text(lclayout_netlist_text(netlist))

        # Render the technology file afresh, the same text as tech/lclayout_sg13g2.py whenever
        # that file is current, so that a draw never rewrites a file of the repository.
        tech_path = work / "lclayout_tech.py"
        tech_path.write_text(render(template, rules))

        # run lclayout in separate processes side by side
        progress(f"{cell_name}: {runs} lclayout runs")
        with ThreadPoolExecutor(max_workers=runs) as pool:
            futures = [pool.submit(run_once, index + 1, cell_name, netlist_path, tech_path, work,
                                   venv, wall_limit) for index in range(runs)]
            result.runs = [future.result() for future in futures]
        for run in result.runs:
            state = run.reason or "done"
            progress(f"{cell_name}: run {run.index} {state}, {run.wall_s:.1f} s wall, {run.cpu_s:.1f} s CPU")
        _save_logs(result.runs, Path(out_dir) / f"{cell_name}.lclayout.log")

        failed = next((run for run in result.runs if run.reason), None)
        if failed:
            result.reason, result.detail = failed.reason, f"run {failed.index}: {failed.detail}"
            return result

        # accept only one geometry from every run
        for run in result.runs[1:]:
            differences = compare_geometry(result.runs[0].gds, run.gds)
            if differences:
                result.reason = REASON_DIFFERENT
                result.detail = f"run 1 against run {run.index}: " + "; ".join(differences[:3])
                return result

        out_path = Path(out_dir) / f"{cell_name}.gds"
        try:
            width, problems = finish_layout(result.runs[0].gds, out_path, cell_name, netlist.ports,
                                            template, rules)
        except LayoutInputError as error:
            result.reason, result.detail = REASON_ERROR, str(error)
            return result
        if problems:
            result.reason, result.detail = REASON_PINS, "; ".join(problems)
            return result

    result.accepted = True
    result.gds = out_path
    result.width_sites = width // round(template["site"]["width_um"] * 1000)
    return result


def _save_logs(runs, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    parts = []
    for run in runs:
        text = run.log.read_text(errors="replace") if run.log and run.log.is_file() else ""
        parts.append(f"=== run {run.index}: exit {run.returncode}, {run.reason or 'done'} {run.detail}\n{text}")
    path.write_text("\n".join(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m unison.layout.lclayout",
                                     description="Draw one cell with lclayout and accept it only "
                                                 "when every run gives the same geometry.")
    parser.add_argument("cell")
    parser.add_argument("cdl", type=Path)
    parser.add_argument("out_dir", type=Path)
    parser.add_argument("--runs", type=int, default=2)
    args = parser.parse_args(argv)

    result = draw(args.cell, args.cdl, args.out_dir, runs=args.runs)
    print(result.verdict())
    return 0 if result.accepted else 1


if __name__ == "__main__":
    sys.exit(main())
