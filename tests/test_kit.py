# Kit value tests

import json
import os
from pathlib import Path

import pytest

from unison import kit

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")


def test_rule_by_id():
    # M1.e applies to lines wider than M1_e_w; the back end's wide-metal check reads it
    rules = kit.rules()
    print("M1_e_w", rules.nm("M1_e_w"), "Cnt_f", rules.nm("Cnt_f"), "M1_d", rules.nm2("M1_d"))
    assert rules.nm("M1_e_w") == 300
    assert rules.nm("Cnt_f") == 110
    assert rules.nm2("M1_d") == 90000


def test_missing_rule_file(tmp_path):
    with pytest.raises(kit.KitError, match="rule value file is missing"):
        kit.rules(tmp_path / "absent.json")


def test_missing_rule(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": {"M1_a": 0.16}}))
    rules = kit.rules(path)
    assert rules.nm("M1_a") == 160
    with pytest.raises(kit.KitError, match="rule M1_e_w missing"):
        rules.nm("M1_e_w")


def test_rule_not_a_number(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": {"M1_a": "wide", "M1_b": True}}))
    for rule in ("M1_a", "M1_b"):
        with pytest.raises(kit.KitError, match=f"rule {rule} missing or not a number"):
            kit.rules(path).nm(rule)


def test_garbled_rule_file(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"M1_a": 0.16,')
    with pytest.raises(kit.KitError, match="garbled rule value file"):
        kit.rules(path)
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"rules": {}}))
    with pytest.raises(kit.KitError, match="no drc_rules table"):
        kit.rules(other)


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_values(corner):
    library = kit.library(corner)
    print(corner, library.slews_ns, library.loads_pf, library.voltage, library.temperature)
    assert len(library.slews_ns) == len(library.loads_pf) == 7
    assert library.slews_ns[0] == pytest.approx(0.0186) and library.slews_ns[-1] == pytest.approx(2.5074)
    assert library.loads_pf[0] == pytest.approx(0.001) and library.loads_pf[-1] == pytest.approx(0.3)
    assert library.thresholds["slew_lower_threshold_pct_rise"] == 20
    assert library.thresholds["slew_upper_threshold_pct_fall"] == 80
    assert library.time_unit == "1ns" and library.load_unit == ("1", "pf")
    assert corner.startswith({1.2: "typ", 1.08: "slow", 1.32: "fast"}[library.voltage])


def test_liberty_of_no_corner():
    with pytest.raises(kit.KitError, match="standard-cell Liberty is missing"):
        kit.library("nokit_corner")


def library_text(header=True, index="0.0186, 0.0966", threshold="20", constraint="0.0186, 0.51636", pulse=True,
                 related=None):
    lines = ["library (nokit) {", "  capacitive_load_unit (1,pf);", "  nom_voltage : 1.2;", "  nom_temperature : 25;"]
    for name in kit.HEADER_ATTRIBUTES:
        if not header and name == "time_unit":
            continue
        value = threshold if name.startswith("slew_") else "50" if "threshold" in name else '"1ns"'
        lines.append(f"  {name} : {value};")
    for kind, name in (("lu_table_template", kit.DELAY_TEMPLATE), ("power_lut_template", kit.POWER_TEMPLATE),
                       ("lu_table_template", kit.CONSTRAINT_TEMPLATE)):
        first, second = (constraint, related or constraint) if name == kit.CONSTRAINT_TEMPLATE else (index, "0.001, 0.3")
        lines += [f"  {kind} ({name}) {{", f'    index_1 ("{first}");', f'    index_2 ("{second}");', "  }"]
    if pulse:
        lines += [f"  lu_table_template ({kit.PULSE_TEMPLATE}) {{", f'    index_1 ("{constraint}");', "  }"]
    return "\n".join(lines + ["}", ""])


def test_liberty_read_from_file(tmp_path, monkeypatch):
    folder = tmp_path / kit.KIT / kit.STDCELL / "lib"
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell_nokit_a.lib").write_text(library_text())
    library = kit.library("nokit_a", root=tmp_path)
    assert library.slews_ns == (0.0186, 0.0966) and library.loads_pf == (0.001, 0.3)
    assert library.constraint_ns == (0.0186, 0.51636)


@pytest.mark.parametrize("text, message", [
    (library_text(header=False), "no time_unit"),
    (library_text(index="0.0186, fast"), "not a number"),
    (library_text(threshold="120"), "is not a percentage"),
    (library_text().replace("  }\n}", "  }\n"), "is not closed"),
    (library_text(related="0.0186, 2.5074"), "CONSTRAINT_4x4 index_2 differs from CONSTRAINT_4x4 index_1"),
    (library_text(pulse=False), "0 lu_table_template groups named mpw_CONSTRAINT_4x4"),
])
def test_liberty_faults(tmp_path, text, message):
    folder = tmp_path / kit.KIT / kit.STDCELL / "lib"
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell_nokit_b.lib").write_text(text)
    with pytest.raises(kit.KitError, match=message):
        kit.library("nokit_b", root=tmp_path)


def test_model_section():
    assert kit.mos_library_line("ss") == ".lib cornerMOSlv.lib mos_ss"
    with pytest.raises(kit.KitError, match="no section mos_nokit"):
        kit.mos_section("nokit")
