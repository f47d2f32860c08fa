import math
import shutil

import numpy as np
import pytest

from asalna_meas.bias import code_current
from asalna_meas.errors import MeasError
from asalna_meas.ratings import (
    BURST_COLUMNS,
    BURST_END,
    BURST_START,
    DEVICES,
    RAMP_COLUMNS,
    TONE,
    amplitude,
    recovery_time,
    time_above,
)

from conftest import CASES, failure, figures, run_module, write_bias, write_table

IDLE = 3.5e-3
STOP = 800e-9
# recovery from half the idle current with a 50 ns time constant: 50 ns * ln(50)
TAU = 50e-9
RECOVERY_NS = 50 * math.log(50)


def burst_time():
    fine = np.arange(0, 30e-9, 2e-12)
    coarse = np.arange(30e-9, STOP + 1e-12, 1e-9)
    return np.concatenate([fine, coarse])


def burst_waves(level, peaks=None, tau=TAU):
    """Every column of one level's record, with known peaks and times over the limits.

    Q1's reverse Vbe is -0.8 + 2.0 |sin| in the burst: 1.2 V at its peak and above 1.0 V
    where |sin| > 0.9, 1 - 2 asin(0.9)/pi of the 20 ns. Qc1's Vce rises from 1.2 V at 10 ns
    to 2.0 V at 20 ns and falls back by 40 ns: above 1.5 V from 13.75 to 32.5 ns. Q1's
    current falls to half in the first nanosecond and comes back with time constant tau.
    """
    time = burst_time()
    burst = (time >= BURST_START) & (time <= BURST_END)
    phase = 2 * np.pi * TONE * (time - BURST_START)
    waves = {name: np.zeros_like(time) for name, _ in BURST_COLUMNS[1:]}
    waves["source"] = np.where(burst, amplitude(level) * np.sin(phase), 0.0)

    after = np.clip(time - BURST_END, 0, None)
    waves["q1_ic"] = np.where(burst, IDLE * (1 - 0.5 * np.clip(time / 1e-9, 0, 1)), IDLE * (1 - 0.5 * np.exp(-after / tau)))
    waves["cb"] = 1.98 - 0.9 * np.interp(time, [0, 10e-9, 21e-9, 200e-9], [0, 0, 1, 0])
    for device in DEVICES:
        waves[f"vce_{device}"] += 1.0
        waves[f"veb_{device}"] -= 0.8
    waves["veb_q1"] = np.where(burst, -0.8 + 2.0 * np.abs(np.sin(phase)), -0.8)
    waves["vce_qc1"] = np.interp(time, [0, 10e-9, 20e-9, 40e-9], [1.2, 1.2, 2.0, 1.2])
    for name, peak in (peaks or {}).items():
        waves[name] = np.interp(time, [0, 5e-9, 15e-9, 25e-9], [0.5, 0.5, peak, 0.5])
    return time, waves


def write_burst(folder, level=10.0, peaks=None, tau=TAU, written=None):
    """A run folder of the burst bench; written is the level that case.txt names, if not level."""
    time, waves = burst_waves(level, peaks, tau)
    write_table(folder / "burst.txt", BURST_COLUMNS, zip(time, *(waves[name] for name, _ in BURST_COLUMNS[1:])))
    (folder / "case.txt").write_text(f"level_dbm = {level if written is None else written:g}\n")
    write_bias(folder, q1_ic=IDLE)


def ramp_waves(ramp_ns, code, peaks=None):
    """A ramp's record: Q2's Vce overshoots to 1.9 V for a triangle above 1.5 V of 40 ns."""
    ramp = ramp_ns * 1e-9
    time = np.arange(0, ramp + 1e-6 + 1e-12, 0.5e-9)
    waves = {"v(vcc)": np.interp(time, [0, ramp], [0, 2.625]), "q1_ic": np.full_like(time, code_current(code))}
    for device in DEVICES:
        waves[f"vce_{device}"] = np.full_like(time, 1.2)
    # 1.9 V at ramp + 50 ns, 1.5 V 20 ns either side: 40 ns above
    waves["vce_q2"] = np.interp(time, [0, ramp + 30e-9, ramp + 50e-9, ramp + 70e-9], [1.1, 1.5, 1.9, 1.5])
    waves["vce_q2"] = np.where(time > ramp + 70e-9, np.interp(time, [ramp + 70e-9, ramp + 90e-9], [1.5, 1.2]), waves["vce_q2"])
    for name, peak in (peaks or {}).items():
        waves[name] = np.interp(time, [0, ramp, ramp + 10e-9, ramp + 30e-9], [0.0, 1.0, peak, 1.0])
    return time, waves


