import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from asalna_meas.model import TONE, TWO_TONE_LEVELS, TWO_TONE_SPACING

from conftest import ROOT, failure, write_table
from test_noise import write_noise
from test_sparam import BENCH_GRID, GRID, write_runs

SCRIPT = ROOT / "doc" / "datasheet_plots.py"
PICTURES = ("s21.png", "s11.png", "s22.png", "group_delay.png", "nf.png", "mu.png", "trim.png", "startup.png", "twotone.png")
MAX_BYTES = 150_000
GAIN_DB = 15.0
IIP3_DBM = -5.0
SAMPLES = 20


def corners():
    with open(ROOT / "signoff" / "asalna.limits.toml", "rb") as stream:
        return {corner["name"]: corner["temp"] for corner in tomllib.load(stream)["corner"]}


def write_startup(folder):
    time = np.linspace(0, 4e-6, 41)
    current = 3.5e-3 * (1 - np.exp(-time / 0.3e-6))
    columns = [("time", False), ("q1_ic_t", False), ("x_vref_t", False)]
    write_table(folder / "startup_code6.txt", columns, list(zip(time, current, 0.01 * np.exp(-time / 0.3e-6))))


def write_values(path):
    lines = ["row,where,value,unit,netlist"]
    rng = np.random.default_rng(1)
    for corner in ("tt", "ss_hot"):
        for sample in range(1, SAMPLES + 1):
            lines.append(f"ic_untrimmed_spread,{corner} sample {sample},{rng.uniform(0, 10):.6g},%,extracted")
            lines.append(f"ic_trim_error,{corner} sample {sample},{rng.uniform(0, 2):.6g},%,extracted")
    lines.append("s21_min,tt,17.2,dB,extracted")
    path.write_text("\n".join(lines) + "\n")


def write_two_tone(folder):
    """twotone_N.txt of an amplifier with GAIN_DB of gain into 100 ohm and its IIP3 at IIP3_DBM."""
    f1, f2 = TONE - TWO_TONE_SPACING / 2, TONE + TWO_TONE_SPACING / 2
    time = np.arange(801) * 50e-12
    peak = lambda dbm: np.sqrt(2 * 100.0 * 1e-3 * 10 ** (dbm / 10))
    for index, level in enumerate(TWO_TONE_LEVELS):
        fundamental = peak(level + GAIN_DB)
        product = peak(level + GAIN_DB - 2 * (IIP3_DBM - level))
        output = fundamental * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
        output += product * (np.sin(2 * np.pi * (2 * f1 - f2) * time) + np.sin(2 * np.pi * (2 * f2 - f1) * time))
        write_table(folder / f"twotone_{index}.txt", [("time", False), ("v(p2)", False)], list(zip(time, output)))


def delayed(gain, delay, pole=8e9, grid=BENCH_GRID):
    return gain * np.exp(-2j * np.pi * grid * delay) / (1 + 1j * grid / pole)


@pytest.fixture
def run_folder(tmp_path):
    """A small sign-off run folder with every file the datasheet reads, at every corner."""
    spec = tmp_path / "run" / "spec"
    for offset, (corner, temp) in enumerate(corners().items()):
        for bench in ("sparam", "noise", "startup"):
            (spec / bench / corner).mkdir(parents=True)
        s21 = delayed(10 ** ((GAIN_DB + offset) / 20), 150e-12 + 10e-12 * offset)
        write_runs(spec / "sparam" / corner, BENCH_GRID, 0.2, s21, 0.01, 0.2)
        write_noise(spec / "noise" / corner, GRID, np.full(len(GRID), 2.0 + 0.1 * offset), temp)
        write_startup(spec / "startup" / corner)
    (spec / "model" / "tt").mkdir(parents=True)
    write_two_tone(spec / "model" / "tt")
    write_values(spec / "values.csv")
    return tmp_path / "run"


def plots(run_folder, out):
    return subprocess.run(
        [sys.executable, SCRIPT, run_folder, "--out", out],
        cwd=ROOT,
        env={**os.environ, "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"},
        capture_output=True,
        text=True,
        timeout=120,
    )


def test_nine_small_pictures(run_folder, tmp_path):
    out = tmp_path / "plots"
    result = plots(run_folder, out)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert len(result.stdout.splitlines()) == len(PICTURES)
    for name in PICTURES:
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG\r\n\x1a\n"), name
        assert 5_000 < len(data) < MAX_BYTES, name
        assert f"{out / name}: " in result.stdout
    assert sorted(path.name for path in out.iterdir()) == sorted(PICTURES)


@pytest.mark.parametrize(
    "spoil, words",
    [
        (lambda run: (run / "spec" / "startup" / "ss_hot" / "startup_code6.txt").unlink(), "file not found"),
        (lambda run: (run / "spec" / "noise" / "ff_cold" / "noise.txt").write_text(" frequency inoise_spectrum\n 1e9 x\n"), "garbled"),
        (lambda run: (run / "spec" / "model" / "tt" / "twotone_3.txt").unlink(), "file not found"),
        (lambda run: (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"), "the same samples"),
        (lambda run: write_runs(run / "spec" / "sparam" / "ss_cold", BENCH_GRID, 0.2, delayed(5.0, 3e-9), 0.01, 0.2), "too coarse"),
    ],
    ids=["missing startup", "garbled noise", "missing two-tone", "no trim rows", "delay too long for the grid"],
)
def test_bad_run_writes_nothing(run_folder, tmp_path, spoil, words):
    spoil(run_folder)
    out = tmp_path / "plots"
    line = failure(plots(run_folder, out))
    assert line.startswith("datasheet_plots: error: ")
    assert words in line
    assert not out.exists()


def test_missing_run_folder(tmp_path):
    line = failure(plots(tmp_path / "absent", tmp_path / "plots"))
    assert "run folder not found" in line
