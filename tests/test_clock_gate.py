# Clock gate characterisation tests

import dataclasses
import math
from pathlib import Path

import pytest

from unison import kit, verilog
from unison.characterise import CharacteriseError, decks, figures, liberty, runs, spice
from unison.characterise.decks import Corner
from unison.characterise.figures import Entry, Figures
from unison.characterise.library import templates
from unison.characterise.logic import ClockGate, Latch, Logic, load
from unison.characterise.search import Verdict
from unison.formats import ngspice
from unison.formats.liberty import LibertyError
from unison.formats.ngspice import NgspiceError
from unison.prs import parse_file

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
VDD = TYP.vdd
ICG = load("ug_icg_1")
PORTS = ["GCLK", "CLK", "GATE", "VDD", "VSS"]

# Rise and fall delays of a reference copy, unequal so that a swapped bound shows
REFERENCE = (100e-12, 80e-12)

# Level that GCLK must pass on the clock pulse of a setup or hold point, by kind and GATE edge
LATCHED = {("setup", True): 1, ("setup", False): 0, ("hold", True): 0, ("hold", False): 1}


def ramp_of(slew_index):
    return decks.thresholds(TYP).ramp_ns(decks.constraint_slews_ns(TYP)[slew_index])


def grid_ramp_of(slew_index):
    return decks.thresholds(TYP).ramp_ns(decks.grid_slews_ns(TYP)[slew_index])


def crossing(points, share=0.5):
    # Time at which a pwl of (ns, level) first crosses share of the swing
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - share) * (v1 - share) < 0:
            return t0 + (share - v0) * (t1 - t0) / (v1 - v0)
    return None


def crossings(points, share=0.5):
    return sum(1 for (_, v0), (_, v1) in zip(points, points[1:]) if (v0 - share) * (v1 - share) < 0)


# Clock gate finder

def test_clock_gate_found():
    found = {name: load(name).clock_gate() for name in ("ug_icg_1", "ug_dlhq_1", "ug_c2_1", "ug_inv_1")}
    and_latch = Logic(parse_file(CASES / "gate_and_latch.prs"))
    print(f"{found}, GATE and'd in place of CLK: {and_latch.clock_gate()}")
    assert found == {"ug_icg_1": ClockGate("CLK", "GATE"), "ug_dlhq_1": None, "ug_c2_1": None, "ug_inv_1": None}
    assert and_latch.clock_gate() is None and and_latch.closing() is None
    assert ICG.latch() is None and ICG.closing() == Latch("CLK", "GATE", 0)


def test_clock_gate_found_with_its_pins_in_either_order():
    cell = parse_file(ROOT / "cells" / "ug_icg_1.prs")
    for inputs in (["CLK", "GATE"], ["GATE", "CLK"]):
        found = Logic(dataclasses.replace(cell, inputs=inputs)).clock_gate()
        print(f"inputs {' '.join(inputs)}: {found}")
        assert found == ClockGate("CLK", "GATE")


# Criteria

def late_or_early(reference, edge, share):
    # GCLK's edges against a reference, one of them moved to share of its own reference delay
    rise, fall = reference
    return (rise * share, fall) if edge == "rise" else (rise, fall * share)


@pytest.mark.parametrize("reference", [REFERENCE, REFERENCE[::-1]], ids=["rise slower", "fall slower"])
@pytest.mark.parametrize("edge, share, passes", [("rise", 1.099, True), ("rise", 1.101, False),
                                                 ("fall", 0.901, True), ("fall", 0.899, False)])
def test_gated_bound(reference, edge, share, passes):
    rise, fall = late_or_early(reference, edge, share)
    verdict = figures.gated(rise, fall, reference)
    print(f"rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps against {reference}: {verdict}")
    assert verdict.passes == passes
    assert verdict.margin is not None and (verdict.margin > 0) != passes


