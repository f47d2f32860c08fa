import math
import re
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from asalna_meas.compression import COLUMNS, LEVELS, p1db
from asalna_meas.errors import MeasError
from asalna_meas.model import TONE

from conftest import ROOT, failure, figures, run_module, write_bias, write_table

STEP = 10e-12
STOP = 30e-9
GAIN = 4.0


def amplitude(dbm):
    """Source peak voltage behind 50 ohm for dbm available."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def write_sweep(folder, shape, top=None, stop=STOP, drift=0.0):
    """compression_N.txt of an amplifier GAIN shape(v(s1)), from the bottom level up to top.

    drift ramps the output by that fraction over the record, as an unsettled bias would.
    """
    time = np.arange(round(stop / STEP) + 1) * STEP
    for index, level in enumerate(LEVELS):
        if top is not None and level > top:
            break
        source = amplitude(level) * np.sin(2 * np.pi * TONE * time)
        output = GAIN * shape(source) * (1 + drift * time / stop)
        # DC and a start-up transient that the windows must leave out
        output += 0.3 + 0.5 * amplitude(level) * np.exp(-time / 1e-9)
        write_table(folder / f"compression_{index}.txt", COLUMNS, list(zip(time, source, output)))
    write_bias(folder)


def cubic(p1db_dbm):
    """v - c v^3, whose fundamental is a (1 - 3 c a^2 / 4), 1 dB down at p1db_dbm."""
    c = 4 * (1 - 10 ** (-1 / 20)) / (3 * amplitude(p1db_dbm) ** 2)
    return lambda v: v - c * v**3


def tanh_limiter(limit):
    return lambda v: limit * np.tanh(v / limit)


def tanh_p1db(limit):
    """Available power at which limit tanh(v / limit)'s fundamental is 1 dB below its slope, by quadrature."""
    phase = np.linspace(0, 2 * np.pi, 4001)[:-1]

    def compression(dbm):
        peak = amplitude(dbm)
        fundamental = 2 * np.mean(limit * np.tanh(peak * np.sin(phase) / limit) * np.sin(phase))
        return 20 * np.log10(peak / fundamental) - 1

    return brentq(compression, -60, 20, xtol=1e-9)


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compression")
    write_sweep(folder, cubic(-27.4), top=-24)
    return folder


@pytest.fixture
def run_copy(clean_run, tmp_path):
    shutil.copytree(clean_run, tmp_path, dirs_exist_ok=True)
    return tmp_path


