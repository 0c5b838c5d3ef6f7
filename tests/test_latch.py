# Latch characterisation tests

import math
from pathlib import Path

import pytest

from unison import kit
from unison.characterise import CharacteriseError, decks, figures, liberty, runs, search, spice
from unison.characterise.decks import Corner, Deck
from unison.characterise.figures import Entry, Figures
from unison.characterise.library import templates
from unison.characterise.logic import Latch, Logic, load
from unison.characterise.search import Verdict
from unison.formats import ngspice
from unison.formats.ngspice import NgspiceError
from unison.generate import generate_cdl
from unison.prs import parse_file
from unison.template import load_template

from netlists import extracted

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


# Latch finder

def test_latch_found():
    found = {name: load(name).latch() for name in ("ug_dlhq_1", "ug_c2_1", "ug_inv_1")}
    low = Logic(parse_file(CASES / "latch_low.prs")).latch()
    print(f"{found}, low-transparent case {low}")
    assert found == {"ug_dlhq_1": Latch("GATE", "D", 1), "ug_c2_1": None, "ug_inv_1": None}
    assert low == Latch("GATE_N", "D", 0) and low.enable_text == "!GATE_N"


# Criteria

@pytest.mark.parametrize("delay_ps, passes", [(109.9, True), (110.1, False)])
def test_late_bound(delay_ps, passes):
    verdict = figures.late(delay_ps * 1e-12, 100e-12)
    print(f"{delay_ps} ps against 100 ps: {verdict}")
    assert verdict.passes == passes


def test_late_without_an_edge():
    assert figures.late(None, 100e-12) == Verdict(False)
    for reference in (None, 0.0, -1e-12):
        with pytest.raises(CharacteriseError, match="is no delay"):
            figures.late(90e-12, reference)
    print("missing edge fails, missing or garbled reference refused")


@pytest.mark.parametrize("level, extreme, passes", [(0.0, 0.119, True), (0.0, 0.121, False),
                                                    (1.2, 1.081, True), (1.2, 1.079, False)])
def test_moved_bound(level, extreme, passes):
    verdict = figures.moved(extreme, level, 1.2)
    print(f"held at {level} V, reached {extreme} V: {verdict}")
    assert verdict.passes == passes


@pytest.mark.parametrize("value, volts, passes", [(1, 1.081, True), (1, 1.079, False),
                                                  (0, 0.119, True), (0, 0.121, False)])
def test_written_bound(value, volts, passes):
    assert figures.written(volts, value, 1.2).passes == passes
    print(f"wrote {value}, output at {volts} V: {'written' if passes else 'not written'}")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_widest_pulse(order):
    widths = [[0.120, 0.180][k] for k in order]
    print(f"{widths}: {figures.widest(widths)}")
    assert figures.widest(widths) == 0.180
    with pytest.raises(CharacteriseError, match="no pulse width"):
        figures.widest([])


def setup_values(delay, end, reference=100e-12, start=0.0):
    # Values of a setup deck with one search point and its reference, D rising
    deck = decks.closing_deck(load("ug_dlhq_1"), TYP, ["Q", "D", "GATE", "VDD", "VSS"], "setup", True, [((0, 0), 0.1)])
    values = {"u_t0": start, "d_t0": delay, "e_t0": end, "u_r0": 0.0, "d_r0": reference, "e_r0": 1.2}
    return deck, values


def test_setup_point_that_lands_on_the_old_value_fails():
    deck, values = setup_values(105e-12, 0.6)
    assert figures.closing_verdicts(load("ug_dlhq_1"), 1.2, deck, values, "setup", "case") == [Verdict(False)]
    deck, values = setup_values(105e-12, 1.19)
    assert figures.closing_verdicts(load("ug_dlhq_1"), 1.2, deck, values, "setup", "case")[0].passes
    print("in time but back at the old level fails; in time and at the new level passes")


def test_setup_deck_that_starts_wrong_is_refused():
    deck, values = setup_values(105e-12, 1.19, start=0.1)
    with pytest.raises(CharacteriseError, match="window is too short"):
        figures.closing_verdicts(load("ug_dlhq_1"), 1.2, deck, values, "setup", "case")
    print("output away from its rail at the start refused")