@pytest.mark.parametrize("rise_share, fall_share", [(1.05, 0.85), (1.15, 0.95)])
def test_gated_takes_the_worse_edge(rise_share, fall_share):
    rise, fall = REFERENCE[0] * rise_share, REFERENCE[1] * fall_share
    verdict = figures.gated(rise, fall, REFERENCE)
    print(f"rise at {rise_share}, fall at {fall_share} of the reference: {verdict}")
    assert not verdict.passes and verdict.margin == pytest.approx(math.log(1.5), rel=1e-6)


def test_gated_wider_pulse_passes():
    verdict = figures.gated(REFERENCE[0] * 0.5, REFERENCE[1] * 1.5, REFERENCE)
    print(f"rise early and fall late: {verdict}")
    assert verdict == Verdict(True)


def test_gated_without_an_edge():
    assert figures.gated(None, REFERENCE[1], REFERENCE) == Verdict(False)
    assert figures.gated(REFERENCE[0], None, REFERENCE) == Verdict(False)
    for reference in ((None, 80e-12), (100e-12, None), (0.0, 80e-12), (100e-12, 0.0), (-1e-12, 80e-12)):
        with pytest.raises(CharacteriseError, match="is no delay"):
            figures.gated(REFERENCE[0], REFERENCE[1], reference)
        with pytest.raises(CharacteriseError, match="is no delay"):
            figures.gated(None, None, reference)
    print("missing edge fails with no margin, missing or zero reference refused")


@pytest.mark.parametrize("peak, passes", [(0.1199, True), (0.1201, False)])
def test_still_bound(peak, passes):
    verdict = figures.moved(peak, 0, VDD)
    print(f"GCLK held at 0 V, peak {peak} V: {verdict}")
    assert verdict.passes == passes


@pytest.mark.parametrize("peak, passes", [(1.0801, True), (1.0799, False), (1.25, True)])
def test_reached_bound(peak, passes):
    verdict = figures.reached(peak, VDD)
    print(f"GCLK peak {peak} V: {verdict}")
    assert verdict == Verdict(passes)


# Verdicts on hand-made values

def closing_values(kind, rising, **changes):
    # One search point and its reference, with values of a clean run
    deck = decks.closing_deck(ICG, TYP, PORTS, kind, rising, [((0, 0), 0.1)])
    if LATCHED[(kind, rising)]:
        values = {"u_t0": 0.0, "d_t0": 102e-12, "f_t0": 79e-12, "e_t0": 0.0,
                  "u_r0": 0.0, "d_r0": REFERENCE[0], "f_r0": REFERENCE[1], "e_r0": 0.0}
    else:
        values = {"u_t0": 0.0, "m_t0": 0.02, "e_t0": 0.0, "u_r0": 0.0, "m_r0": 0.01, "e_r0": 0.0}
    assert set(values) == set(deck.measures)
    values.update(changes)
    return deck, values


@pytest.mark.parametrize("kind, rising", [("setup", True), ("hold", False)])
def test_gate_pulse_point_judged_edge_by_edge(kind, rising):
    cases = [({}, True), ({"d_t0": 110.1e-12}, False), ({"d_t0": 109.9e-12}, True), ({"f_t0": 71.9e-12}, False),
             ({"f_t0": 72.1e-12}, True), ({"d_t0": None}, False), ({"e_t0": 0.121}, False), ({"e_t0": 0.119}, True)]
    for changes, passes in cases:
        deck, values = closing_values(kind, rising, **changes)
        verdicts = figures.gate_verdicts(VDD, deck, values, "case")
        print(f"{kind} {'rise' if rising else 'fall'} {changes or 'clean'}: {verdicts}")
        assert len(verdicts) == 1 and verdicts[0].passes == passes


@pytest.mark.parametrize("kind, rising", [("setup", False), ("hold", True)])
def test_gate_shut_point_judged_by_its_peak(kind, rising):
    for peak, passes in ((0.1199, True), (0.1201, False)):
        deck, values = closing_values(kind, rising, m_t0=peak)
        verdicts = figures.gate_verdicts(VDD, deck, values, "case")
        print(f"{kind} {'rise' if rising else 'fall'}, GCLK peak {peak} V: {verdicts}")
        assert [verdict.passes for verdict in verdicts] == [passes]


