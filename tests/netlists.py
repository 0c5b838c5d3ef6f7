# Extraction-shaped netlists for tests

import os
from pathlib import Path

from unison.formats import spice

ROOT = Path(__file__).resolve().parent.parent


def project_cdl(cell):
    return ROOT / "views" / "cdl" / f"{cell}.cdl"


def kit_cdl():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"


def extracted_name(net):
    # Move a leading underscore to the end of the name's first part: _q to q_, _q_n0 to q_n0
    if not net.startswith("_"):
        return net
    first, underscore, rest = net[1:].partition("_")
    return f"{first}_{rest}" if underscore else f"{first}_"


def length(token):
    value = spice.number(token)
    if value is None:
        raise ValueError(f"{token!r} is not a length")
    return value


def microns(metres):
    return f"{round(metres * 1e6, 6):g}u"


def extracted(path, cell, capacitors=(), fold=(), split=None):
    # capacitors: (net, net, farads) for C lines; fold: schematic device names, each written as two
    # parallel fingers of half its width; split: (net, far net, ohms), the gates on net moved to far net
    schematic = spice.read(path).subcircuit(cell)
    missing = set(fold) - {element.name for element in schematic.elements}
    if missing:
        raise ValueError(f"{path}: {cell} has no device {' '.join(sorted(missing))} to fold")
    near, far, ohms = (extracted_name(split[0]), split[1], split[2]) if split else (None, None, None)

    # Devices as X lines in plain units
    body = []
    for element in schematic.elements:
        if element.letter != "m":
            raise ValueError(f"{path}: {cell} holds {element.name}, which is not a transistor")
        drain, gate, source, bulk = (extracted_name(net) for net in element.words[:4])
        gate = far if gate == near else gate
        settings = element.params
        if settings.get("m", "1") != "1" or settings.get("ng", "1") != "1":
            raise ValueError(f"{path}: {element.name} of {cell} has m or ng other than 1")
        width, size = length(settings["w"]), f"l={microns(length(settings['l']))} pre_layout=0"
        # Swap drain and source on the second finger, as two fingers around a shared diffusion come out
        if element.name in fold:
            fingers = [(drain, source, width / 2), (source, drain, width / 2)]
        else:
            fingers = [(drain, source, width)]
        for one, other, finger in fingers:
            body.append(f"X{len(body)} {one} {gate} {other} {bulk} {element.words[4]} w={microns(finger)} {size}")

    # Resistor and capacitors
    if split:
        body.append(f"R0 {near} {far} {ohms:g}")
    for k, (first, second, farads) in enumerate(capacitors):
        body.append(f"C{k} {extracted_name(first)} {extracted_name(second)} {farads:g}")

    ports = " ".join(extracted_name(net) for net in schematic.ports)
    return "\n".join([f"* {cell} in the form signoff extract writes, built from {Path(path).name} by tests/netlists.py",
                      f".subckt {cell} {ports}", *body, f".ends {cell}", ""])