def test_known_cubic(clean_run):
    values = figures(run_module("compression", clean_run))
    assert values["p1db_dbm"] == pytest.approx(-27.4, abs=0.05)
    # (4 A)^2 / 200 over A^2 / 400
    assert values["compression_gain_db"] == pytest.approx(20 * math.log10(GAIN) + 10 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("p1db_dbm", [-30.0, -17.3, -5.0])
def test_other_cubics(tmp_path, p1db_dbm):
    write_sweep(tmp_path, cubic(p1db_dbm), top=p1db_dbm + 3)
    assert figures(run_module("compression", tmp_path))["p1db_dbm"] == pytest.approx(p1db_dbm, abs=0.02)


def test_tanh_limiter(tmp_path):
    limit = 0.02
    expected = tanh_p1db(limit)
    # 1 dB down where the peak is 0.71 of the limit; the cubic term alone would say 0.66
    assert amplitude(expected) / limit == pytest.approx(0.713, abs=0.001)
    write_sweep(tmp_path, tanh_limiter(limit))
    assert figures(run_module("compression", tmp_path))["p1db_dbm"] == pytest.approx(expected, abs=0.1)


def test_sweep_table(clean_run):
    figures(run_module("compression", clean_run))
    lines = (clean_run / "sweep.txt").read_text().splitlines()
    assert lines[0].split() == ["level_dbm", "gain_db", "compression_db"]
    rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    assert list(rows[:, 0]) == [level for level in LEVELS if level <= -24]
    assert rows[0, 2] == 0.0
    at_p1db = np.interp(-27.4, rows[:, 0], rows[:, 2])
    assert at_p1db == pytest.approx(1.0, abs=0.01)


def test_deck_runs_the_listed_levels():
    deck = (ROOT / "benches" / "compression.sp").read_text()
    lines = re.findall(r"(?m)^\s*foreach level (.*)$", deck)
    assert len(lines) == 1
    assert [float(level) for level in lines[0].split()] == list(LEVELS)


# the crossing itself, picked from gains in dB

def test_interpolates_between_levels():
    levels = [-40.0, -35.0, -30.0, -28.0, -26.0]
    gains = [20.0, 20.0, 19.7, 18.6, 17.0]
    # 0.3 dB down at 1 uW and 1.4 dB down at 1.585 uW, in voltage gain against power
    low, high = 10 ** (-0.3 / 20), 10 ** (-1.4 / 20)
    share = (10 ** (-1 / 20) - low) / (high - low)
    assert share == pytest.approx(0.651, abs=0.001)
    assert p1db(levels, gains) == pytest.approx(10 * math.log10(1e-3 + share * (10**-2.8 - 1e-3)))


@pytest.mark.parametrize(
    "gains, expected",
    [
        ([20.0, 20.0, 20.4, 19.5, 19.0, 18.0], -32.0),
        ([20.0, 20.0, 19.5, 19.0, 19.3, 18.0], -34.0),
    ],
    ids=["expansion first", "recovery after the crossing"],
)
def test_first_crossing_counts(gains, expected):
    levels = [-40.0, -38.0, -36.0, -34.0, -32.0, -30.0]
    assert p1db(levels, gains) == pytest.approx(expected)


def test_never_compressed_fails():
    with pytest.raises(MeasError, match="at most 0.900 dB of compression"):
        p1db([-40.0, -35.0, -30.0], [20.0, 20.0, 19.1])


def test_sloped_bottom_fails():
    with pytest.raises(MeasError, match="not flat at the bottom"):
        p1db([-40.0, -35.0, -30.0, -25.0], [20.0, 19.9, 19.0, 17.0])


@pytest.mark.parametrize(
    "levels, gains",
    [([-40.0, -35.0], [20.0, 20.0]), ([-40.0, -35.0, -35.0], [20.0, 20.0, 18.0]), ([-40.0, -35.0, -30.0], [20.0, 20.0])],
    ids=["two levels", "repeated level", "lengths differ"],
)
def test_short_or_bad_sweep_fails(levels, gains):
    with pytest.raises(MeasError, match="compression sweep"):
        p1db(levels, gains)


# the run folder

def test_short_sweep_fails_and_keeps_the_table(tmp_path):
    write_sweep(tmp_path, cubic(-20.0), top=-30)
    line = failure(run_module("compression", tmp_path))
    assert "never 1 dB" in line
    assert len((tmp_path / "sweep.txt").read_text().splitlines()) == LEVELS.index(-30.0) + 2


def test_compressed_at_the_bottom_fails(tmp_path):
    write_sweep(tmp_path, cubic(-52.0), top=-45)
    line = failure(run_module("compression", tmp_path))
    assert "not flat at the bottom" in line


def test_missing_sweep_fails(tmp_path):
    write_bias(tmp_path)
    line = failure(run_module("compression", tmp_path))
    assert "compression_0.txt: file not found" in line


def test_gap_in_the_sweep_fails(run_copy):
    (run_copy / "compression_4.txt").unlink()
    line = failure(run_module("compression", run_copy))
    assert "compression_4.txt: file not found, but compression_5.txt is there" in line


def test_more_levels_than_listed_fails(run_copy):
    shutil.copy(run_copy / "compression_0.txt", run_copy / f"compression_{len(LEVELS)}.txt")
    line = failure(run_module("compression", run_copy))
    assert "more levels than the" in line


def test_garbled_file_fails(run_copy):
    path = run_copy / "compression_2.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[300] = " 2.99000000e-09 0.1x3 0.2 \n"
    path.write_text("".join(lines))
    line = failure(run_module("compression", run_copy))
    assert "compression_2.txt" in line and "garbled" in line


def test_truncated_file_fails(run_copy):
    path = run_copy / "compression_6.txt"
    text = path.read_text()
    path.write_text(text[: len(text) - 10])
    line = failure(run_module("compression", run_copy))
    assert "compression_6.txt" in line and "truncated" in line


def test_short_record_fails(tmp_path):
    write_sweep(tmp_path, cubic(-27.4), top=-24, stop=15e-9)
    line = failure(run_module("compression", tmp_path))
    assert "window needs" in line


def test_unsettled_output_fails(tmp_path):
    # 2% over 30 ns moves the tone about 0.06 dB from one 10 ns window to the next
    write_sweep(tmp_path, cubic(-27.4), top=-24, drift=0.02)
    line = failure(run_module("compression", tmp_path))
    assert "not settled" in line


def test_source_off_its_level_fails(run_copy):
    path = run_copy / "compression_3.txt"
    lines = path.read_text().splitlines()
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    write_table(path, COLUMNS, [(time, 1.1 * source, output) for time, source, output in rows])
    line = failure(run_module("compression", run_copy))
    assert "compression_3.txt: source gives" in line and "expects -45 dBm" in line


def test_bias_guard(run_copy):
    write_bias(run_copy, q1_ic=2.5e-3)
    line = failure(run_module("compression", run_copy))
    assert "bias guard" in line


def test_no_run_folder_fails(tmp_path):
    line = failure(run_module("compression", tmp_path / "absent"))
    assert "run folder not found" in line
