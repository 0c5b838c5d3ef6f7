# Loaded constraint bench of the latches

"""Setup of both data edges and the narrowest writing pulse of a latch at every load of its Liberty's
delay index up to the output's max_capacitance, searched with the characteriser's own decks and
criteria at the fastest constraint slews. Each worst is printed as a ratio to the Liberty's entry,
which the characteriser took at the lightest load alone."""

import math
import os
import re
import sys
from pathlib import Path

# Put this tree ahead of the installed package, since a fault run works in a copy of the project
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from unison.characterise import FAILURES, CharacteriseError, decks  # noqa: E402
from unison.characterise.library import library_name  # noqa: E402
from unison.characterise.logic import load  # noqa: E402
from unison.characterise.runs import CONFIG, LIB_ROOT, Job, closing_search, load_config, pulse_search  # noqa: E402
from unison.formats import liberty  # noqa: E402
from unison.kit_compare import one, pin_group, position, timing_type  # noqa: E402
from unison.prs import ROOT, SourceError  # noqa: E402

# Entry of the constraint tables that the bench compares: the fastest slew of data and enable
SLEW_INDEX = 0


class BenchError(Exception):
    pass


# Liberty

def numbers_of(group, name, where):
    return liberty.numbers(group.arguments(name, where) or [], name, where)


def table_entry(table, wanted, where):
    # The entry at the wanted index value on every axis the table has
    axes = [numbers_of(table, name, where) for name in ("index_1", "index_2") if table.arguments(name, where)]
    values = numbers_of(table, "values", where)
    if not axes or len(values) != math.prod(len(axis) for axis in axes):
        raise BenchError(f"{where}: {len(values)} values for indices of {' and '.join(str(len(a)) for a in axes)}")
    at = 0
    for axis, name in zip(axes, ("index_1", "index_2")):
        at = at * len(axis) + position(axis, wanted, name, where)
    return values[at]


def liberty_figures(path, logic, slew):
    """The Liberty's setup of each data edge and the enable's pulse width at the slew, and the loads of
    the output's delay index up to its max_capacitance."""
    source = str(path)
    library = liberty.read_library(path)
    cells = [group for group in library.all("cell") if group.names == [logic.name]]
    if len(cells) != 1:
        raise BenchError(f"{path}: {len(cells)} cells named {logic.name}, expected one")
    cell, where, latch = cells[0], f"{path}: {logic.name}", logic.closing()

    timing = one(pin_group(cell, latch.data, where), "timing", where, latch.enable, timing_type(latch, "setup"))
    setup = {edge: table_entry(one(timing, f"{'rise' if edge else 'fall'}_constraint", where), slew, where)
             for edge in (1, 0)}
    pulse_timing = one(pin_group(cell, latch.enable, where), "timing", where, latch.enable, "min_pulse_width")
    pulse = table_entry(one(pulse_timing, f"{'rise' if latch.active else 'fall'}_constraint", where), slew, where)

    output = pin_group(cell, logic.output, where)
    most = liberty.numbers([output.attribute("max_capacitance", where) or ""], "max_capacitance", where)
    if len(most) != 1:
        raise BenchError(f"{where}: pin {logic.output} has no max_capacitance")
    delay = one(output, "timing", where, latch.data)
    index = numbers_of(one(delay, "cell_rise", where), "index_2", where)
    loads = [value for value in index if value <= most[0]]
    if not loads:
        raise BenchError(f"{where}: no load of the delay index lies within max_capacitance {most[0]:g}")
    for name, value in [*(("setup", value) for value in setup.values()), ("pulse width", pulse)]:
        if value <= 0:
            raise BenchError(f"{where}: {name} {value:g} ns is no positive figure to compare with")
    return setup, pulse, loads


# Environment

