"""asalna_meas.density on small networks written by hand, with known currents."""

import json
import re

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
    ratio, amps, allowed, _ = row(found, "rf_core Metal2 1.00 um wide at (5.00, 0.50) on c")
    assert (amps, allowed) == (pytest.approx(3.0), pytest.approx(2.0))
    assert ratio == pytest.approx(1.5)
    # the body at 1.2 mA an um, and each head at 0.3 mA a contact
    assert row(found, "X2 body")[0] == pytest.approx(3.0 / 0.6)
    assert row(found, "head 0 with 2 contacts")[0] == pytest.approx(3.0 / 0.6)
    assert found[0][3] == "rf_core rppd X2 head 1 with 1 contacts at (10.00, 0.50)" and found[0][0] == pytest.approx(10.0)


def test_contact_array():
    found = rows("vias", 1.2e-3)
    ratio, amps, allowed, words = found[0]
    assert words == "rf_core Via1 level of 4 cuts at (2.00, 0.50) on c"
    assert (amps, allowed, ratio) == (pytest.approx(1.2), pytest.approx(1.6), pytest.approx(0.75))
    assert row(found, "Metal1 2.00 um")[0] == pytest.approx(0.6)


@pytest.mark.parametrize("entry, through", [("m1", 0.0), ("n1", 1.2)])
def test_stack_levels(entry, through):
    """A Metal3 line across a Via1-Via2 stack carries nothing through its vias; from Metal1 all passes both."""
    data = density.load(CASE / "pass.json")
    data["devices"][0]["terminals"]["c"] = [entry]
    found = rows("pass", 1.2e-3, data)
    assert row(found, "Via1 level of 4 cuts")[1] == pytest.approx(through)
    assert row(found, "Via2 level of 2 cuts")[1] == pytest.approx(through)
    assert row(found, "Via2 level of 2 cuts")[0] == pytest.approx(through / 0.8)
    assert row(found, "Metal3 2.00 um wide at (3.00, 0.50)")[1] == pytest.approx(1.2)


@pytest.mark.parametrize("reverse", [False, True])
def test_parallel_paths(reverse):
    data = density.load(CASE / "parallel.json")
    if reverse:
        data["nets"]["c"]["resistors"].reverse()
    found = rows("parallel", 4e-3, data)
    # 1 and 3 ohm in parallel take three quarters and one quarter
    assert found[0][3] == "rf_core Metal1 1.00 um wide at (1.00, 0.00) on c"
    assert found[0][1] == pytest.approx(3.0)
    assert row(found, "at (1.00, 5.00)")[1] == pytest.approx(1.0)


@pytest.mark.parametrize("layer, width, allowed", [
    ("Metal1", 2.0, 2.0), ("Metal1", 0.3, 0.108), ("Metal2", 0.25, 0.15), ("Metal3", 0.31, 0.62),
    ("TopMetal1", 2.0, 30.0), ("TopMetal2", 2.0, 32.0),
])
def test_metal_limits(layer, width, allowed):
    assert density.metal_limit(layer, width) == pytest.approx(allowed)


def test_unknown_layer():
    with pytest.raises(MeasError, match="no current limit for layer nokit"):
        density.metal_limit("nokit", 1.0)


@pytest.mark.parametrize("amps", [0.03e-3, 0.06e-3])
def test_silicon_piece(amps):
    data = density.load(CASE / "strip.json")
    data["conductors"][0] = {"kind": "silicon", "net": "c", "what": "diffusion to substrate", "at": [5.0, 0.5]}
    ratio, flowing, allowed, words = row(rows("strip", amps, data), "path at")
    assert words == "rf_core diffusion to substrate path at (5.00, 0.50) on c, judged as one contact"
    assert (flowing, allowed, ratio) == (pytest.approx(amps * 1e3), pytest.approx(0.3), pytest.approx(amps * 1e3 / 0.3))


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


def test_operating_point_deck():
    text = density.operating_point_deck("corner.spice", "split.spice", ["top.spice"], "tran 10n 6u", "currents.txt")
    assert ".include \"split.spice\"" in text and ".include \"top.spice\"" in text
    assert "iref 0 iref pwl(0 0 1u 50u)\nrref iref 0 1meg" in text
    assert ".param code=15" in text and "tran 10n 6u" in text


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


# ----------------------------------------------------------------------------
# drawn cases through layout/wiring.py and Magic
# ----------------------------------------------------------------------------

DRAIN = 1.2e-3


def drawn(tmp_path, name):
    """Conductors of the transistor case with the named wiring, from the GDS that its text draws."""
    from test_wiring import PYTHON_EXE, WIRING, WRITER, run

    text = tmp_path / f"{name}.txt"
    text.write_text((CASE / "mos.txt").read_text() + (CASE / f"{name}.txt").read_text())
    gds = tmp_path / f"{name}.gds"
    made = run("-c", WRITER, text, gds)
    assert made.returncode == 0, made.stderr
    target = tmp_path / f"{name}.json"
    result = run(WIRING, gds, "--work", tmp_path / name, "--vias", "--mesh", str(density.MESH["rf_core"]), "--conductors", target,
                 "--lines", CASE / "mos.spice", "--cell", "case")
    assert result.returncode == 0, result.stderr
    assert PYTHON_EXE
    return density.load(target)


def drawn_rows(data, drain=DRAIN):
    currents = {("case", "X1", 0): drain, ("case", "X1", 1): 0.0, ("case", "X1", 2): -drain}
    return density.check({"case": data}, currents, CASE / "mos.spice")