def test_measures_that_may_fail():
    text = ("d_t0 = 1.0e-10\n"
            "Error: measure  d_t1  trig(TARG) : out of interval\n"
            " .meas tran d_t1 trig v(d_t1) val=0.6 td=0n rise=1 targ v(q_t1) val=0.6 td=0n rise=1 failed!\n")
    found = ngspice.read_measures(text, ("d_t0", "d_t1"), "case", may_fail=("d_t1",))
    print(found)
    assert found == {"d_t0": 1.0e-10, "d_t1": None}
    with pytest.raises(NgspiceError, match="measure d_t1 failed"):
        ngspice.read_measures(text, ("d_t0", "d_t1"), "case")
    with pytest.raises(NgspiceError, match="no value printed for d_t2"):
        ngspice.read_measures(text, ("d_t0", "d_t2"), "case", may_fail=("d_t2",))


# Decks

def crossing(points, share=0.5):
    # Time at which a pwl of (ns, level) crosses share of the swing
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - share) * (v1 - share) < 0:
            return t0 + (share - v0) * (t1 - t0) / (v1 - v0)
    return None


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_closing_offsets(kind):
    # Setup puts D before GATE falls, hold after it, each by the offset at the 50% points
    points = [((0, 0), 0.1), ((2, 1), -0.25), ((1, 2), 0.4)]
    copies = decks.closing_copies(load("ug_dlhq_1"), TYP, kind, True, points)
    for copy in copies[:len(points)]:
        data, clock = crossing(copy.data_points), crossing(copy.enable_points)
        found = clock - data if kind == "setup" else data - clock
        print(f"{kind} {copy.key}: D at {data:.4f} ns, GATE at {clock:.4f} ns, offset {found:.4f} ns")
        assert found == pytest.approx(copy.key[1], abs=1e-9)
        assert copy.data_points[0][1] == 0 and copy.data_points[-1][1] == 1 and copy.enable_points[-1][1] == 0
        assert min(copy.data_points[1][0], copy.enable_points[1][0]) >= decks.LEAD_NS - 1e-9
    references = copies[len(points):]
    assert [copy.key for copy in references] == [("reference", 0), ("reference", 1), ("reference", 2)]
    for copy in references:
        apart = crossing(copy.enable_points) - crossing(copy.data_points)
        assert (apart > 1.0) if kind == "setup" else (apart < -1.0)


@pytest.mark.parametrize("width", [0.4, 6.0])
def test_pulse_width_at_the_input_threshold(width):
    copy = decks.pulse_copies(load("ug_dlhq_1"), TYP, [((3, 1), width)])[0]
    # The first three points close the latch; the pulse follows
    rising, falling = crossing(copy.enable_points[3:]), crossing(copy.enable_points[4:])
    apex = max(level for _, level in copy.enable_points[3:])
    print(f"pulse of {width} ns: {copy.enable_points}, apex {apex:.3f}")
    assert falling - rising == pytest.approx(width, abs=1e-9)
    assert apex == pytest.approx(min(1.0, (width + 4.18) / 2 / 4.18), abs=1e-3)


# Search

def curve(root, tau):
    # A push-out that grows as the offset falls below root, with no edge far below it
    def judge(offset):
        if offset < root - 5 * tau:
            return Verdict(False)
        share = math.exp((root - offset) / tau)
        return Verdict(share <= 1, math.log(share) if share > 0.1 else None)
    return judge


def run_search(roots, first=(-1.0, 1.0), steps=search.STEPS):
    calls = []

    def probe(points):
        calls.append(sorted(key for key, _ in points))
        return [curves[key](offset) for key, offset in points]
    curves = {key: curve(root, tau) for key, (root, tau) in roots.items()}
    found, count = search.search(probe, list(roots), lambda key: first, "case", steps)
    return found, count, calls


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_bracket_ends_picked_in_either_order(order):
    probes = [(-0.2, Verdict(False)), (0.1, Verdict(False, 0.5)), (0.3, Verdict(True, -0.2)), (0.6, Verdict(True))]
    entry = search.Entry("entry", (-1.0, 1.0))
    for k in order:
        entry.record(*probes[k])
    print(f"order {order}: failing {entry.failing()[0]}, passing {entry.passing()[0]}")
    assert entry.failing()[0] == 0.1 and entry.passing()[0] == 0.3


