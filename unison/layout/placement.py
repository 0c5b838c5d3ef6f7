# Folding, column order and device rows

import math
from dataclasses import dataclass

from unison import kit
from unison.layout import rules
from unison.layout.geometry import Box, snap, snap_down
from unison.template import nm

SEARCH_LIMIT = 200000
SPLIT_ROW_CHOICES = 6
MIN_FINGER_NM = 300
FINGER_GRID_NM = 10


class LayoutError(Exception):
    pass


@dataclass
class Finger:
    device: str
    kind: str
    gate: str
    left: str
    right: str
    width: int
    inset: int = 0


@dataclass
class Column:
    gate: str
    nmos: Finger = None
    pmos: Finger = None
    x: int = 0


# folding and pairing

def finger_count(device, template):
    row = template.nmos_row if device.kind == "nmos" else template.pmos_row
    return max(1, math.ceil(nm(device.width_um) / (row[1] - row[0])))


def fingers_of(netlist, template):
    # Fold each device to fit its row; a lone NMOS and PMOS pair on one gate fold alike, so they share columns
    counts = {device.name: finger_count(device, template) for device in netlist.devices}
    by_gate = {}
    for device in netlist.devices:
        by_gate.setdefault(device.gate, []).append(device)
    for devices in by_gate.values():
        if sorted(d.kind for d in devices) == ["nmos", "pmos"]:
            most = max(counts[d.name] for d in devices)
            for d in devices:
                if nm(d.width_um) // most >= MIN_FINGER_NM:
                    counts[d.name] = most

    fingers = []
    for device in netlist.devices:
        width = nm(device.width_um)
        count = counts[device.name]
        finger_width = snap(width / count, FINGER_GRID_NM)
        if abs(finger_width * count - width) > 0.01 * width:
            raise LayoutError(f"{netlist.name}: {device.name} cannot fold {width} nm into {count} fingers")
        for index in range(count):
            left, right = (device.source, device.drain) if index % 2 == 0 else (device.drain, device.source)
            fingers.append(Finger(f"{device.name}.{index}", device.kind, device.gate, left, right, finger_width))
    return fingers


def flipped(finger):
    return Finger(finger.device, finger.kind, finger.gate, finger.right, finger.left, finger.width, finger.inset)


def pair_columns(fingers):
    nmos = [f for f in fingers if f.kind == "nmos"]
    pmos = [f for f in fingers if f.kind == "pmos"]
    columns = []
    for finger in nmos:
        match = next((p for p in pmos if p.gate == finger.gate), None)
        if match:
            pmos.remove(match)
        columns.append(Column(finger.gate, finger, match))
    columns += [Column(p.gate, None, p) for p in pmos]
    return columns


# diffusion sharing

def net_uses(fingers, netlist):
    uses = {}
    for finger in fingers:
        for net in (finger.left, finger.right):
            uses[net] = uses.get(net, 0) + 1
    for finger in fingers:
        uses[finger.gate] = uses.get(finger.gate, 0) + 2
    for port in netlist.ports:
        uses[port] = uses.get(port, 0) + 2
    return uses


def row_sequence(columns, kind):
    return [(i, getattr(c, kind)) for i, c in enumerate(columns) if getattr(c, kind) is not None]


def breaks(columns):
    count = 0
    for kind in ("nmos", "pmos"):
        sequence = row_sequence(columns, kind)
        for (_, a), (_, b) in zip(sequence, sequence[1:]):
            if a.right != b.left:
                count += 1
    return count


def orient_row(fingers):
    # Pick each finger's flip for the fewest breaks along one row, by dynamic programming
    if not fingers:
        return 0, []
    states = [(0, [fingers[0]]), (0, [flipped(fingers[0])])]
    for finger in fingers[1:]:
        options = (finger, flipped(finger))
        states = [min(((cost + (path[-1].right != option.left), path + [option]) for cost, path in states),
                      key=lambda item: item[0]) for option in options]
    return min(states, key=lambda item: item[0])


def arrange(order):
    cost, arranged = 0, [Column(c.gate, c.nmos, c.pmos) for c in order]
    for kind in ("nmos", "pmos"):
        present = [i for i, c in enumerate(arranged) if getattr(c, kind) is not None]
        row_cost, oriented = orient_row([getattr(arranged[i], kind) for i in present])
        cost += row_cost
        for i, finger in zip(present, oriented):
            setattr(arranged[i], kind, finger)
    return cost, arranged


