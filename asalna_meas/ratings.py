"""Overstress of every HBT under an input burst and a supply ramp, from the burst and ramp benches."""

import math
import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import cli
from .bias import CODE_MAX, check_bias, guard
from .datafile import read_table
from .errors import MeasError

# HBTs in the benches' column order, with the names that the tables print
DEVICES = {
    "q1": "Q1",
    "qc1": "Qc1",
    "q2": "Q2",
    "q3": "Q3",
    "qc3": "Qc3",
    "q2s": "Q2s",
    "q3s": "Q3s",
    "qr": "replica",
    "qf": "follower",
}
VCE_LIMIT = 1.5
# the kit's least BVEBO
VEB_LIMIT = 1.0
RECOVERY_TOLERANCE = 0.01

# burst bench: one level in dBm available a run, burst.txt with case.txt
TONE = 6.5e9
SOURCE_OHMS = 50.0
BURST_START = 0.0
BURST_END = 20e-9
SOURCE_SLACK = 0.03
BURST_COLUMNS = [("time", False), ("source", False), ("q1_ic", False), ("cb", False)] + [
    (f"{quantity}_{device}", False) for device in DEVICES for quantity in ("vce", "veb")
]

# ramp bench: one ramp and code a run, ramp.txt with case.txt
RAMP_COLUMNS = [("time", False), ("v(vcc)", False), ("q1_ic", False)] + [(f"vce_{device}", False) for device in DEVICES]
RAMP_SLACK = 0.05
SETTLED_WINDOW = 100e-9

BURST_HEADER = "corner level_dbm device veb_max_v veb_over_ns vce_max_v vce_over_ns cb_min_v recovery_ns"
RAMP_HEADER = "corner vdd_v ramp_ns code device vce_max_v vce_over_ns vce_end_v"


def time_above(time, values, limit):
    """Total time that values spend above limit, with crossings interpolated linearly."""
    v0, v1 = values[:-1], values[1:]
    step = np.diff(time)
    above0, above1 = v0 > limit, v1 > limit
    total = np.sum(step[above0 & above1])
    crossing = above0 != above1
    high = np.maximum(v0[crossing], v1[crossing])
    total += np.sum(step[crossing] * (high - limit) / np.abs(v1[crossing] - v0[crossing]))
    return float(total)


def recovery_time(time, current, idle, end):
    """Time from end until current comes back within RECOVERY_TOLERANCE of idle for good."""
    after = time >= end
    t, excess = time[after], np.abs(current[after] / idle - 1) - RECOVERY_TOLERANCE
    if len(t) < 2:
        raise MeasError(f"the record ends {(time[-1] - end) * 1e9:.4g} ns after the burst")
    if excess[-1] > 0:
        raise MeasError(
            f"Q1 is still {(excess[-1] + RECOVERY_TOLERANCE) * 100:.3g}% off its idle current "
            f"at the end of the record, {(t[-1] - end) * 1e9:.4g} ns after the burst"
        )
    outside = np.nonzero(excess > 0)[0]
    if not len(outside):
        return 0.0
    k = outside[-1]
    crossing = t[k] + (t[k + 1] - t[k]) * excess[k] / (excess[k] - excess[k + 1])
    return float(crossing - end)