def test_gate_closing_verdicts_go_to_the_gate_criteria():
    deck, values = closing_values("setup", True, d_t0=110.1e-12)
    assert figures.closing_verdicts(ICG, VDD, deck, values, "setup", "case")[0].passes is False
    print("closing_verdicts judges the clock gate edge by edge")


def test_gate_points_judged_against_their_clock_slew():
    # Both points share a data slew; their clock slews have references twice apart
    points = [((0, 0), 0.1), ((0, 2), 0.1)]
    deck = decks.closing_deck(ICG, TYP, PORTS, "setup", True, points)
    values = {"u_t0": 0.0, "d_t0": 150e-12, "f_t0": 80e-12, "e_t0": 0.0,
              "u_t1": 0.0, "d_t1": 150e-12, "f_t1": 160e-12, "e_t1": 0.0,
              "u_r0": 0.0, "d_r0": 100e-12, "f_r0": 80e-12, "e_r0": 0.0,
              "u_r2": 0.0, "d_r2": 200e-12, "f_r2": 160e-12, "e_r2": 0.0}
    assert set(values) == set(deck.measures)
    verdicts = figures.gate_verdicts(VDD, deck, values, "case")
    print(f"150 ps rise against 100 ps and 200 ps references: {verdicts}")
    assert [verdict.passes for verdict in verdicts] == [False, True]


def test_gate_reference_that_moves_is_refused():
    for kind, rising in (("setup", False), ("hold", True)):
        deck, values = closing_values(kind, rising, m_r0=0.1199)
        figures.gate_verdicts(VDD, deck, values, "case")
        deck, values = closing_values(kind, rising, m_r0=0.1201)
        with pytest.raises(CharacteriseError, match="reference copy r0: GCLK moves to 0.1201 V"):
            figures.gate_verdicts(VDD, deck, values, "case")
        print(f"{kind} {'rise' if rising else 'fall'}: reference with GCLK at 0.1201 V refused")


@pytest.mark.parametrize("kind, rising", list(LATCHED))
@pytest.mark.parametrize("name", ["u_t0", "u_r0", "e_r0"])
def test_gate_deck_off_its_rail_is_refused(kind, rising, name):
    deck, values = closing_values(kind, rising, **{name: 0.025})
    with pytest.raises(CharacteriseError, match="window is too short"):
        figures.gate_verdicts(VDD, deck, values, "case")
    deck, values = closing_values(kind, rising, **{name: 0.023})
    figures.gate_verdicts(VDD, deck, values, "case")
    print(f"{kind} {'rise' if rising else 'fall'}: {name} at 0.025 V refused, 0.023 V taken")


def test_gate_point_without_its_reference_is_refused():
    deck, values = closing_values("setup", True)
    bare = dataclasses.replace(deck, copies=tuple(copy for copy in deck.copies if copy.name.startswith("t")))
    with pytest.raises(CharacteriseError, match="no reference copy for clock slew 0"):
        figures.gate_verdicts(VDD, bare, values, "case")
    print("point without a reference refused")


@pytest.mark.parametrize("kind, rising, name", [("setup", True, "f_t0"), ("setup", False, "m_r0")])
def test_gate_missing_measure_is_refused(kind, rising, name):
    deck, values = closing_values(kind, rising)
    del values[name]
    print(f"{kind} {'rise' if rising else 'fall'} without {name}")
    with pytest.raises(CharacteriseError):
        figures.gate_verdicts(VDD, deck, values, "case")


# Pulse verdicts

HIGH_POINTS = [((0, 1), 0.2), ((3, 1), 0.5)]
LOW_POINTS = [((0, 1), 0.2), ((0, 0), 0.2)]


def high_values(peaks, start=0.0):
    deck = decks.pulse_deck(ICG, TYP, PORTS, HIGH_POINTS, 1)
    values = {}
    for n, peak in enumerate(peaks):
        values |= {f"u_t{n}": start, f"e_t{n}": 0.0, f"m_t{n}": peak}
    assert set(values) == set(deck.measures)
    return deck, values


