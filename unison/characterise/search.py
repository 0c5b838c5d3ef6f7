# Constraint search

import math
from dataclasses import dataclass, field

from . import CharacteriseError

# Stop when the offsets that fail and pass lie this close, in ns
RESOLUTION_NS = 0.001

# Most transients in one search, and most times an entry's bracket is widened past the first one
STEPS = 24
WIDENINGS = 2

# Settings of the ITP step ("An enhancement of the bisection method average performance preserving minmax
# optimality", Oliveira and Takahashi, section 2): the secant estimate is moved toward the midpoint by SHIFT
# times the bracket's width squared over the first width, and kept close enough to the midpoint that the
# search takes at most SPARE steps more than bisection
SHIFT = 0.2
SPARE = 1

# Least shift, as a share of the resolution, so that a close estimate lands past the root and the
# bracket closes in one step
NUDGE = 0.5


@dataclass(frozen=True)
class Verdict:
    passes: bool

    # A figure that crosses zero at the criterion's bound and lies below zero where the point passes; None
    # where the point gives nothing to interpolate (no output edge, or the wrong level at the end)
    margin: float | None = None


@dataclass
class Entry:
    key: object
    first: tuple
    probes: list = field(default_factory=list)
    widened: int = 0

    # Bracket width and step count of the present bracket, once both ends are found
    width: float = 0.0
    step: int = 0

    @property
    def span(self):
        return self.first[1] - self.first[0]

    def record(self, offset, verdict):
        self.probes.append((offset, verdict))

    def failing(self):
        found = [(offset, verdict) for offset, verdict in self.probes if not verdict.passes]
        return max(found, key=lambda probe: probe[0], default=None)

    def passing(self):
        # The least passing offset above every failing one
        worst = self.failing()
        found = [(offset, verdict) for offset, verdict in self.probes
                 if verdict.passes and (worst is None or offset > worst[0])]
        return min(found, key=lambda probe: probe[0], default=None)

    def check_order(self, what):
        # Refuse a passing point below a failing one, beyond the resolution
        worst = self.failing()
        if worst is None:
            return
        below = [offset for offset, verdict in self.probes if verdict.passes and offset < worst[0] - RESOLUTION_NS]
        if below:
            raise CharacteriseError(f"{what} {self.key}: passes at {min(below):.4f} ns but fails at "
                                    f"{worst[0]:.4f} ns, so the criterion is not monotonic in the offset")

    @property
    def done(self):
        low, high = self.failing(), self.passing()
        return low is not None and high is not None and high[0] - low[0] <= RESOLUTION_NS

    def result(self):
        return self.passing()[0]

    def next_offset(self, what):
        low, high = self.failing(), self.passing()

        # Widen a bracket that the first probes did not close, by count
        if low is None or high is None:
            self.widened += 1
            self.width = 0.0
            offsets = [offset for offset, _ in self.probes]
            if self.widened > WIDENINGS:
                if low is None:
                    raise CharacteriseError(f"{what} {self.key}: no failing point down to {min(offsets):.3f} ns "
                                            f"after {WIDENINGS} widenings of the first bracket")
                raise CharacteriseError(f"{what} {self.key}: no passing point up to {max(offsets):.3f} ns "
                                        f"after {WIDENINGS} widenings of the first bracket")
            return min(offsets) - self.span if low is None else max(offsets) + self.span

        # Start the step count on a new bracket
        (fail_at, fail), (pass_at, passed) = low, high
        width = pass_at - fail_at
        if not self.width:
            self.width, self.step = width, 0
        most = math.ceil(math.log2(self.width / RESOLUTION_NS)) + SPARE
        middle = (fail_at + pass_at) / 2
        reach = max(0.0, RESOLUTION_NS / 2 * 2 ** (most - self.step) - width / 2)
        self.step += 1

        # Bisect where an end gives no margin, else take the secant estimate, shifted and kept near the middle
        if fail.margin is None or passed.margin is None or fail.margin <= passed.margin:
            return middle
        estimate = fail_at + fail.margin * width / (fail.margin - passed.margin)
        side = math.copysign(1.0, middle - estimate)
        shift = max(SHIFT / self.width * width ** 2, NUDGE * RESOLUTION_NS)
        trial = estimate + side * shift if shift <= abs(middle - estimate) else middle
        return trial if abs(trial - middle) <= reach else middle - side * reach


def search(probe, keys, first, what, steps=STEPS):
    """Find the least passing offset of every entry; probe(points) runs one transient for a list of
    (key, offset) and returns a Verdict for each point."""
    entries = [Entry(key, tuple(first(key))) for key in keys]
    for entry in entries:
        if not entry.first[0] < entry.first[1]:
            raise CharacteriseError(f"{what} {entry.key}: first bracket {entry.first} is empty")
    count = 0
    while True:
        active = [entry for entry in entries if not entry.done]
        if not active:
            break
        if count >= steps:
            left = ", ".join(f"{entry.key} ({entry.failing()[0] if entry.failing() else '?'} to "
                             f"{entry.passing()[0] if entry.passing() else '?'} ns)" for entry in active)
            raise CharacteriseError(f"{what}: {len(active)} entries not within {RESOLUTION_NS * 1000:g} ps "
                                    f"after {steps} steps: {left}")

        # one transient for every open entry, with both ends of the first bracket on the first step
        points = []
        for entry in active:
            offsets = list(entry.first) if not entry.probes else [entry.next_offset(what)]
            points += [(entry, offset) for offset in offsets]
        verdicts = probe([(entry.key, offset) for entry, offset in points])
        if len(verdicts) != len(points):
            raise CharacteriseError(f"{what}: {len(verdicts)} verdicts for {len(points)} points")
        for (entry, offset), verdict in zip(points, verdicts):
            entry.record(offset, verdict)
        for entry in active:
            entry.check_order(what)
        count += 1
    return {entry.key: entry.result() for entry in entries}, count
