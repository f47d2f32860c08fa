import math

import numpy as np
import pytest
from scipy.special import erf

from asalna_meas.sparam import COLUMNS, Z0, group_delay, mu

from conftest import failure, figures, run_module, write_bias, write_table

PAD_LOSS_DB = 10.0


def test_pad(pad_run):
    values = figures(run_module("sparam", pad_run(16.85)))
    assert values["s21_min_db"] == pytest.approx(-PAD_LOSS_DB, abs=0.01)
    assert values["s11_max_db"] < -60
    # S11 = S22 = 0, so mu = 1 / |S12 S21| = 10
    assert values["mu_min"] == pytest.approx(10.0, rel=1e-3)


def test_mu_by_hand():
    s = np.array([[[0.5, 0.1], [2.0, 0.0]]], dtype=complex)
    # delta = -0.2, |S22 - delta conj(S11)| = 0.1, so mu = 0.75 / 0.3 (port 2's mu' would be 1 / 0.7)
    assert mu(s)[0] == pytest.approx(2.5)


def write_runs(folder, frequency, s11, s21, s12, s22):
    """sp1.txt and sp2.txt that a two-port with these S-parameters would give."""
    z1, z2 = Z0
    size = len(frequency)
    s11, s21, s12, s22 = (np.broadcast_to(np.asarray(value, dtype=complex), size) for value in (s11, s21, s12, s22))
    first = [(f, 1, (a + 1) / 2, 0, b / 2 * math.sqrt(z2 / z1)) for f, a, b in zip(frequency, s11, s21)]
    second = [(f, 0, a / 2 * math.sqrt(z1 / z2), 1, (b + 1) / 2) for f, a, b in zip(frequency, s12, s22)]
    write_table(folder / "sp1.txt", COLUMNS, first)
    write_table(folder / "sp2.txt", COLUMNS, second)
    write_bias(folder)


# The band edges lie between grid points. The points beyond the edges' neighbours
# hold worse values, which must not count.
GRID = np.array([0.5, 2.0, 3.0, 4.0, 6.5, 9.0, 10.0, 11.0, 20.0, 30.0]) * 1e9


def db_to_magnitude(values):
    return 10 ** (np.asarray(values) / 20)


@pytest.mark.parametrize("worst_at", ["first", "last"])
def test_s21_min_in_both_orders(tmp_path, worst_at):
    s21_db = np.array([0, 0, 15, 15, 15, 15, 15, 15, 0, 0], dtype=float)
    s21_db[3 if worst_at == "first" else 6] = 12.5
    write_runs(tmp_path, GRID, 0.1, db_to_magnitude(s21_db), 0.001, 0.1)
    assert figures(run_module("sparam", tmp_path))["s21_min_db"] == pytest.approx(12.5, abs=1e-6)


def test_s21_min_at_the_band_edges(tmp_path):
    # 3.1 GHz lies a tenth of the way from 3 to 4 GHz
    s21_db = np.array([15, 15, 5, 15, 15, 15, 15, 15, 15, 15], dtype=float)
    write_runs(tmp_path, GRID, 0.1, db_to_magnitude(s21_db), 0.001, 0.1)
    assert figures(run_module("sparam", tmp_path))["s21_min_db"] == pytest.approx(6.0, abs=1e-6)


@pytest.mark.parametrize("worst_at", ["first", "last"])
def test_s11_max_in_both_orders(tmp_path, worst_at):
    s11_db = np.array([-1, -1, -20, -20, -20, -20, -20, -20, -1, -1], dtype=float)
    s11_db[3 if worst_at == "first" else 6] = -8.0
    write_runs(tmp_path, GRID, db_to_magnitude(s11_db), 10, 0.001, 0.1)
    assert figures(run_module("sparam", tmp_path))["s11_max_db"] == pytest.approx(-8.0, abs=1e-6)


@pytest.mark.parametrize("worst_at", ["first", "last"])
def test_mu_min_in_both_orders(tmp_path, worst_at):
    # S11 = S22 = 0 and S21 = 10, so mu = 1 / (10 S12)
    s12 = np.full(len(GRID), 0.01)
    s12[0 if worst_at == "first" else -1] = 0.05
    write_runs(tmp_path, GRID, 0, 10, s12, 0)
    values = figures(run_module("sparam", tmp_path))
    assert values["mu_min"] == pytest.approx(2.0, rel=1e-6)
    assert values["s21_min_db"] == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("s21, expected", [(2.0, 0.75 / 0.675), (-2.0, 0.75 / 0.475)])