def amplitude(level_dbm):
    """Open-circuit peak voltage of the source for its available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def check_source(path, time, source, level):
    """The record's source must be the level's burst, from BURST_START to BURST_END."""
    expected = amplitude(level)
    inside = (time >= BURST_START) & (time <= BURST_END)
    peak = np.max(np.abs(source[inside]))
    if abs(peak / expected - 1) > SOURCE_SLACK:
        raise MeasError(
            f"{path}: burst peaks at {peak:.4g} V, {level:+g} dBm needs {expected:.4g} V from {SOURCE_OHMS:g} ohm"
        )
    on = np.nonzero(np.abs(source) > 0.05 * expected)[0]
    cycle = 1 / TONE
    first, last = time[on[0]], time[on[-1]]
    if not (BURST_START < first < BURST_START + cycle / 2 and BURST_END - cycle / 2 < last < BURST_END):
        raise MeasError(
            f"{path}: burst runs from {first * 1e9:.4g} to {last * 1e9:.4g} ns, "
            f"not {BURST_START * 1e9:g} to {BURST_END * 1e9:g} ns"
        )


def device_peaks(table, time, quantities, limits):
    """Peak and time above its limit of each quantity of each HBT."""
    result = {}
    for device in DEVICES:
        values = {}
        for quantity in quantities:
            wave = table[f"{quantity}_{device}"]
            values[f"{quantity}_max_v"] = float(np.max(wave))
            values[f"{quantity}_over_ns"] = time_above(time, wave, limits[quantity]) * 1e9
        result[device] = values
    return result


def read_case(folder, keys):
    """The run's case, as the deck wrote it to case.txt: one 'name = value' line a key."""
    path = Path(folder) / "case.txt"
    if not path.is_file():
        raise MeasError(f"{path}: file not found")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in keys or name in values:
            raise MeasError(f"{path}: line {number} is not one of {', '.join(keys)} = value, once each")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasError(f"{path}: {name} is not a number: {value.strip()!r}") from None
        if not math.isfinite(values[name]):
            raise MeasError(f"{path}: {name} is not finite")
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasError(f"{path}: missing {', '.join(missing)}")
    return values


def reduce_burst(folder):
    """Every HBT's peaks, cb's lowest voltage and Q1's recovery after the burst."""
    bias = guard(folder)
    level = read_case(folder, ("level_dbm",))["level_dbm"]
    path = folder / "burst.txt"
    table = read_table(path, BURST_COLUMNS)
    time = table["time"]
    check_source(path, time, table["source"], level)

    # the run starts from the operating point
    idle = bias["q1_ic"]
    if abs(table["q1_ic"][0] / idle - 1) > RECOVERY_TOLERANCE / 10:
        raise MeasError(
            f"{path}: Q1 takes {table['q1_ic'][0] * 1e3:.4g} mA at the start, "
            f"{idle * 1e3:.4g} mA at the operating point"
        )
    case = {
        "level": level,
        "devices": device_peaks(table, time, ("veb", "vce"), {"veb": VEB_LIMIT, "vce": VCE_LIMIT}),
        "cb_min_v": float(np.min(table["cb"])),
    }
    try:
        case["recovery_ns"] = recovery_time(time, table["q1_ic"], idle, BURST_END) * 1e9
    except MeasError as error:
        case["recovery_ns"] = None
        case["error"] = f"{path}: {error}"
    return case


def reduce_ramp(folder):
    """Every HBT's peak Vce and time above VCE_LIMIT after the supply ramp."""
    values = read_case(folder, ("ramp_ns", "code"))
    ramp_ns, code = values["ramp_ns"], values["code"]
    if code != int(code) or not 0 <= code <= CODE_MAX:
        raise MeasError(f"{folder / 'case.txt'}: code {code:g} is not an integer from 0 to {CODE_MAX}")
    code = int(code)
    path = folder / "ramp.txt"
    table = read_table(path, RAMP_COLUMNS)
    time = table["time"]
    supply = table["v(vcc)"]

    ramp = ramp_ns * 1e-9
    reached = time[np.argmax(supply >= 0.99 * supply[-1])]
    if abs(reached / (0.99 * ramp) - 1) > RAMP_SLACK:
        raise MeasError(f"{path}: the supply reaches 99% at {reached * 1e9:.4g} ns, not in a {ramp_ns:g} ns ramp")
    if time[-1] < ramp + SETTLED_WINDOW:
        raise MeasError(f"{path}: the record ends at {time[-1] * 1e9:.4g} ns, too soon after the ramp")
    settled = time >= time[-1] - SETTLED_WINDOW
    try:
        check_bias(float(np.mean(table["q1_ic"][settled])), code)
    except MeasError as error:
        raise MeasError(f"{path}: {error}") from None

    # a device still above the limit at the end sits there in steady state, and its time above runs to the end
    devices = device_peaks(table, time, ("vce",), {"vce": VCE_LIMIT})
    for device, values in devices.items():
        values["vce_end_v"] = float(table[f"vce_{device}"][-1])
    return {"vdd": float(supply[-1]), "ramp_ns": ramp_ns, "code": code, "devices": devices}


