"""Two-tone reduction: tone powers from a transient, and IIP3 where the slope-1 and slope-3 lines meet."""

import numpy as np

from .errors import MeasError
from .tone import tone_phasor

RL = 100.0
# points used for the lines: the highest levels whose gain is within this of the lowest level's
COMPRESSION_DB = 0.2
# each line's own slope must come out within this of 1 and of 3
SLOPE_SLACK = 0.15
LINE_POINTS = 3


def tone_powers(time, values, f1, f2, load=RL):
    """Output powers in dBm of the lower tone and the lower third-order product 2 f1 - f2."""
    fundamental = tone_phasor(time, values, f1)
    product = tone_phasor(time, values, 2 * f1 - f2)
    power = lambda phasor: 10 * np.log10(max(abs(phasor), 1e-30) ** 2 / (2 * load) / 1e-3)
    return power(fundamental), power(product)


def iip3(levels, fundamental, product):
    """Input IP3 in dBm a tone from a power sweep.

    levels are the available input powers a tone (dBm), fundamental and product the output
    powers (dBm). The lines of slope 1 and 3 are fitted to the highest LINE_POINTS levels whose
    gain stays within COMPRESSION_DB of the lowest level's, where the product is furthest above
    the simulator's floor, and they meet at IIP3.
    """
    levels, fundamental, product = (np.asarray(x, dtype=float) for x in (levels, fundamental, product))
    if not (levels.shape == fundamental.shape == product.shape) or levels.ndim != 1:
        raise MeasError("two-tone sweep: levels and powers differ in length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(fundamental)) and np.all(np.isfinite(product))):
        raise MeasError("two-tone sweep: a level or power is not finite")
    if len(levels) < LINE_POINTS or np.any(np.diff(levels) <= 0):
        raise MeasError(f"two-tone sweep: {len(levels)} levels, at least {LINE_POINTS} rising ones needed")
    gain = fundamental - levels
    small = gain[0]
    used = np.flatnonzero(np.abs(gain - small) <= COMPRESSION_DB)
    used = used[used == np.arange(len(used))][-LINE_POINTS:]
    if len(used) < LINE_POINTS:
        raise MeasError(f"two-tone sweep: only {len(used)} levels below {COMPRESSION_DB} dB of compression")
    x = levels[used]
    slope1 = np.polyfit(x, fundamental[used], 1)[0]
    slope3 = np.polyfit(x, product[used], 1)[0]
    if abs(slope1 - 1) > SLOPE_SLACK or abs(slope3 - 3) > 3 * SLOPE_SLACK:
        raise MeasError(f"two-tone sweep: slopes {slope1:.3f} and {slope3:.3f} are not 1 and 3 (noise floor?)")
    intercept1 = np.mean(fundamental[used] - x)
    intercept3 = np.mean(product[used] - 3 * x)
    return (intercept1 - intercept3) / 2
