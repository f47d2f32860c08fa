"""Tests of the model's fitting code and two-tone reduction, on inputs written in tests/cases/model."""

import math
import tomllib

import numpy as np
import pytest

from asalna_meas import fit, model, tone, twotone
from asalna_meas.errors import MeasError

from conftest import CASES, failure, run_module

CASE = CASES / "model"


def known_rational(name="known_rational"):
    case = tomllib.loads((CASE / f"{name}.toml").read_text())
    return fit.Rational(
        d=case["d"],
        c=case["c"],
        real_poles=case["real_poles"],
        real_residues=case["real_residues"],
        pair_poles=[complex(*pole) for pole in case["pair_poles"]],
        pair_residues=[complex(*residue) for residue in case["pair_residues"]],
    )


def test_rational_recovered():
    known = known_rational()
    frequency = np.linspace(0.5e9, 30e9, 296)
    fitted = fit.fit_rational(frequency, known(frequency), "known", proportional=True, port=True)
    assert fitted.error < 1e-4
    assert fitted.lifted == 0
    # the response between the sweep's points and its poles
    between = np.linspace(0.6e9, 29e9, 1000)
    assert np.max(np.abs(fitted(between) - known(between))) < 1e-4 * np.max(np.abs(known(between)))
    found = sorted(fitted.pair_poles, key=lambda pole: pole.imag)
    expected = sorted(known.pair_poles, key=lambda pole: pole.imag)
    assert len(found) == len(expected)
    for pole, want in zip(found, expected):
        assert abs(pole - want) < 1e-3 * abs(want)


def test_rational_parameters_fill_every_section():
    values = known_rational().parameters("y11", proportional=True)
    assert len(values) == 2 + 2 * fit.REAL_SLOTS + 4 * fit.PAIR_SLOTS
    # unused sections are inert: no residue
    assert values["y11_r2"] == 0.0 and values["y11_rr6"] == 0.0 and values["y11_ri6"] == 0.0


def test_dip_above_the_band_refitted_passive():
    dipping = known_rational("dip_above_band")
    frequency = np.linspace(0.5e9, 30e9, 200)
    values = dipping(frequency)
    assert values.real.min() > 0 and fit.port_dip(dipping) < -0.02 * np.abs(values).max()
    refit = fit.passive_refit(dipping, frequency, values, proportional=True)
    assert refit.pair_poles == dipping.pair_poles and refit.real_poles == dipping.real_poles
    assert fit.port_dip(refit) >= 0
    assert 0 < refit.error < fit.TOLERANCE
    fitted = fit.fit_rational(frequency, values, "dip", proportional=True, port=True)
    assert fit.port_dip(fitted) >= 0 and fitted.error <= fit.TOLERANCE and fitted.lifted == 0


def test_port_not_passive_fails():
    known = known_rational()
    frequency = np.linspace(0.5e9, 30e9, 296)
    with pytest.raises(MeasError, match="not passive"):
        fit.fit_rational(frequency, known(frequency) - 0.05, "negative", proportional=True, port=True)


@pytest.mark.parametrize(
    "frequency, values, message",
    [
        (np.linspace(1e9, 2e9, 5), np.ones(5), "at least 20"),
        (np.linspace(1e9, 2e9, 30), np.ones(29), "29 values for 30"),
        (np.linspace(1e9, 2e9, 30), np.r_[np.ones(29), np.nan], "NaN"),
        (np.linspace(2e9, 1e9, 30), np.ones(30), "rising"),
        (np.linspace(1e9, 2e9, 30), np.zeros(30), "zero everywhere"),
    ],
)
def test_bad_sweep_fails(frequency, values, message):
    with pytest.raises(MeasError, match=message):
        fit.fit_rational(frequency, values, "bad")


def two_tone_sweep(a3, gain, levels):
    f1, f2 = model.TONE - model.TWO_TONE_SPACING / 2, model.TONE + model.TWO_TONE_SPACING / 2
    time = np.arange(20000) * 2e-12
    fundamental, product = [], []
    for level in levels:
        amplitude = model.amplitude(level)
        v = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time + 0.3))
        out = gain * v * (1 + a3 * v**2)
        powers = twotone.tone_powers(time, out, f1, f2)
        fundamental.append(powers[0])
        product.append(powers[1])
    return fundamental, product


