"""Input 1 dB compression point of the transistors from the compression bench's single-tone sweep."""

import sys

import numpy as np

from . import cli
from .bias import guard
from .datafile import read_table
from .errors import MeasError
from .model import TONE
from .tone import tone_phasor, window_samples

# the deck's levels in dBm available, in the order of its files compression_0.txt and up
LEVELS = tuple(float(level) for level in (-60, -55, -50, -45, -40, -38, -36, *range(-35, -19), *range(-18, 1, 2)))
WINDOW = 10e-9
COLUMNS = [("time", False), ("v(s1)", False), ("v(p2)", False)]
RS = 50.0
RL = 100.0
COMPRESSION_DB = 1.0
# the two lowest levels' gains must agree this well for the lowest to stand for the small-signal gain
FLAT_DB = 0.05
# the output tone in the last two windows, and the source against its level
SETTLED_DB = 0.05
LEVEL_SLACK_DB = 0.01


def dbm(peak, load):
    return 10 * np.log10(max(abs(peak), 1e-30) ** 2 / (2 * load) / 1e-3)


def level_gain(path, level):
    """Transducer gain in dB of one level's record, checked for its source level and settling."""
    table = read_table(path, COLUMNS)
    time = table["time"]
    both = window_samples(path, time, TONE, 2 * WINDOW)
    middle = both.start + (both.stop - both.start) // 2
    earlier, last = slice(both.start, middle), slice(middle, both.stop)

    available = dbm(tone_phasor(time[last], table["v(s1)"][last], TONE), 4 * RS)
    if abs(available - level) > LEVEL_SLACK_DB:
        raise MeasError(f"{path}: source gives {available:.3f} dBm available, the sweep expects {level:g} dBm")
    output = [dbm(tone_phasor(time[part], table["v(p2)"][part], TONE), RL) for part in (earlier, last)]
    if abs(output[1] - output[0]) > SETTLED_DB:
        raise MeasError(
            f"{path}: output tone moves {output[1] - output[0]:+.3f} dB between the last two "
            f"{WINDOW * 1e9:g} ns windows (not settled)"
        )
    return output[1] - available


def sweep_file(folder, index):
    return folder / f"compression_{index}.txt"


def read_sweep(folder):
    """Gains of the levels that the deck ran, from the bottom up to where it stopped."""
    if sweep_file(folder, len(LEVELS)).exists():
        raise MeasError(f"{sweep_file(folder, len(LEVELS))}: the deck ran more levels than the {len(LEVELS)} listed")
    gains = []
    for index, level in enumerate(LEVELS):
        path = sweep_file(folder, index)
        if index > 0 and not path.exists():
            later = [other for other in range(index + 1, len(LEVELS)) if sweep_file(folder, other).exists()]
            if later:
                raise MeasError(f"{path}: file not found, but {sweep_file(folder, later[0]).name} is there")
            break
        gains.append(level_gain(path, level))
    return np.array(LEVELS[: len(gains)]), np.array(gains)


def p1db(levels, gains):
    """Input level in dBm at which the gain first falls COMPRESSION_DB below the lowest level's."""
    levels, gains = np.asarray(levels, dtype=float), np.asarray(gains, dtype=float)
    if levels.shape != gains.shape or levels.ndim != 1:
        raise MeasError("compression sweep: levels and gains differ in length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise MeasError("compression sweep: a level or gain is not finite")
    if len(levels) < 3 or np.any(np.diff(levels) <= 0):
        raise MeasError(f"compression sweep: {len(levels)} levels, at least 3 rising ones needed")
    if abs(gains[1] - gains[0]) > FLAT_DB:
        raise MeasError(
            f"compression sweep: gain moves {gains[1] - gains[0]:+.3f} dB from {levels[0]:g} to {levels[1]:g} dBm, "
            f"so the small-signal gain is not flat at the bottom"
        )

    compression = gains[0] - gains
    beyond = np.flatnonzero(compression >= COMPRESSION_DB)
    if len(beyond) == 0:
        worst = int(np.argmax(compression))
        raise MeasError(
            f"compression sweep: at most {compression[worst]:.3f} dB of compression (at {levels[worst]:g} dBm), "
            f"never {COMPRESSION_DB:g} dB"
        )
    # A cubic's voltage gain falls linearly with input power, so we interpolate in those terms.
    # Straight lines in dB were 0.1 dB off on the 2 dB steps.
    pair = [beyond[0] - 1, beyond[0]]
    power = 10 ** (levels[pair] / 10)
    ratio = 10 ** (-compression[pair] / 20)
    share = (10 ** (-COMPRESSION_DB / 20) - ratio[0]) / (ratio[1] - ratio[0])
    return 10 * np.log10(power[0] + share * (power[1] - power[0]))


def write_sweep(path, levels, gains):
    lines = ["level_dbm gain_db compression_db"]
    lines += [f"{level:.1f} {gain:.3f} {gains[0] - gain:.3f}" for level, gain in zip(levels, gains)]
    path.write_text("\n".join(lines) + "\n")


def reduce(argv):
    parser = cli.parser("asalna_meas.compression", "input P1dB from the single-tone sweep compression_N.txt")
    arguments = parser.parse_args(argv)
    folder = cli.run_folder(arguments)

    guard(folder)
    levels, gains = read_sweep(folder)

    # the table goes out first, so that a sweep that never compresses can still be read
    write_sweep(folder / "sweep.txt", levels, gains)

    return {"p1db_dbm": p1db(levels, gains), "compression_gain_db": gains[0]}


if __name__ == "__main__":
    sys.exit(cli.main("asalna_meas.compression", reduce))
