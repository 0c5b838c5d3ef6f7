# Keeper ratio bench of ug_c2_1

import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from hold import CELLS, GROUND, OUTPUT, SUPPLY, BenchError, bench_paths, connection, exposed, load_cell, simulate

# Ratio the C-element's weak keeper alone, since the latch's feedback is cut during a write
TARGET = CELLS["ug_c2_1"]
CELL, INPUTS, HOLD_STATES, WRITE_STATE = TARGET.name, TARGET.inputs, TARGET.holding, TARGET.writes


@dataclass(frozen=True)
class Direction:
    name: str
    written: int

    @property
    def inputs(self):
        return WRITE_STATE[self.written]

    @property
    def sign(self):
        # A write of 0 draws current out of the node, a write of 1 drives it in
        return 1 if self.written == 0 else -1


DIRECTIONS = (Direction("write 0", 0), Direction("write 1", 1))


@dataclass(frozen=True)
class Ratio:
    direction: Direction
    main: float
    keeper: float

    @property
    def value(self):
        return self.main / self.keeper


def operating_points():
    # One write point and every holding point for each direction, as (label, direction, inputs)
    points = []
    for direction in DIRECTIONS:
        points.append((f"w{direction.written}", direction, direction.inputs))
        points += [(f"h{direction.written}{k}", direction, inputs) for k, inputs in enumerate(HOLD_STATES)]
    return points


def ratio_deck(subcircuit, node, header, vdd):
    nets = {OUTPUT: "out", SUPPLY: "vdd", GROUND: "vss", node: "node", **{pin: pin.lower() for pin in INPUTS}}
    lines = [f"* {CELL} keeper ratio", f'.include "{header}"', exposed(subcircuit, node, f"{CELL}_held"), "",
             f"Vsupply vdd 0 {vdd:g}", "Vground vss 0 0", f"Vnode node 0 {vdd / 2:g}", "Vout out 0 0",
             *(f"V{pin.lower()} {pin.lower()} 0 0" for pin in INPUTS),
             f"X0 {connection(subcircuit, node, nets)} {CELL}_held", "", ".control", "set num_threads=1"]

    # Keep one instance and alter its sources, so every point shares one mismatch draw
    for label, direction, inputs in operating_points():
        # Hold Q at the rail of the value being overwritten, where the keeper fights hardest
        lines.append(f"alter vout dc = {vdd * direction.written:g}")
        lines += [f"alter v{pin.lower()} dc = {vdd * value:g}" for pin, value in zip(INPUTS, inputs)]
        lines += ["op", f"let drawn_{label} = -i(vnode)", f"print drawn_{label}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ratios(drawn):
    # The node source carries main less keeper at the write point and the keeper alone, reversed, where the
    # main network is cut. The larger keeper current of the two holding vectors is taken.
    found = []
    for direction in DIRECTIONS:
        write = direction.sign * drawn[f"w{direction.written}"]
        holds = [direction.sign * drawn[f"h{direction.written}{k}"] for k in range(len(HOLD_STATES))]
        keeper = max(-hold for hold in holds)
        main = write + keeper
        if not (math.isfinite(keeper) and keeper > 0):
            raise BenchError(f"{direction.name}: keeper current {keeper:.3g} A, expected a positive value")
        if not (math.isfinite(main) and main > 0):
            raise BenchError(f"{direction.name}: main network current {main:.3g} A, expected a positive value")
        found.append(Ratio(direction, main, keeper))
    return found


def weakest(found):
    if not found:
        raise BenchError("no write direction was measured")
    return min(found, key=lambda ratio: ratio.value)


def measure(netlist_path, header_path, folder, progress=print):
    header_path, folder = Path(header_path), Path(folder)
    vdd, subcircuit, node = load_cell(TARGET, netlist_path, header_path)
    progress(f"keeper: {CELL} state node {node} held at {vdd / 2:g} V")

    # Read the source current at every point
    labels = [f"drawn_{label}" for label, _, _ in operating_points()]
    values = simulate(ratio_deck(subcircuit, node, header_path.resolve(), vdd), folder, "keeper", labels)
    found = ratios({name.removeprefix("drawn_"): value for name, value in values.items()})
    for ratio in found:
        progress(f"keeper: {ratio.direction.name}: main {ratio.main * 1e6:.2f} uA, keeper {ratio.keeper * 1e6:.2f} uA, "
                 f"ratio {ratio.value:.3f}")
    return found


def main():
    def progress(text):
        print(text, file=sys.stderr, flush=True)

    try:
        found = measure(*bench_paths(), progress=progress)
    except BenchError as error:
        print(f"keeper bench failed: {error}", file=sys.stderr)
        return 1
    least = weakest(found)
    progress(f"keeper: weaker direction {least.direction.name}")
    print(f"ratio = {least.value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
