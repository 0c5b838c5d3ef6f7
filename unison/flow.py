# Library build flow

import argparse
import shutil
import sys
import time
from pathlib import Path

from unison import kit
from unison.checks import check_cell
from unison.formats import lef
from unison.generate import generate_cdl
from unison.layout import dualrow, store
from unison.layout.writing import write_gds
from unison.lef import write_lef, write_site_lef
from unison.measure import NetlistError, read_spice_netlist, size_measure
from unison.prs import SourceError, parse_file
from unison.template import ROOT, TEMPLATE_PATH, TemplateError, load_template

BUILD = Path("build")
CDL_DIR = BUILD / "views" / "cdl"
LEF_DIR = BUILD / "views" / "lef"
GDS_DIR = BUILD / "gds"
SITE_LEF = "ug_site.lef"

# sizes of the first document's own circuits, set beside the generated ones
DOCUMENT_SIZES = {
    "ug_inv_1": "(1,2,2), the inverter of example 1.3b",
    "ug_c2_1": "(4,4,12), the C-element of example 1.6",
}

# kit counterparts compared in the cell report
KIT_CELLS = {
    "ug_inv_1": "sg13g2_inv_1",
    "ug_fill_1": "sg13g2_fill_1",
    "ug_dlhq_1": "sg13g2_dlhq_1",
    "ug_icg_1": "sg13g2_lgcp_1",
    "ug_inv_4": "sg13g2_inv_4",
    "ug_buf_2": "sg13g2_buf_2",
    "ug_dllrq_1": "sg13g2_dllrq_1",
}


class FlowError(Exception):
    pass


def sources(names=None):
    found = sorted((ROOT / "cells").glob("*.prs"))
    if names:
        wanted = {f"{name}.prs" for name in names}
        found = [path for path in found if path.name in wanted]
        missing = wanted - {path.name for path in found}
        if missing:
            raise FlowError(f"no cell source for {', '.join(sorted(missing))}")
    return found


def layout_cell(source, template, cell=None):
    cell = cell or check_cell(parse_file(source))
    if cell.layout == "none":
        raise FlowError(f"{cell.name}: not drawn, {cell.layout_reason}")
    if cell.layout != "klayout":
        raise FlowError(f"{cell.name}: back end '{cell.layout}' is not built into the flow yet")

    # read the netlist step's CDL, never the rules, so the layout sees only what the schematic holds
    cdl = CDL_DIR / f"{cell.name}.cdl"
    if not cdl.is_file():
        raise FlowError(f"{cdl} is missing: run make cells first")
    netlist = read_spice_netlist(cdl)
    report = None
    if cell.kind == "tap":
        drawing = dualrow.draw_tap(cell.name, template)
    elif cell.kind == "fill":
        drawing = dualrow.draw_fill(cell.name, template)
    else:
        drawing, report = stored_layout(cell.name, netlist, template)
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    gds = GDS_DIR / f"{cell.name}.gds"
    write_gds(drawing, gds)
    write_lef(gds, CDL_DIR / f"{cell.name}.cdl", LEF_DIR / f"{cell.name}.lef", cell.name, cell.kind,
              template["site"]["name"])
    return cell, drawing, report


def stored_layout(name, netlist, template):
    # Reuse a stored layout whose key matches the netlist, the template and the back end, else search and store
    digest = store.key(netlist, TEMPLATE_PATH.read_text())
    found = store.load(name, digest)
    if found is not None:
        print(f"cell {name}: stored layout {store.path_of(name, digest)}", flush=True)
        return found
    drawing, search = dualrow.search_widths(netlist, template)
    report = {"answers": search.answers(), "seconds": round(search.seconds, 1)}
    store.save(drawing, digest, report)
    return drawing, report


def build_cells(names, template):
    write_site_lef(LEF_DIR / SITE_LEF, template)
    rows = []
    for source in sources(names):
        start = time.process_time()
        print(f"cell {source.stem}: netlist", flush=True)
        cdl = generate_cdl(source, CDL_DIR, template)
        cell = check_cell(parse_file(source))
        if cell.layout == "none":
            print(f"cell {cell.name}: not drawn, {cell.layout_reason}", flush=True)
            rows.append(report_row(cell, cdl, None, template))
            continue
        print(f"cell {source.stem}: layout", flush=True)
        cell, drawing, report = layout_cell(source, template, cell)
        rows.append(report_row(cell, cdl, drawing, template, report))
        print(f"cell {cell.name}: done in {time.process_time() - start:.1f} CPU-s", flush=True)
    return rows