def low_values(**changes):
    # t0 writes 1 with the clock back high; t1 writes 0 and GCLK stays near VSS
    deck = decks.pulse_deck(ICG, TYP, PORTS, LOW_POINTS, 0)
    values = {"u_t0": 0.0, "e_t0": VDD, "u_t1": VDD, "e_t1": 0.0, "m_t1": 0.02}
    assert set(values) == set(deck.measures)
    return deck, values | changes


@pytest.mark.parametrize("peaks", [(1.0801, 1.0799), (1.0799, 1.0801)])
def test_high_pulse_reaches_the_rail(peaks):
    deck, values = high_values(peaks)
    verdicts = figures.gate_pulse_verdicts(VDD, deck, values, 1, "case")
    print(f"{deck.name}, peaks {peaks}: {verdicts}")
    assert deck.name == "pulse_high" and verdicts == [Verdict(peak > 1.08) for peak in peaks]


def test_high_pulse_off_its_rail_is_refused():
    deck, values = high_values((1.2, 1.2), start=0.025)
    with pytest.raises(CharacteriseError, match="copy t0 at 0.2000 ns, start"):
        figures.gate_pulse_verdicts(VDD, deck, values, 1, "case")
    print("high pulse starting at 0.025 V refused")


def test_low_pulse_writes_the_enable():
    cases = [({}, [True, True]), ({"e_t0": 1.079}, [False, True]), ({"e_t0": 1.081}, [True, True]),
             ({"e_t1": 0.121}, [True, False]), ({"m_t1": 0.1201}, [True, False]), ({"m_t1": 0.1199}, [True, True])]
    for changes, passes in cases:
        deck, values = low_values(**changes)
        verdicts = figures.gate_pulse_verdicts(VDD, deck, values, 0, "case")
        print(f"{deck.name} {changes or 'clean'}: {verdicts}")
        assert deck.name == "pulse_low" and [verdict.passes for verdict in verdicts] == passes


@pytest.mark.parametrize("name, volts", [("u_t0", 0.025), ("u_t1", VDD - 0.025)])
def test_low_pulse_off_its_rail_is_refused(name, volts):
    deck, values = low_values(**{name: volts})
    with pytest.raises(CharacteriseError, match="window is too short"):
        figures.gate_pulse_verdicts(VDD, deck, values, 0, "case")
    print(f"low pulse with {name} at {volts} V refused")


@pytest.mark.parametrize("level, name", [(1, "m_t1"), (0, "m_t1")])
def test_pulse_missing_measure_is_refused(level, name):
    deck, values = high_values((1.2, 1.2)) if level else low_values()
    del values[name]
    print(f"pulse level {level} without {name}")
    with pytest.raises(CharacteriseError):
        figures.gate_pulse_verdicts(VDD, deck, values, level, "case")


def test_gate_pulse_deck_without_a_level_is_refused():
    print("clock gate pulse deck without a level")
    with pytest.raises(CharacteriseError):
        decks.pulse_deck(ICG, TYP, PORTS, LOW_POINTS)


# Decks