def write_ramp(folder, ramp_ns=100, code=6, peaks=None, written=None):
    """A run folder of the ramp bench; written is the ramp that case.txt names, if not ramp_ns."""
    time, waves = ramp_waves(ramp_ns, code, peaks)
    write_table(folder / "ramp.txt", RAMP_COLUMNS, zip(time, *(waves[name] for name, _ in RAMP_COLUMNS[1:])))
    (folder / "case.txt").write_text(f"ramp_ns = {ramp_ns if written is None else written:g}\ncode = {code}\n")


@pytest.fixture(scope="module")
def burst_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("burst")
    write_burst(folder)
    return folder


@pytest.fixture
def burst_copy(burst_run, tmp_path):
    shutil.copytree(burst_run, tmp_path, dirs_exist_ok=True)
    return tmp_path


@pytest.fixture(scope="module")
def ramp_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ramp")
    write_ramp(folder)
    return folder


@pytest.fixture
def ramp_copy(ramp_run, tmp_path):
    shutil.copytree(ramp_run, tmp_path, dirs_exist_ok=True)
    return tmp_path


# the measures alone


def test_time_above_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    # above 1.5 from 0.75 to 2.25
    assert time_above(time, values, 1.5) == pytest.approx(1.5)
    assert time_above(time, -values, -1.5) == pytest.approx(1.5)
    assert time_above(time, values, 2.5) == 0.0


def test_recovery_known():
    time = np.linspace(0, 800e-9, 80001)
    current = np.where(time < BURST_END, 0.0, IDLE * (1 + 0.5 * np.exp(-(time - BURST_END) / TAU)))
    assert recovery_time(time, current, IDLE, BURST_END) * 1e9 == pytest.approx(RECOVERY_NS, abs=0.05)
    # from below as well
    current = 2 * IDLE - current
    assert recovery_time(time, current, IDLE, BURST_END) * 1e9 == pytest.approx(RECOVERY_NS, abs=0.05)


def test_recovery_past_the_record():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, 0.9 * IDLE)
    with pytest.raises(MeasError, match="still 10% off"):
        recovery_time(time, current, IDLE, BURST_END)


# the burst bench


def test_burst_known(burst_run):
    values = figures(run_module("ratings", "burst", burst_run))
    assert values["veb_max_v"] == pytest.approx(1.2, abs=1e-3)
    assert values["veb_over_ns"] == pytest.approx(20 * (1 - 2 * math.asin(0.9) / math.pi), abs=0.02)
    assert values["vce_max_v"] == pytest.approx(2.0, abs=1e-6)
    assert values["vce_over_ns"] == pytest.approx(32.5 - 13.75, abs=0.01)
    assert values["cb_min_v"] == pytest.approx(1.08, abs=1e-3)
    assert values["recovery_ns"] == pytest.approx(RECOVERY_NS, abs=0.5)

    table = (burst_run / "ratings.txt").read_text().splitlines()
    assert table[0].startswith("# written by asalna_meas.ratings burst")
    rows = {line.split()[2]: line.split() for line in table[2:]}
    assert list(rows) == list(DEVICES)
    assert rows["q1"][1] == "10"
    assert float(rows["q1"][4]) == pytest.approx(values["veb_over_ns"], abs=0.01)
    assert float(rows["q2"][6]) == 0.0


@pytest.mark.parametrize("level", [-10.0, 0.0])
def test_burst_lower_levels(tmp_path, level):
    write_burst(tmp_path, level=level, tau=2 * TAU)
    values = figures(run_module("ratings", "burst", tmp_path))
    assert values["recovery_ns"] == pytest.approx(2 * RECOVERY_NS, abs=1.0)


