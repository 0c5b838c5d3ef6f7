# ngspice runner with the kit's set-up

import math
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import kit

# A printed value, then the trig, targ, from and to words that measures add after it
PRINTED = re.compile(r"^\s*([A-Za-z_][\w()#.:]*)\s*=(.*)$")
VALUE = re.compile(r"\s*([^\s=]+)(?:\s+\w+\s*=\s*\S+)*\s*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", re.IGNORECASE)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!)", re.IGNORECASE)
ERROR = re.compile(r"^\s*(?:error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|could not find|too (?:few|many) parameters|is not a valid .* line", re.IGNORECASE)


class NgspiceError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    log: str
    log_path: Path
    cpu_s: float


def spiceinit_text(root=None):
    # The kit's start-up file, held to one thread
    try:
        path = kit.spiceinit_path(root)
        text = path.read_text()
    except kit.KitError as error:
        raise NgspiceError(str(error)) from error
    except OSError as error:
        raise NgspiceError(f"{path}: cannot read the kit's .spiceinit ({error.strerror})") from error
    return text + "\nset num_threads=1\n"


def environment(folder, inherit=False):
    # Under signoff a bench keeps the start-up folder that signoff set; elsewhere the run folder holds the kit's
    base = dict(os.environ, OMP_NUM_THREADS="1")
    if inherit and base.get("SPICE_USERINIT_DIR"):
        return base
    (Path(folder) / ".spiceinit").write_text(spiceinit_text())
    return dict(base, SPICE_USERINIT_DIR=str(folder), PDK=kit.KIT)


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED.match(line)]


def run(deck, folder, name="deck", files=None, inherit=False, fresh=True, ngspice="ngspice"):
    # Give the run its own folder with the deck and any files it includes
    folder = Path(folder)
    if fresh:
        shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    (folder / f"{name}.sp").write_text(deck)
    env = environment(folder, inherit)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise NgspiceError(f"{folder}: cannot start {ngspice} ({error.strerror})") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    text = result.stdout + result.stderr
    log = folder / f"{name}.log"
    log.write_text(text)
    if result.returncode != 0:
        raise NgspiceError(f"{log}: {ngspice} exited with {result.returncode}")
    if found := errors(text):
        raise NgspiceError(f"{log}: {found[0][:160]}")
    return Run(text, log, cpu)


def read_measures(text, names, source="ngspice output", may_fail=()):
    # Each name printed exactly once as NAME = VALUE, and finite; a failed name in may_fail reads as None
    may_fail = {name.lower() for name in may_fail}
    printed, failed = {}, set()
    for line in text.splitlines():
        if match := FAILED.match(line):
            failed.add((match[1] or match[2]).lower())
        elif match := PRINTED.match(line):
            value = VALUE.fullmatch(match[2])
            printed.setdefault(match[1].lower(), []).append(value[1] if value else match[2].strip())

    found = {}
    for name in names:
        key = name.lower()
        if key in failed and key in may_fail and key not in printed:
            found[name] = None
            continue
        if key in failed:
            raise NgspiceError(f"{source}: measure {name} failed")
        if key not in printed:
            raise NgspiceError(f"{source}: no value printed for {name}")
        if len(printed[key]) > 1:
            raise NgspiceError(f"{source}: {len(printed[key])} values printed for {name}")
        token = printed[key][0]
        value = float(token) if NUMBER.fullmatch(token) else math.nan
        if not math.isfinite(value):
            raise NgspiceError(f"{source}: garbled value for {name}: {token!r}")
        found[name] = value
    return found