@pytest.mark.parametrize("kind, rising", list(LATCHED))
def test_gate_clock_pulses_once(kind, rising):
    points = [((0, 0), 0.1), ((2, 1), -0.25), ((1, 2), 0.4)]
    copies = decks.closing_copies(ICG, TYP, kind, rising, points)
    quick = decks.thresholds(TYP).ramp_ns(decks.quick_slew_ns(TYP))
    before = 0 if rising else 1
    for copy in copies:
        clock = copy.key[1] if copy.key[0] == "reference" else copy.key[0][1]
        ramp = grid_ramp_of(clock)
        times, levels = zip(*copy.enable_points)
        apart = crossing(copy.enable_points[2:]) - crossing(copy.enable_points)
        print(f"{kind} {copy.key}: CLK {copy.enable_points}, {apart:.4f} ns between its edges")
        assert levels == (0, 0, 1, 1, 0) and crossings(copy.enable_points) == 2
        assert times[2] - times[1] == pytest.approx(ramp) and times[4] - times[3] == pytest.approx(ramp)
        assert apart == pytest.approx(ramp + decks.GATED_HIGH_NS)
        assert [level for _, level in copy.data_points] == [before, before, 1 - before]
        assert copy.edge == LATCHED[(kind, rising)]

    # Search points: setup puts GATE before CLK rises, hold after it, each by the offset
    for copy in copies[:len(points)]:
        data, clock = crossing(copy.data_points), crossing(copy.enable_points)
        assert (clock - data if kind == "setup" else data - clock) == pytest.approx(copy.key[1], abs=1e-9)

    # References: one for each clock slew of the points, with the quick GATE edge
    references = copies[len(points):]
    assert [copy.key for copy in references] == [("reference", clock) for clock in (0, 1, 2)]
    for copy in references:
        data_points, enable_points = copy.data_points, copy.enable_points
        assert data_points[2][0] - data_points[1][0] == pytest.approx(quick)
        if kind == "setup":
            assert enable_points[1][0] - data_points[-1][0] == pytest.approx(decks.reference_settle_ns(decks.constraint_load_pf(TYP)))
        else:
            assert data_points[1][0] - enable_points[-1][0] == pytest.approx(decks.reference_settle_ns(decks.constraint_load_pf(TYP)))


def test_gate_deck_measures():
    setup = decks.closing_deck(ICG, TYP, PORTS, "setup", True, [((0, 0), 0.1)])
    hold = decks.closing_deck(ICG, TYP, PORTS, "hold", True, [((0, 0), 0.1)])
    print(f"{setup.name}: {setup.measures}, optional {setup.optional}; {hold.name}: {hold.measures}")
    assert setup.measures == ("u_t0", "d_t0", "f_t0", "e_t0", "u_r0", "d_r0", "f_r0", "e_r0")
    assert setup.optional == ("d_t0", "f_t0")
    assert hold.measures == ("u_t0", "m_t0", "e_t0", "u_r0", "m_r0", "e_r0") and hold.optional == ()
    assert ".meas tran d_t0 TRIG v(clk_t0) VAL=0.6 TD=0n RISE=1 TARG v(gclk_t0) VAL=0.6 TD=0n RISE=1" in setup.text
    assert ".meas tran f_t0 TRIG v(clk_t0) VAL=0.6 TD=0n FALL=1 TARG v(gclk_t0) VAL=0.6 TD=0n FALL=1" in setup.text


def measure_log(deck, left_out=(), failed=()):
    # ngspice output of a clean setup deck, with some measures left out or failed
    lines = []
    for name in deck.measures:
        if name in failed:
            lines.append(f"Error: measure  {name}  trig(TARG) : out of interval")
        elif name not in left_out:
            lines.append(f"{name} = {8e-11 if name[0] in 'df' else 0.0:e}")
    return "\n".join(lines) + "\n"


def test_gate_measures_missing_from_the_output_are_refused():
    deck = decks.closing_deck(ICG, TYP, PORTS, "setup", True, [((0, 0), 0.1)])
    with pytest.raises(NgspiceError, match="no value printed for f_t0"):
        ngspice.read_measures(measure_log(deck, left_out=["f_t0"]), deck.measures, "case", deck.optional)
    with pytest.raises(NgspiceError, match="measure d_r0 failed"):
        ngspice.read_measures(measure_log(deck, failed=["d_r0"]), deck.measures, "case", deck.optional)
    found = ngspice.read_measures(measure_log(deck, failed=["d_t0"]), deck.measures, "case", deck.optional)
    print(f"missing f_t0 and failed d_r0 refused by the reader; failed d_t0 reads {found['d_t0']}")
    assert found["d_t0"] is None and figures.gate_verdicts(VDD, deck, found, "case") == [Verdict(False)]


