"""The RF rows at every corner with rf_core's wiring resistance, from the logs of signoff sim."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from .errors import MeasError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# row of the specification, its bench and figure, and the table's heading
ROWS = [
    ("nf_max", "noise", "nf_max_db", "NF max (dB)"),
    ("s21_min", "sparam", "s21_min_db", "S21 min (dB)"),
    ("s11_max", "sparam", "s11_max_db", "S11 max (dB)"),
    ("mu_min", "sparam", "mu_min", "mu min"),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def limits(path):
    """{row: (least, most)} from the specification's limits file."""
    try:
        specs = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasError(f"{path}: can't read: {error}") from None
    found = {}
    for row, bench, figure, _ in ROWS:
        spec = next((spec for spec in specs if spec.get("name") == row), None)
        if spec is None:
            raise MeasError(f"{path}: no row {row}")
        if spec.get("figure") != f"{bench}.{figure}":
            raise MeasError(f"{path}: row {row} judges {spec.get('figure')}, not {bench}.{figure}")
        if "min" not in spec and "max" not in spec:
            raise MeasError(f"{path}: row {row} has no limit")
        found[row] = (spec.get("min"), spec.get("max"))
    return found


def figure(folder, bench, corner, name):
    """The figure that signoff sim printed on its 'BENCH CORNER:' line, or None with the reason."""
    path = Path(folder) / f"{bench}_{corner}.log"
    if not path.exists():
        return None, f"{path} is missing"
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        return None, f"{path}: {len(lines)} lines start with '{bench} {corner}:'"
    match = re.search(rf"(?:: |, ){re.escape(name)}=({NUMBER})(?:,|$)", lines[0])
    if not match:
        return None, f"{path}: no {name}: {lines[0][:120]}"
    value = float(match[1])
    if not math.isfinite(value):
        return None, f"{path}: {name} is {match[1]}"
    return value, None


def judge(value, least, most):
    return (least is None or value >= least) and (most is None or value <= most)


def bound(least, most):
    return " and ".join(([f"at least {least:g}"] if least is not None else []) + ([f"at most {most:g}"] if most is not None else []))


def check(folder, limits_path):
    """The table's lines and the misses, one line each."""
    bounds = limits(limits_path)
    values, misses = {}, []
    for corner in CORNERS:
        for row, bench, name, _ in ROWS:
            value, reason = figure(folder, bench, corner, name)
            values[corner, row] = value
            if value is None:
                misses.append(f"{row} at {corner}: not measured, {reason}")
            elif not judge(value, *bounds[row]):
                misses.append(f"{row} at {corner}: {value:g} misses the limit ({bound(*bounds[row])})")

    lines = ["| Corner | " + " | ".join(heading for *_, heading in ROWS) + " |", "|---" * (len(ROWS) + 1) + "|"]
    for corner in CORNERS:
        cells = [f"{values[corner, row]:.3f}" if values[corner, row] is not None else "missing" for row, *_ in ROWS]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    # worst corner of each row, on the side of its limit
    worst = []
    for row, *_ in ROWS:
        least, most = bounds[row]
        measured = [(values[corner, row], corner) for corner in CORNERS if values[corner, row] is not None]
        if len(measured) < len(CORNERS):
            worst.append("missing")
            continue
        value, corner = min(measured) if least is not None else max(measured)
        worst.append(f"{value:.3f} ({corner})")
    lines.append("| worst | " + " | ".join(worst) + " |")
    lines.append("| limit | " + " | ".join(bound(*bounds[row]) for row, *_ in ROWS) + " |")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asalna_meas.wiring", description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of BENCH_CORNER.log files")
    parser.add_argument("--limits", type=Path, default=Path("signoff/asalna.limits.toml"))
    parser.add_argument("--table", type=Path, help="write the table and its verdict here too")
    arguments = parser.parse_args(argv)
    try:
        lines, misses = check(arguments.folder, arguments.limits)
    except MeasError as error:
        print(f"asalna_meas.wiring: error: {error}", file=sys.stderr)
        return 1
    verdict = [f"MISSED: {miss}" for miss in misses] or ["every row met at every corner"]
    text = "\n".join(lines + [""] + verdict) + "\n"
    print(text, end="")
    if arguments.table:
        arguments.table.write_text(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
