# Gate-matrix size measure

from collections import Counter

from .formats import spice
from .netlist import Device, Netlist


class NetlistError(Exception):
    pass


def size_measure(netlist):
    per_gate = Counter(device.gate for device in netlist.devices)
    return len(per_gate), max(per_gate.values(), default=0), len(netlist.devices)


def read_spice_netlist(path):
    # Take the netlist's one subcircuit, which must hold transistors alone, since the measure counts devices
    try:
        subcircuit = spice.read(path).only()
        transistors = subcircuit.transistors()
    except spice.SpiceError as error:
        raise NetlistError(str(error)) from error
    names = {transistor.name for transistor in transistors}
    for element in subcircuit.elements:
        if element.name not in names:
            raise NetlistError(f"{subcircuit.source}:{element.line}: element {element.name} is not a transistor")

    netlist = Netlist(subcircuit.name, list(subcircuit.ports))
    for t in transistors:
        netlist.devices.append(Device(t.name, t.kind, t.drain, t.gate, t.source, t.bulk, t.width_um, t.length_um,
                                      t.model))
    return netlist
