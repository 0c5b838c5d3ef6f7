# lclayout coverage study

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from unison import kit, layers
from unison.layout import lclayout
from unison.lef import LefError, write_lef, write_site_lef
from unison.prs import KINDS, SourceError, parse_file
from unison.template import ROOT, TemplateError, load_template

GENERATOR = "unison.lclayout_study"
COMMAND = "make lclayout-study"

CELLS = ROOT / "cells"
CDL_DIR = ROOT / "build" / "views" / "cdl"
KLAYOUT_GDS = ROOT / "build" / "gds"
KLAYOUT_LEF = ROOT / "build" / "views" / "lef"
GDS_DIR = ROOT / "build" / "lclayout" / "gds"
LEF_DIR = ROOT / "build" / "lclayout" / "lef"
SITE_LEF = "ug_site.lef"
REPORT = ROOT / "reports" / "lclayout_study.md"

CONFIG = "signoff/central.toml"
VARIANT = "-lclayout"
CHECKS = ("drc", "abutment", "lvs", "lef", "original")
TABLE_CHECKS = ("drc", "lvs", "lef")
SIGNOFF_COMMAND = ["signoff", "run", CONFIG,
                   "-D", "gds=build/lclayout/gds", "-D", "lef=build/lclayout/lef",
                   "-D", f"variant={VARIANT}", "--only", ",".join(CHECKS)]
SIGNOFF_REPORT = ROOT / "build" / "signoff" / f"central{VARIANT}" / "report.json"

LEAST_LANDINGS = 2

# Log lines of one lclayout run
PLACED_MARK = "Cell placement:"
ROUTED_MARK = "Routing successful."
RUN_MARK = "=== run "


class StudyError(Exception):
    pass


class ReportError(Exception):
    pass


class LandingError(Exception):
    pass


@dataclass
class Row:
    cell: str
    tried: bool
    placed: str = "not tried"
    routed: str = "not tried"
    repeatable: str = "not tried"
    accepted: bool = False
    checks: dict = field(default_factory=dict)
    landings: dict | None = None
    landing_problem: str = ""
    reasons: list = field(default_factory=list)

    @property
    def clean(self):
        return (self.tried and self.accepted and self.repeatable == "yes"
                and all(self.checks.get(check, ("missing", ""))[0] == "pass" for check in TABLE_CHECKS))

    @property
    def accessible(self):
        return (self.landings is not None and not self.landing_problem
                and all(count >= LEAST_LANDINGS for count in self.landings.values()))


# Signoff report

