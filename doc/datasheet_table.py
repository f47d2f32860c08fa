"""Electrical characteristics table of doc/datasheet.md, from a sign-off run's spec/values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- table: written by doc/datasheet_table.py -->"
END = "<!-- end of table -->"

# rows in the order of the datasheet, with the words a user reads
ROWS = [
    ("s21_min", "S21, 3.1 to 10.6 GHz, least in band", "{:.2f}"),
    ("s11_max", "S11, 3.1 to 10.6 GHz, highest in band", "{:.2f}"),
    ("nf_max", "Noise figure, 3.1 to 10.6 GHz, highest in band", "{:.2f}"),
    ("mu_min", "Stability factor mu, 0.5 to 30 GHz, least", "{:.3f}"),
    ("group_delay_variation", "S21 group delay variation, 3.1 to 10.6 GHz", "{:.1f}"),
    ("tone_gain", "Transducer gain, -40 dBm at 6.5 GHz, transient", "{:.2f}"),
    ("supply_current", "Supply current, 2.5 V, 27 C", "{:.2f}"),
    ("vce_max", "Highest HBT Vce, 2.625 V", "{:.2f}"),
    ("ic_untrimmed_spread", "Q1 current error before trim (code 6)", "{:.2f}"),
    ("ic_trim_error", "Q1 current error after trim", "{:.2f}"),
    ("loop_phase_margin", "Bias loop phase margin, codes 0, 6, 15", "{:.1f}"),
    ("startup_settle", "Start-up, Q1 current within 1%", "{:.2f}"),
    ("model_gain_error", "Model gain error against transistors, 6.5 GHz", "{:.3f}"),
    ("iip3", "Input IP3, 6.5 GHz, model", "{:.1f}"),
    ("gain_flatness", "Gain flatness, 3.1 to 10.6 GHz, model", "{:.2f}"),
]


def fail(message):
    print(f"datasheet_table: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_values(path):
    if not path.is_file():
        fail(f"{path}: file not found")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            fail(f"{path}: columns are {reader.fieldnames}, expected row, where, value, unit")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                fail(f"{path}: line {number} has no number in value: {line['value']!r}")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def read_limits(path):
    """Rows of a configuration and of the files that it includes, by name."""
    if not path.is_file():
        fail(f"{path}: file not found")
    config = tomllib.loads(path.read_text())
    rows = {row["name"]: row for row in config.get("spec", [])}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows.update(read_limits(ROOT / include))
    return rows


def typical(entries):
    """The tt figure; for sampled rows, the median of the tt samples."""
    at_tt = sorted(value for where, value, _ in entries if where.split(" ")[0] == "tt")
    if not at_tt:
        return None
    return at_tt[len(at_tt) // 2]


def table(values, limits, run):
    lines = [
        f"Figures from {run}, read from its spec/values.csv.",
        "Min and max are over the five corners and, for the trim rows, over their 20 mismatch samples at each corner.",
        "Typical is tt, or the median of its samples for the trim rows.",
        "",
        "| Parameter | Min | Typical | Max | Unit | Limit | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, words, form in ROWS:
        if name not in limits:
            fail(f"row {name} is not in the configuration or the files it includes")
        entries = values.get(name)
        if not entries:
            fail(f"row {name} has no value in the run")
        limit = limits[name]
        numbers = [value for _, value, _ in entries]
        low, high, middle = min(numbers), max(numbers), typical(entries)
        unit = limit.get("unit", "")
        bound = []
        if "min" in limit:
            bound.append(f"at least {limit['min']:g}")
        if "max" in limit:
            bound.append(f"at most {limit['max']:g}")
        met = ("min" not in limit or low >= limit["min"]) and ("max" not in limit or high <= limit["max"])
        stretch = limit.get("stretch", False)
        if not bound:
            status = "printed"
        elif met:
            status = "met"
        else:
            status = "missed (stretch)" if stretch else "missed"
        if len(entries) == 1:
            cells = ["", form.format(numbers[0]), ""]
        else:
            cells = [form.format(low), form.format(middle) if middle is not None else "", form.format(high)]
        lines.append(f"| {words} | {' | '.join(cells)} | {unit} | {' and '.join(bound) or 'none'} | {status} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of the run")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    parser.add_argument("--config", type=Path, default=Path("signoff/asalna.toml"), help="sign-off configuration with the rows")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    arguments = parser.parse_args()

    text = arguments.datasheet.read_text() if arguments.datasheet.is_file() else fail(f"{arguments.datasheet}: not found")
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        fail(f"{arguments.datasheet}: needs one '{BEGIN}' line before one '{END}' line")
    block = table(read_values(arguments.values), read_limits(arguments.config), arguments.run)
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    arguments.datasheet.write_text(f"{head}{BEGIN}\n{block}\n{END}{tail}")
    print(f"wrote the table of {arguments.datasheet}")


if __name__ == "__main__":
    main()