@pytest.mark.parametrize("first, second", [("veb_q2", "veb_qf"), ("veb_qf", "veb_q2")])
def test_burst_worst_in_both_orders(tmp_path, first, second):
    write_burst(tmp_path, peaks={first: 1.3, second: 1.45})
    values = figures(run_module("ratings", "burst", tmp_path))
    assert values["veb_max_v"] == pytest.approx(1.45, abs=1e-6)
    lines = run_module("ratings", "summary", tmp_path / "ratings.txt").stdout.splitlines()
    named = {"veb_q2": "Q2", "veb_qf": "follower"}[second]
    assert f"reverse Vbe 1.450 V ({named})" in lines[1]


def test_burst_wrong_level_fails(tmp_path):
    # a deck that ran 6 dBm and says 0 dBm
    write_burst(tmp_path, level=6.0, written=0.0)
    line = failure(run_module("ratings", "burst", tmp_path))
    assert "burst.txt" in line and "0 dBm needs 0.6325 V" in line


def test_burst_short_record_fails_and_keeps_the_table(burst_copy):
    path = burst_copy / "burst.txt"
    lines = path.read_text().splitlines(keepends=True)
    # end the record 60 ns after the burst, while Q1 is still 0.5 exp(-1.2) off
    keep = [line for line in lines[1:] if float(line.split()[0]) <= BURST_END + 60.0001e-9]
    path.write_text(lines[0] + "".join(keep))
    line = failure(run_module("ratings", "burst", burst_copy))
    assert "burst.txt" in line and "still 15.1% off" in line and "end of the record, 60 ns after" in line
    assert "none" in (burst_copy / "ratings.txt").read_text()


@pytest.mark.parametrize("name", ["burst.txt", "case.txt", "bias.txt"])
def test_burst_missing_file_fails(burst_copy, name):
    (burst_copy / name).unlink()
    line = failure(run_module("ratings", "burst", burst_copy))
    assert f"{name}: file not found" in line


def test_burst_truncated_file_fails(burst_copy):
    path = burst_copy / "burst.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    line = failure(run_module("ratings", "burst", burst_copy))
    assert "burst.txt" in line and "truncated" in line


def test_burst_garbled_case_fails(burst_copy):
    (burst_copy / "case.txt").write_text("level_dbm = ten\n")
    line = failure(run_module("ratings", "burst", burst_copy))
    assert "case.txt" in line and "not a number" in line


def test_burst_start_off_the_operating_point(burst_copy):
    write_bias(burst_copy, q1_ic=1.01 * IDLE)
    line = failure(run_module("ratings", "burst", burst_copy))
    assert "burst.txt" in line and "at the start" in line


def test_burst_bias_guard(burst_copy):
    write_bias(burst_copy, q1_ic=2.5e-3)
    line = failure(run_module("ratings", "burst", burst_copy))
    assert "bias guard" in line


# the ramp bench


def test_ramp_known(ramp_run):
    values = figures(run_module("ratings", "ramp", ramp_run))
    assert values == pytest.approx({"vce_max_v": 1.9, "vce_over_ns": 40.0, "vce_end_v": 1.2}, abs=0.01)
    table = (ramp_run / "ratings.txt").read_text().splitlines()
    assert table[0].startswith("# written by asalna_meas.ratings ramp")
    assert table[2].split()[1:5] == ["2.625", "100", "6", "q1"]


@pytest.mark.parametrize("ramp_ns, code", [(10, 0), (1000, 15)])
def test_ramp_other_cases(tmp_path, ramp_ns, code):
    write_ramp(tmp_path, ramp_ns, code)
    values = figures(run_module("ratings", "ramp", tmp_path))
    assert values["vce_over_ns"] == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("first, second", [("vce_q1", "vce_qr"), ("vce_qr", "vce_q1")])
def test_ramp_worst_in_both_orders(tmp_path, first, second):
    write_ramp(tmp_path, peaks={first: 1.7, second: 2.1})
    values = figures(run_module("ratings", "ramp", tmp_path))
    assert values["vce_max_v"] == pytest.approx(2.1, abs=1e-6)
    # Q2's 40 ns stays the longest; the peaks' triangles above 1.5 V last 15 and 30 ns
    assert values["vce_over_ns"] == pytest.approx(40.0, abs=0.01)
    lines = run_module("ratings", "summary", tmp_path / "ratings.txt").stdout.splitlines()
    named = {"vce_q1": "Q1", "vce_qr": "replica"}[second]
    assert f"Vce 2.100 V ({named}), 3 above 1.5 V, longest Q2 40.0 ns" in lines[1]