def test_reference_key_of_latch_and_clock_gate():
    key = (1, 3)
    assert decks.reference_of(ICG)(key) == 3 and decks.reference_of(load("ug_dlhq_1"))(key) == 1
    print("clock gate keyed by its clock slew, latch by its data slew")


def prober_with(tmp_path, monkeypatch, judge):
    written, ran = [], []

    def write(points):
        written.append(decks.closing_deck(ICG, TYP, PORTS, "setup", True, points))
        return written[-1]

    def run(deck, folder, netlist, cell, may_fail=()):
        ran.append((Path(folder).relative_to(tmp_path), cell, may_fail))
        return {}, 0.25

    monkeypatch.setattr(spice, "run", run)
    job = runs.Job("ug_icg_1", TYP, "setup", 1, str(ROOT))
    return runs.Prober(job, "netlist", tmp_path, write, judge, decks.reference_of(ICG)), written, ran


def test_prober_runs_each_clock_slew_apart(tmp_path, monkeypatch):
    def judge(deck, values, where):
        return [Verdict(copy.key[1] > 0) for copy in deck.copies if copy.name.startswith("t")]

    prober, written, ran = prober_with(tmp_path, monkeypatch, judge)
    stale = tmp_path / "setup_rise" / "stale"
    stale.mkdir(parents=True)
    points = [((0, 2), 0.1), ((1, 0), -0.2), ((2, 2), -0.3), ((2, 0), 0.4)]
    verdicts = prober(points)
    print(f"verdicts {verdicts}; runs {ran}")
    assert verdicts == [Verdict(True), Verdict(False), Verdict(False), Verdict(True)]
    assert [folder for folder, _, _ in ran] == [Path("setup_rise/step00/part0"), Path("setup_rise/step00/part2")]
    assert all(cell == "ug_icg_1" for _, cell, _ in ran) and ran[0][2] == ("d_t0", "f_t0", "d_t1", "f_t1")
    for deck in written:
        clocks = {copy.key[0][1] for copy in deck.copies if copy.name.startswith("t")}
        references = [copy.key for copy in deck.copies if copy.name.startswith("r")]
        print(f"deck with clock slews {clocks}: references {references}")
        assert len(clocks) == 1 and references == [("reference", clocks.pop())]
    assert [len(deck.copies) for deck in written] == [3, 3] and not stale.exists()

    # Keep the folder of the first step on the next one
    kept = tmp_path / "setup_rise" / "step00" / "kept"
    kept.mkdir(parents=True)
    prober(points[:1])
    assert kept.exists() and ran[-1][0] == Path("setup_rise/step01/part2")
    assert prober.step == 2 and prober.cpu == pytest.approx(0.75)


def test_prober_refuses_a_short_judge(tmp_path, monkeypatch):
    prober, _, _ = prober_with(tmp_path, monkeypatch, lambda deck, values, where: [Verdict(True)])
    with pytest.raises(CharacteriseError, match="1 verdicts for 2 points"):
        prober([((0, 0), 0.1), ((1, 0), 0.2)])
    print("judge with one verdict for two points refused")


def test_clock_gate_searches():
    corner = runs.load_config()[1][0]
    labels = [job.label for job in runs.jobs_for(["ug_icg_1"], [corner])
              if job.kind not in ("row", "capacitance", "leakage")]
    print(labels)
    assert labels == ["setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse_high", "pulse_low"]


# Liberty

def gate_figures():
    found = Figures("ug_icg_1", TYP.name)
    row = [Entry("", 1e-10, 2e-11, 1e-15)] * 7
    found.tables = {key: [row] * 7 for key in ICG.arcs()}
    found.capacitance = {pin: {"rise": [2e-15], "fall": [2.1e-15]} for pin in ICG.inputs}
    found.leakage = [(state, 1e-10) for state in ICG.states]
    found.constraints = {(kind, edge): [[(1 if kind == "setup" else -1) * (0.1 * edge + 0.01 * i + 0.001 * j)
                                         for j in range(3)] for i in range(3)]
                         for kind in ("setup", "hold") for edge in (1, 0)}
    found.pulse = {1: [0.05, 0.1, 0.2, 0.4], 0: [0.06, 0.12, 0.24, 0.48]}
    return found