def kit_width_sites(kit_cell, template):
    if kit_cell is None:
        return "none"
    try:
        macro = lef.macro(kit.kit_path(kit.STDCELL_LEF), kit_cell)
    except lef.LefError as error:
        raise FlowError(str(error)) from error
    return f"{round(macro.width_um / template['site']['width_um'])} ({kit_cell})"


def narrower(report, sites):
    # the answer at each width narrower than the drawn one
    if not report:
        return ""
    names = {"infeasible": "infeasible", "undecided": "not proven"}
    return ", ".join(f"{width}: {names[verdict]}" for width, verdict, _ in report["answers"]
                     if str(width) != sites and verdict != "drawn")


def report_row(cell, cdl, drawing, template, report=None):
    w, h, t = size_measure(read_spice_netlist(cdl))
    sites = "not drawn" if drawing is None else str(drawing.width // round(template["site"]["width_um"] * 1000))
    back_end = {"klayout": "klayout.db", "none": "none"}.get(cell.layout, cell.layout)
    return {
        "cell": cell.name,
        "back end": back_end,
        "fallback": cell.layout_reason,
        "size": f"({w},{h},{t})",
        "document": DOCUMENT_SIZES.get(cell.name, ""),
        "sites": sites,
        "narrower": narrower(report, sites) or ("none tried" if report else ""),
        "seconds": "" if not report else f"{report['seconds']:.1f}",
        "kit": kit_width_sites(KIT_CELLS.get(cell.name), template),
    }


NOTES = """
The narrower widths are those the width search tried before the drawn one, each proven infeasible on
the router's grid for the column orders tried, or not proven within the solver's limits. "None tried"
means that the drawn width is the least width the columns of the best orders need. The solver time is
CP-SAT's deterministic time over every width tried, in its own seconds.

The size measure counts every transistor on its gate node. The keeper of ug_c2_1 is a stack of
minimum-length devices on Q, so Q controls nmos_depth + pmos_depth transistors and sets h. The
first document's C-element holds its state through feedback from its output and has no keeper.
"""


def write_report(rows, path=Path("reports/cells.md")):
    header = ("| Cell | Back end | Reason for the back end | (w,h,t) | First document's size | Drawn width, sites "
              "| Narrower widths, sites | Solver time, s | Kit cell width, sites |\n"
              "|---|---|---|---|---|---|---|---:|---|\n")
    body = "".join(f"| {r['cell']} | {r['back end']} | {r['fallback']} | {r['size']} | {r['document']} | {r['sites']} "
                   f"| {r['narrower']} | {r['seconds']} | {r['kit']} |\n" for r in rows)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("<!-- Generated by unison.flow cells; do not edit -->\n# Cells\n\n"
                    "Each row is written by `make cells` from the cell source, its CDL and its drawn layout.\n\n"
                    + header + body + NOTES)


def copy_views():
    source = BUILD / "views"
    if not source.is_dir():
        raise FlowError("build/views is missing: run make cells first")
    for path in sorted(source.rglob("*")):
        # the per-cell Liberty fragments stay in build; views/ holds the assembled libraries
        if path.is_file() and not (path.parent.parent == source / "lib"):
            target = Path("views") / path.relative_to(source)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
            print(f"views: {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m unison.flow")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="netlist, layout and LEF of every cell")
    cells.add_argument("names", nargs="*")
    layout = commands.add_parser("layout", help="layout and LEF of one cell")
    layout.add_argument("name")
    commands.add_parser("views", help="copy build/views to views")
    args = parser.parse_args(argv)

    try:
        template = load_template()
        if args.command == "cells":
            rows = build_cells(args.names, template)
            if not args.names:
                write_report(rows)
        elif args.command == "layout":
            source = sources([args.name])[0]
            layout_cell(source, template)
            print(f"cell {args.name}: layout and LEF written")
        else:
            copy_views()
    except (SourceError, TemplateError, FlowError, NetlistError, dualrow.LayoutError, kit.KitError,
            store.StoreError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