def least_breaks(fingers):
    # Fewest breaks of any order of a row: each connected group of diffusion nets needs one run, or one for
    # every two nets that end an odd number of fingers
    degree, parent = {}, {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for finger in fingers:
        for net in (finger.left, finger.right):
            degree[net] = degree.get(net, 0) + 1
        parent[root(finger.left)] = root(finger.right)
    odd = {}
    for net, uses in degree.items():
        odd[root(net)] = odd.get(root(net), 0) + uses % 2
    return max(0, sum(max(1, ends // 2) for ends in odd.values()) - 1)


def least_column_breaks(columns):
    return sum(least_breaks([getattr(c, kind) for c in columns if getattr(c, kind) is not None])
               for kind in ("nmos", "pmos"))


def fewest_breaks(items, count, lay_out, least):
    """The orders whose layout has the fewest diffusion breaks, mirror images dropped, searched up to a count
    of visited prefixes. Orders are visited as itertools.permutations gives them, and a prefix is dropped once
    its own breaks and the fewest the rest can have reach the worst kept order, since every order below it
    comes later and breaks no less."""
    found, visited = [], 0

    def visit(prefix, left):
        nonlocal visited
        visited += 1
        if visited > SEARCH_LIMIT:
            return
        if not left:
            # Keep an order unless its mirror image came first or it breaks no less than the worst kept
            if len(prefix) > 1 and prefix[-1] < prefix[0]:
                return
            cost, laid = lay_out([items[i] for i in prefix])
            if len(found) < count or cost < found[-1][0]:
                found.append((cost, tuple(prefix), laid))
                found.sort(key=lambda item: item[:2])
                del found[count:]
            return
        if len(found) >= count and prefix:
            bound = lay_out([items[i] for i in prefix])[0] + least([items[i] for i in left])
            if bound >= found[-1][0]:
                return
        for at, index in enumerate(left):
            visit(prefix + [index], left[:at] + left[at + 1:])

    visit([], list(range(len(items))))
    return [(cost, laid) for cost, _, laid in found]


def column_orders(columns, count=1):
    return [arranged for _, arranged in fewest_breaks(columns, count, arrange, least_column_breaks)]


def row_orders(fingers, count):
    return fewest_breaks(fingers, count, orient_row, least_breaks)


def split_orders(fingers, count=1):
    # Order the two rows apart and stack them, so a column may carry one gate in each row (its poly is cut
    # between the rows); rank by breaks, then by columns cut
    nmos = [f for f in fingers if f.kind == "nmos"]
    pmos = [f for f in fingers if f.kind == "pmos"]
    if len(nmos) != len(pmos) or not nmos:
        return []
    ranked = []
    for n_cost, lower in row_orders(nmos, SPLIT_ROW_CHOICES):
        for p_cost, upper in row_orders(pmos, SPLIT_ROW_CHOICES):
            for flip in (False, True):
                upper_row = [flipped(f) for f in reversed(upper)] if flip else upper
                cuts = sum(1 for a, b in zip(lower, upper_row) if a.gate != b.gate)
                ranked.append((n_cost + p_cost, cuts, len(ranked), lower, upper_row))
    ranked.sort(key=lambda item: item[:3])
    return [(breaks, [Column(a.gate, a, b) for a, b in zip(lower, upper)])
            for breaks, _, _, lower, upper in ranked[:count]]


def is_split(column):
    return column.nmos is not None and column.pmos is not None and column.nmos.gate != column.pmos.gate


def order_columns(columns):
    return column_orders(columns, 1)[0]


# horizontal placement

def needs_contact(net, uses):
    return net in kit.RAILS or uses.get(net, 0) != 2


def gate_edge_to_contact_edge():
    return rules.nm("Cnt_f") + rules.nm("Cnt_a") + rules.nm("Cnt_c")


def pitch_between(a, b, uses, template):
    if a.right != b.left:
        return template.length + 2 * gate_edge_to_contact_edge() + rules.nm("Act_b")
    if needs_contact(a.right, uses):
        return template.contacted_pitch
    return template.stacked_pitch


def place_columns(columns, uses, template, extra=None):
    extra = extra or [0] * len(columns)
    x = [0] * len(columns)
    end = gate_edge_to_contact_edge() + template.length // 2
    x[0] = template.edge + end + extra[0]
    for i in range(1, len(columns)):
        x[i] = x[i - 1] + template.stacked_pitch + extra[i]
        for kind in ("nmos", "pmos"):
            sequence = row_sequence(columns, kind)
            for (ia, a), (ib, b) in zip(sequence, sequence[1:]):
                if ib == i:
                    x[i] = max(x[i], x[ia] + pitch_between(a, b, uses, template) + extra[i])
    right = x[-1] + end + template.edge
    return x, right


def best_shift(columns, xs, slack, netlist, t):
    # Slide the columns within the site slack so that most pin regions fall on Metal2 tracks
    pins = set(netlist.ports) - set(kit.RAILS)
    offset = contact_offset(t)
    places = [x + side * offset for column, x in zip(columns, xs) for side in (-1, 1)
              for finger in (column.nmos, column.pmos)
              if finger and (finger.left if side < 0 else finger.right) in pins]
    places += [x for column, x in zip(columns, xs) if column.gate in pins]
    best = None
    for shift in range(0, slack + 1, t.grid):
        on_track = sum(1 for x in places if (x + shift - t.m2_offset) % t.m2_pitch == 0)
        score = (on_track, -abs(2 * shift - slack))
        if best is None or score > best[0]:
            best = (score, shift)
    return best[1]


def contact_offset(t):
    return t.length // 2 + rules.nm("Cnt_f") + rules.nm("Cnt_a") // 2


# placed cell

@dataclass(frozen=True)
class Gate:
    net: str
    box: Box
    column: int


@dataclass(frozen=True)
class Region:
    # A source or drain region's contact line and the Activ band its contacts may use
    net: str
    kind: str
    x: int
    low: int
    high: int
    column: int


@dataclass
class Placed:
    name: str
    width: int
    height: int
    xs: list
    activ: list
    gates: list
    regions: list
    pins: list


def finger_band(finger, template):
    # A finger's Activ band: from its row's rail side, moved toward the channel by its inset
    if finger.kind == "nmos":
        bottom = template.nmos_row[0] + finger.inset
        return bottom, bottom + finger.width
    top = template.pmos_row[1] - finger.inset
    return top - finger.width, top


def align_fingers(columns, toward_channel):
    # Line each row's fingers up on its rail side, or narrower fingers on the channel side of the widest, so the
    # rail side of a narrow finger is left free for Metal1 and GatPoly
    for kind in ("nmos", "pmos"):
        fingers = [getattr(c, kind) for c in columns if getattr(c, kind)]
        widest = max((f.width for f in fingers), default=0)
        for finger in fingers:
            finger.inset = widest - finger.width if toward_channel else 0


def place_rows(columns, xs, uses, t):
    # Activ of each row and the contact regions that need a contact
    half = t.length // 2
    end = gate_edge_to_contact_edge()
    offset = contact_offset(t)
    activ, regions = [], []
    for kind in ("nmos", "pmos"):
        sequence = row_sequence(columns, kind)
        for index, (i, finger) in enumerate(sequence):
            x = xs[i]
            bottom, top = finger_band(finger, t)
            previous = sequence[index - 1] if index > 0 else None
            following = sequence[index + 1] if index + 1 < len(sequence) else None

            # left and right diffusion; a wider finger stops short of a narrower one's gate
            shared_left = bool(previous and previous[1].right == finger.left)
            shared_right = bool(following and following[1].left == finger.right)
            if shared_left:
                left = xs[previous[0]] + half + (rules.nm("Gat_d") if finger.width > previous[1].width else 0)
            else:
                left = x - half - end
            if shared_right:
                right = xs[following[0]] - half - (rules.nm("Gat_d") if finger.width > following[1].width else 0)
            else:
                right = x + half + end
            activ.append(Box(left, bottom, right, top))

            # the left region, and the right one at a row end or break
            if not shared_left:
                regions.append(Region(finger.left, kind, x - offset, bottom, top, i))
            elif needs_contact(finger.left, uses):
                low = max(bottom, finger_band(previous[1], t)[0])
                high = min(top, finger_band(previous[1], t)[1])
                regions.append(Region(finger.left, kind, snap_down((xs[previous[0]] + x) // 2), low, high, i))
            if not shared_right:
                regions.append(Region(finger.right, kind, x + offset, bottom, top, i))
    return activ, regions


def place_poly(name, columns, xs, t):
    # Each column's gate over its fingers with the kit's end caps; a cut column holds two gates
    half = t.length // 2
    endcap = rules.nm("Gat_c")
    gates = []
    for index, (column, x) in enumerate(zip(columns, xs)):
        if is_split(column):
            low_band, high_band = finger_band(column.nmos, t), finger_band(column.pmos, t)
            if high_band[0] - low_band[1] - 2 * endcap < rules.nm("Gat_b"):
                raise LayoutError(f"{name}: no room to cut the poly of a column between the rows")
            gates.append(Gate(column.nmos.gate, Box(x - half, low_band[0] - endcap, x + half, low_band[1] + endcap),
                              index))
            gates.append(Gate(column.pmos.gate, Box(x - half, high_band[0] - endcap, x + half,
                                                    high_band[1] + endcap), index))
            continue
        bands = [finger_band(f, t) for f in (column.nmos, column.pmos) if f]
        low = min(b[0] for b in bands) - endcap
        high = max(b[1] for b in bands) + endcap
        gates.append(Gate(column.gate, Box(x - half, low, x + half, high), index))
    return gates


def place_cell(netlist, columns, uses, t, width, extra=None):
    # Columns at their least pitches plus the extra gaps, slid within the sites for pins on Metal2 tracks
    xs, right = place_columns(columns, uses, t, extra)
    if right > width:
        raise LayoutError(f"{netlist.name}: columns need {right} nm, more than {width} nm")
    shift = best_shift(columns, xs, width - right, netlist, t)
    xs = [x + shift for x in xs]
    activ, regions = place_rows(columns, xs, uses, t)
    gates = place_poly(netlist.name, columns, xs, t)
    pins = sorted(set(netlist.ports) - set(kit.RAILS))
    return Placed(netlist.name, width, t.height, xs, activ, gates, regions, pins)
