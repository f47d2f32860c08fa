"""asalna_meas.density on small networks written by hand, with known currents."""

import json

import pytest

from asalna_meas import density
from asalna_meas.errors import MeasError
from conftest import CASES

CASE = CASES / "density"
NETLIST = CASE / "case.spice"


def currents(amps):
    """The HBT's collector draws amps from net c, fed through the resistor from pin a."""
    return {("rf_core", "X1", 0): amps, ("rf_core", "X2", 0): amps, ("rf_core", "X2", 1): -amps}


def rows(name, amps, data=None):
    data = data or density.load(CASE / f"{name}.json")
    return density.check({"rf_core": data}, currents(amps), NETLIST)


def row(found, words):
    hits = [item for item in found if words in item[3]]
    assert len(hits) == 1, [item[3] for item in found]
    return hits[0]


def test_strip():
    found = rows("strip", 3e-3)
    ratio, amps, allowed, _ = row(found, "Metal2 1.00 um wide at (5.00, 0.50) on c")
    assert (amps, allowed) == (pytest.approx(3.0), pytest.approx(2.0))
    assert ratio == pytest.approx(1.5)
    # the body at 1.2 mA an um, and each head at 0.3 mA a contact
    assert row(found, "X2 body")[0] == pytest.approx(3.0 / 0.6)
    assert row(found, "head 0 with 2 contacts")[0] == pytest.approx(3.0 / 0.6)
    assert found[0][3].startswith("rppd X2 head 1 with 1 contacts") and found[0][0] == pytest.approx(10.0)


def test_contact_array():
    found = rows("vias", 1.2e-3)
    ratio, amps, allowed, words = found[0]
    assert words == "Via1 array of 4 cuts at (2.00, 0.50) on c"
    assert (amps, allowed, ratio) == (pytest.approx(1.2), pytest.approx(1.6), pytest.approx(0.75))
    assert row(found, "Metal1 2.00 um")[0] == pytest.approx(0.6)


@pytest.mark.parametrize("reverse", [False, True])
def test_parallel_paths(reverse):
    data = density.load(CASE / "parallel.json")
    if reverse:
        data["nets"]["c"]["resistors"].reverse()
    found = rows("parallel", 4e-3, data)
    # 1 and 3 ohm in parallel take three quarters and one quarter
    assert found[0][3] == "Metal1 1.00 um wide at (1.00, 0.00) on c"
    assert found[0][1] == pytest.approx(3.0)
    assert row(found, "at (1.00, 5.00)")[1] == pytest.approx(1.0)


@pytest.mark.parametrize("layer, width, allowed", [
    ("Metal1", 2.0, 2.0), ("Metal1", 0.3, 0.108), ("Metal2", 0.25, 0.15), ("Metal3", 0.31, 0.62),
    ("TopMetal1", 2.0, 30.0), ("TopMetal2", 2.0, 32.0), ("unplaced", 0.16, 0.0576),
])
def test_metal_limits(layer, width, allowed):
    assert density.metal_limit(layer, width) == pytest.approx(allowed)


def test_unbalanced_net():
    wrong = currents(3e-3)
    wrong["rf_core", "X2", 1] = 3e-3
    with pytest.raises(MeasError, match="net c: .* mA unaccounted"):
        density.check({"rf_core": density.load(CASE / "strip.json")}, wrong, NETLIST)


def test_missing_extraction(tmp_path):
    with pytest.raises(MeasError, match="extraction missing"):
        density.load(tmp_path / "none.json")


@pytest.mark.parametrize("change", ["text", "ohms", "conductor"])
def test_garbled_extraction(tmp_path, change):
    data = json.loads((CASE / "strip.json").read_text())
    resistor = data["nets"]["c"]["resistors"][0]
    text = json.dumps(data)
    if change == "text":
        text = text[: len(text) // 2]
    elif change == "ohms":
        resistor[2] = "0.88"
        text = json.dumps(data)
    else:
        resistor[3] = 5
        text = json.dumps(data)
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(MeasError, match="extraction can't be parsed"):
        density.load(path)


def write_currents(path, pairs):
    path.write_text("* current density at code 15\n" + "".join(
        f"early{k} = {early:.9e}\nlate{k} = {late:.9e}\n" for k, (early, late) in enumerate(pairs)))


def test_operating_point_read(tmp_path):
    write_currents(tmp_path / "op.txt", [(1e-3, 1e-3), (-2e-3, -2.0001e-3)])
    assert density.read_currents(tmp_path / "op.txt", 2) == [pytest.approx(1e-3), pytest.approx(-2.0001e-3)]


def test_operating_point_missing(tmp_path):
    with pytest.raises(MeasError, match="not written"):
        density.read_currents(tmp_path / "op.txt", 2)


def test_operating_point_garbled(tmp_path):
    (tmp_path / "op.txt").write_text("* title\nearly0 = 1e-3\nlate0 = failed\n")
    with pytest.raises(MeasError, match="is not a value"):
        density.read_currents(tmp_path / "op.txt", 1)


def test_operating_point_short(tmp_path):
    write_currents(tmp_path / "op.txt", [(1e-3, 1e-3)])
    with pytest.raises(MeasError, match="no finite current for source 1"):
        density.read_currents(tmp_path / "op.txt", 2)


def test_operating_point_unsettled(tmp_path):
    write_currents(tmp_path / "op.txt", [(1e-3, 1.1e-3)])
    with pytest.raises(MeasError, match="not settled"):
        density.read_currents(tmp_path / "op.txt", 1)


def test_terminal_sources():
    text, sources = density.split_terminals(NETLIST.read_text(), ["rf_core"])
    assert sources == {("rf_core", "X1", 0): "vt_x1_0", ("rf_core", "X1", 1): "vt_x1_1", ("rf_core", "X1", 2): "vt_x1_2",
                       ("rf_core", "X2", 0): "vt_x2_0", ("rf_core", "X2", 1): "vt_x2_1"}
    assert "vt_x1_0 c c__vt_x1_0 0" in text
    assert "X1 c__vt_x1_0 b__vt_x1_1 e__vt_x1_2 gnd npn13g2 nx=1" in text
    with pytest.raises(MeasError, match="no device lines"):
        density.split_terminals(NETLIST.read_text(), ["nokit"])