def worst(devices, key):
    """Device with the highest value of key; ties go to the first in DEVICES."""
    return max(devices, key=lambda device: devices[device][key])


def worst_figures(devices, keys):
    return {key: devices[worst(devices, key)][key] for key in keys}


def write_burst(path, corner, case, source):
    lines = [f"# written by asalna_meas.ratings burst from {source}", BURST_HEADER]
    recovery = "none" if case["recovery_ns"] is None else f"{case['recovery_ns']:.1f}"
    for device, values in case["devices"].items():
        lines.append(
            f"{corner} {case['level']:g} {device} {values['veb_max_v']:.4f} {values['veb_over_ns']:.2f} "
            f"{values['vce_max_v']:.4f} {values['vce_over_ns']:.2f} {case['cb_min_v']:.4f} {recovery}"
        )
    path.write_text("\n".join(lines) + "\n")


def write_ramp(path, corner, case, source):
    lines = [f"# written by asalna_meas.ratings ramp from {source}", RAMP_HEADER]
    for device, values in case["devices"].items():
        lines.append(
            f"{corner} {case['vdd']:.3f} {case['ramp_ns']:g} {case['code']} {device} {values['vce_max_v']:.4f} "
            f"{values['vce_over_ns']:.2f} {values['vce_end_v']:.4f}"
        )
    path.write_text("\n".join(lines) + "\n")


def read_rows(path):
    """Header and rows of a table that write_burst or write_ramp wrote, the rows as dicts of strings."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise MeasError(f"{path}: truncated (last line has no line end)")
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0] not in (BURST_HEADER, RAMP_HEADER):
        raise MeasError(f"{path}: header is neither the burst table's nor the ramp table's")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) or fields[names.index("device")] not in DEVICES:
            raise MeasError(f"{path}: row {number} does not fit the header (garbled)")
        rows.append(dict(zip(names, fields)))
    if not rows:
        raise MeasError(f"{path}: no rows")
    return lines[0], rows


def number(path, row, name):
    try:
        value = float(row[name])
    except ValueError:
        raise MeasError(f"{path}: {name} '{row[name]}' is not a number (garbled)") from None
    if not math.isfinite(value):
        raise MeasError(f"{path}: {name} is not finite")
    return value


def groups(path, rows, keys, values):
    """Rows grouped by keys, each group's devices with their values as numbers; every device once."""
    result = {}
    for row in rows:
        key = tuple(row[name] for name in keys)
        devices = result.setdefault(key, {})
        if row["device"] in devices:
            raise MeasError(f"{path}: {row['device']} twice in {' '.join(key)}")
        devices[row["device"]] = {name: number(path, row, name) for name in values}
    for key, devices in result.items():
        missing = [device for device in DEVICES if device not in devices]
        if missing:
            raise MeasError(f"{path}: {' '.join(key)} lacks {', '.join(missing)}")
    return result


def over_text(devices, quantity, limit):
    over = [device for device in DEVICES if devices[device][f"{quantity}_over_ns"] > 0]
    if not over:
        return f"none above {limit:.1f} V"
    longest = worst(devices, f"{quantity}_over_ns")
    return (
        f"{len(over)} above {limit:.1f} V, longest {DEVICES[longest]} "
        f"{devices[longest][f'{quantity}_over_ns']:.1f} ns"
    )


def dbm_text(level):
    return f"{level:+g} dBm" if level else "0 dBm"


