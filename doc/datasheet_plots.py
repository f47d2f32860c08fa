# Datasheet curves from a finished sign-off run of asalna

import csv
import io
import sys
import tomllib
from pathlib import Path

import numpy as np

# the script runs as doc/datasheet_plots.py, so the repository root is not on the path by itself
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from asalna_meas import cli, model, noise, sparam, twotone
from asalna_meas.datafile import check_band, read_table
from asalna_meas.errors import MeasError

CONFIG = ROOT / "signoff" / "asalna.toml"
SIZE = (6.4, 3.6)
DPI = 100
MAX_BYTES = 150_000
# hot corners dashed, so that a hot curve lying on its cold twin leaves both visible
STYLES = [("black", "-"), ("tab:blue", "-"), ("tab:purple", "--"), ("tab:green", "-"), ("tab:orange", "--")]
LIMIT_STYLE = dict(color="tab:red", linestyle="--", linewidth=1.5)
BAND_COLOR = "0.9"
STARTUP_COLUMNS = [("time", False), ("q1_ic_t", False), ("x_vref_t", False)]
SETTLED = 0.01


def read_config(path):
    """Corners and rows of a configuration, with those of the files that it includes."""
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except FileNotFoundError:
        raise MeasError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasError(f"{path}: not valid TOML ({error})") from None
    includes = table.get("include", [])
    corners, specs = list(table.get("corner", [])), list(table.get("spec", []))
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_specs = read_config(ROOT / include)
        corners += more_corners
        specs += more_specs
    return corners, specs


def read_limits(path):
    corners, specs = read_config(path)
    corners = {corner["name"]: float(corner["temp"]) for corner in corners}
    if not corners:
        raise MeasError(f"{path}: no [[corner]] tables, in it or in what it includes")
    return corners, {spec["name"]: spec for spec in specs}


def limit(specs, name, side, unit=""):
    """A row's limit and its legend entry."""
    if name not in specs or side not in specs[name]:
        raise MeasError(f"{CONFIG}: row {name} has no {side} limit")
    value = float(specs[name][side])
    words = "at least" if side == "min" else "at most"
    label = f"{name}: {words} {value:g}{' ' + unit if unit else ''}"
    if specs[name].get("stretch"):
        label += " (stretch)"
    return value, label


# reading the run

def read_sparam(folder, corner):
    path = folder / "spec" / "sparam" / corner
    two_port = sparam.network(sparam.read_run(path / "sp1.txt", 1), sparam.read_run(path / "sp2.txt", 2))
    check_band(path / "sp1.txt", two_port.f, *sparam.MU_BAND)
    return two_port


def read_noise(folder, corner, temp):
    path = folder / "spec" / "noise" / corner / "noise.txt"
    table = read_table(path, noise.COLUMNS)
    check_band(path, table["frequency"], *noise.BAND)
    factor = noise.noise_factor(table["inoise_spectrum"], temp, rs=50.0)
    if factor.min() <= 0:
        raise MeasError(f"{path}: noise factor {factor.min():.4g} is not positive")
    return table["frequency"], 10 * np.log10(factor)


def read_trim(folder, corners):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise MeasError(f"{path}: file not found")
    wanted = {"ic_untrimmed_spread": {}, "ic_trim_error": {}}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasError(f"{path}: header is not row,where,value,unit,netlist")
        for number, line in enumerate(reader, start=2):
            row, where = line["row"], line["where"] or ""
            if row not in wanted or len(where.split(" ")) != 3 or where.split(" ")[:2] not in [[corner, "sample"] for corner in corners]:
                continue
            if where in wanted[row]:
                raise MeasError(f"{path}: line {number} repeats {row} at {where}")
            try:
                wanted[row][where] = float(line["value"])
            except (TypeError, ValueError):
                raise MeasError(f"{path}: line {number} has a value that is not a number (garbled)") from None
    before, after = wanted["ic_untrimmed_spread"], wanted["ic_trim_error"]
    if not after or set(before) != set(after):
        raise MeasError(f"{path}: ic_untrimmed_spread and ic_trim_error do not hold the same samples")
    samples = sorted(after)
    values = np.array([[before[where] for where in samples], [after[where] for where in samples]])
    if not np.all(np.isfinite(values)):
        raise MeasError(f"{path}: a trim value is not finite")
    return values


def read_startup(folder, corner):
    path = folder / "spec" / "startup" / corner / "startup_code6.txt"
    table = read_table(path, STARTUP_COLUMNS)
    return table["time"], table["q1_ic_t"]


