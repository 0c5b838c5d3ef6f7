# LEF macro reader

import math
import re
from dataclasses import dataclass
from pathlib import Path

MACRO = re.compile(r"(?m)^\s*MACRO\s+(\S+)\s*$")
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class LefError(Exception):
    pass


@dataclass(frozen=True)
class Macro:
    name: str
    width_um: float
    height_um: float

    @property
    def area_um2(self):
        return self.width_um * self.height_um


def macros(text, source="LEF"):
    # Each MACRO with its SIZE, closed by END of its own name
    found = {}
    for match in MACRO.finditer(text):
        name = match[1]
        end = re.compile(rf"(?m)^\s*END\s+{re.escape(name)}\s*$").search(text, match.end())
        if not end:
            raise LefError(f"{source}: MACRO {name} is not closed by END {name}")
        body = text[match.end():end.start()]
        sizes = SIZE.findall(body)
        if len(sizes) != 1:
            raise LefError(f"{source}: MACRO {name} has {len(sizes)} SIZE statements, expected one")
        try:
            width, height = float(sizes[0][0]), float(sizes[0][1])
        except ValueError:
            raise LefError(f"{source}: SIZE of MACRO {name} is not two numbers") from None
        if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
            raise LefError(f"{source}: SIZE of MACRO {name} is not positive")
        if name in found:
            raise LefError(f"{source}: MACRO {name} given twice")
        found[name] = Macro(name, width, height)
    return found


def macro(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LefError(f"{path}: cannot read the LEF ({error.strerror})") from error
    found = macros(text, str(path))
    if cell not in found:
        raise LefError(f"{path}: no MACRO {cell}")
    return found[cell]