def test_clock_gate_fragment():
    text = liberty.fragment(ICG, TYP, gate_figures(), 29.0)
    group = liberty.check_fragment(text, "ug_icg_1", TYP.name, templates(TYP.name), "case")
    assert group.attribute("clock_gating_integrated_cell", "") == "latch_posedge"
    assert not group.all("latch")

    # State table of the latched enable
    table = group.all("statetable")[0]
    rows = [row.strip() for row in table.attribute("table", "").split(",")]
    print(f"statetable {table.names}: {rows}")
    assert table.names == ["CLK GATE", "IQ"] and rows == ["L L : - : L", "L H : - : H", "H - : - : N"]

    # Pins
    pins = {pin.names[0]: pin for pin in group.all("pin")}
    assert sorted(pins) == ["CLK", "GATE", "GCLK", "IQ"]
    assert pins["IQ"].attribute("direction", "") == "internal" and pins["IQ"].attribute("internal_node", "") == "IQ"
    assert pins["CLK"].attribute("clock_gate_clock_pin", "") == "true" and pins["CLK"].attribute("clock", "") == "true"
    assert pins["GATE"].attribute("clock_gate_enable_pin", "") == "true"
    assert pins["GATE"].attribute("clock", "") is None
    assert pins["GCLK"].attribute("clock_gate_out_pin", "") == "true"
    assert pins["GCLK"].attribute("state_function", "") == "CLK * IQ"
    assert pins["GCLK"].attribute("function", "") is None
    arcs = [(timing.attribute("related_pin", ""), timing.attribute("timing_sense", ""),
             timing.attribute("timing_type", "")) for timing in pins["GCLK"].all("timing")]
    print(f"GCLK arcs {arcs}")
    assert arcs == [("CLK", "positive_unate", "combinational")]

    # Setup and hold of GATE against CLK rising, rise as the table of GATE rising
    checks = {timing.attribute("timing_type", ""): timing for timing in pins["GATE"].all("timing")}
    assert sorted(checks) == ["hold_rising", "setup_rising"]
    for kind, timing in checks.items():
        assert timing.attribute("related_pin", "") == "CLK"
        rise = timing.all("rise_constraint")[0].arguments("values", "")
        fall = timing.all("fall_constraint")[0].arguments("values", "")
        print(f"{kind}: rise {rise[0]}, fall {fall[0]}")
    assert checks["setup_rising"].all("rise_constraint")[0].arguments("values", "")[0] == "0.1, 0.101, 0.102"
    assert checks["hold_rising"].all("rise_constraint")[0].arguments("values", "")[0] == "-0.1, -0.101, -0.102"

    # Pulse widths of both clock levels: high as rise_constraint, low as fall_constraint
    pulse = pins["CLK"].all("timing")
    assert len(pulse) == 1 and pulse[0].attribute("timing_type", "") == "min_pulse_width"
    assert pulse[0].attribute("related_pin", "") == "CLK"
    widths = {kind: pulse[0].all(kind)[0].arguments("values", "") for kind in ("rise_constraint", "fall_constraint")}
    print(f"min_pulse_width {widths}")
    assert widths == {"rise_constraint": ["0.05, 0.1, 0.2, 0.4"], "fall_constraint": ["0.06, 0.12, 0.24, 0.48"]}
    assert pulse[0].all("rise_constraint")[0].names == [kit.PULSE_TEMPLATE]


@pytest.mark.parametrize("level", [1, 0])
def test_clock_gate_pulse_table_of_the_wrong_length(level):
    found = gate_figures()
    found.pulse[level] = found.pulse[level][:3]
    with pytest.raises(CharacteriseError, match="3 pulse widths for 4 slews"):
        liberty.fragment(ICG, TYP, found, 29.0)
    found.pulse = {}
    with pytest.raises(CharacteriseError, match=r"pulse widths of levels \[\], not \[0, 1\]"):
        liberty.fragment(ICG, TYP, found, 29.0)
    print(f"short pulse table of level {level} refused, and none at all")


