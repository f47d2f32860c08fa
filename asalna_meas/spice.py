"""Running ngspice from a command bench: one deck, one log, errors as MeasError."""

import os
import re
import subprocess
from pathlib import Path

from .errors import MeasError

ERROR_LINE = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
    r"no such vector|Undefined parameter|Unable to open|Too (few|many) parameters for subcircuit|"
    r"unknown parameter|Could not find"
)


def run(folder, stem, text):
    """Write stem.cir in folder, run ngspice on it, and fail on any error line or exit code."""
    folder = Path(folder)
    deck = folder / f"{stem}.cir"
    deck.write_text(text)
    log = folder / f"{stem}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    for line in log.read_text(errors="replace").splitlines():
        if ERROR_LINE.search(line):
            raise MeasError(f"{log}: {line.strip()[:160]}")
    if done.returncode != 0:
        raise MeasError(f"{log}: ngspice exited with {done.returncode}")
    return log


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasError(f"{name} is not set")
    return value


def number(name):
    value = environment(name)
    try:
        return float(value)
    except ValueError:
        raise MeasError(f"{name} is not a number: {value!r}") from None


def existing(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise MeasError(f"{path}: file not found")
    return path
