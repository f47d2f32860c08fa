import math
import shutil

import numpy as np
import pytest

from asalna_meas.linearity import COLUMNS, F1, F2, LEVELS

from conftest import failure, figures, run_module, write_bias, write_table

STEP = 2e-12
STOP = 60e-9


def amplitude(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def write_sweep(folder, a3, gain=5.0, stop=STOP, floor=0.0):
    """twotone_N.txt of a memoryless cubic u = v (1 + a3 v^2) driven by both tones, times gain."""
    time = np.arange(round(stop / STEP) + 1) * STEP
    for index, level in enumerate(LEVELS):
        tone = amplitude(level)
        v = tone * np.cos(2 * np.pi * F1 * time) + tone * np.cos(2 * np.pi * F2 * time + 0.7)
        output = gain * v * (1 + a3 * v**2)
        # DC and a start-up transient that the window must reject
        output += 0.4 + gain * tone * np.exp(-time / 2e-9)
        # a fixed tone on the product's bin, as a noise floor would be
        output += floor * np.cos(2 * np.pi * (2 * F1 - F2) * time)
        write_table(folder / f"twotone_{index}.txt", COLUMNS, list(zip(time, output)))
    write_bias(folder)


def cubic(iip3_dbm, sign):
    """a3 whose IIP3 is iip3_dbm available from 50 ohm: A^2 = 4 / (3 |a3|)."""
    return sign * 4 / (3 * amplitude(iip3_dbm) ** 2)


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twotone")
    write_sweep(folder, cubic(-10.0, -1))
    return folder


@pytest.fixture
def run_copy(clean_run, tmp_path):
    shutil.copytree(clean_run, tmp_path, dirs_exist_ok=True)
    return tmp_path


def test_known_iip3(clean_run):
    values = figures(run_module("linearity", clean_run))
    assert values["iip3_dbm"] == pytest.approx(-10.0, abs=0.2)
    # (5 A)^2 / 200 over A^2 / 400
    assert values["two_tone_gain_db"] == pytest.approx(20 * math.log10(5.0) + 10 * math.log10(2), abs=0.02)


@pytest.mark.parametrize("iip3_dbm, sign", [(-15.0, -1), (-5.0, -1), (-10.0, 1)])
def test_other_cubics(tmp_path, iip3_dbm, sign):
    write_sweep(tmp_path, cubic(iip3_dbm, sign), gain=8.0)
    assert figures(run_module("linearity", tmp_path))["iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.2)


def test_sweep_table(clean_run):
    figures(run_module("linearity", clean_run))
    lines = (clean_run / "sweep.txt").read_text().splitlines()
    assert lines[0].split() == ["level_dbm", "fundamental_dbm", "product_dbm"]
    rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    assert list(rows[:, 0]) == list(LEVELS)
    # slope 1 and slope 3 from -50 to -45 dBm; lower down the product nears the table's printed precision
    low, high = list(LEVELS).index(-50.0), list(LEVELS).index(-45.0)
    assert rows[high, 1] - rows[low, 1] == pytest.approx(5.0, abs=0.05)
    assert rows[high, 2] - rows[low, 2] == pytest.approx(15.0, abs=0.05)


def test_environment_folder(clean_run):
    values = figures(run_module("linearity", env={"SIGNOFF_DIR": str(clean_run)}))
    assert values["iip3_dbm"] == pytest.approx(-10.0, abs=0.2)


def test_missing_file_fails(run_copy):
    (run_copy / "twotone_3.txt").unlink()
    line = failure(run_module("linearity", run_copy))
    assert "twotone_3.txt: file not found" in line


def test_garbled_file_fails(run_copy):
    path = run_copy / "twotone_2.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = " 9.98000000e-10 0.1x3 \n"
    path.write_text("".join(lines))
    line = failure(run_module("linearity", run_copy))
    assert "twotone_2.txt" in line and "garbled" in line


def test_binary_file_fails(run_copy):
    (run_copy / "twotone_0.txt").write_bytes(b"\x00\xff\x13" * 100)
    line = failure(run_module("linearity", run_copy))
    assert "twotone_0.txt" in line and "garbled" in line


def test_truncated_file_fails(run_copy):
    path = run_copy / "twotone_6.txt"
    text = path.read_text()
    path.write_text(text[: len(text) - 10])
    line = failure(run_module("linearity", run_copy))
    assert "twotone_6.txt" in line and "truncated" in line


def test_short_record_fails(tmp_path):
    write_sweep(tmp_path, cubic(-10.0, -1), stop=30e-9)
    line = failure(run_module("linearity", tmp_path))
    assert "window needs" in line


def test_bias_guard(run_copy):
    write_bias(run_copy, q1_ic=2.5e-3)
    line = failure(run_module("linearity", run_copy))
    assert "bias guard" in line


def test_noise_floor_fails_and_keeps_the_sweep(tmp_path):
    # a floor far above the cubic's product flattens the slope-3 line
    write_sweep(tmp_path, cubic(10.0, -1), floor=1e-4)
    line = failure(run_module("linearity", tmp_path))
    assert "slopes" in line
    assert len((tmp_path / "sweep.txt").read_text().splitlines()) == len(LEVELS) + 1


def test_no_run_folder_fails(tmp_path):
    line = failure(run_module("linearity", tmp_path / "absent"))
    assert "run folder not found" in line
