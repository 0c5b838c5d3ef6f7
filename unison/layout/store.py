# Store of drawn layouts, keyed by netlist, template and back end

import hashlib
import json
from pathlib import Path

import ortools

from unison import kit
from unison.layout.geometry import Box, Drawing

STORE = Path("build") / "layouts"
LAYOUT = Path(__file__).resolve().parent
BACK_END = ("bounds.py", "checking.py", "dualrow.py", "finishing.py", "geometry.py", "placement.py", "routing.py",
            "rules.py")
SHARED = ("kit.py", "template.py", "layers.py")


class StoreError(Exception):
    pass


def netlist_text(netlist):
    # The netlist as the back end reads it, so a change made after the CDL was read changes the key too
    lines = [netlist.name, " ".join(netlist.ports)]
    lines += [f"{d.name} {d.kind} {d.drain} {d.gate} {d.source} {d.width_um}" for d in netlist.devices]
    return "\n".join(lines)


def key(netlist, template_text, sources=None):
    # One digest of the netlist, the template, the back end's sources, the kit's rule file and the solver's version
    digest = hashlib.sha256()
    sources = sources or [LAYOUT / name for name in BACK_END] + [LAYOUT.parent / name for name in SHARED]
    parts = [netlist_text(netlist), template_text, ortools.__version__,
             kit.kit_path(kit.RULES_FILE).read_text()] + [Path(path).read_text() for path in sources]
    for part in parts:
        digest.update(hashlib.sha256(part.encode()).digest())
    return digest.hexdigest()


def path_of(name, digest, folder=STORE):
    return Path(folder) / f"{name}-{digest[:16]}.json"


def save(drawing, digest, report, folder=STORE):
    shapes = [[list(s.layer), s.box.left, s.box.bottom, s.box.right, s.box.top, s.net] for s in drawing.shapes]
    data = {"key": digest, "name": drawing.name, "width": drawing.width, "height": drawing.height,
            "shapes": shapes, "labels": [list(label) for label in drawing.labels], "report": report}
    path = path_of(drawing.name, digest, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def load(name, digest, folder=STORE):
    # The stored drawing and report whose key matches, or None; a stored file that cannot be read fails
    path = path_of(name, digest, folder)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
        if data["key"] != digest or data["name"] != name:
            raise StoreError(f"{path}: stored for another key or cell")
        drawing = Drawing(data["name"], data["width"], data["height"])
        for layer, left, bottom, right, top, net in data["shapes"]:
            drawing.add(tuple(layer), Box(left, bottom, right, top), net)
        drawing.labels = [tuple(label) for label in data["labels"]]
        return drawing, data["report"]
    except (KeyError, TypeError, ValueError) as error:
        raise StoreError(f"{path}: not a stored layout: {error}") from error
