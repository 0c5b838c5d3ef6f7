# Cell characterisation

from ..formats.lef import LefError
from ..formats.liberty import LibertyError
from ..formats.ngspice import NgspiceError
from ..formats.spice import SpiceError
from ..kit import KitError


class CharacteriseError(Exception):
    pass


# Failures that stop a run, from the characteriser itself, the kit and the readers
FAILURES = (CharacteriseError, KitError, LefError, LibertyError, NgspiceError, SpiceError)
