# Keeper sweep tests

import re
import stat

import pytest

from unison import keeper
from unison.keeper import (Corner, KeeperError, least_depth, load_limits, read_currents, render_deck,
                           run_deck, worst_corner)

GOOD_OUTPUT = """
Circuit: keeper ratio of ug_c2_1 at typ_1p20v_25c, pmos keeper depth 3, nmos keeper depth 3

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

No. of Data Rows : 1
i(vmain_w0) = 1.108641e-04
i(vkeep_w0) = 1.831314e-05
i(vmain_w1) = 1.031905e-04
i(vkeep_w1) = 3.769027e-05
Note: Simulation executed from .control section
"""

TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


def test_parse_good_output():
    currents = read_currents(GOOD_OUTPUT)
    print(f"parsed {currents}")
    assert currents == {"vmain_w0": 1.108641e-04, "vkeep_w0": 1.831314e-05,
                        "vmain_w1": 1.031905e-04, "vkeep_w1": 3.769027e-05}
    assert keeper.half_ratios(currents)["pmos"] == pytest.approx(6.0538, abs=1e-3)


def test_parse_missing_current():
    text = GOOD_OUTPUT.replace("i(vkeep_w1) = 3.769027e-05\n", "")
    with pytest.raises(KeeperError, match=re.escape("no value printed for i(vkeep_w1)")):
        read_currents(text)
    print("missing keeper current rejected")


def test_parse_empty_output():
    with pytest.raises(KeeperError, match="no value printed"):
        read_currents("")
    print("empty output rejected")


@pytest.mark.parametrize("token", ["1.83l314e-05", "", "nan", "inf", "1_831e-08", "1.8e-05 A", "-", "e-05"])
def test_parse_garbled_current(token):
    text = GOOD_OUTPUT.replace("1.831314e-05", token)
    with pytest.raises(KeeperError, match="garbled|positive") as caught:
        read_currents(text)
    print(f"garbled token {token!r} rejected: {caught.value}")


@pytest.mark.parametrize("token", ["-1.831314e-05", "0.000000e+00"])
def test_parse_reversed_or_zero_current(token):
    text = GOOD_OUTPUT.replace("1.831314e-05", token)
    with pytest.raises(KeeperError, match="expected a positive value"):
        read_currents(text)
    print(f"keeper current {token} rejected")


def test_parse_repeated_current():
    with pytest.raises(KeeperError, match="2 values printed"):
        read_currents(GOOD_OUTPUT + "i(vmain_w0) = 1.0e-04\n")
    print("repeated current rejected")


@pytest.mark.parametrize("ratios, expected", [
    ({"typ_1p20V_25C": 4.45, "slow_1p08V_125C": 4.92, "fast_1p32V_m40C": 4.73}, "typ_1p20V_25C"),
    ({"typ_1p20V_25C": 4.92, "slow_1p08V_125C": 4.45, "fast_1p32V_m40C": 4.73}, "slow_1p08V_125C"),
    ({"typ_1p20V_25C": 4.92, "slow_1p08V_125C": 4.73, "fast_1p32V_m40C": 4.45}, "fast_1p32V_m40C"),
])
def test_worst_corner_is_the_least_ratio(ratios, expected):
    corner, ratio = worst_corner(ratios)
    print(f"{ratios}: worst {corner} at {ratio}")
    assert corner == expected and ratio == 4.45


def test_worst_corner_of_nothing_fails():
    with pytest.raises(KeeperError):
        worst_corner({})
    print("empty corner set rejected")


def sweep_table(depth2_worst, depth3_worst):
    return {
        1: {"typ_1p20V_25C": 2.1, "slow_1p08V_125C": 1.9, "fast_1p32V_m40C": 2.0},
        2: {"typ_1p20V_25C": 4.6, "slow_1p08V_125C": depth2_worst, "fast_1p32V_m40C": 4.3},
        3: {"typ_1p20V_25C": depth3_worst, "slow_1p08V_125C": 6.8, "fast_1p32V_m40C": 6.1},
    }


def test_least_depth_just_under_the_target():
    choice = least_depth("nmos", sweep_table(3.999, 4.0))
    print(f"3.999 at depth 2: {choice}")
    assert (choice.depth, choice.corner, choice.ratio) == (3, "typ_1p20V_25C", 4.0)


def test_least_depth_just_at_the_target():
    choice = least_depth("nmos", sweep_table(4.0, 6.5))
    print(f"4.0 at depth 2: {choice}")
    assert (choice.depth, choice.corner, choice.ratio) == (2, "slow_1p08V_125C", 4.0)