def test_ramp_steady_above_the_limit(ramp_copy):
    time, waves = ramp_waves(100, 6)
    waves["vce_q3"] = np.full_like(time, 1.6)
    write_table(ramp_copy / "ramp.txt", RAMP_COLUMNS, zip(time, *(waves[name] for name, _ in RAMP_COLUMNS[1:])))
    values = figures(run_module("ratings", "ramp", ramp_copy))
    # above 1.5 V for the whole record of 1.1 us
    assert values == pytest.approx({"vce_max_v": 1.9, "vce_over_ns": 1100.0, "vce_end_v": 1.6}, abs=0.01)
    lines = run_module("ratings", "summary", ramp_copy / "ratings.txt").stdout.splitlines()
    assert lines[1].endswith("longest Q3 1100.0 ns; Q3 still at 1.600 V at the end")


def test_ramp_wrong_ramp_fails(tmp_path):
    # a deck that ran 20 ns and says 10 ns
    write_ramp(tmp_path, 20, written=10)
    line = failure(run_module("ratings", "ramp", tmp_path))
    assert "ramp.txt" in line and "not in a 10 ns ramp" in line


@pytest.mark.parametrize("name", ["ramp.txt", "case.txt"])
def test_ramp_missing_file_fails(ramp_copy, name):
    (ramp_copy / name).unlink()
    line = failure(run_module("ratings", "ramp", ramp_copy))
    assert f"{name}: file not found" in line


def test_ramp_bias_guard(ramp_copy):
    (ramp_copy / "case.txt").write_text("ramp_ns = 100\ncode = 15\n")
    line = failure(run_module("ratings", "ramp", ramp_copy))
    assert "ramp.txt" in line and "bias guard" in line and "code 15" in line


# the summary of the recorded tables


def test_summary_lines():
    cases = CASES / "ratings"
    done = run_module("ratings", "summary", cases / "burst_tt.txt", cases / "ramp_ff_hot.txt")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "# written by asalna_meas.ratings summary from 2 tables"
    assert lines[1] == (
        "burst tt +10 dBm: reverse Vbe 1.540 V (Q1), 1 above 1.0 V, longest Q1 6.2 ns; "
        "Vce 2.670 V (Qc1), 2 above 1.5 V, longest Qc1 34.0 ns; cb down to 0.890 V; Q1 within 1% in 417 ns"
    )
    assert lines[2] == "ramp ff_hot 2.625 V 10 ns code 15: Vce 1.900 V (Q2), 2 above 1.5 V, longest Q2 160.0 ns"
    assert lines[3] == "ramp ff_hot 2.625 V 1000 ns code 15: Vce 1.330 V (Q2), none above 1.5 V"
    assert lines[4] == (
        "ramp ff_hot 2.900 V 1000 ns code 15: Vce 1.560 V (Q2), 1 above 1.5 V, longest Q2 905.3 ns; "
        "Q2 still at 1.550 V at the end"
    )


def test_summary_unrecovered_fails():
    done = run_module("ratings", "summary", CASES / "ratings" / "burst_unrecovered.txt")
    assert done.returncode != 0
    assert "not recovered" in done.stdout
    assert done.stderr.strip() == "asalna_meas.ratings: error: a burst case did not recover"


def test_summary_garbled_fails():
    line = failure(run_module("ratings", "summary", CASES / "ratings" / "ramp_garbled.txt"))
    assert "ramp_garbled.txt" in line and "garbled" in line


def test_summary_missing_device_fails(tmp_path):
    text = (CASES / "ratings" / "ramp_ff_hot.txt").read_text()
    path = tmp_path / "ramp_cut.txt"
    path.write_text("".join(line + "\n" for line in text.splitlines() if " 10 15 qf " not in line))
    line = failure(run_module("ratings", "summary", path))
    assert "ramp_cut.txt" in line and "lacks qf" in line


def test_no_run_folder_fails(tmp_path):
    line = failure(run_module("ratings", "burst", tmp_path / "absent"))
    assert "run folder not found" in line
