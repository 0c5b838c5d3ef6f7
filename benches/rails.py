# Rail bench of cells with no signal pins

import math
import re
import sys
from pathlib import Path

# Put this tree ahead of the installed package, since a fault run works in a copy of the project
BENCHES = Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES), str(BENCHES.parent)]

from hold import BenchError, bench_paths, header_vdd, simulate  # noqa: E402
from unison.formats import spice  # noqa: E402
from unison.kit import RAILS  # noqa: E402

SUPPLY, GROUND = RAILS
SOURCES = ("supply", "ground")
LEVELS = ("full", "half")
REFERENCE_OHMS = 1e12
REFERENCE_TOLERANCE = 0.01


def rail_ports(text, cell, source="netlist"):
    """The ports of the cell's one subcircuit, which must be its two rails and nothing else."""
    try:
        ports = spice.parse(text, source).subcircuit(cell).ports
    except spice.SpiceError as error:
        raise BenchError(str(error)) from error
    if sorted(port.upper() for port in ports) != sorted(RAILS):
        raise BenchError(f"{source}: {cell} has ports {' '.join(ports) or 'none'}; this bench takes cells with "
                         f"only {SUPPLY} and {GROUND}")
    return ports


def rails_deck(cell, ports, netlist, header, vdd):
    nets = {SUPPLY: "vdd", GROUND: "vss"}
    lines = [f"* {cell} rail leakage and conductance", f'.include "{header}"', f'.include "{netlist}"', "",
             f"Vsupply vdd 0 {vdd:g}", "Vground vss 0 0",
             f"X0 {' '.join(nets[port.upper()] for port in ports)} {cell}", "",
             "* Reference leak on its own source, to show that the run resolves picoamperes",
             f"Vreference reference 0 {vdd:g}", f"Rreference reference 0 {REFERENCE_OHMS:g}", "",
             ".control", "set num_threads=1"]

    # Take the operating point at the full supply and at half of it
    for level, volts in zip(LEVELS, (vdd, vdd / 2)):
        lines += [f"alter vsupply dc = {volts:g}", "op"]
        lines += [f"let {source}_{level} = i(v{source})" for source in SOURCES]
        lines += [f"print {source}_{level}" for source in SOURCES]
    lines += ["let reference = -i(vreference)", "print reference", ".endc", ".end", ""]
    return "\n".join(lines)


def figures(currents, vdd):
    """(leakage in pA, conductance in pS), each the larger as either rail's source sees it."""
    values = list(currents.values())
    if sorted(currents) != sorted(f"{source}_{level}" for source in SOURCES for level in LEVELS):
        raise BenchError(f"currents {', '.join(sorted(currents))} are not the four this bench takes")
    if not all(math.isfinite(value) for value in values):
        raise BenchError("a rail current is not finite")
    leakage = max(abs(currents[f"{source}_full"]) for source in SOURCES)
    conductance = max(abs(currents[f"{source}_full"] - currents[f"{source}_half"]) for source in SOURCES) / (vdd / 2)
    return leakage * 1e12, conductance * 1e12


def check_reference(current, vdd):
    wanted = vdd / REFERENCE_OHMS
    if not math.isfinite(current) or abs(current - wanted) > REFERENCE_TOLERANCE * wanted:
        raise BenchError(f"the reference of {REFERENCE_OHMS:g} Ohm drew {current:.4g} A, not {wanted:.4g} A, "
                         "so this run does not resolve picoamperes")
    return current


def measure(cell, netlist_path, header_path, folder, progress=print):
    netlist_path, header_path, folder = Path(netlist_path), Path(header_path), Path(folder)
    try:
        netlist_text = netlist_path.read_text()
        header_text = header_path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {error.filename} ({error.strerror})") from error
    vdd = header_vdd(header_text, str(header_path))
    ports = rail_ports(netlist_text, cell, str(netlist_path))
    progress(f"rails: {cell} ports {' '.join(ports)}, vdd {vdd:g} V")

    name = f"rails_{cell}"
    wanted = [f"{source}_{level}" for level in LEVELS for source in SOURCES]
    deck = rails_deck(cell, ports, netlist_path.resolve(), header_path.resolve(), vdd)
    currents = simulate(deck, folder, name, wanted + ["reference"])
    check_reference(currents.pop("reference"), vdd)
    for key in wanted:
        progress(f"rails: {key.replace('_', ' current at ')} supply {currents[key]:.4g} A")
    return figures(currents, vdd)


def main(argv=None):
    def progress(text):
        print(text, file=sys.stderr, flush=True)

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not re.fullmatch(r"\w+", argv[0]):
        print("usage: python3 benches/rails.py CELL", file=sys.stderr)
        return 2
    try:
        leakage, conductance = measure(argv[0], *bench_paths(), progress=progress)
    except BenchError as error:
        print(f"rails bench failed: {error}", file=sys.stderr)
        return 1
    print(f"leakage_pa = {leakage:.4g}")
    print(f"conductance_ps = {conductance:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