def test_known_cubic_iip3():
    case = tomllib.loads((CASE / "known_cubic.toml").read_text())
    fundamental, product = two_tone_sweep(case["a3"], case["gain"], case["levels_dbm"])
    expected = 10 * math.log10(4 / (3 * abs(case["a3"])) / (8 * 50) / 1e-3)
    assert twotone.iip3(case["levels_dbm"], fundamental, product) == pytest.approx(expected, abs=0.2)


def two_tone_phasors(a3, gain, amplitudes):
    f1, f2 = model.TONE - model.TWO_TONE_SPACING / 2, model.TONE + model.TWO_TONE_SPACING / 2
    time = np.arange(20000) * 2e-12
    fundamental, product = [], []
    for amplitude in amplitudes:
        v = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time + 0.3))
        out = gain * v * (1 + a3 * v**2)
        fundamental.append(tone.tone_phasor(time, out, f1))
        product.append(tone.tone_phasor(time, out, 2 * f1 - f2))
    return fundamental, product


@pytest.mark.parametrize("a3", [-1300.0, 400.0])
def test_cubic_term_from_two_tones(a3):
    amplitudes = [model.amplitude(level) for level in model.FIT_LEVELS]
    fundamental, product = two_tone_phasors(a3, 8.0, amplitudes)
    assert fit.cubic_term(amplitudes, fundamental, product) == pytest.approx(a3, rel=1e-6)


def test_cubic_term_refuses_other_slopes():
    amplitudes = [model.amplitude(level) for level in model.FIT_LEVELS]
    fundamental, product = two_tone_phasors(-1300.0, 8.0, amplitudes)
    # a product that does not grow as the cube, as at the simulator's floor
    with pytest.raises(MeasError, match="off a cube"):
        fit.cubic_term(amplitudes, fundamental, [product[1], product[1]])
    with pytest.raises(MeasError, match="rising"):
        fit.cubic_term(amplitudes[::-1], fundamental, product)
    with pytest.raises(MeasError, match="two or more levels"):
        fit.cubic_term(amplitudes[:1], fundamental[:1], product[:1])


def test_two_tone_needs_small_signal_points():
    case = tomllib.loads((CASE / "known_cubic.toml").read_text())
    levels = case["levels_dbm"][-3:]
    fundamental, product = two_tone_sweep(case["a3"], case["gain"], levels)
    with pytest.raises(MeasError, match="compression|slopes"):
        twotone.iip3(levels, fundamental, product)
    with pytest.raises(MeasError, match="at least 3"):
        twotone.iip3(levels[:2], fundamental[:2], product[:2])
    with pytest.raises(MeasError, match="not finite"):
        twotone.iip3(levels, [fundamental[0], math.nan, fundamental[2]], product)


def test_noise_fit_recovers_sources():
    frequency = np.linspace(3.1e9, 10.6e9, 76)
    known = fit.Noise(en_w=1e-19, en_f=3e-21, en_l=2e-18, in_w=8e-23, rcor=13.0)
    spectra = {rs: known(rs, frequency) for rs in (25.0, 50.0, 100.0)}
    found = fit.fit_noise(frequency, spectra)
    for rs in (25.0, 50.0, 100.0, 200.0):
        assert np.allclose(found(rs, frequency), known(rs, frequency), rtol=2e-3)
    with pytest.raises(MeasError, match="three are needed"):
        fit.fit_noise(frequency, {25.0: spectra[25.0], 50.0: spectra[50.0]})


def test_garbled_table_fails():
    with pytest.raises(MeasError, match="columns|garbled"):
        model.read_noise(CASE / "garbled_table.txt")


def test_missing_tone_fails(tmp_path):
    with pytest.raises(MeasError, match="file not found"):
        model.read_tone(tmp_path / "tone_small.txt")


def test_model_card_refuses_nan():
    known = known_rational()
    noise = fit.Noise(en_w=0.0, en_f=0.0, en_l=0.0, in_w=1e-23, rcor=0.0)
    card = fit.model_card("lna", "asalna_lna", known, known, known, -1.0, noise)
    assert card.startswith(".model lna asalna_lna\n+ y11_d=")
    with pytest.raises(MeasError, match="a3 is not finite"):
        fit.model_card("lna", "asalna_lna", known, known, known, math.nan, noise)


def test_bench_without_signoff_fails(tmp_path):
    line = failure(run_module("model", env={"SIGNOFF_HEADER": "", "SIGNOFF_DIR": str(tmp_path)}))
    assert "SIGNOFF_HEADER is not set" in line


def test_bench_with_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_DIR": str(tmp_path)}
    assert "none.spice: file not found" in failure(run_module("model", env=env))
