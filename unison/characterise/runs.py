# Characterisation runs

import os
import shutil
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from ..formats import lef
from ..prs import ROOT, SourceError, parse_file
from . import FAILURES, CharacteriseError, decks, figures, liberty, search, spice
from .decks import Corner
from .logic import load

CONFIG = Path("signoff") / "central.toml"
RUN_ROOT = Path("build") / "characterise"
LIB_ROOT = Path("build") / "views" / "lib"
EXTRACTED = Path("build") / "extracted"
LEF_ROOT = Path("build") / "views" / "lef"

# Searches of a latch or a clock gate: setup and hold of the data rising (1) and falling (0), and the
# enable's pulse width at each level it is searched (a latch's open level, both levels of a clock gate)
SEARCHES = (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0))

# First bracket of a setup or hold search, around the kit's own latch figures (-0.54 to 0.56 ns at the
# slow corner), and the margin of a pulse width bracket over the full ramp of its slew
FIRST_BRACKET_NS = (-1.0, 1.0)
PULSE_MARGIN_NS = 1.0


@dataclass(frozen=True)
class Job:
    cell: str
    corner: Corner
    kind: str
    index: int
    root: str

    # Cell whose rules give the function, when the netlist is another cell's with the same ports
    rules: str = ""
    runs: str = str(RUN_ROOT)

    # Netlist file in place of the extracted one, and the setup or hold entries to search when not all
    netlist: str = ""
    entries: tuple = ()

    @property
    def label(self):
        if self.kind == "row":
            return f"row{self.index}"
        if self.kind in decks.KINDS:
            return f"{self.kind}_{'rise' if self.index else 'fall'}"
        if self.kind == "pulse":
            return f"pulse_{'high' if self.index else 'low'}"
        return self.kind


# Configuration

def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: cannot read ({error})") from error


def load_config(path=CONFIG, root=ROOT):
    # Take the listed cells from the configuration and the corners from the limits it includes
    root = Path(root)
    config = read_toml(root / path)
    if not isinstance(config.get("include"), str):
        raise CharacteriseError(f"{path}: no included limits file")
    limits = read_toml(root / config["include"])
    try:
        corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                   for entry in limits["corner"]]
        cells = list(config["library"]["cells"])
    except (KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path}: corners or [library] cells missing ({error})") from error
    if not corners or not cells:
        raise CharacteriseError(f"{path}: no corners or no cells")
    return cells, corners


def with_logic(names, root=ROOT):
    # Split the listed cells into those with logic and those left out, with the reason
    kept, left = [], []
    for name in names:
        path = Path(root) / "cells" / f"{name}.prs"
        if not path.is_file():
            left.append((name, f"no cell source cells/{name}.prs"))
            continue
        try:
            cell = parse_file(path)
        except SourceError as error:
            raise CharacteriseError(str(error)) from error
        if cell.layout == "none":
            left.append((name, f"not drawn, so not extracted ({cell.layout_reason})"))
        elif cell.outputs:
            kept.append(name)
        else:
            left.append((name, f"kind {cell.kind}, no logic"))
    return kept, left


def read_area(path, cell):
    if not Path(path).is_file():
        raise CharacteriseError(f"{path}: no LEF; run make cells")
    return lef.macro(path, cell).area_um2


# One run

def work(job):
    try:
        return job, *simulate(job)
    except (*FAILURES, SourceError) as error:
        raise CharacteriseError(f"{job.cell} {job.corner.name} {job.label}: {error}") from None


