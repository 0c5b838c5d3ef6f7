# Cell template loader

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE_PATH = ROOT / "tech" / "template.toml"


class TemplateError(Exception):
    pass


REQUIRED = {
    "cell": ["height_um", "grid_um"],
    "site": ["name", "width_um", "class", "symmetry"],
    "rails": ["layer", "width_um"],
    "tracks": ["metal1_pitch_um", "metal1_offset_um", "metal2_pitch_um", "metal2_offset_um", "pin_tracks"],
    "nwell": ["bottom_um", "top_um", "side_overhang_um"],
    "psd": ["bottom_um", "top_um", "side_overhang_um", "rail_strip_half_height_um"],
    "activ": ["edge_clearance_um"],
    "devices": ["nmos_model", "pmos_model", "length_um", "width_unit_um",
                "default_nmos_units", "default_pmos_units", "nmos_row", "pmos_row"],
    "pitch": ["contacted_gate_um", "stacked_gate_um"],
    "taps": ["cell", "max_pitch_um"],
    "tie": ["activ_height_um"],
    "staticizer": ["width_units", "nmos_depth", "pmos_depth"],
}


def load_template(path=TEMPLATE_PATH):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: template file missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from error

    # require every table and key
    for table, keys in REQUIRED.items():
        if table not in data:
            raise TemplateError(f"{path}: table [{table}] missing")
        for key in keys:
            if key not in data[table]:
                raise TemplateError(f"{path}: [{table}] {key} missing")
    return data


def nm(value_um):
    return int(round(value_um * 1000))


class Template:
    # The template's sizes in nm, as the layout back end reads them
    def __init__(self, data):
        self.height = nm(data["cell"]["height_um"])
        self.grid = nm(data["cell"]["grid_um"])
        self.site = nm(data["site"]["width_um"])
        self.site_name = data["site"]["name"]
        self.rail = nm(data["rails"]["width_um"])
        self.m1_pitch = nm(data["tracks"]["metal1_pitch_um"])
        self.m1_offset = nm(data["tracks"]["metal1_offset_um"])
        self.m2_pitch = nm(data["tracks"]["metal2_pitch_um"])
        self.m2_offset = nm(data["tracks"]["metal2_offset_um"])
        self.pin_tracks = list(data["tracks"]["pin_tracks"])
        self.nwell = (nm(data["nwell"]["bottom_um"]), nm(data["nwell"]["top_um"]))
        self.nwell_overhang = nm(data["nwell"]["side_overhang_um"])
        self.psd = (nm(data["psd"]["bottom_um"]), nm(data["psd"]["top_um"]))
        self.psd_overhang = nm(data["psd"]["side_overhang_um"])
        self.psd_strip = nm(data["psd"]["rail_strip_half_height_um"])
        self.edge = nm(data["activ"]["edge_clearance_um"])
        self.nmos_row = tuple(nm(v) for v in data["devices"]["nmos_row"])
        self.pmos_row = tuple(nm(v) for v in data["devices"]["pmos_row"])
        self.length = nm(data["devices"]["length_um"])
        self.contacted_pitch = nm(data["pitch"]["contacted_gate_um"])
        self.stacked_pitch = nm(data["pitch"]["stacked_gate_um"])
        self.tie = data.get("tie", {})

    def metal1_track(self, k):
        return self.m1_offset + k * self.m1_pitch

    def metal2_tracks(self, width):
        first = self.m2_offset
        return [x for x in range(first, width + 1, self.m2_pitch)]
