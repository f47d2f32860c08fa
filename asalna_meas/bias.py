"""Bias guard shared by every RF reduction."""

import math
from pathlib import Path

from .errors import MeasError

IC_TARGET = 3.5e-3
CODE_NOMINAL = 6
CODE_MAX = 15
WINDOW = 0.10
KEYS = ("q1_ic", "x_vref", "code")


def code_current(code):
    """Q1 current that a trim code sets, 3.5 mA at code 6."""
    return IC_TARGET * (32 + code) / (32 + CODE_NOMINAL)


def correctable_range():
    """Reading errors at the nominal code that a code from 0 to 15 brings back to the target.

    I_set is in proportion to 32 + code, so a reading of (1 + e) times the target wants the
    code 38 / (1 + e) - 32: -19.1% takes code 15 and +18.75% takes code 0.
    """
    return (32 + CODE_NOMINAL) / (32 + CODE_MAX) - 1, (32 + CODE_NOMINAL) / 32 - 1


def read_bias(folder):
    path = Path(folder) / "bias.txt"
    if not path.is_file():
        raise MeasError(f"{path}: file not found")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in KEYS:
            raise MeasError(f"{path}: line {number} is not one of {', '.join(KEYS)} = value")
        if name in values:
            raise MeasError(f"{path}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasError(f"{path}: {name} is not a number: {value.strip()!r}") from None
        if not math.isfinite(values[name]):
            raise MeasError(f"{path}: {name} is not finite")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasError(f"{path}: missing {', '.join(missing)}")
    code = values["code"]
    if code != int(code) or not 0 <= code <= CODE_MAX:
        raise MeasError(f"{path}: code {code:g} is not an integer from 0 to {CODE_MAX}")
    values["code"] = int(code)
    return values


def check_bias(q1_ic, code):
    target = code_current(code)
    low, high = target * (1 - WINDOW), target * (1 + WINDOW)
    if not low <= q1_ic <= high:
        raise MeasError(
            f"bias guard: Q1 current {q1_ic * 1e3:.4g} mA is outside {low * 1e3:.4g} to "
            f"{high * 1e3:.4g} mA, the window for code {code}"
        )


def guard(folder):
    bias = read_bias(folder)
    check_bias(bias["q1_ic"], bias["code"])
    return bias