def simulate(job):
    root = Path(job.root)
    logic = load(job.rules or job.cell, root).named(job.cell)
    source = job.netlist or f"{EXTRACTED}/{job.cell}.spice"
    netlist = decks.netlist_text(root / source, job.cell)
    ports = decks.subcircuit_ports(netlist, job.cell, source)
    folder = root / job.runs / job.corner.name / job.cell
    vdd = job.corner.vdd

    if job.kind == "row":
        deck = decks.row_deck(logic, job.corner, ports, job.index)
        values, cpu = spice.run(deck, folder / deck.name, netlist, job.cell)
        return figures.row_entries(logic, vdd, deck, values, str(folder / deck.name)), cpu

    if job.kind in decks.KINDS:
        return closing_search(logic, job, ports, netlist, folder, list(job.entries) or None)

    if job.kind == "pulse":
        return pulse_search(logic, job, ports, netlist, folder)

    if job.kind == "capacitance":
        deck = decks.capacitance_deck(logic, job.corner, ports)
        values, cpu = spice.run(deck, folder / deck.name, netlist, job.cell)
        return figures.input_charges(logic, vdd, deck, values, str(folder / deck.name)), cpu

    # Walk each copy into its state, then start the operating point from the nodes it left
    walk = decks.state_deck(logic, job.corner, ports)
    _, first = spice.run(walk, folder / walk.name, netlist, job.cell)
    nodes = folder / walk.name / decks.NODES
    try:
        text = nodes.read_text()
    except OSError as error:
        raise CharacteriseError(f"{nodes}: ngspice wrote no node voltages ({error.strerror})") from error
    outputs = [f"{logic.output.lower()}{k}" for k in range(len(logic.states))]
    deck = decks.leakage_deck(logic, job.corner, ports, decks.nodesets(text, outputs, str(nodes)))
    values, second = spice.run(deck, folder / deck.name, netlist, job.cell)
    return figures.leakage(logic, vdd, deck, values, str(folder / deck.name)), first + second


# Constraint searches

class Prober:
    """Run each step of a search, one transient for each part of its points, in a folder of its own.
    A part holds the points judged against one reference copy, since a deck of many copies costs more
    than its parts run apart: every copy is solved at every time step of the others' edges."""

    def __init__(self, job, netlist, folder, write, judge, part=lambda key: 0):
        self.job, self.netlist, self.folder = job, netlist, folder
        self.write, self.judge, self.part = write, judge, part
        self.step, self.cpu, self.cleared = 0, 0.0, set()

    def __call__(self, points):
        parts = {}
        for at, point in enumerate(points):
            parts.setdefault(self.part(point[0]), []).append(at)
        verdicts = [None] * len(points)
        for name, ats in sorted(parts.items()):
            deck = self.write([points[at] for at in ats])
            where = self.folder / deck.name / f"step{self.step:02d}" / f"part{name}"
            if deck.name not in self.cleared:
                shutil.rmtree(self.folder / deck.name, ignore_errors=True)
                self.cleared.add(deck.name)
            values, cpu = spice.run(deck, where, self.netlist, self.job.cell, deck.optional)
            self.cpu += cpu
            found = self.judge(deck, values, str(where))
            if len(found) != len(ats):
                raise CharacteriseError(f"{where}: {len(found)} verdicts for {len(ats)} points")
            for at, verdict in zip(ats, found):
                verdicts[at] = verdict
        self.step += 1
        return verdicts


def closing_search(logic, job, ports, netlist, folder, keys=None, first=FIRST_BRACKET_NS, load=None, models=None):
    # Search every entry of one setup or hold table at once, data slew by clock slew
    corner, rising = job.corner, job.index == 1
    count = len(decks.grid_slews_ns(corner))
    keys = keys or [(data, clock) for data in range(count) for clock in range(count)]
    prober = Prober(job, netlist, folder,
                    lambda points: decks.closing_deck(logic, corner, ports, job.kind, rising, points, load, models),
                    lambda deck, values, where: figures.closing_verdicts(logic, corner.vdd, deck, values, job.kind,
                                                                         where),
                    decks.reference_of(logic))
    found, steps = search.search(prober, keys, lambda key: first, job.label)
    table = [[found.get((data, clock)) for clock in range(count)] for data in range(count)]
    return figures.Searched(table, steps), prober.cpu