def arrays(found):
    """{x of the array: (cuts, ratio)} of the Via1 arrays on the drain."""
    hits = {}
    for ratio, amps, allowed, words in found:
        match = re.search(r"Via1 level of (\d+) cuts at \(([-\d.]+), [-\d.]+\) on d$", words)
        if match:
            hits[round(float(match[2]))] = (int(match[1]), ratio)
    return hits


@pytest.mark.parametrize("name, near, far", [("near2", 2, 4), ("near4", 4, 2)])
def test_drawn_arrays(tmp_path, name, near, far):
    found = drawn_rows(drawn(tmp_path, name))
    # the drain's whole current passes each array and the strip between them
    assert arrays(found) == {5: (near, pytest.approx(1.2 / (0.4 * near), rel=0.02)),
                             25: (far, pytest.approx(1.2 / (0.4 * far), rel=0.02))}
    worst = max(arrays(found).values(), key=lambda item: item[1])
    assert worst[0] == 2
    strip = [row for row in found if row[3].startswith("case Metal2 1.00 um wide") and row[3].endswith("on d")]
    assert strip and max(row[1] for row in strip) == pytest.approx(1.2, rel=0.02)
    assert max(row[0] for row in strip) == pytest.approx(0.6, rel=0.02)
    # the strip's ten contacts; with no via along it, the network judges its Metal1
    assert row(found, "strip at (1.70, 2.00), its 10 contacts")[0] == pytest.approx(1.2 / 3.0)
    assert not [item for item in found if "under Via1" in item[3]]


def test_drawn_neck(tmp_path):
    data = drawn(tmp_path, "neck")
    found = drawn_rows(data)
    neck = [item for item in found if item[3].startswith("case Metal2 0.40 um wide") and item[3].endswith("on d")]
    assert neck and max(item[0] for item in neck) == pytest.approx(1.2 / 0.8, rel=0.02)
    assert [cuts for cuts, _ in arrays(found).values()] == [4, 4]
    assert [ratio for _, ratio in arrays(found).values()] == [pytest.approx(0.75, rel=0.02)] * 2
    # half the current, half the ratio
    assert max(item[0] for item in drawn_rows(data, DRAIN / 2) if item[3] == neck[0][3]) == pytest.approx(0.75, rel=0.02)


def test_drawn_transistor_found(tmp_path):
    data = drawn(tmp_path, "near2")
    (device,) = data["devices"]
    assert device["model"] == "sg13_hv_nmos" and device["line"] == "X1"
    assert device["positions"] == {"x0": 2, "x1": 0, "g": 1}
    assert {kind: strip["cuts"] for kind, strip in device["strips"].items()} == {"x0": 10, "x1": 10}


def test_drawn_wrong_line(tmp_path):
    from test_wiring import WIRING, WRITER, run

    text = tmp_path / "case.txt"
    text.write_text((CASE / "mos.txt").read_text() + (CASE / "near2.txt").read_text())
    made = run("-c", WRITER, text, tmp_path / "case.gds")
    assert made.returncode == 0, made.stderr
    netlist = tmp_path / "pmos.spice"
    netlist.write_text((CASE / "mos.spice").read_text().replace("sg13_hv_nmos", "sg13_hv_pmos"))
    result = run(WIRING, tmp_path / "case.gds", "--work", tmp_path / "work", "--vias", "--conductors", tmp_path / "c.json",
                 "--lines", netlist, "--cell", "case")
    assert result.returncode != 0 and "no sg13_hv_nmos line on d s g" in result.stderr


def test_drawn_across(tmp_path):
    """A current across a bar 0.5 um along it and 10 um long is judged on the bar's length."""
    found = drawn_rows(drawn(tmp_path, "across"))
    bar = [item for item in found if item[3].startswith("case Metal1") and "(6." in item[3] and item[3].endswith("on d")]
    assert bar and max(item[1] for item in bar) == pytest.approx(1.2, rel=0.05)
    # along the bar nothing flows; across it the 2 um strips on either side are the narrowest
    assert max(item[1] for item in bar if item[3].startswith("case Metal1 0.50")) == pytest.approx(0.0, abs=1e-6)
    assert max(item[0] for item in bar) == pytest.approx(1.2 / 2.0, rel=0.05)


def test_side_by_side():
    """Two metals side by side share a current by width over sheet resistance, and the first to
    reach its own limit sets the piece's."""
    piece = {"kind": "metal", "net": "d", "layer": "Metal1", "width": 0.26, "at": [0.0, 0.0],
             "parallel": [{"layer": "Metal1", "width": 0.26}, {"layer": "Metal2", "width": 0.6}]}
    allowed, words = density.capacity(piece)
    share = (0.26 / 110) / (0.26 / 110 + 0.6 / 88)
    assert allowed == pytest.approx(0.36 * 0.26 / share)
    assert words == "Metal1 0.26 um, Metal2 0.60 um side by side at (0.00, 0.00) on d"
    piece["parallel"][1]["layer"] = "nokit"
    with pytest.raises(MeasError, match="no sheet resistance for layer nokit"):
        density.capacity(piece)


@pytest.mark.xfail(run=False, reason="listed miss in signoff/pending: Magic's resistance extraction did not "
                                     "return on this case within 300 s")
def test_drawn_rows(tmp_path):
    """A current from a row of Via1 cuts along one side of a Metal2 strip to a row of Via2 cuts along
    the other crosses the strip's 0.9 um and is judged on its 4.2 um length."""
    found = drawn_rows(drawn(tmp_path, "rows"))
    strip = [item for item in found if item[3].startswith("case Metal2") and item[3].endswith("on d")]
    assert strip and max(item[0] for item in strip) == pytest.approx(1.2 / (2.0 * 4.2), rel=0.05)