def test_mu_follows_the_sign_of_s21(tmp_path, s21, expected):
    write_runs(tmp_path, GRID, 0.5, s21, 0.1, 0.5)
    values = figures(run_module("sparam", tmp_path))
    assert values["mu_min"] == pytest.approx(expected, rel=1e-6)
    assert values["s21_min_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)


def test_swapped_files_fail(pad_copy):
    (pad_copy / "sp1.txt").rename(pad_copy / "spare.txt")
    (pad_copy / "sp2.txt").rename(pad_copy / "sp1.txt")
    (pad_copy / "spare.txt").rename(pad_copy / "sp2.txt")
    line = failure(run_module("sparam", pad_copy))
    assert "sp1.txt" in line and "port-2 run" in line and "swapped" in line


def test_same_file_twice_fails(pad_copy):
    (pad_copy / "sp2.txt").write_text((pad_copy / "sp1.txt").read_text())
    line = failure(run_module("sparam", pad_copy))
    assert "sp2.txt" in line and "swapped" in line


def test_truncated_file_fails(pad_copy):
    text = (pad_copy / "sp2.txt").read_text()
    # cut inside a row, since every row has the same length
    (pad_copy / "sp2.txt").write_text(text[: len(text) // 2 + 7])
    line = failure(run_module("sparam", pad_copy))
    assert "sp2.txt" in line and "truncated" in line


def test_file_cut_at_a_line_end_fails(pad_copy):
    lines = (pad_copy / "sp1.txt").read_text().splitlines(keepends=True)
    (pad_copy / "sp1.txt").write_text("".join(lines[: len(lines) // 2]))
    line = failure(run_module("sparam", pad_copy))
    assert "sp1.txt" in line and "band needs" in line


def test_garbled_file_fails(pad_copy):
    text = (pad_copy / "sp1.txt").read_text().splitlines(keepends=True)
    text[20] = text[20].replace("e-01", "x-01", 1)
    (pad_copy / "sp1.txt").write_text("".join(text))
    line = failure(run_module("sparam", pad_copy))
    assert "sp1.txt: line 21" in line and "garbled" in line


def test_binary_file_fails(pad_copy):
    (pad_copy / "sp1.txt").write_bytes(bytes(range(256)) * 8)
    line = failure(run_module("sparam", pad_copy))
    assert "sp1.txt" in line and "garbled" in line


def test_nan_fails(pad_copy):
    text = (pad_copy / "sp1.txt").read_text().splitlines(keepends=True)
    fields = text[5].split()
    fields[7] = "nan"
    text[5] = " " + " ".join(fields) + "\n"
    (pad_copy / "sp1.txt").write_text("".join(text))
    line = failure(run_module("sparam", pad_copy))
    assert "NaN" in line


def test_wrong_column_fails(pad_copy):
    text = (pad_copy / "sp1.txt").read_text()
    (pad_copy / "sp1.txt").write_text(text.replace("v(p2)", "v(rf_out)"))
    line = failure(run_module("sparam", pad_copy))
    assert "expected [frequency, v(s1) (complex)" in line


def test_band_not_covered_fails(tmp_path):
    write_runs(tmp_path, GRID[:-1], 0.1, 10, 0.001, 0.1)
    line = failure(run_module("sparam", tmp_path))
    assert "band needs 0.5 to 30 GHz" in line


def test_missing_file_fails(pad_copy):
    (pad_copy / "sp2.txt").unlink()
    line = failure(run_module("sparam", pad_copy))
    assert "sp2.txt: file not found" in line


# group delay on the bench's own 100 MHz grid
BENCH_GRID = np.linspace(0.5e9, 30e9, 296)
BAND = (3.1e9, 10.6e9)


def test_pure_delay_gives_its_delay():
    s21 = 10 * np.exp(-2j * np.pi * BENCH_GRID * 150e-12)
    assert group_delay(BENCH_GRID, s21) == pytest.approx(np.full(len(BENCH_GRID), 150e-12), rel=1e-9)


def test_delay_and_pole(tmp_path):
    # 150 ps plus a pole at 2 GHz, whose delay is tau / (1 + (f / fp)^2) with tau = 1 / (2 pi fp)
    pole, delay = 2e9, 150e-12
    s21 = 10 * np.exp(-2j * np.pi * BENCH_GRID * delay) / (1 + 1j * BENCH_GRID / pole)
    tau = 1 / (2 * np.pi * pole)
    expected = tau / (1 + (np.array(BAND) / pole) ** 2)
    assert expected[0] - expected[1] == pytest.approx(20.6e-12, abs=0.1e-12)

    curve = group_delay(BENCH_GRID, s21)
    assert np.interp(6.5e9, BENCH_GRID, curve) == pytest.approx(delay + tau / (1 + (6.5e9 / pole) ** 2), rel=1e-3)
    write_runs(tmp_path, BENCH_GRID, 0.1, s21, 0.001, 0.1)
    values = figures(run_module("sparam", tmp_path))
    assert values["group_delay_ps"] == pytest.approx((expected[0] - expected[1]) * 1e12, rel=1e-3)
    assert values["s21_min_db"] == pytest.approx(20 * math.log10(10 / math.hypot(1, 10.6 / 2)), abs=1e-3)


def bumps(frequency, peak_at, dip_at, peak=30e-12, dip=50e-12, width=0.8e9, base=200e-12):
    """S21 whose delay is base, plus a bump of peak at peak_at and less a dip of dip at dip_at."""
    def integral(centre, height):
        return height * width * math.sqrt(math.pi) / 2 * erf((frequency - centre) / width)

    phase = -2 * np.pi * (base * frequency + integral(peak_at, peak) - integral(dip_at, dip))
    delay = base + peak * np.exp(-(((frequency - peak_at) / width) ** 2)) - dip * np.exp(-(((frequency - dip_at) / width) ** 2))
    return 8 * np.exp(1j * phase), delay


@pytest.mark.parametrize("peak_at, dip_at", [(4.5e9, 9.0e9), (9.0e9, 4.5e9)], ids=["peak first", "dip first"])
def test_group_delay_extremes_in_both_orders(tmp_path, peak_at, dip_at):
    s21, _ = bumps(BENCH_GRID, peak_at, dip_at)
    dense = np.linspace(*BAND, 7501)
    _, exact = bumps(dense, peak_at, dip_at)
    assert np.ptp(exact) == pytest.approx(80e-12, abs=0.5e-12)

    write_runs(tmp_path, BENCH_GRID, 0.1, s21, 0.001, 0.1)
    assert figures(run_module("sparam", tmp_path))["group_delay_ps"] == pytest.approx(np.ptp(exact) * 1e12, abs=0.5)


def test_group_delay_skips_a_notch_outside_the_band(tmp_path):
    # half a turn in one step at 20 GHz, far from the band's differences
    s21 = 10 * np.exp(-2j * np.pi * BENCH_GRID * 150e-12)
    s21[BENCH_GRID > 20e9] *= -1
    write_runs(tmp_path, BENCH_GRID, 0.1, s21, 0.001, 0.1)
    assert figures(run_module("sparam", tmp_path))["group_delay_ps"] == pytest.approx(0.0, abs=1e-3)


def test_coarse_sweep_fails(tmp_path):
    # 3 ns turns the phase 108 degrees a 100 MHz step, too far to unwrap safely
    s21 = 10 * np.exp(-2j * np.pi * BENCH_GRID * 3e-9)
    write_runs(tmp_path, BENCH_GRID, 0.1, s21, 0.001, 0.1)
    line = failure(run_module("sparam", tmp_path))
    assert "group delay" in line and "too coarse" in line


def test_zero_s21_in_band_fails(tmp_path):
    s21 = np.full(len(BENCH_GRID), 10, dtype=complex)
    s21[np.argmin(np.abs(BENCH_GRID - 6.5e9))] = 0
    write_runs(tmp_path, BENCH_GRID, 0.1, s21, 0.001, 0.1)
    line = failure(run_module("sparam", tmp_path))
    assert "S21 is zero at 6.5 GHz" in line


def test_sweep_of_two_points_fails(tmp_path):
    write_runs(tmp_path, np.array([0.5e9, 30e9]), 0.1, 10, 0.001, 0.1)
    line = failure(run_module("sparam", tmp_path))
    assert "group delay: 2 points" in line