def burst_lines(path, rows):
    """Sort keys and lines of the burst cases, and whether one did not recover."""
    cases = groups(path, rows, ("corner", "level_dbm"), ("veb_max_v", "veb_over_ns", "vce_max_v", "vce_over_ns"))
    failed = False
    lines = []
    for (corner, level), devices in cases.items():
        first = next(row for row in rows if (row["corner"], row["level_dbm"]) == (corner, level))
        level = number(path, first, "level_dbm")
        veb, vce = worst(devices, "veb_max_v"), worst(devices, "vce_max_v")
        if first["recovery_ns"] == "none":
            recovery = "Q1 not recovered by the end of the record"
            failed = True
        else:
            recovery = f"Q1 within 1% in {number(path, first, 'recovery_ns'):.0f} ns"
        line = (
            f"burst {corner} {dbm_text(level)}: reverse Vbe {devices[veb]['veb_max_v']:.3f} V ({DEVICES[veb]}), "
            f"{over_text(devices, 'veb', VEB_LIMIT)}; Vce {devices[vce]['vce_max_v']:.3f} V ({DEVICES[vce]}), "
            f"{over_text(devices, 'vce', VCE_LIMIT)}; cb down to {number(path, first, 'cb_min_v'):.3f} V; {recovery}"
        )
        lines.append((("burst", corner, level), line))
    return lines, failed


def ramp_lines(path, rows):
    """Sort keys and lines of the ramp cases."""
    keys = ("corner", "vdd_v", "ramp_ns", "code")
    cases = groups(path, rows, keys, ("vce_max_v", "vce_over_ns", "vce_end_v"))
    lines = []
    for (corner, vdd, ramp_ns, code), devices in cases.items():
        first = next(row for row in rows if tuple(row[name] for name in keys) == (corner, vdd, ramp_ns, code))
        vce, end = worst(devices, "vce_max_v"), worst(devices, "vce_end_v")
        line = (
            f"ramp {corner} {vdd} V {ramp_ns} ns code {code}: Vce {devices[vce]['vce_max_v']:.3f} V ({DEVICES[vce]}), "
            f"{over_text(devices, 'vce', VCE_LIMIT)}"
        )
        if devices[end]["vce_end_v"] > VCE_LIMIT:
            line += f"; {DEVICES[end]} still at {devices[end]['vce_end_v']:.3f} V at the end"
        key = ("ramp", corner) + tuple(number(path, first, name) for name in keys[1:])
        lines.append((key, line))
    return lines, False


def summary(paths):
    """One line a case from the tables, bursts then ramps by corner and level or ramp and code,
    and whether a burst case did not recover."""
    if not paths:
        raise MeasError("no tables given")
    keyed, failed = [], False
    for path in paths:
        header, rows = read_rows(path)
        more, bad = (burst_lines if header == BURST_HEADER else ramp_lines)(path, rows)
        keyed += more
        failed = failed or bad
    count = f"{len(paths)} table" + ("s" if len(paths) > 1 else "")
    lines = [f"# written by asalna_meas.ratings summary from {count}"]
    return lines + [line for _, line in sorted(keyed)], failed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    prog = "asalna_meas.ratings"
    try:
        parser = cli.Parser(prog=prog, description="HBT overstress of the burst and ramp benches")
        parser.add_argument("bench", choices=("burst", "ramp", "summary"))
        parser.add_argument("paths", nargs="*", help="run folder (default $SIGNOFF_DIR), or the tables for summary")
        arguments = parser.parse_args(argv)

        if arguments.bench == "summary":
            lines, failed = summary(arguments.paths)
            print("\n".join(lines))
            if failed:
                print(f"{prog}: error: a burst case did not recover", file=sys.stderr)
                return 1
            return 0

        if len(arguments.paths) > 1:
            raise MeasError("usage: one run folder")
        folder = cli.run_folder(SimpleNamespace(run_folder=arguments.paths[0] if arguments.paths else None))
        corner = os.environ.get("SIGNOFF_CORNER") or folder.name
        if arguments.bench == "burst":
            case = reduce_burst(folder)
            write_burst(folder / "ratings.txt", corner, case, folder)
            if "error" in case:
                raise MeasError(case["error"])
            figures = worst_figures(case["devices"], ("veb_max_v", "veb_over_ns", "vce_max_v", "vce_over_ns"))
            figures.update(cb_min_v=case["cb_min_v"], recovery_ns=case["recovery_ns"])
        else:
            case = reduce_ramp(folder)
            write_ramp(folder / "ratings.txt", corner, case, folder)
            figures = worst_figures(case["devices"], ("vce_max_v", "vce_over_ns", "vce_end_v"))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasError(f"{name} is not finite")
    except MeasError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # keep a crash to one line as well
        print(f"{prog}: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