def corner_named(name, root=ROOT):
    _, corners = load_config(CONFIG, root)
    found = [corner for corner in corners if corner.name == name]
    if not found:
        raise BenchError(f"{CONFIG}: no corner {name!r}")
    corner = found[0]
    for key, value in (("SIGNOFF_VDD", corner.vdd), ("SIGNOFF_TEMP", corner.temp)):
        given = os.environ.get(key)
        if given is not None and not math.isclose(float(given), value, abs_tol=1e-9):
            raise BenchError(f"{key} = {given}, but corner {name} has {value:g}")
    return corner


def bench_paths():
    names = ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff")
    return [os.environ[name] for name in names]


# Bench

def measure(cell, corner_name, netlist_path, header_path, folder, root=ROOT, progress=print):
    root, folder = Path(root), Path(folder)
    try:
        logic = load(cell, root)
        if logic.closing() is None or logic.clock_gate():
            raise BenchError(f"{cell} is not a latch")
        corner = corner_named(corner_name, root)
        slew = decks.constraint_slews_ns(corner)[SLEW_INDEX]
        path = root / LIB_ROOT / library_name(CONFIG, corner.name)
        setup, pulse, loads = liberty_figures(path, logic, slew)
        netlist = decks.netlist_text(netlist_path, cell)
        ports = decks.subcircuit_ports(netlist, cell, str(netlist_path))
        models = [f'.include "{Path(header_path).resolve()}"']

        rows, cpu = [], 0.0
        for at, load_pf in enumerate(loads):
            where = folder / f"load{at}"
            found = {}
            for edge in (1, 0):
                job = Job(cell, corner, "setup", edge, str(root))
                searched, spent = closing_search(logic, job, ports, netlist, where, [(SLEW_INDEX, SLEW_INDEX)],
                                                 load=load_pf, models=models)
                found[edge], cpu = searched.table[0][0], cpu + spent
            job = Job(cell, corner, "pulse", logic.closing().active, str(root))
            searched, spent = pulse_search(logic, job, ports, netlist, where, [SLEW_INDEX], load=load_pf,
                                           models=models)
            rows.append((load_pf, found, searched.table[0]))
            cpu += spent
            progress(f"loaded: {cell} {corner.name} {load_pf:g} pF: setup rising {found[1] * 1000:.1f} ps, "
                     f"falling {found[0] * 1000:.1f} ps, pulse {searched.table[0] * 1000:.1f} ps")
    except (*FAILURES, SourceError) as error:
        raise BenchError(str(error)) from error
    progress(f"loaded: Liberty at {slew:g} ns: setup rising {setup[1] * 1000:.1f} ps, falling {setup[0] * 1000:.1f} ps, "
             f"pulse {pulse * 1000:.1f} ps; ngspice took {cpu:.0f} CPU-s")
    return setup, pulse, rows


def worst_ratios(setup, pulse, rows):
    # Greatest ratio of a searched figure to the Liberty's, with the load and edge where it lies
    if not rows:
        raise BenchError("no load was searched")
    setups = [(found[edge] / setup[edge], load_pf, edge) for load_pf, found, _ in rows for edge in (1, 0)]
    pulses = [(width / pulse, load_pf) for load_pf, _, width in rows]
    return max(setups), max(pulses)


def main(argv=None):
    def progress(text):
        print(text, file=sys.stderr, flush=True)

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not re.fullmatch(r"\w+", argv[0]):
        print("usage: python3 benches/loaded.py CELL", file=sys.stderr)
        return 2
    try:
        corner, netlist, header, folder = bench_paths()
        setup, pulse, rows = measure(argv[0], corner, netlist, header, folder, progress=progress)
        (setup_ratio, setup_load, edge), (pulse_ratio, pulse_load) = worst_ratios(setup, pulse, rows)
    except (BenchError, CharacteriseError) as error:
        print(f"loaded bench failed: {error}", file=sys.stderr)
        return 1
    progress(f"loaded: worst setup at {setup_load:g} pF, data {'rising' if edge else 'falling'}; "
             f"worst pulse at {pulse_load:g} pF")
    print(f"setup_ratio = {setup_ratio:.4g}")
    print(f"pulse_ratio = {pulse_ratio:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
