# Internal energy bench

import re
import sys
from pathlib import Path

# Put this tree ahead of the installed package, since a fault run works in a copy of the project
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loaded import BenchError, bench_paths, corner_named  # noqa: E402
from unison.characterise import FAILURES, CharacteriseError, decks, figures, spice  # noqa: E402
from unison.characterise.library import library_name  # noqa: E402
from unison.characterise.logic import load  # noqa: E402
from unison.characterise.runs import CONFIG, LIB_ROOT  # noqa: E402
from unison.kit_compare import arc_pins, entry, kit_cell, one, pin_group  # noqa: E402
from unison.prs import ROOT, SourceError  # noqa: E402

# Entry that the bench compares: the fastest slew of the kit's index on its heaviest load, where the
# load's charge is nearly all of the supply's charge on a rising output
SLEW_INDEX = 0
LOAD_INDEX = -1

# Options and largest step of the reference deck, tight enough that the energy no longer moves with them
OPTIONS = ".option method=gear reltol=1e-5 chgtol=1e-18"
STEP_PS = 1


# Liberty

def liberty_energy(path, logic, corner, slew, load_pf):
    """Rise plus fall internal energy of each arc to the output at the entry of the Liberty, in joules, by
    related pin."""
    group, scale, where = kit_cell(path, logic.name, corner)
    output = pin_group(group, logic.output, where)
    found = {}
    for pin in arc_pins(logic):
        power = one(output, "internal_power", where, pin)
        found[pin] = sum(entry(one(power, f"{name}_power", where), slew, load_pf, where)
                         for name in ("rise", "fall")) * scale["energy"]
    if not found:
        raise BenchError(f"{where}: no arc to {logic.output}")
    return found


# Simulation

def simulated_energy(logic, corner, ports, netlist, models, folder):
    """Rise plus fall internal energy of each arc from one copy of the cell on the heaviest load, with the
    characteriser's row deck and definition at the reference deck's options, in joules, by related pin."""
    load_pf = decks.loads_pf(corner)[LOAD_INDEX]
    deck = decks.row_deck(logic, corner, ports, SLEW_INDEX, (load_pf,), OPTIONS, STEP_PS, models)
    values, cpu = spice.run(deck, folder / deck.name, netlist, logic.name)
    source = str(folder / deck.name)
    return edge_energies(figures.row_entries(logic, corner.vdd, deck, values, source), logic.output, source), cpu


def edge_energies(found, output, source):
    # Take the slowest side state of each output edge of each arc, as the characteriser's tables do
    edges = {}
    for (pin, edge), rows in figures.merge_rows({0: found}).items():
        edges.setdefault(pin, {})[edge] = rows[0][0].energy
    if not edges:
        raise BenchError(f"{source}: no arc was measured")
    for pin, energies in edges.items():
        if sorted(energies) != [0, 1]:
            raise BenchError(f"{source}: arc {pin} to {output} has no "
                             f"{'rising' if 1 not in energies else 'falling'} output edge")
    return edges


def error_pct(liberty_joules, simulated_joules):
    # Difference of the Liberty's figure from the simulated one, as a share of the simulated one
    if simulated_joules <= 0:
        raise BenchError(f"simulated rise plus fall energy {simulated_joules:.4g} J is no positive figure to "
                         "compare with")
    return 100 * abs(liberty_joules - simulated_joules) / simulated_joules


def worst_error(liberty_found, simulated_found):
    # Greatest difference over the arcs, with the related pin where it lies
    if not simulated_found:
        raise BenchError("no arc was simulated")
    missing = sorted(set(simulated_found) ^ set(liberty_found))
    if missing:
        raise BenchError(f"arcs of {', '.join(missing)} are not both in the Liberty and simulated")
    return max((error_pct(liberty_found[pin], sum(edges.values())), pin) for pin, edges in simulated_found.items())


# Bench

def measure(cell, corner_name, netlist_path, header_path, folder, root=ROOT, progress=print):
    root, folder = Path(root), Path(folder)
    try:
        logic = load(cell, root)
        corner = corner_named(corner_name, root)
        slew, load_pf = decks.slews_ns(corner)[SLEW_INDEX], decks.loads_pf(corner)[LOAD_INDEX]
        path = root / LIB_ROOT / library_name(CONFIG, corner.name)
        liberty_found = liberty_energy(path, logic, corner, slew, load_pf)
        netlist = decks.netlist_text(netlist_path, cell)
        ports = decks.subcircuit_ports(netlist, cell, str(netlist_path))
        models = [f'.include "{Path(header_path).resolve()}"']
        simulated_found, cpu = simulated_energy(logic, corner, ports, netlist, models, folder)
    except (*FAILURES, SourceError) as error:
        raise BenchError(str(error)) from error

    # Report each arc in femtojoules
    for pin, edges in simulated_found.items():
        progress(f"energy: {cell} {corner.name} {pin} to {logic.output} at {slew:g} ns and {load_pf:g} pF: "
                 f"simulated rise {edges[1] * 1e15:.4f} fJ, fall {edges[0] * 1e15:.4f} fJ, "
                 f"sum {sum(edges.values()) * 1e15:.4f} fJ; Liberty sum {liberty_found[pin] * 1e15:.4f} fJ")
    progress(f"energy: ngspice took {cpu:.1f} CPU-s")
    return liberty_found, simulated_found


def main(argv=None):
    def progress(text):
        print(text, file=sys.stderr, flush=True)

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not re.fullmatch(r"\w+", argv[0]):
        print("usage: python3 benches/energy.py CELL", file=sys.stderr)
        return 2
    try:
        corner, netlist, header, folder = bench_paths()
        liberty_found, simulated_found = measure(argv[0], corner, netlist, header, folder, progress=progress)
        error, pin = worst_error(liberty_found, simulated_found)
    except (BenchError, CharacteriseError) as error:
        print(f"energy bench failed: {error}", file=sys.stderr)
        return 1
    progress(f"energy: worst arc from {pin}")
    print(f"energy_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