@pytest.mark.parametrize("level", [1, 0])
def test_clock_gate_fragment_without_one_pulse_level(level):
    found = gate_figures()
    del found.pulse[level]
    print(f"clock gate figures without the pulse of level {level}")
    with pytest.raises(CharacteriseError):
        text = liberty.fragment(ICG, TYP, found, 29.0)
        liberty.check_fragment(text, "ug_icg_1", TYP.name, templates(TYP.name), "case")


# Verilog model

def gate_library(tmp_path, edit=lambda text: text):
    # The committed typical library with the clock gate's fragment added before its last brace
    fragment = liberty.fragment(ICG, TYP, gate_figures(), 29.0)
    text = (ROOT / "views" / "lib" / "ug_central_typ_1p20V_25C.lib").read_text()
    at = text.rindex("}")
    path = tmp_path / "gate.lib"
    path.write_text(text[:at] + edit("\n".join(fragment.splitlines()[1:])) + "\n}\n")
    return path


def test_gate_model_times_the_clock_alone(tmp_path):
    cells, _ = verilog.read_cells(gate_library(tmp_path))
    cell = next(cell for cell in cells if cell.name == "ug_icg_1")
    text = verilog.module_text(cell, "case")
    print(text)
    assert "assign GCLK = CLK & IQ;" in text
    assert "\t\t1    ?    : ?    : -;" in text
    assert [(path.related, path.pin, path.edge) for path in cell.paths] == [("CLK", "GCLK", "")]


def test_gate_model_needs_one_enable_pin(tmp_path):
    path = gate_library(tmp_path, lambda text: text.replace("clock_gate_enable_pin : true;", ""))
    with pytest.raises(LibertyError, match="0 clock_gate_enable_pin inputs"):
        verilog.read_cells(path)
    print("clock-gating cell without its enable pin refused")


def test_reference_rest_grows_with_the_load():
    # A heavier load gets a longer rest before its reference's clock edge, and a later reading
    light = decks.closing_copies(ICG, TYP, "setup", True, [((0, 0), 0.1)], 0.001)
    heavy = decks.closing_copies(ICG, TYP, "setup", True, [((0, 0), 0.1)], 0.3)
    rest = [copy.enable_points[1][0] - copy.data_points[-1][0] for copy in (light[-1], heavy[-1])]
    print(f"reference rest {rest[0]:.3f} ns at 0.001 pF, {rest[1]:.3f} ns at 0.3 pF")
    assert rest[1] - rest[0] == pytest.approx(decks.SETTLE_NS_PER_PF * (0.3 - 0.001))
    assert decks.constraint_settle_ns(0.3) - decks.constraint_settle_ns(0.001) == pytest.approx(
        decks.SETTLE_NS_PER_PF * (0.3 - 0.001))


def test_decks_take_a_load_and_model_lines():
    # Every copy drives the given load, and the given lines stand in place of the kit's model line
    models = ['.include "header.spice"']
    setup = decks.closing_deck(ICG, TYP, PORTS, "setup", True, [((0, 0), 0.1)], 0.0648, models)
    pulse = decks.pulse_deck(ICG, TYP, PORTS, HIGH_POINTS, 1, 0.0648, models)
    for deck in (setup, pulse):
        loads = [line.split()[-1] for line in deck.text.splitlines() if line.startswith("c")]
        print(f"{deck.name}: loads {loads}")
        assert loads and set(loads) == {"0.0648p"}
        lines = deck.text.splitlines()
        assert lines[1] == models[0] and not any(line.startswith(".lib") for line in lines)
    default = decks.closing_deck(ICG, TYP, PORTS, "setup", True, [((0, 0), 0.1)])
    assert {line.split()[-1] for line in default.text.splitlines() if line.startswith("c")} == {"0.001p"}
    assert default.text.splitlines()[1].startswith(".lib")
