# SPICE and CDL reader

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
# A number, its scale and at most a unit after it (1.2fF, 0.6um); other trailing letters are refused
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(?:f|m|s|v|a|h|ohm|hz)?",
                    re.IGNORECASE)
PIN = re.compile(r"([^\s:]+):([IOB])")
KINDS = ("nmos", "pmos")

# Element letters and the least count of words after the name: nets, then a model, subcircuit or value
ELEMENTS = {"m": 5, "x": 2, "r": 3, "c": 3, "d": 3}


class SpiceError(Exception):
    pass


@dataclass
class Element:
    name: str
    words: list
    params: dict
    line: int
    text: str

    @property
    def letter(self):
        return self.name[0].lower()


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_um: float | None
    length_um: float | None
    multiplier: int
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    line: int
    source: str
    pins: dict | None = None
    elements: list = field(default_factory=list)

    @property
    def body(self):
        return [element.text for element in self.elements]

    def port(self, name):
        # A port by name, in any case, as extraction may change it
        for net in self.ports:
            if net.lower() == name.lower():
                return net
        raise SpiceError(f"{self.source}:{self.line}: subcircuit {self.name} has no port {name}")

    def transistors(self):
        found = []
        for element in self.elements:
            device = transistor(element, self.source)
            if device is not None:
                found.append(device)
        return found

    def passives(self, letter):
        # (name, first net, second net, value) of each resistor or capacitor
        found = []
        for element in self.elements:
            if element.letter == letter:
                value = number(element.words[2]) if len(element.words) == 3 else None
                if value is None:
                    raise SpiceError(f"{self.source}:{element.line}: element {element.name} is not NAME NET NET VALUE")
                found.append((element.name, element.words[0], element.words[1], value))
        return found


@dataclass
class Netlist:
    source: str
    subcircuits: list
    directives: list

    def subcircuit(self, name):
        found = [s for s in self.subcircuits if s.name.lower() == name.lower()]
        if len(found) != 1:
            raise SpiceError(f"{self.source}: {len(found) or 'no'} subcircuit{'s' * (len(found) > 1)} named {name}"
                             + (", expected one" if found else ""))
        return found[0]

    def only(self):
        if len(self.subcircuits) != 1:
            raise SpiceError(f"{self.source}: {len(self.subcircuits)} subcircuits, expected one")
        return self.subcircuits[0]


def number(text):
    # A SPICE number in SI units, with its scale suffix; None when the text is none
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def micrometres(text):
    value = number(text)
    return None if value is None else value * 1e6


def transistor(element, source):
    # An M line, or an X line of a MOS model subcircuit as extraction writes them
    if element.letter not in "mx":
        return None
    model = element.words[-1]
    kinds = [kind for kind in KINDS if kind in model.lower()]
    if not kinds:
        if element.letter == "m":
            raise SpiceError(f"{source}:{element.line}: model {model} of {element.name} is neither nmos nor pmos")
        return None
    if len(kinds) > 1 or len(element.words) != 5:
        raise SpiceError(f"{source}:{element.line}: transistor {element.name} needs drain, gate, source, bulk "
                         "and one nmos or pmos model")

    sizes = {}
    for key in ("w", "l"):
        if key in element.params:
            sizes[key] = micrometres(element.params[key])
            if sizes[key] is None or sizes[key] <= 0:
                raise SpiceError(f"{source}:{element.line}: {key}={element.params[key]} of {element.name} "
                                 "is not a length")
    multiplier = element.params.get("m", "1")
    if not (multiplier.isdigit() and int(multiplier) >= 1):
        raise SpiceError(f"{source}:{element.line}: multiplier m={multiplier} of {element.name} "
                         "is not a whole number of 1 or more")
    drain, gate, source_net, bulk = element.words[:4]
    return Transistor(element.name, kinds[0], drain, gate, source_net, bulk, model, sizes.get("w"), sizes.get("l"),
                      int(multiplier), element.line)


def statements(text, source):
    # Join continuation lines; keep the *.PININFO comment, drop the others
    found = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.upper().startswith("*.PININFO"):
            found.append([number_, line])
        elif not line or line.startswith("*"):
            continue
        elif line.startswith("+"):
            if not found or found[-1][1].startswith("*"):
                raise SpiceError(f"{source}:{number_}: continuation line without a statement")
            found[-1][1] += " " + line[1:].strip()
        else:
            found.append([number_, line])
    return found


def parse(text, source="netlist"):
    def fail(line, reason):
        raise SpiceError(f"{source}:{line}: {reason}")

    subcircuits, directives, current = [], [], None
    for line, statement in statements(text, source):
        fields = statement.split()
        head = fields[0].lower()
        if head == ".subckt":
            if current is not None:
                fail(line, f".SUBCKT inside subcircuit {current.name}")
            if len(fields) < 2:
                fail(line, ".SUBCKT without a name")
            ports = [word for word in fields[2:] if "=" not in word]
            if len(set(ports)) != len(ports):
                fail(line, f".SUBCKT {fields[1]} names a port twice")
            current = Subcircuit(fields[1], ports, line, source)
            names = set()
        elif head == ".ends":
            if current is None:
                fail(line, ".ENDS without an open .SUBCKT")
            if len(fields) > 2 or fields[1:] not in ([], [current.name]):
                fail(line, f"'{statement}' does not close .SUBCKT {current.name}")
            subcircuits.append(current)
            current = None
        elif head == "*.pininfo":
            if current is None:
                fail(line, "*.PININFO outside .SUBCKT")
            if current.pins is not None:
                fail(line, "second *.PININFO line")
            current.pins = {}
            for item in fields[1:]:
                match = PIN.fullmatch(item)
                if not match:
                    fail(line, f"pin '{item}' is not NAME:I, NAME:O or NAME:B")
                if match[1] in current.pins:
                    fail(line, f"pin {match[1]} given twice")
                current.pins[match[1]] = match[2]
        elif head.startswith("."):
            if current is not None:
                fail(line, f"unsupported statement '{fields[0]}' inside .SUBCKT {current.name}")
            directives.append((line, statement))
        elif head[0] in ELEMENTS:
            if current is None:
                fail(line, f"'{fields[0]}' outside .SUBCKT")
            words, params = [], {}
            for item in fields[1:]:
                key, equals, value = item.partition("=")
                if not equals:
                    if params:
                        fail(line, f"'{item}' of {fields[0]} follows its parameters")
                    words.append(item)
                elif not key or not value:
                    fail(line, f"parameter '{item}' of {fields[0]} is not NAME=VALUE")
                else:
                    params[key.lower()] = value
            if len(words) < ELEMENTS[head[0]]:
                fail(line, f"element {fields[0]} has too few nets")
            if head in names:
                fail(line, f"element {fields[0]} given twice")
            names.add(head)
            element = Element(fields[0], words, params, line, statement)
            if element.letter in "rc" and (len(words) != 3 or number(words[2]) is None):
                fail(line, f"element {fields[0]} is not NAME NET NET VALUE")
            transistor(element, source)
            current.elements.append(element)
        else:
            fail(line, f"unsupported statement '{fields[0]}'")

    if current is not None:
        fail(current.line, f".SUBCKT {current.name} is not closed by .ENDS")
    if not subcircuits:
        fail(1, "no .SUBCKT")
    return Netlist(source, subcircuits, directives)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read the netlist ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise SpiceError(f"{path}: the netlist is not text ({error.reason})") from error
    return parse(text, str(path))