def read_two_tone(folder):
    iip3, fundamental, product = model.two_tone_iip3(folder / "spec" / "model" / "tt")
    levels = np.array(model.TWO_TONE_LEVELS)
    fundamental, product = np.array(fundamental), np.array(product)

    # iip3 fits its lines to the top LINE_POINTS levels of the first unbroken stretch within COMPRESSION_DB of
    # the lowest level's gain; the check below fails the plot if that rule ever moves
    linear = np.abs(fundamental - levels - (fundamental[0] - levels[0])) <= twotone.COMPRESSION_DB
    run = len(levels) if linear.all() else int(np.argmin(linear))
    used = slice(run - twotone.LINE_POINTS, run)
    intercept1 = np.mean(fundamental[used] - levels[used])
    intercept3 = np.mean(product[used] - 3 * levels[used])
    if not np.isclose((intercept1 - intercept3) / 2, iip3, atol=1e-6):
        raise MeasError("two-tone sweep: the drawn lines do not meet at the IIP3 that asalna_meas.twotone gives")
    return levels, fundamental, product, used, iip3, intercept1, intercept3


# drawing

def new_axes(title, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    axes.set_title(title)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def shade_band(axes):
    low, high = sparam.BAND
    axes.axvspan(low / 1e9, high / 1e9, color=BAND_COLOR, zorder=0, label=f"band {low / 1e9:g} to {high / 1e9:g} GHz")


def band_limit(axes, value, label):
    low, high = sparam.BAND
    axes.hlines(value, low / 1e9, high / 1e9, **LIMIT_STYLE, label=label)


def per_corner(axes, curves):
    if len(curves) > len(STYLES):
        raise MeasError(f"{len(curves)} corners, but only {len(STYLES)} line styles")
    for (name, (x, y)), (color, style) in zip(curves.items(), STYLES):
        axes.plot(x, y, color=color, linestyle=style, linewidth=1.2, label=name)


def finish(figure):
    figure.legend(loc="outside right upper", fontsize=8, frameon=False)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    return buffer.getvalue()


def plot_s_parameter(networks, specs, name, port_out, port_in, row=None, side=None):
    figure, axes = new_axes(name, "Frequency (GHz)", f"{name} (dB)")
    shade_band(axes)
    per_corner(
        axes, {corner: (net.f / 1e9, sparam.magnitude_db(net.s[:, port_out, port_in])) for corner, net in networks.items()}
    )
    if row:
        band_limit(axes, *limit(specs, row, side, "dB"))
    axes.set_xlim(*(edge / 1e9 for edge in sparam.MU_BAND))
    return finish(figure)


def plot_group_delay(networks, specs):
    low, high = sparam.BAND

    # the row bounds each curve's spread rather than its level, so the limit goes in the title
    ceiling, _ = limit(specs, "group_delay_variation", "max", "ps")
    stretch = " (stretch)" if specs["group_delay_variation"].get("stretch") else ""
    figure, axes = new_axes(f"Group delay, variation at most {ceiling:g} ps{stretch}", "Frequency (GHz)", "Group delay (ps)")

    curves = {}
    for corner, net in networks.items():
        s21 = net.s[:, 1, 0]
        near = sparam.near_band(net.f, low, high)
        frequency, delay = net.f[near], sparam.group_delay(net.f[near], s21[near])
        inside = (frequency >= low) & (frequency <= high)
        variation = np.ptp(sparam.band_delay(net.f, s21, low, high))
        curves[f"{corner}, varies {variation * 1e12:.0f} ps"] = (frequency[inside] / 1e9, delay[inside] * 1e12)
    per_corner(axes, curves)
    axes.set_xlim(low / 1e9, high / 1e9)
    return finish(figure)


def plot_nf(curves, specs):
    figure, axes = new_axes("Noise figure", "Frequency (GHz)", "NF (dB)")
    per_corner(axes, {name: (frequency / 1e9, nf) for name, (frequency, nf) in curves.items()})
    ceiling, label = limit(specs, "nf_max", "max", "dB")
    axes.axhline(ceiling, **LIMIT_STYLE, label=label)
    axes.set_xlim(*(edge / 1e9 for edge in noise.BAND))
    axes.set_ylim(0, max(ceiling + 1, max(nf.max() for _, nf in curves.values()) + 0.5))
    return finish(figure)


def plot_mu(networks, specs):
    figure, axes = new_axes("Stability factor mu", "Frequency (GHz)", "mu")
    shade_band(axes)
    per_corner(axes, {name: (net.f / 1e9, sparam.mu(net.s)) for name, net in networks.items()})
    floor, label = limit(specs, "mu_min", "min")
    axes.axhline(floor, **LIMIT_STYLE, label=label)
    if floor != 1:
        axes.axhline(1, color="0.3", linestyle=":", linewidth=1, label="mu = 1")
    axes.set_xlim(*(edge / 1e9 for edge in sparam.MU_BAND))
    return finish(figure)


def plot_trim(values, specs):
    before, after = values
    figure, axes = new_axes("Q1 current error, every corner and sample", "|Q1 current error| (%)", "Samples")
    ceiling, label = limit(specs, "ic_trim_error", "max", "%")
    bins = np.arange(0, max(before.max(), after.max(), ceiling) + 0.5, 0.5)
    axes.hist(
        [before, after],
        bins=bins,
        color=["tab:gray", "tab:blue"],
        label=[f"before trim, {len(before)} samples", f"after trim, {len(after)} samples"],
    )
    axes.axvline(ceiling, **LIMIT_STYLE, label=label)
    axes.yaxis.get_major_locator().set_params(integer=True)
    return finish(figure)


def plot_startup(curves):
    figure, axes = new_axes("Q1 current at power-up, code 6", "Time (us)", "Q1 current (mA)")
    per_corner(axes, {name: (time * 1e6, current * 1e3) for name, (time, current) in curves.items()})

    # zoom on the ramp and the settling, since the long flat tail holds nothing more
    settled = 0.0
    for time, current in curves.values():
        outside = np.flatnonzero(np.abs(current / current[-1] - 1) > SETTLED)
        settled = max(settled, time[outside[-1]] if len(outside) else 0.0)
    end = min(time[-1] for time, _ in curves.values()) * 1e6
    axes.set_xlim(0, min(end, max(1.0, np.ceil(3 * settled * 1e6))))
    return finish(figure)


def plot_two_tone(sweep, specs):
    levels, fundamental, product, used, iip3, intercept1, intercept3 = sweep
    figure, axes = new_axes(
        f"Two-tone, model at tt, {model.TONE / 1e9:g} GHz", "Input power per tone (dBm)", "Output power per tone (dBm)"
    )
    axes.plot(levels, fundamental, "o", color="tab:blue", label="fundamental, lower tone")
    axes.plot(levels, product, "s", color="tab:orange", label="product at 2 f1 - f2")
    fitted = np.concatenate([levels[used], levels[used]]), np.concatenate([fundamental[used], product[used]])
    axes.plot(*fitted, "o", markersize=11, markerfacecolor="none", markeredgecolor="black", label="points in the fit")
    floor, label = limit(specs, "iip3", "min", "dBm")
    reach = np.array([levels[0], max(levels[-1], iip3, floor) + 5])
    axes.plot(reach, reach + intercept1, color="tab:blue", linewidth=1, label="slope 1 fit")
    axes.plot(reach, 3 * reach + intercept3, color="tab:orange", linewidth=1, label="slope 3 fit")
    axes.plot(iip3, iip3 + intercept1, "k*", markersize=10, label=f"IIP3 = {iip3:.1f} dBm")
    axes.axvline(iip3, color="black", linestyle=":", linewidth=1)
    axes.axvline(floor, **LIMIT_STYLE, label=label)
    axes.set_xlim(reach[0] - 2, reach[1])
    axes.set_ylim(product.min() - 10, max(fundamental.max(), iip3 + intercept1) + 10)
    return finish(figure)


def build(folder, specs, corners):
    networks = {name: read_sparam(folder, name) for name in corners}
    noise_curves = {name: read_noise(folder, name, temp) for name, temp in corners.items()}
    trim = read_trim(folder, corners)
    startup = {name: read_startup(folder, name) for name in corners}
    sweep = read_two_tone(folder)
    return {
        "s21.png": plot_s_parameter(networks, specs, "S21", 1, 0, "s21_min", "min"),
        "s11.png": plot_s_parameter(networks, specs, "S11", 0, 0, "s11_max", "max"),
        "s22.png": plot_s_parameter(networks, specs, "S22", 1, 1),
        "group_delay.png": plot_group_delay(networks, specs),
        "nf.png": plot_nf(noise_curves, specs),
        "mu.png": plot_mu(networks, specs),
        "trim.png": plot_trim(trim, specs),
        "startup.png": plot_startup(startup),
        "twotone.png": plot_two_tone(sweep, specs),
    }


def main(argv):
    parser = cli.Parser(prog="datasheet_plots", description="datasheet curves from a sign-off run")
    parser.add_argument("run_folder", nargs="?", default="build/signoff/asalna", type=Path)
    parser.add_argument("--out", default="doc/plots", type=Path, help="folder for the PNG files")

    try:
        arguments = parser.parse_args(argv)
        if not arguments.run_folder.is_dir():
            raise MeasError(f"{arguments.run_folder}: run folder not found")
        corners, specs = read_limits(CONFIG)

        # everything is read and drawn before the first file is written, so a failure leaves the old set whole
        pictures = build(arguments.run_folder, specs, corners)
        for name, data in pictures.items():
            if len(data) > MAX_BYTES:
                raise MeasError(f"{name}: {len(data)} bytes, more than {MAX_BYTES}")
        arguments.out.mkdir(parents=True, exist_ok=True)
        for name, data in pictures.items():
            path = arguments.out / name
            path.write_bytes(data)
            print(f"{path}: {len(data) / 1000:.1f} kB")
    except MeasError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # keep a crash to one line as well
        print(f"datasheet_plots: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
