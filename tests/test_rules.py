"""Our own LU.b and wide-metal spacing scripts, on small cases and on the drawn blocks."""

import os
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT

PYTHON_EXE = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
RULES = ROOT / "layout" / "rules.py"
DRAWN = ("rf_core", "bias_opamp", "trim_dac")

# case, check, violations expected (at least one, or none)
CASES_EXPECTED = [
    ("lub_far_tie", "lub", True),
    ("lub_near_tie", "lub", False),
    ("lub_long_strip", "lub", True),
    ("lub_in_nwell", "lub", False),
    ("m1_wide_close", "widespace", True),
    ("m1_wide_clear", "widespace", False),
    ("m1_wide_short_run", "widespace", False),
    ("m1_thin_pair", "widespace", False),
    ("m3_wide_close", "widespace", True),
    ("m2_very_wide", "widespace", True),
    ("tm2_wide_close", "widespace", True),
    ("tm2_short_run", "widespace", False),
]


def run(*arguments):
    return subprocess.run([PYTHON_EXE, *map(str, arguments)], capture_output=True, text=True, timeout=300)


def rules(check, gds):
    result = run(RULES, check, gds)
    assert result.returncode in (0, 1), result.stderr
    lines = result.stdout.strip().splitlines()
    assert lines and lines[-1].startswith(f"{check}: "), result.stdout
    count = int(lines[-1].split()[1])
    assert count == len(lines) - 1
    assert (count > 0) == (result.returncode == 1)
    return count, lines[:-1]


def case_gds(tmp_path, name):
    gds = tmp_path / f"{name}.gds"
    made = run(ROOT / "tests" / "shapes_gds.py", CASES / "rules" / f"{name}.txt", gds)
    assert made.returncode == 0, made.stderr
    return gds


@pytest.mark.parametrize("name, check, violated", CASES_EXPECTED)
def test_case(tmp_path, name, check, violated):
    count, _ = rules(check, case_gds(tmp_path, name))
    assert (count > 0) == violated


def test_long_strip_reports_only_its_far_end(tmp_path):
    # the tie sits 2 um left of the strip, so the strip is out of reach from x = 18 um on
    _, lines = rules("lub", case_gds(tmp_path, "lub_long_strip"))
    assert lines == ["LU.b at (18.000, 0.000) to (40.000, 1.000): N+ Activ more than 20 um from a substrate tie"]


def test_space_is_measured(tmp_path):
    _, lines = rules("widespace", case_gds(tmp_path, "m3_wide_close"))
    assert len(lines) == 1 and lines[0].startswith("M3.e ") and "space 0.230 um" in lines[0]


@pytest.mark.parametrize("cell", DRAWN)
@pytest.mark.parametrize("check", ["lub", "widespace"])
def test_drawn_block_is_clean(cell, check):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is not built (make layout)"
    count, lines = rules(check, gds)
    assert count == 0, "\n".join(lines[:10])


def test_unreadable_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    result = run(RULES, "lub", garbled)
    assert result.returncode == 2 and "can't read" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(RULES, "widespace", tmp_path / "none.gds")
    assert result.returncode == 2


def test_unknown_check_fails(tmp_path):
    result = run(RULES, "density", case_gds(tmp_path, "lub_near_tie"))
    assert result.returncode == 2