def read_report(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from error
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: not JSON ({error})") from error

    # check the shape before any cell is judged from it
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict):
        raise ReportError(f"{path}: no table of checks")
    for name, check in data["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("items"), list):
            raise ReportError(f"{path}: check {name} has no list of items")
        for item in check["items"]:
            if not (isinstance(item, dict) and isinstance(item.get("name"), str)
                    and isinstance(item.get("status"), str)):
                raise ReportError(f"{path}: check {name} holds an item without name and status")
    return data


def cell_items(report, check, cell):
    items = report["checks"].get(check, {}).get("items", [])
    return [item for item in items if item["name"] == cell or item["name"].startswith(f"{cell}/")]


def cell_verdict(report, check, cell):
    items = cell_items(report, check, cell)
    if not items:
        return "missing", f"{check} has no item for {cell}"
    failed = [item for item in items if item["status"] != "pass"]
    if not failed:
        return "pass", ""
    first = failed[0]
    return first["status"], f"{first['name']}: {first.get('text', '')}".strip()


# Via1 landings

def landing_boxes(x, y):
    # Enclose Via1 by V1.c on every side and by the V1.c1 endcap on one pair of opposite sides
    rules = kit.rules()
    half = rules.nm("V1_a") // 2
    side = half + rules.nm("V1_c")
    end = half + rules.nm("V1_c1")
    return [db.Box(x - side, y - end, x + side, y + end), db.Box(x - end, y - side, x + end, y + side)]


def crossings(width, template):
    def nm(value):
        return round(value * 1000)

    tracks = template["tracks"]
    pitch, offset = nm(tracks["metal2_pitch_um"]), nm(tracks["metal2_offset_um"])
    columns = [x for x in range(offset, width + 1, pitch) if 0 < x < width]
    rows = [nm(tracks["metal1_offset_um"]) + k * nm(tracks["metal1_pitch_um"]) for k in tracks["pin_tracks"]]
    return [(x, y) for x in columns for y in rows]


def pin_landings(gds_path, cell, template):
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LandingError(f"{gds_path}: cannot read GDS ({str(error).splitlines()[0]})") from error
    top = layout.cell(cell)
    if top is None:
        raise LandingError(f"{gds_path}: no cell {cell}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LandingError(f"{gds_path}: database unit {layout.dbu} um, 0.001 expected")

    boundary = db.Region(top.begin_shapes_rec(layout.layer(*layers.BOUNDARY)))
    if boundary.is_empty():
        raise LandingError(f"{gds_path}: no boundary")
    metal = db.Region(top.begin_shapes_rec(layout.layer(*layers.METAL1))).merged()

    # gather signal labels
    points = {}
    iterator = top.begin_shapes_rec(layout.layer(*layers.METAL1_LABEL))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            if text.string not in kit.RAILS:
                points.setdefault(text.string, []).append(db.Point(text.x, text.y))
        iterator.next()

    # count each crossing once, in whichever orientation the pin's metal holds
    sites = crossings(boundary.bbox().width(), template)
    counts = {}
    for pin, spots in sorted(points.items()):
        region = db.Region()
        for point in spots:
            region += metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        if region.is_empty():
            raise LandingError(f"{gds_path}: label {pin} is not on Metal1")
        region.merge()
        counts[pin] = sum(1 for x, y in sites
                          if any((db.Region(box) - region).is_empty() for box in landing_boxes(x, y)))
    return counts


# Coverage figure

def coverage(rows):
    tried = [row for row in rows if row.tried]
    return sum(1 for row in tried if row.clean), len(tried)


def figure_text(rows):
    clean, tried = coverage(rows)
    return f"{clean} of {tried} cells tried are clean and repeatable"


# Drawing

def run_states(log_path):
    if not log_path.is_file():
        return []
    text = log_path.read_text(errors="replace")
    return [(PLACED_MARK in part, ROUTED_MARK in part) for part in text.split(RUN_MARK)[1:]]


def state_word(flags):
    if not flags:
        return "not reached"
    if all(flags):
        return "yes"
    if not any(flags):
        return "no"
    return f"in {sum(flags)} of {len(flags)} runs"


def draw_cell(name, template, progress):
    row = Row(name, True)
    cdl = CDL_DIR / f"{name}.cdl"
    gds = GDS_DIR / f"{name}.gds"
    try:
        result = lclayout.draw(name, cdl, GDS_DIR, runs=2, template=template, progress=progress)
    except (lclayout.LayoutInputError, OSError) as error:
        result = lclayout.LayoutResult(name, False, lclayout.REASON_ERROR, str(error))

    # read how far each run went from the saved logs
    states = run_states(GDS_DIR / f"{name}.lclayout.log")
    row.placed = state_word([placed for placed, _ in states])
    row.routed = state_word([routed for _, routed in states])
    if not result.runs or any(run.reason for run in result.runs):
        row.repeatable = "not reached"
    elif result.reason == lclayout.REASON_DIFFERENT:
        row.repeatable = "no"
    else:
        row.repeatable = "yes"
    row.accepted = result.accepted
    if not result.accepted:
        row.reasons.append(f"{result.reason} ({result.detail})" if result.detail else result.reason)
        gds.unlink(missing_ok=True)
        return row

    # write the abstract and count pin landings
    try:
        write_lef(gds, cdl, LEF_DIR / f"{name}.lef", name, "logic", template["site"]["name"],
                  generator=GENERATOR)
    except LefError as error:
        row.reasons.append(f"no LEF ({error})")
    try:
        row.landings = pin_landings(gds, name, template)
    except LandingError as error:
        row.landing_problem = str(error)
        row.reasons.append(f"landings not counted ({error})")
    if row.landings is not None:
        short = [f"{pin} has {count}" for pin, count in row.landings.items() if count < LEAST_LANDINGS]
        if short:
            row.reasons.append(f"Via1 landings under {LEAST_LANDINGS}: {', '.join(short)}")
    return row


def copy_klayout_views(name, kind):
    row = Row(name, False, reasons=[f"not tried, kind {kind} has no devices; klayout.db layout and LEF copied"])
    for source, target in ((KLAYOUT_GDS / f"{name}.gds", GDS_DIR / f"{name}.gds"),
                           (KLAYOUT_LEF / f"{name}.lef", LEF_DIR / f"{name}.lef")):
        shutil.copyfile(source, target)
    return row


# Report

def landing_text(row):
    if not row.tried:
        return "not tried"
    if row.landing_problem:
        return "not counted"
    if row.landings is None:
        return "not drawn"
    if not row.landings:
        return "no signal pins"
    return ", ".join(f"{pin} {count}" for pin, count in row.landings.items())


def judge(rows, report, problem):
    for row in rows:
        for check in CHECKS:
            if report is None:
                row.checks[check] = ("unread", problem)
            else:
                row.checks[check] = cell_verdict(report, check, row.cell)
        for check in TABLE_CHECKS:
            status, text = row.checks[check]
            if status != "pass" and row.accepted:
                row.reasons.append(f"{check} {status}: {text}")


def other_items(report, rows):
    names = {row.cell for row in rows}
    lines = []
    for check in ("abutment", "original"):
        if report is None or check not in report["checks"]:
            lines.append(f"| {check} | | not in the report |")
            continue
        for item in report["checks"][check]["items"]:
            cell = item["name"].split("/")[0]
            if cell in names or not item["name"].startswith("ug_"):
                lines.append(f"| {check} | {item['name']} | {item['status']}: {item.get('text', '')} |")
    return lines


def write_report(rows, report, path=REPORT):
    clean, tried = coverage(rows)
    accessible = sum(1 for row in rows if row.clean and row.accessible)
    lines = [f"<!-- Generated by {GENERATOR} ({COMMAND}); do not edit -->",
             "# lclayout study", "",
             f"`{COMMAND}` draws every cell in `cells/` with lclayout, twice in separate processes, "
             "and runs signoff's drawn checks on the results in the variant `central-lclayout`:", "",
             f"    {' '.join(SIGNOFF_COMMAND)}", "",
             f"**{clean} of {tried} cells tried are clean and repeatable** (`{COMMAND}`). "
             f"A cell is clean when lclayout placed and routed it in both runs, the two layouts agree, "
             f"and signoff passes every one of its drc, lvs and lef items. "
             f"{accessible} of the {clean} clean cells give every signal pin {LEAST_LANDINGS} or more "
             "Via1 landings, as the klayout.db back end seeks on every pin.", "",
             "A landing is a crossing of an interior Metal2 track (x = 0.48 k um) with Metal1 tracks 2 to 7 "
             "(y = 0.42 k um) where the pin's Metal1 encloses Via1 by the kit's V1.c and V1.c1 rules, "
             "in either direction.", "",
             "| Cell | Placed | Routed | Repeatable | drc | lvs | lef | Via1 landings per pin | Reason |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        verdicts = [row.checks.get(check, ("unread", ""))[0] for check in TABLE_CHECKS]
        reason = "; ".join(row.reasons).replace("|", "/")
        lines.append(f"| {row.cell} | {row.placed} | {row.routed} | {row.repeatable} | "
                     f"{' | '.join(verdicts)} | {landing_text(row)} | {reason} |")
    lines += ["", "A cell whose item is missing from signoff's report, or a report that cannot be read, "
              "counts as a failure. Cells with no devices are not tried, and their klayout.db layout "
              "and LEF stand in for them, since signoff places every row cell between ug_tap cells.", "",
              "The same run's abutment and original items:", "",
              "| Check | Item | Result |", "|---|---|---|"]
    lines += other_items(report, rows)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# Study

def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def prepare():
    sources = sorted(CELLS.glob("*.prs"))
    if not sources:
        raise StudyError(f"no cell sources in {shown(CELLS)}")
    cells = []
    for source in sources:
        cell = parse_file(source)
        needed = [CDL_DIR / f"{cell.name}.cdl"]
        if cell.kind in KINDS:
            needed += [KLAYOUT_GDS / f"{cell.name}.gds", KLAYOUT_LEF / f"{cell.name}.lef"]
        missing = [shown(path) for path in needed if not path.is_file()]
        if missing:
            raise StudyError(f"{', '.join(missing)} missing: run make cells first")
        cells.append(cell)
    return cells


def clear_outputs():
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    LEF_DIR.mkdir(parents=True, exist_ok=True)
    for pattern, folder in (("*.gds", GDS_DIR), ("*.lclayout.log", GDS_DIR), ("*.lef", LEF_DIR)):
        for path in folder.glob(pattern):
            path.unlink()


def run_signoff(progress):
    progress(f"signoff: {' '.join(SIGNOFF_COMMAND)}")
    started = time.time()
    try:
        completed = subprocess.run(SIGNOFF_COMMAND, cwd=ROOT, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return None, f"signoff did not start ({error})"
    tail = [line for line in completed.stdout.splitlines() if line.strip()]
    progress(f"signoff: exit {completed.returncode}, {tail[-1] if tail else 'no output'}")

    # exit 1 is a verdict on the cells; anything else means signoff could not judge them
    if completed.returncode not in (0, 1):
        return None, f"signoff exit {completed.returncode}: {tail[-1] if tail else 'no output'}"
    try:
        if SIGNOFF_REPORT.stat().st_mtime < started:
            return None, f"{shown(SIGNOFF_REPORT)} is older than this run"
        return read_report(SIGNOFF_REPORT), ""
    except OSError as error:
        return None, f"{shown(SIGNOFF_REPORT)}: cannot read ({error.strerror})"
    except ReportError as error:
        return None, str(error)


def study(progress):
    template = load_template()
    cells = prepare()
    clear_outputs()
    write_site_lef(LEF_DIR / SITE_LEF, template, generator=GENERATOR)

    # draw or copy each cell
    rows = []
    for cell in cells:
        if cell.kind in KINDS:
            progress(f"{cell.name}: not tried, kind {cell.kind}; klayout.db views copied")
            rows.append(copy_klayout_views(cell.name, cell.kind))
            continue
        row = draw_cell(cell.name, template, progress)
        progress(f"{cell.name}: placed {row.placed}, routed {row.routed}, repeatable {row.repeatable}, "
                 f"landings {landing_text(row)}")
        rows.append(row)

    # judge with signoff's drawn checks
    report, problem = run_signoff(progress)
    if problem:
        progress(f"signoff: {problem}")
    judge(rows, report, problem)
    write_report(rows, report)
    progress(f"study: {figure_text(rows)}")
    progress(f"study: {shown(REPORT)} written")
    return 0 if report is not None else 1


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m unison.lclayout_study",
                            description="Draw every cell with lclayout and judge it with signoff's "
                                        "drawn checks in the central-lclayout variant.").parse_args(argv)

    def progress(text):
        print(text, flush=True)

    wall = time.monotonic()
    try:
        code = study(progress)
    except (StudyError, SourceError, TemplateError, LefError, kit.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        code = 1
    times = os.times()
    cpu = times.user + times.system + times.children_user + times.children_system
    print(f"study: {time.monotonic() - wall:.1f} s wall, {cpu:.1f} s CPU with children", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