def pulse_search(logic, job, ports, netlist, folder, enables=None, load=None, models=None):
    # Search the narrowest pulse that writes each value, or that a clock gate passes, at each slew of the enable
    corner, levels, gate = job.corner, decks.thresholds(job.corner), logic.clock_gate()
    slews = decks.constraint_slews_ns(corner)
    enables = range(len(slews)) if enables is None else enables

    def judge(deck, values, where):
        if gate:
            return figures.gate_pulse_verdicts(corner.vdd, deck, values, job.index, where)
        return figures.pulse_verdicts(corner.vdd, deck, values, where)

    prober = Prober(job, netlist, folder,
                    lambda points: decks.pulse_deck(logic, corner, ports, points, job.index, load, models),
                    judge, lambda key: key[0])
    values = (1,) if gate and job.index else (1, 0)
    keys = [(enable, value) for enable in enables for value in values]
    found, steps = search.search(prober, keys,
                                 lambda key: (0.0, levels.ramp_ns(slews[key[0]]) + PULSE_MARGIN_NS), job.label)
    widths = [figures.widest([found[(enable, value)] for value in values]) for enable in enables]
    return figures.Searched(widths, steps), prober.cpu


def searches(logic):
    # Constraint searches of a cell: none for a cell without a latch
    latch = logic.closing()
    if latch is None:
        return []
    levels = (1, 0) if logic.clock_gate() else (latch.active,)
    return list(SEARCHES) + [("pulse", level) for level in levels]


# All runs

def jobs_for(cells, corners, root=ROOT):
    # Reading the kit's Liberty here also leaves it cached for the forked workers
    constrained = {cell: searches(load(cell, root)) for cell in cells}
    return [Job(cell, corner, kind, index, str(root)) for corner in corners for cell in cells
            for kind, index in [("row", i) for i in range(len(decks.slews_ns(corner)))]
            + [("capacitance", 0), ("leakage", 0)] + constrained[cell]]


def characterise(cells, corners, root=ROOT, workers=None):
    root = Path(root)
    jobs = jobs_for(cells, corners, root)
    workers = min(workers or os.cpu_count() or 1, len(jobs))
    print(f"characterise: {len(jobs)} jobs, {len(cells)} cells at {len(corners)} corners, {workers} workers", flush=True)

    # Remove the old fragments first, so that a failed run leaves the assembler nothing stale
    for corner in corners:
        for cell in cells:
            (root / LIB_ROOT / corner.name / f"{cell}.lib").unlink(missing_ok=True)

    # run the pool
    results = run_jobs(jobs, workers)

    # write a fragment for each cell and corner
    written = []
    for corner in corners:
        for cell in cells:
            found = gather(results, cell, corner)
            area = read_area(root / LEF_ROOT / f"{cell}.lef", cell)
            path = root / LIB_ROOT / corner.name / f"{cell}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty.fragment(load(cell, root), corner, found, area))
            written.append((cell, corner.name, found.cpu, path))
            print(f"wrote {path.relative_to(root)}", flush=True)
    return written


def run_jobs(jobs, workers):
    results, failures = {}, []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(work, job) for job in jobs]
        for future in as_completed(futures):
            try:
                job, result, cpu = future.result()
            except CharacteriseError as error:
                failures.append(str(error))
                print(f"  error: {error}", flush=True)
                continue
            steps = f", {result.steps} steps" if isinstance(result, figures.Searched) else ""
            print(f"  {job.cell} {job.corner.name} {job.label}: {cpu:.1f} CPU-s{steps}", flush=True)
            results[(job.cell, job.corner.name, job.kind, job.index)] = (result, cpu)
    if failures:
        raise CharacteriseError(f"{len(failures)} of {len(jobs)} jobs failed; first: {failures[0]}")
    return results


def gather(results, cell, corner):
    # Collect one cell's figures at one corner from the finished jobs
    found = figures.Figures(cell, corner.name)
    rows = {}
    for (name, corner_name, kind, index), (result, cpu) in results.items():
        if (name, corner_name) != (cell, corner.name):
            continue
        found.cpu += cpu
        if kind == "row":
            rows[index] = result
        elif kind in decks.KINDS:
            found.constraints[(kind, index)] = result.table
        elif kind == "pulse":
            found.pulse[index] = result.table
        elif kind == "capacitance":
            found.capacitance = result
        else:
            found.leakage = result
    found.tables = figures.merge_rows(rows)
    return found

