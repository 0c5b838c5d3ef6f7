# Keeper depth sweep

import math
import os
import resource
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from string import Template

from . import kit
from .characterise.decks import Corner
from .formats import ngspice
from .template import TemplateError, load_template

ROOT = Path(__file__).resolve().parent.parent
DECK_PATH = ROOT / "benches" / "keeper_sweep.sp"
LIMITS_PATH = ROOT / "signoff" / "central.limits.toml"
RUN_ROOT = ROOT / "build" / "keeper"
REPORT_PATH = ROOT / "reports" / "stability.md"

DEPTHS = range(1, 9)

# The locked limit is 3; 4 at the worst corner leaves room for the fs skew and mismatch
TARGET_RATIO = 4.0

# The section below the sweep comes from signoff runs of the stability benches and is kept on every rewrite
BENCH_HEADING = "## Extracted netlist"

# Ammeters of the deck, each in the direction its network drives _q
CURRENTS = ("vmain_w0", "vkeep_w0", "vmain_w1", "vkeep_w1")

# The half is named by its keeper stack, and each fights one write direction
HALVES = {
    "pmos": ("vmain_w0", "vkeep_w0", "write 0"),
    "nmos": ("vmain_w1", "vkeep_w1", "write 1"),
}


class KeeperError(Exception):
    pass


@dataclass(frozen=True)
class Choice:
    half: str
    depth: int
    corner: str
    ratio: float


def load_limits(path=LIMITS_PATH):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KeeperError(f"{path}: cannot read limits ({error})") from error
    if "kit" not in data or not data.get("corner"):
        raise KeeperError(f"{path}: kit or corners missing")
    if data["kit"] != kit.KIT:
        raise KeeperError(f"{path}: kit {data['kit']}, but the runs take the models of {kit.KIT}")
    try:
        corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data["corner"]]
    except (KeyError, TypeError, ValueError) as error:
        raise KeeperError(f"{path}: corner without a name, process, vdd or temp ({error})") from error
    return data["kit"], corners


def stack_lines(name, model, top, bottom, gate, bulk, depth, width_um, length_um):
    if depth < 1:
        raise KeeperError(f"{name}: stack depth {depth} is below 1")
    nodes = [top] + [f"{name.lower()}_{i}" for i in range(1, depth)] + [bottom]
    return "\n".join(
        f"X{name}_{i + 1} {nodes[i]} {gate} {nodes[i + 1]} {bulk} {model} w={width_um:g}u l={length_um:g}u"
        for i in range(depth))


def render_deck(corner, pmos_depth, nmos_depth, template=None, keeper_length_um=None, deck_path=DECK_PATH):
    template = template or load_template()
    devices = template["devices"]
    unit = devices["width_unit_um"]
    length = devices["length_um"]
    keeper_width = template["staticizer"]["width_units"] * unit
    keeper_length = keeper_length_um or length

    # keeper stacks with their gates on Q
    pmos_keeper = stack_lines("KP", devices["pmos_model"], "vdd", "keep_w0", "vss", "vdd",
                              pmos_depth, keeper_width, keeper_length)
    nmos_keeper = stack_lines("KN", devices["nmos_model"], "keep_w1", "vss", "vdd", "vss",
                              nmos_depth, keeper_width, keeper_length)

    text = Template(Path(deck_path).read_text())
    return text.substitute(
        corner=corner.name, models=kit.mos_library_line(corner.process), vdd=f"{corner.vdd:g}",
        temperature=f"{corner.temp:g}", pmos_depth=pmos_depth, nmos_depth=nmos_depth, length=f"{length:g}",
        nmos_width=f"{devices['default_nmos_units'] * unit:g}",
        pmos_width=f"{devices['default_pmos_units'] * unit:g}",
        pmos_keeper=pmos_keeper, nmos_keeper=nmos_keeper)


def read_currents(text, source="ngspice output"):
    # ngspice prints each ammeter's current as i(NAME) = VALUE
    try:
        printed = ngspice.read_measures(text, [f"i({name})" for name in CURRENTS], source)
    except ngspice.NgspiceError as error:
        raise KeeperError(str(error)) from error

    # Reject a reversed or absent current, since it means the bench is wired wrong
    currents = {}
    for name in CURRENTS:
        value = printed[f"i({name})"]
        if not math.isfinite(value) or value <= 0.0:
            raise KeeperError(f"{source}: current of {name} is {value:g}, expected a positive value")
        currents[name] = value
    return currents


def half_ratios(currents):
    return {half: currents[main] / currents[keeper] for half, (main, keeper, _) in HALVES.items()}


def worst_corner(ratio_by_corner):
    if not ratio_by_corner:
        raise KeeperError("no corner to compare")
    corner = min(ratio_by_corner, key=ratio_by_corner.get)
    return corner, ratio_by_corner[corner]


def least_depth(half, ratios_by_depth, target=TARGET_RATIO):
    for depth in sorted(ratios_by_depth):
        corner, ratio = worst_corner(ratios_by_depth[depth])
        if ratio >= target:
            return Choice(half, depth, corner, ratio)
    deepest = max(ratios_by_depth, default=None)
    raise KeeperError(f"{half} keeper: no depth up to {deepest} reaches a ratio of {target:g} at the worst corner")


def run_deck(deck, folder, command="ngspice"):
    try:
        done = ngspice.run(deck, folder, "deck", ngspice=command)
    except ngspice.NgspiceError as error:
        raise KeeperError(str(error)) from error
    return read_currents(done.log, str(done.log_path))


