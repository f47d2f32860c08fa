"""S-parameters, match, stability and group delay from the two AC runs."""

import sys

import numpy as np
import skrf

from . import cli
from .bias import guard
from .datafile import band_values, check_band, read_table
from .errors import MeasError

Z0 = (50.0, 100.0)
BAND = (3.1e9, 10.6e9)
MU_BAND = (0.5e9, 30e9)
COLUMNS = [("frequency", False), ("v(s1)", True), ("v(p1)", True), ("v(s2)", True), ("v(p2)", True)]
# the most phase that S21 may turn between neighbouring points before unwrapping is unsafe
PHASE_STEP_MAX = np.pi / 2


def read_run(path, port):
    """Read one AC run and check that port (1 or 2) is the driven one."""
    table = read_table(path, COLUMNS)
    driven = np.abs(table[f"v(s{port})"])
    other = np.abs(table[f"v(s{3 - port})"])
    if driven.min() > 0 and other.max() <= 1e-9 * driven.min():
        return table
    if other.min() > 0 and driven.max() <= 1e-9 * other.min():
        raise MeasError(f"{path}: v(s{3 - port}) is driven, so this is the port-{3 - port} run (files swapped?)")
    raise MeasError(f"{path}: expected v(s{port}) driven and v(s{3 - port}) at zero")


def network(first, second):
    """Two-port from the port-1 and port-2 runs, power waves on real Z0."""
    frequency = first["frequency"]
    if len(frequency) != len(second["frequency"]) or not np.allclose(
        frequency, second["frequency"], rtol=1e-9, atol=0
    ):
        raise MeasError("sp1.txt and sp2.txt have different frequency points")
    z1, z2 = Z0
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * first["v(p1)"] / first["v(s1)"] - 1
    s[:, 1, 0] = 2 * first["v(p2)"] / first["v(s1)"] * np.sqrt(z1 / z2)
    s[:, 0, 1] = 2 * second["v(p1)"] / second["v(s2)"] * np.sqrt(z2 / z1)
    s[:, 1, 1] = 2 * second["v(p2)"] / second["v(s2)"] - 1
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=list(Z0), s_def="power")


def magnitude_db(values):
    # a perfect match gives exactly zero, so floor at -200 dB, far below ngspice's precision
    return 20 * np.log10(np.maximum(np.abs(values), 1e-10))


def mu(s):
    """Edwards and Sinsky's geometric stability factor seen from port 1."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def group_delay(frequency, s21):
    """Group delay in s of S21, from central differences of the unwrapped phase.

    This assumes a grid as fine as the sparam bench's 100 MHz, on which a delay of up to 2.5 ns
    turns the phase less than a quarter turn a step. A coarser grid or a longer delay fails
    rather than slip a turn in the unwrap.
    """
    frequency, s21 = np.asarray(frequency, dtype=float), np.asarray(s21, dtype=complex)
    if len(frequency) < 3 or frequency.shape != s21.shape:
        raise MeasError(f"group delay: {len(frequency)} points, at least 3 needed")
    if np.any(np.abs(s21) == 0):
        raise MeasError(f"group delay: S21 is zero at {frequency[np.abs(s21) == 0][0] / 1e9:.4g} GHz, its phase is undefined")
    steps = np.angle(s21[1:] / s21[:-1])
    worst = int(np.argmax(np.abs(steps)))
    if abs(steps[worst]) > PHASE_STEP_MAX:
        raise MeasError(
            f"group delay: S21 turns {np.degrees(steps[worst]):.4g} deg from {frequency[worst] / 1e9:.4g} to "
            f"{frequency[worst + 1] / 1e9:.4g} GHz, more than {np.degrees(PHASE_STEP_MAX):.4g} deg (sweep too coarse)"
        )
    phase = np.unwrap(np.angle(s21))
    return -np.gradient(phase, 2 * np.pi * frequency)


def near_band(frequency, low, high):
    """The points that the band's central differences reach, so a notch far outside it cannot fail the unwrap."""
    first = max(np.searchsorted(frequency, low, side="right") - 2, 0)
    last = min(np.searchsorted(frequency, high, side="left") + 2, len(frequency))
    return slice(first, last)


def band_delay(frequency, s21, low, high):
    """Group delay in s inside the band, plus both edges interpolated."""
    near = near_band(frequency, low, high)
    return band_values(frequency[near], group_delay(frequency[near], s21[near]), low, high)


def reduce(argv):
    parser = cli.parser("asalna_meas.sparam", "S21, S11, mu and group delay from sp1.txt and sp2.txt")
    parser.add_argument("--band", nargs=2, type=float, default=BAND, metavar=("LOW", "HIGH"))
    parser.add_argument("--mu-band", nargs=2, type=float, default=MU_BAND, metavar=("LOW", "HIGH"))
    arguments = parser.parse_args(argv)
    folder = cli.run_folder(arguments)

    guard(folder)
    runs = []
    for port in (1, 2):
        path = folder / f"sp{port}.txt"
        runs.append(read_run(path, port))
        check_band(path, runs[-1]["frequency"], *arguments.band)
        check_band(path, runs[-1]["frequency"], *arguments.mu_band)
    two_port = network(*runs)
    frequency = two_port.f
    low, high = arguments.band
    return {
        "s21_min_db": band_values(frequency, magnitude_db(two_port.s[:, 1, 0]), low, high).min(),
        "s11_max_db": band_values(frequency, magnitude_db(two_port.s[:, 0, 0]), low, high).max(),
        "mu_min": band_values(frequency, mu(two_port.s), *arguments.mu_band).min(),
        "group_delay_ps": np.ptp(band_delay(frequency, two_port.s[:, 1, 0], low, high)) * 1e12,
    }


if __name__ == "__main__":
    sys.exit(cli.main("asalna_meas.sparam", reduce))