def test_searches_only_for_latches():
    corner = runs.load_config()[1][0]
    kinds = {(job.cell, job.label) for job in runs.jobs_for(["ug_inv_1", "ug_dlhq_1"], [corner])
             if job.kind not in ("row", "capacitance", "leakage")}
    print(sorted(kinds))
    assert kinds == {("ug_dlhq_1", label) for label in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse_high")}


def test_search_finds_each_entry_on_its_own():
    roots = {"steep": (0.0631, 0.002), "smooth": (-0.4377, 0.3), "late": (0.5512, 0.05)}
    found, count, calls = run_search(roots)
    print(f"{count} steps: {found}")
    for key, (root, tau) in roots.items():
        assert root <= found[key] <= root + search.RESOLUTION_NS
    assert len(calls) == count

    # Every step is one probe call with every open entry once, and both ends on the first
    assert calls[0] == sorted(list(roots) * 2)
    assert all(len(set(keys)) == len(keys) for keys in calls[1:])


def test_search_widens_past_the_first_bracket():
    found, count, _ = run_search({"inside": (0.2, 0.01), "above": (1.8, 0.05), "below": (-2.3, 0.02)})
    print(f"{count} steps: {found}")
    assert 1.8 <= found["above"] <= 1.801 and -2.3 <= found["below"] <= -2.299 and 0.2 <= found["inside"] <= 0.201


@pytest.mark.parametrize("root, message", [(6.0, "no passing point up to 5.000 ns"),
                                           (-6.0, "no failing point down to -5.000 ns")])
def test_search_fails_far_outside_the_bracket(root, message):
    with pytest.raises(CharacteriseError, match=message):
        run_search({"far": (root, 0.01)})
    print(f"root at {root} ns: {message}")


def test_search_step_limit():
    with pytest.raises(CharacteriseError, match="not within 1 ps after 5 steps"):
        run_search({"entry": (0.123, 0.01)}, steps=5)
    print("step limit reached fails")


def test_search_refuses_a_criterion_out_of_order():
    def probe(points):
        return [Verdict(offset < 0) for _, offset in points]
    with pytest.raises(CharacteriseError, match="not monotonic"):
        search.search(probe, ["entry"], lambda key: (-1.0, 1.0), "case")
    print("passing below and failing above refused")


# Liberty

def latch_figures():
    logic = load("ug_dlhq_1")
    found = Figures("ug_dlhq_1", TYP.name)
    row = [Entry("", 1e-10, 2e-11, 1e-15)] * 7
    found.tables = {key: [row] * 7 for key in logic.arcs()}
    found.capacitance = {pin: {"rise": [2e-15], "fall": [2.1e-15]} for pin in logic.inputs}
    found.leakage = [(state, 1e-10) for state in logic.states]
    found.constraints = {(kind, edge): [[(1 if kind == "setup" else -1) * (0.1 * edge + 0.01 * i + 0.001 * j)
                                         for j in range(3)] for i in range(3)]
                         for kind in ("setup", "hold") for edge in (1, 0)}
    found.pulse = {1: [0.05, 0.1, 0.2, 0.4]}
    return logic, found


def test_latch_fragment():
    logic, found = latch_figures()
    text = liberty.fragment(logic, TYP, found, 29.0)
    group = liberty.check_fragment(text, "ug_dlhq_1", TYP.name, templates(TYP.name), "case")
    latch = group.all("latch")[0]
    assert latch.names == ["IQ", "IQN"]
    assert latch.attribute("enable", "") == "GATE" and latch.attribute("data_in", "") == "D"
    pins = {pin.names[0]: pin for pin in group.all("pin")}
    assert pins["Q"].attribute("function", "") == "IQ" and pins["GATE"].attribute("clock", "") == "true"
    kinds = {timing.attribute("related_pin", ""): timing.attribute("timing_type", "")
             for timing in pins["Q"].all("timing")}
    assert kinds == {"D": "combinational", "GATE": "rising_edge"}
    checks = {timing.attribute("timing_type", ""): timing for timing in pins["D"].all("timing")}
    assert sorted(checks) == ["hold_falling", "setup_falling"]

    # Rise is the table of D rising, which the case sets 0.1 above D falling
    rise = checks["setup_falling"].all("rise_constraint")[0].arguments("values", "")
    fall = checks["setup_falling"].all("fall_constraint")[0].arguments("values", "")
    print(f"setup rise {rise[0]}, fall {fall[0]}")
    assert rise[0] == "0.1, 0.101, 0.102" and fall[0] == "0, 0.001, 0.002"
    pulse = pins["GATE"].all("timing")[0]
    assert pulse.attribute("timing_type", "") == "min_pulse_width"
    assert pulse.all("rise_constraint")[0].names == [kit.PULSE_TEMPLATE]


def test_latch_fragment_without_a_table():
    logic, found = latch_figures()
    del found.constraints[("hold", 0)]
    with pytest.raises(CharacteriseError, match="no hold table of D falling"):
        liberty.fragment(logic, TYP, found, 29.0)
    print("missing hold table refused")


def test_pulse_width_of_zero_refused():
    logic, found = latch_figures()
    found.pulse = {1: [0.0, 0.1, 0.2, 0.4]}
    text = liberty.fragment(logic, TYP, found, 29.0)
    with pytest.raises(CharacteriseError, match="pulse width of zero or less"):
        liberty.check_fragment(text, "ug_dlhq_1", TYP.name, templates(TYP.name), "case")
    print("pulse width of zero refused")


# Second simulation

HAND_STEP_PS = 2.0


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    # The latch's schematic, generated here, in the form signoff extract writes
    folder = tmp_path_factory.mktemp("latch")
    path = generate_cdl(ROOT / "cells" / "ug_dlhq_1.prs", folder, load_template())
    return extracted(path, "ug_dlhq_1")


def hand_deck(found_ns, ramp_ns):
    # D rises at 2 ns in both copies; GATE falls HAND_STEP_PS after and before the found setup time,
    # and the reference keeps GATE high
    lines = ["* ug_dlhq_1 at typ_1p20V_25C, D rising, GATE falling on either side of the setup time",
             kit.mos_library_line("tt"), ".temp 25", '.include "ug_dlhq_1.spice"', decks.OPTIONS, "vdd vdd 0 1.2",
             f"vd d 0 pwl(0 0 2n 0 {2 + ramp_ns:.6f}n 1.2)"]
    middle = 2 + ramp_ns / 2
    for name, step in (("late", HAND_STEP_PS), ("early", -HAND_STEP_PS)):
        closing = middle + found_ns + step / 1000
        lines += [f"vg{name} g{name} 0 pwl(0 1.2 {closing - ramp_ns / 2:.6f}n 1.2 {closing + ramp_ns / 2:.6f}n 0)",
                  f"x{name} q{name} d g{name} vdd 0 ug_dlhq_1", f"c{name} q{name} 0 1f",
                  f".meas tran d{name} TRIG v(d) VAL=0.6 RISE=1 TARG v(q{name}) VAL=0.6 RISE=1",
                  f".meas tran e{name} FIND v(q{name}) AT=5n"]
    lines += ["xref qref d vdd vdd 0 ug_dlhq_1", "cref qref 0 1f",
              ".meas tran dref TRIG v(d) VAL=0.6 RISE=1 TARG v(qref) VAL=0.6 RISE=1", ".tran 10p 5.1n", ".end", ""]
    return "\n".join(lines)


def test_setup_against_a_hand_deck(netlist, tmp_path):
    # Search setup of D rising at the fastest slews, on a narrow first bracket to keep the test short
    logic = load("ug_dlhq_1")
    ports = decks.subcircuit_ports(netlist, "ug_dlhq_1")
    job = runs.Job("ug_dlhq_1", TYP, "setup", 1, str(ROOT))
    result, cpu = runs.closing_search(logic, job, ports, netlist, tmp_path, keys=[(0, 0)], first=(0.0, 0.2))
    setup = result.table[0][0]
    print(f"searched setup of D rising: {setup * 1000:.1f} ps in {result.steps} steps, {cpu:.1f} CPU-s")

    # Judge both points of the hand deck by the same bound, from its own measures
    ramp = decks.thresholds(TYP).ramp_ns(decks.constraint_slews_ns(TYP)[0])
    names = ("dlate", "elate", "dearly", "eearly", "dref")
    values, _ = spice.run(Deck("hand", hand_deck(setup, ramp), names), tmp_path / "hand", netlist, "ug_dlhq_1",
                          ("dlate", "dearly"))
    reference, late, early = values["dref"], values["dlate"], values["dearly"]
    shown = {name: "no edge" if value is None else f"{value * 1e12:.2f} ps"
             for name, value in (("late", late), ("early", early))}
    print(f"hand deck: reference {reference * 1e12:.2f} ps, {HAND_STEP_PS} ps later {shown['late']} ending at "
          f"{values['elate']:.3f} V, {HAND_STEP_PS} ps sooner {shown['early']} ending at {values['eearly']:.3f} V")
    assert late is not None and late <= 1.1 * reference and values["elate"] > 1.08
    assert early is None or early > 1.1 * reference or values["eearly"] < 1.08

    # A factor of 2 or the falling table's first entry (45.7 ps at typ on the schematic) lies far outside
    assert 0.02 < setup < 0.2 and abs(setup - 0.0457) > 4 * HAND_STEP_PS / 1000
