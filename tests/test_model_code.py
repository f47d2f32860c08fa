"""The compiled model against its own equations: a known card, simulated in ngspice, read back.

This is the fast test of the Verilog-A code (make model builds build/asalna_lna.osdi). The card
uses the rational of tests/cases/model/known_rational.toml for all three admittances, scaled.
"""

import math
import subprocess

import numpy as np
import pytest

from asalna_meas import fit, model, sparam
from asalna_meas.datafile import read_table

from conftest import ROOT
from test_model import known_rational

OSDI = ROOT / "build" / "asalna_lna.osdi"
BOLTZMANN = 1.380649e-23
NOISE = fit.Noise(en_w=1e-19, en_f=3e-21, en_l=2e-18, in_w=8e-23, rcor=13.0)

DECK = """\
* asalna_lna against its equations
.include "card.model"
.temp 16.85
nlna p1 p2 0 lna
vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
rs2 p2 s2 100 noisy=0
vs2 s2 0 dc 0 ac 0
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
ac lin 60 0.5e9 30e9
wrdata sp1.txt v(s1) v(p1) v(s2) v(p2)
alter @vs1[acmag]=0
alter @vs2[acmag]=1
ac lin 60 0.5e9 30e9
wrdata sp2.txt v(s1) v(p1) v(s2) v(p2)
alter @vs2[acmag]=0
alter @vs1[acmag]=1
noise v(p2) vs1 lin 16 3.1e9 10.6e9
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def scaled(rational, factor, proportional=True):
    return fit.Rational(
        d=rational.d * factor,
        c=rational.c * factor if proportional else 0.0,
        real_poles=rational.real_poles,
        real_residues=[r * factor for r in rational.real_residues],
        pair_poles=rational.pair_poles,
        pair_residues=[r * factor for r in rational.pair_residues],
    )


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: run make model")
    folder = tmp_path_factory.mktemp("model_code")
    y11 = known_rational()
    # the forward transfer has no proportional term in the module
    y21 = scaled(y11, 5.0, proportional=False)
    y22 = scaled(y11, 0.5)
    (folder / "card.model").write_text(fit.model_card("lna", model.MODULE, y11, y21, y22, 0.0, NOISE))
    (folder / "deck.cir").write_text(DECK.format(osdi=OSDI))
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder, (y11, y21, y22)


def test_admittances_follow_equations(model_run):
    folder, (y11, y21, y22) = model_run
    two_port = sparam.network(sparam.read_run(folder / "sp1.txt", 1), sparam.read_run(folder / "sp2.txt", 2))
    frequency = two_port.f
    y = two_port.y
    for name, measured, rational in (("y11", y[:, 0, 0], y11), ("y21", y[:, 1, 0], y21), ("y22", y[:, 1, 1], y22)):
        expected = rational(frequency)
        error = np.max(np.abs(measured - expected) / np.abs(expected))
        assert error < 1e-4, f"model {name} is {error:.3g} off its equation"
    assert np.max(np.abs(y[:, 0, 1])) < 1e-12, "model has a reverse transfer"


def test_noise_follows_equations(model_run):
    folder, _ = model_run
    table = read_table(folder / "noise.txt", [("frequency", False), ("inoise_spectrum", False)])
    frequency = table["frequency"]
    # the source resistor's own noise at 16.85 C is in the input-referred spectrum
    expected = NOISE(50.0, frequency) + 4 * BOLTZMANN * 290.0 * 50.0
    ratio = table["inoise_spectrum"] ** 2 / expected
    error = np.max(np.abs(ratio - 1))
    assert error < 1e-3, f"model noise is {error:.3g} off its equation"


TONE_DECK = """\
* asalna_lna third-order term
.model lna asalna_lna y11_d=1e-9 y21_d=0.1 y22_d=0.01 a3={a3}
nlna p1 p2 0 lna
vs1 p1 0 dc 0 sin(0 {amplitude} 1e9)
rl p2 0 100
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
tran 5p 20n 0 5p
linearize v(p1) v(p2)
wrdata tone.txt v(p1) v(p2)
.endc
.end
"""


def fundamental(time, values, frequency=1e9):
    last = time >= 10e-9
    return 2 * abs(np.mean(values[last] * np.exp(-2j * np.pi * frequency * time[last])))


@pytest.mark.parametrize("a3", [-100.0, 30.0])
def test_third_order_term(tmp_path, a3):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: run make model")
    gains = []
    for amplitude in (2e-3, 20e-3):
        (tmp_path / "tone.cir").write_text(TONE_DECK.format(a3=a3, amplitude=amplitude, osdi=OSDI))
        done = subprocess.run(["ngspice", "-b", "tone.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        table = read_table(tmp_path / "tone.txt", [("time", False), ("v(p1)", False), ("v(p2)", False)])
        gains.append(fundamental(table["time"], table["v(p2)"]) / fundamental(table["time"], table["v(p1)"]))

    # u(v) from the module's equation, its fundamental taken over one period
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def u(v):
        if a3 < 0:
            vsat = 1 / math.sqrt(-3 * a3)
            return vsat * np.tanh(v / vsat)
        return v * (1 + a3 * v**2)

    expected = [2 * abs(np.mean(u(a * np.cos(phase)) * np.cos(phase))) / a for a in (2e-3, 20e-3)]
    assert gains[1] / gains[0] == pytest.approx(expected[1] / expected[0], rel=2e-4)
    # the small-signal third-order term is a3 either way
    assert expected[1] / expected[0] == pytest.approx(1 + 0.75 * a3 * (20e-3**2 - 2e-3**2), rel=2e-3)