def test_no_depth_reaches_the_target():
    with pytest.raises(KeeperError, match="no depth up to 3 reaches a ratio of 4"):
        least_depth("pmos", sweep_table(3.5, 3.999))
    print("sweep without a depth at 4 rejected")


def test_command_fails_when_no_depth_reaches_the_target(monkeypatch, capsys):
    def short_sweep(template, corners):
        return {half: sweep_table(3.0, 3.9) for half in keeper.HALVES}

    monkeypatch.setattr(keeper, "sweep", short_sweep)
    monkeypatch.setattr(keeper, "write_report", lambda *args: pytest.fail("report written after a failed choice"))
    assert keeper.main() == 1
    error = capsys.readouterr().err
    print(error)
    assert "no depth up to 3 reaches a ratio of 4" in error


def test_deck_title_and_stacks():
    deck = render_deck(TYP, 3, 5)
    lines = deck.splitlines()
    print(lines[0])
    assert lines[0].startswith("Keeper ratio of ug_c2_1 at typ_1p20V_25C")
    assert "$" not in deck
    assert sum(line.startswith("XKP_") for line in lines) == 3
    assert sum(line.startswith("XKN_") for line in lines) == 5
    assert ".lib cornerMOSlv.lib mos_tt" in lines


def test_limits_corners():
    kit, corners = load_limits()
    print(kit, [corner.name for corner in corners])
    assert kit == "ihp-sg13g2"
    assert [(c.process, c.vdd, c.temp) for c in corners] == [("tt", 1.2, 25), ("ss", 1.08, 125), ("ff", 1.32, -40)]


def fake_ngspice(tmp_path, output, code):
    path = tmp_path / "ngspice"
    path.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}\nEOF\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_run_exiting_non_zero_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, GOOD_OUTPUT, 1)
    with pytest.raises(KeeperError, match="exited with 1"):
        run_deck(render_deck(TYP, 3, 3), tmp_path / "run", ngspice)
    print("non-zero exit rejected although the currents were printed")


def test_run_without_numbers_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "Circuit: keeper\nNo. of Data Rows : 1", 0)
    with pytest.raises(KeeperError, match="no value printed"):
        run_deck(render_deck(TYP, 3, 3), tmp_path / "run", ngspice)
    print("run without currents rejected")


def test_run_on_a_wrong_kit_fails(tmp_path, monkeypatch):
    # A limits file of another kit is refused, and so is a run whose kit is not under PDK_ROOT
    text = keeper.LIMITS_PATH.read_text()
    assert 'kit = "ihp-sg13g2"' in text
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text(text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(KeeperError, match="kit nokit"):
        load_limits(limits)
    deck = render_deck(TYP, 3, 3)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KeeperError, match="start-up file is missing"):
        run_deck(deck, tmp_path / "run")
    print("kit nokit rejected, and a run without the kit")


def test_keeper_current_against_a_single_device(tmp_path):
    # Hand calculation at typ_1p20V_25C for the PMOS keeper, |Vgs| = 1.20 V and |Vds| = 0.60 V.
    # In the square law, I = k' (W/L) ((|Vgs| - |Vt|) |Vds| - Vds^2 / 2) goes as W/L at a fixed bias,
    # so three 0.30/0.13 um devices in series with one gate voltage act as one 0.30/0.39 um device.
    # The stack should carry that device's current to within 30%, and a factor of 2 falls outside.
    # Leave the NMOS stack out of this check. At this corner three 0.13 um NMOS in series carried
    # 0.54 of one 0.39 um device, since the minimum-length NMOS is far weaker than W/L predicts.
    stack_deck = render_deck(TYP, 3, 3)
    single_deck = render_deck(TYP, 1, 1, keeper_length_um=3 * 0.13)
    assert "XKP_1 vdd vss keep_w0 vdd sg13_lv_pmos w=0.3u l=0.39u" in single_deck
    assert "XKP_3 kp_2 vss keep_w0 vdd sg13_lv_pmos w=0.3u l=0.13u" in stack_deck

    print("running ngspice: PMOS keeper of depth 3 and one PMOS of 0.39 um at typ_1p20V_25C")
    stack = run_deck(stack_deck, tmp_path / "stack")["vkeep_w0"]
    single = run_deck(single_deck, tmp_path / "single")["vkeep_w0"]
    print(f"stack {stack * 1e6:.2f} uA, single device {single * 1e6:.2f} uA, ratio {stack / single:.3f}")
    assert 0.7 <= stack / single <= 1.3
