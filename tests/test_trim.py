import os
import re
from pathlib import Path

import pytest

from asalna_meas.errors import MeasError
from asalna_meas.bias import correctable_range
from asalna_meas.trim import pick_code, read_margin

from conftest import CASES, MODELS, ROOT, failure, figures, run_module

LIBRARIES = [
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
    ("cornerDIO.lib", "dio_tt"),
]
STANDIN = ["--cells", CASES / "standin_asalna.spice", ROOT / "cells/coil.spice"]


@pytest.mark.parametrize("code", range(16))
def test_reading_gives_its_code(code):
    assert pick_code(3.5e-3 * 38 / (32 + code)) == code


@pytest.mark.parametrize("offset, code", [(0.4, 9), (0.6, 10), (-0.4, 9), (-0.6, 8)])
def test_rounding(offset, code):
    assert pick_code(3.5e-3 * 38 / (32 + 9 + offset)) == code


@pytest.mark.parametrize("reading, code", [(5e-3, 0), (3.5e-3 * 38 / 31, 0), (2.5e-3, 15), (3.5e-3 * 38 / 48, 15)])
def test_clamping(reading, code):
    assert pick_code(reading) == code


@pytest.mark.parametrize("reading", [0.0, -3.5e-3])
def test_no_reading_fails(reading):
    with pytest.raises(MeasError):
        pick_code(reading)


def test_correctable_range_from_the_dac():
    low, high = correctable_range()
    assert low * 100 == pytest.approx(-19.149, abs=1e-3)
    assert high * 100 == pytest.approx(18.75, abs=1e-6)
    assert pick_code(3.5e-3 * (1 + low)) == 15
    assert pick_code(3.5e-3 * (1 + high)) == 0


@pytest.mark.parametrize("error_pct, margin_pct", [(0.0, 18.75), (10.0, 8.75), (-10.0, 9.149), (19.0, -0.25), (-20.0, -0.851)])
def test_read_margin(error_pct, margin_pct):
    error, margin = read_margin(3.5e-3 * (1 + error_pct / 100))
    assert error == pytest.approx(error_pct, abs=1e-9)
    assert margin == pytest.approx(margin_pct, abs=1e-3)


def test_read_margin_takes_the_nearer_end():
    # unequal distances to the two ends, in both orders
    assert read_margin(3.5e-3 * 1.15)[1] == pytest.approx(3.75, abs=1e-6)
    assert read_margin(3.5e-3 * 0.85)[1] == pytest.approx(4.149, abs=1e-3)


@pytest.mark.parametrize("reading", [0.0, -3.5e-3, float("nan")])
def test_read_margin_needs_a_reading(reading):
    with pytest.raises(MeasError):
        read_margin(reading)


def write_header(folder, seed=1, mismatch=False, temp=27, vdd=2.5):
    """A corner header laid out as signoff writes it."""
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f".lib {MODELS / 'models' / name} {section}{suffix if name != 'cornerDIO.lib' else ''}"
        for name, section in LIBRARIES
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_trim(folder, spice_init, temp=27, vdd=2.5, netlist=CASES / "standin_core.spice", cells=STANDIN, options=(), **header):
    folder.mkdir(parents=True, exist_ok=True)
    environment = {
        "SPICE_USERINIT_DIR": str(spice_init),
        "SIGNOFF_HEADER": str(write_header(folder, temp=temp, vdd=vdd, **header)),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_TEMP": str(temp),
        "SIGNOFF_VDD": str(vdd),
        "SIGNOFF_CORNER": "test",
        "SIGNOFF_SEED": str(header.get("seed", "")),
    }
    return run_module("trim", *cells, *options, env=environment)


@pytest.fixture(scope="module")
def typical(tmp_path_factory, spice_init):
    return figures(run_trim(tmp_path_factory.mktemp("trim_tt"), spice_init))


def test_typical_run(typical):
    assert set(typical) == {"ic_error_pct", "ic_untrimmed_pct", "trim_code", "ic_read_ma", "ic_read_error_pct", "read_margin_pct"}
    assert typical["trim_code"] == pick_code(typical["ic_read_ma"] * 1e-3)
    assert typical["ic_read_error_pct"] == pytest.approx((typical["ic_read_ma"] / 3.5 - 1) * 100, abs=1e-6)
    assert typical["read_margin_pct"] == pytest.approx(read_margin(typical["ic_read_ma"] * 1e-3)[1], abs=1e-6)
    # At the reading's own condition Q1's current (the mean of the pin and the emitter coil)
    # differs from the reading by half the base current. The stand-in's Q1 has no cascode
    # and sits at 2.5 V, where avalanche current makes its base current negative.
    read_pct = abs(typical["ic_read_ma"] - 3.5) / 3.5 * 100
    assert typical["ic_untrimmed_pct"] == pytest.approx(read_pct, abs=2.0)
    assert typical["ic_untrimmed_pct"] != pytest.approx(read_pct, abs=1e-3)
    assert typical["ic_error_pct"] < 2.0


def test_pin_reference_reads_in_proportion(typical, tmp_path, spice_init):
    # 50.0 uA reaches the pin against 50 uA less the pin's voltage (about 0.78 V) over 1 Mohm
    pin = figures(run_trim(tmp_path, spice_init, options=["--reference", "pin"]))
    assert pin["ic_read_ma"] / typical["ic_read_ma"] == pytest.approx(50.0 / 49.22, abs=3e-3)


def test_unknown_reference_fails(tmp_path, spice_init):
    line = failure(run_trim(tmp_path, spice_init, options=["--reference", "nokit"]))
    assert "usage" in line and "nokit" in line


def test_corner_keeps_the_reading(typical, tmp_path, spice_init):
    hot = figures(run_trim(tmp_path, spice_init, temp=85, vdd=2.375))
    assert hot["ic_read_ma"] == pytest.approx(typical["ic_read_ma"], rel=1e-6)
    assert hot["trim_code"] == typical["trim_code"]
    assert hot["ic_untrimmed_pct"] != pytest.approx(typical["ic_untrimmed_pct"], abs=0.05)


def test_mismatch_sample_repeats(tmp_path, spice_init):
    first = figures(run_trim(tmp_path / "first", spice_init, seed=5, mismatch=True))
    second = figures(run_trim(tmp_path / "second", spice_init, seed=5, mismatch=True))
    other = figures(run_trim(tmp_path / "other", spice_init, seed=6, mismatch=True))
    assert second == first
    assert other["ic_read_ma"] != pytest.approx(first["ic_read_ma"], rel=1e-3)


def test_unseeded_mismatch_fails(tmp_path, spice_init):
    # without a seed ngspice draws a new sample in every process
    line = failure(run_trim(tmp_path, spice_init, seed=None, mismatch=True))
    assert "another mismatch sample" in line


def test_broken_cell_fails(tmp_path, spice_init):
    broken = tmp_path / "broken.spice"
    text = (CASES / "standin_asalna.spice").read_text()
    broken.write_text(re.sub(r"xcore vcc1 nset e1 gnd standin_core", "xcore vcc1 nset e1 standin_core", text))
    line = failure(run_trim(tmp_path / "run", spice_init, cells=["--cells", broken]))
    assert "trim_read.log" in line


def test_missing_netlist_fails(tmp_path, spice_init):
    line = failure(run_trim(tmp_path, spice_init, netlist=tmp_path / "none.spice"))
    assert "none.spice: file not found" in line


def test_missing_environment_fails(tmp_path):
    environment = {name: "" for name in os.environ if name.startswith("SIGNOFF_")}
    line = failure(run_module("trim", env=environment))
    assert "SIGNOFF_HEADER is not set" in line