def simulate(job):
    template, corner, depth, run_root = job
    folder = Path(run_root) / f"{corner.name}_d{depth}"
    currents = run_deck(render_deck(corner, depth, depth, template), folder)
    return corner.name, depth, currents


def sweep(template, corners, depths=DEPTHS, run_root=RUN_ROOT):
    jobs = [(template, corner, depth, run_root) for corner in corners for depth in depths]
    workers = min(os.cpu_count() or 1, len(jobs))
    print(f"keeper sweep: {len(jobs)} runs on {workers} workers")

    # collect ratios by half, depth and corner
    table = {half: {depth: {} for depth in depths} for half in HALVES}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for name, depth, currents in pool.map(simulate, jobs):
            for half, ratio in half_ratios(currents).items():
                table[half][depth][name] = ratio
            print(f"  {name} depth {depth}: pmos {table['pmos'][depth][name]:.2f}, "
                  f"nmos {table['nmos'][depth][name]:.2f}")
    return table


def template_note(choices, template):
    held = {half: template["staticizer"][f"{half}_depth"] for half in HALVES}
    if all(held[half] == choices[half].depth for half in HALVES):
        return "tech/template.toml holds these depths in its `[staticizer]` table."
    return ("tech/template.toml holds " + " and ".join(f"`{half}_depth = {held[half]}`" for half in HALVES)
            + " in its `[staticizer]` table, which differs from these depths.")


def kept_section(path):
    # Take the bench section from the heading to the end of the file
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return []
    except OSError as error:
        raise KeeperError(f"{path}: cannot read the report ({error.strerror})") from error
    lines = text.splitlines()
    if lines.count(BENCH_HEADING) > 1:
        raise KeeperError(f"{path}: {lines.count(BENCH_HEADING)} sections headed {BENCH_HEADING!r}")
    if BENCH_HEADING not in lines:
        return []
    return lines[lines.index(BENCH_HEADING):]


def write_report(table, choices, corners, template, path=REPORT_PATH):
    names = [corner.name for corner in corners]
    kept = kept_section(path)
    lines = [
        f"<!-- Generated by unison.keeper, which keeps the section {BENCH_HEADING[3:]!r} as written from signoff runs -->",
        "# Keeper stability",
        "",
        "The weak-feedback keeper of ug_c2_1 is a series stack of minimum-length devices from Q back onto "
        "the state node `_q`. Each figure below is the main network's current over the keeper's, both with "
        "`_q` held at half the supply. The PMOS half fights a write of 0 through NMOS A and B, and the NMOS "
        "half fights a write of 1 through PMOS A and B. The figures come from `python3 -m unison.keeper`, "
        "which simulates benches/keeper_sweep.sp with the kit's ngspice models.",
        "",
        f"The depth of each half is the least one whose ratio is {TARGET_RATIO:g} or more at the corner "
        "where it is least. The locked limit is 3, and the margin above it is kept for the fs skew and "
        "for mismatch, neither of which this sweep simulates.",
    ]

    # ratio tables
    for half, (_, _, direction) in HALVES.items():
        lines += ["", f"## {half.upper()} keeper ({direction})", "",
                  "| Depth | " + " | ".join(names) + " | Worst |",
                  "|---:|" + "---:|" * (len(names) + 1)]
        for depth in sorted(table[half]):
            ratios = table[half][depth]
            corner, worst = worst_corner(ratios)
            mark = " (chosen)" if depth == choices[half].depth else ""
            lines.append(f"| {depth}{mark} | " + " | ".join(f"{ratios[n]:.2f}" for n in names)
                         + f" | {worst:.2f} at {corner} |")

    # chosen depths
    lines += ["", "## Chosen depths", "", template_note(choices, template), "",
              "| Half | Key | Depth | Ratio at the worst corner | Corner that set it |",
              "|---|---|---:|---:|---|"]
    for half, choice in choices.items():
        lines.append(f"| {half.upper()} keeper | `{half}_depth` | {choice.depth} | {choice.ratio:.2f} | {choice.corner} |")

    # cell figure
    lines += ["", "The cell's figure is the weaker of the two directions at the chosen depths.", "",
              "| Corner | PMOS half | NMOS half | Cell |", "|---|---:|---:|---:|"]
    for name in names:
        pmos = table["pmos"][choices["pmos"].depth][name]
        nmos = table["nmos"][choices["nmos"].depth][name]
        lines.append(f"| {name} | {pmos:.2f} | {nmos:.2f} | {min(pmos, nmos):.2f} |")
    if kept:
        lines += [""] + kept

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    start = time.monotonic()
    try:
        _, corners = load_limits()
        template = load_template()
        table = sweep(template, corners)
        choices = {half: least_depth(half, table[half]) for half in HALVES}
        write_report(table, choices, corners, template)
    except (KeeperError, TemplateError, kit.KitError) as error:
        print(f"keeper sweep failed: {error}", file=sys.stderr)
        return 1

    # CPU time of this process and of every finished child, ngspice included
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(u.ru_utime + u.ru_stime for u in usage)
    for choice in choices.values():
        print(f"{choice.half}_depth = {choice.depth} (ratio {choice.ratio:.2f} at {choice.corner})")
    print(template_note(choices, template).replace("`", ""))
    print(f"wrote {REPORT_PATH.relative_to(ROOT)}; wall {time.monotonic() - start:.1f} s, CPU {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
