"""Two-tone IIP3 of the transistors from the twotone bench's sweep."""

import sys

import numpy as np

from . import cli, twotone
from .bias import guard
from .datafile import read_table
from .model import TONE, TWO_TONE_LEVELS, TWO_TONE_SPACING
from .tone import window_samples

F1 = TONE - TWO_TONE_SPACING / 2
F2 = TONE + TWO_TONE_SPACING / 2
# the deck's levels, a tone, in the order of its files twotone_0.txt and up, as on the model
LEVELS = TWO_TONE_LEVELS
GRID = 25e6
WINDOW = 40e-9
COLUMNS = [("time", False), ("v(p2)", False)]


def read_sweep(folder):
    """Output powers in dBm of the lower tone and of 2 f1 - f2, one pair a level."""
    fundamental, product = [], []
    for index, _ in enumerate(LEVELS):
        path = folder / f"twotone_{index}.txt"
        table = read_table(path, COLUMNS)
        time = table["time"]
        last = window_samples(path, time, GRID, WINDOW)
        powers = twotone.tone_powers(time[last], table["v(p2)"][last], F1, F2)
        fundamental.append(powers[0])
        product.append(powers[1])
    return np.array(fundamental), np.array(product)


def write_sweep(path, fundamental, product):
    lines = ["level_dbm fundamental_dbm product_dbm"]
    lines += [f"{level:.1f} {out:.3f} {im3:.3f}" for level, out, im3 in zip(LEVELS, fundamental, product)]
    path.write_text("\n".join(lines) + "\n")


def reduce(argv):
    parser = cli.parser("asalna_meas.linearity", "IIP3 from the two-tone sweep twotone_N.txt")
    arguments = parser.parse_args(argv)
    folder = cli.run_folder(arguments)

    guard(folder)
    fundamental, product = read_sweep(folder)

    # the table goes out before the fit, so that a sweep that misses the slope-1 and slope-3 lines can be read
    write_sweep(folder / "sweep.txt", fundamental, product)

    return {
        "iip3_dbm": twotone.iip3(LEVELS, fundamental, product),
        "two_tone_gain_db": fundamental[0] - LEVELS[0],
    }


if __name__ == "__main__":
    sys.exit(cli.main("asalna_meas.linearity", reduce))
