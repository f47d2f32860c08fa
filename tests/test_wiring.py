"""layout/wiring.py on small straps and on the drawn rf_core, and the table of make wiring."""

import os
import re
import subprocess
import sys

import pytest

from asalna_meas import wiring as table
from conftest import CASES, ROOT, failure

PYTHON_EXE = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
WIRING = ROOT / "layout" / "wiring.py"
CASE = CASES / "wiring"

# kit's Magic extraction, Metal5 (ohm a square)
METAL5 = 0.088

# Case text to GDS: 'box LAYER DATATYPE X1 Y1 X2 Y2', 'row LAYER DATATYPE X1 Y1 X2 Y2 COUNT DX DY'
# (the box repeated COUNT times, each moved by DX, DY), 'label TEXT LAYER DATATYPE X Y' and
# 'mim X Y SIDE', a MIM drawn as the kit's PCell draws it (plates, TopMetal1 and Vmim cuts).
WRITER = """
import sys
import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")

def box(layer, datatype, x1, y1, x2, y2):
    top.shapes(layout.layer(layer, datatype)).insert(pya.DBox(x1, y1, x2, y2))

for line in open(sys.argv[1]):
    fields = line.split("#")[0].split()
    if not fields:
        continue
    if fields[0] == "box":
        box(int(fields[1]), int(fields[2]), *map(float, fields[3:7]))
    elif fields[0] == "row":
        x1, y1, x2, y2 = map(float, fields[3:7])
        dx, dy = map(float, fields[8:10])
        for k in range(int(fields[7])):
            box(int(fields[1]), int(fields[2]), x1 + k * dx, y1 + k * dy, x2 + k * dx, y2 + k * dy)
    elif fields[0] == "label":
        top.shapes(layout.layer(int(fields[2]), int(fields[3]))).insert(pya.DText(fields[1], float(fields[4]), float(fields[5])))
    elif fields[0] == "mim":
        x, y, side = map(float, fields[1:4])
        box(36, 0, x, y, x + side, y + side)
        box(67, 0, x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)
        box(126, 0, x - 0.03, y - 0.03, x + side + 0.03, y + side + 0.03)
        cuts = int((side - 1.2) / 1.26) + 1
        for i in range(cuts):
            for j in range(cuts):
                box(129, 0, x + 0.39 + 1.26 * i, y + 0.39 + 1.26 * j, x + 0.81 + 1.26 * i, y + 0.81 + 1.26 * j)
    else:
        sys.exit(f"bad case line: {line}")
layout.write(sys.argv[2])
"""


def run(*arguments, env=None):
    return subprocess.run([PYTHON_EXE, *map(str, arguments)], capture_output=True, text=True, timeout=300,
                          env={**os.environ, **(env or {})})


def case_gds(tmp_path, name):
    gds = tmp_path / f"{name}.gds"
    made = run("-c", WRITER, CASE / f"{name}.txt", gds)
    assert made.returncode == 0, made.stderr
    return gds


def rows(result):
    """{net: (terminals, worst, mean, lumped, where)} from the printed table."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert lines[0].split()[:5] == ["net", "terminals", "worst_ohm", "mean_ohm", "lumped_ohm"]
    found = {}
    for line in lines[1:]:
        net, count, worst, mean, lumped, where = line.split(None, 5)
        found[net] = (int(count), float(worst), float(mean), float(lumped), where)
    return found


def measure(tmp_path, name, *more):
    gds = case_gds(tmp_path, name)
    return run(WIRING, gds, "--work", tmp_path / name, "--nets", "a", "--no-returns", *more)


def place(where):
    x, y = re.search(r"\(([-\d.]+), ([-\d.]+)\)", where).groups()
    return float(x), float(y)


# The label sits 0.2 um inside the strap's end; Magic counts a plate as half a square from
# its edge to the MIM's centre, where it puts the terminal.
def test_wide_strap(tmp_path):
    count, worst, mean, lumped, where = rows(measure(tmp_path, "strap_wide"))["a"]
    hand = METAL5 * (99.2 + 0.5)
    assert count == 1
    assert worst == pytest.approx(hand, rel=0.01)
    assert mean == worst and lumped == worst
    assert place(where) == pytest.approx((15.0, 5.0))


def test_neck_is_seen(tmp_path):
    wide = rows(measure(tmp_path, "strap_wide"))["a"][1]
    narrow = rows(measure(tmp_path, "strap_neck"))["a"][1]
    assert narrow == pytest.approx(METAL5 * (47.8 + 4 / 0.2 + 47.4 + 0.5), rel=0.01)
    # the neck's 20 squares in place of 4
    assert narrow - wide == pytest.approx(METAL5 * 16, rel=0.03)


@pytest.mark.parametrize("name, far, near, far_squares, near_squares", [
    ("two_mims_left", (45.0, 5.0), (5.0, 5.0), 29.2 + 1 + 28.8 + 0.5, 29.2 + 0.5),
    ("two_mims_right", (5.0, 5.0), (45.0, 5.0), 9.2 + 1 + 28.8 + 0.5, 9.2 + 0.5),
])
def test_worst_is_the_farther(tmp_path, name, far, near, far_squares, near_squares):
    details = tmp_path / "details.txt"
    count, worst, mean, lumped, where = rows(measure(tmp_path, name, "--details", details))["a"]
    assert count == 2
    assert place(where) == pytest.approx(far)
    assert worst == pytest.approx(METAL5 * far_squares, rel=0.01)
    each = {place(line): float(line.split()[1]) for line in details.read_text().splitlines()}
    assert each[near] == pytest.approx(METAL5 * near_squares, rel=0.01)
    assert mean == pytest.approx((each[far] + each[near]) / 2, rel=1e-3)
    # equal halves share the path up to the nearer MIM
    assert lumped == pytest.approx((each[far] + 3 * each[near]) / 4, rel=0.01)


def test_netlist(tmp_path):
    gds = case_gds(tmp_path, "two_mims_named")
    written = tmp_path / "written.spice"
    result = run(WIRING, gds, "--work", tmp_path / "work", "--nets", "a", "--no-returns",
                 "--netlist", CASE / "two_mims.spice", "--write", written)
    assert result.returncode == 0, result.stderr
    lines = written.read_text().splitlines()
    plates = {line.split()[1]: line.split()[2] for line in lines if line.startswith("X")}
    near, far = plates["t1"], plates["t2"]
    assert near != far and {near, far} <= {"a__w0", "a__w1"}
    wires = {frozenset(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("Rwire")}
    assert wires == {frozenset({"a", near}): pytest.approx(METAL5 * 29.7, rel=0.01),
                     frozenset({near, far}): pytest.approx(METAL5 * 29.8, rel=0.01)}
    assert "Cw0 a 0 2.5f" in lines and lines[-1] == ".ends case"


def test_netlist_lacks_a_device(tmp_path):
    gds = case_gds(tmp_path, "two_mims_named")
    netlist = tmp_path / "short.spice"
    netlist.write_text("".join(line for line in (CASE / "two_mims.spice").read_text().splitlines(True) if not line.startswith("X0")))
    result = run(WIRING, gds, "--work", tmp_path / "work", "--nets", "a", "--no-returns",
                 "--netlist", netlist, "--write", tmp_path / "written.spice")
    assert "no cap_cmim line on t2 a" in result.stderr
    assert result.returncode != 0 and not (tmp_path / "written.spice").exists()


def test_missing_gds(tmp_path):
    assert "no such file" in failure(run(WIRING, tmp_path / "none.gds", "--work", tmp_path / "work"))


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("this is not a GDS file\n")
    assert "can't read" in failure(run(WIRING, gds, "--work", tmp_path / "work"))


def test_absent_net(tmp_path):
    gds = case_gds(tmp_path, "strap_wide")
    assert "the net b1 has no label" in failure(run(WIRING, gds, "--work", tmp_path / "work", "--no-returns"))


def test_absent_ground_return(tmp_path):
    gds = case_gds(tmp_path, "strap_wide")
    assert "no HBT" in failure(run(WIRING, gds, "--work", tmp_path / "work", "--nets", "a"))


def test_magic_missing(tmp_path):
    gds = case_gds(tmp_path, "strap_wide")
    result = run(WIRING, gds, "--work", tmp_path / "work", "--nets", "a", "--no-returns", env={"PDK_ROOT": str(tmp_path)})
    assert "no Magic setup" in failure(result)


def test_garbled_magic_output(tmp_path):
    assert measure(tmp_path, "strap_wide").returncode == 0
    work = tmp_path / "strap_wide"
    lines = (work / "flat.res.ext").read_text().splitlines()
    number = next(k for k, line in enumerate(lines) if line.startswith("resist "))
    lines[number] = lines[number].rsplit(" ", 1)[0] + " 1.2.3"
    (work / "flat.res.ext").write_text("\n".join(lines) + "\n")
    result = run(WIRING, tmp_path / "strap_wide.gds", "--work", work, "--nets", "a", "--no-returns", "--reuse")
    assert "can't parse" in failure(result)


def test_missing_magic_output(tmp_path):
    assert measure(tmp_path, "strap_wide").returncode == 0
    work = tmp_path / "strap_wide"
    (work / "flat.res.ext").unlink()
    result = run(WIRING, tmp_path / "strap_wide.gds", "--work", work, "--nets", "a", "--no-returns", "--reuse")
    assert "missing" in failure(result)


def test_drawn_rf_core(tmp_path):
    gds = ROOT / "build" / "layout" / "rf_core.gds"
    assert gds.exists(), "make layout first"
    found = rows(run(WIRING, gds, "--work", tmp_path / "rf_core"))
    nets = ["b1", "e1", "ce1", "c1", "cb", "lpk1", "b2", "c2", "e2", "e3", "e3b", "ce3", "c3", "lpk", "rf_out",
            "vcc", "istack", "x", "vref"]
    returns = ["q1_ties", "q3_emitter_resistor", "q3_emitter_bypass", "replica_emitter_resistor", "bleeder",
               "cb_divider", "cb_bypass", "q2_collector_bypass", "vref_sink", "stack_resistor"]
    assert list(found) == nets + [f"gnd:{name}" for name in returns]
    assert found["b1"][0] == 4 and found["e1"][0] == 4
    # the replica's four collectors, Q3's four emitters, and every resistor head and HBT terminal on lpk and e2
    assert found["x"][0] == 4 and found["e3"][0] == 4
    assert "rppd head" in found["lpk"][4] and found["e2"][0] == 5
    assert "HBT base" in found["b1"][4] and "HBT emitter" in found["e1"][4]
    for count, worst, mean, lumped, _ in found.values():
        assert 0 < lumped <= mean <= worst < 1000


# ----------------------------------------------------------------------------
# the table of make wiring
# ----------------------------------------------------------------------------

GOOD = {"nf_max_db": 4.2, "s21_min_db": 15.0, "s11_max_db": -11.0, "mu_min": 1.10}


def write_logs(folder, change=None):
    """Logs as signoff sim prints them, each corner's figures a little apart."""
    for step, corner in enumerate(table.CORNERS):
        values = {name: round(value + 0.01 * step, 6) for name, value in GOOD.items()}
        values.update((change or {}).get(corner, {}))
        noise = f"noise {corner}: q1_ic=0.0035, x_vref=0.0013, nf_max_db={values['nf_max_db']}"
        sparam = (f"sparam {corner}: q1_ic=0.0035, x_vref=0.0013, s21_min_db={values['s21_min_db']}, "
                  f"s11_max_db={values['s11_max_db']}, mu_min={values['mu_min']}, group_delay_ps=95.8")
        (folder / f"noise_{corner}.log").write_text(noise + "\nrow nf_max, met\nNot a sign-off.\n")
        (folder / f"sparam_{corner}.log").write_text(sparam + "\nNot a sign-off.\n")


def check(folder):
    return table.check(folder, ROOT / "signoff" / "asalna.limits.toml")


def test_table_all_met(tmp_path):
    write_logs(tmp_path)
    lines, misses = check(tmp_path)
    assert misses == []
    assert lines[2] == "| tt | 4.200 | 15.000 | -11.000 | 1.100 |"
    assert lines[6] == "| ff_hot | 4.240 | 15.040 | -10.960 | 1.140 |"


@pytest.mark.parametrize("high, low", [("ss_hot", "tt"), ("tt", "ss_hot")])
def test_table_noise_miss_and_worst(tmp_path, high, low):
    write_logs(tmp_path, {high: {"nf_max_db": 5.3}, low: {"nf_max_db": 4.9}})
    lines, misses = check(tmp_path)
    assert misses == [f"nf_max at {high}: 5.3 misses the limit (at most 5)"]
    assert lines[7].startswith(f"| worst | 5.300 ({high}) |")


@pytest.mark.parametrize("low, high", [("ff_cold", "ss_cold"), ("ss_cold", "ff_cold")])
def test_table_minimum_rows(tmp_path, low, high):
    write_logs(tmp_path, {low: {"s21_min_db": 11.5, "mu_min": 0.98}, high: {"s21_min_db": 12.5, "mu_min": 1.02}})
    lines, misses = check(tmp_path)
    assert misses == [f"s21_min at {low}: 11.5 misses the limit (at least 12)", f"mu_min at {low}: 0.98 misses the limit (at least 1)"]
    assert f"11.500 ({low})" in lines[7] and f"0.980 ({low})" in lines[7]


def test_table_s11_above_limit(tmp_path):
    write_logs(tmp_path, {"ff_cold": {"s11_max_db": -6.5}})
    assert check(tmp_path)[1] == ["s11_max at ff_cold: -6.5 misses the limit (at most -7)"]


def test_table_missing_log(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "sparam_ss_hot.log").unlink()
    lines, misses = check(tmp_path)
    assert [miss.split(":")[0] for miss in misses] == ["s21_min at ss_hot", "s11_max at ss_hot", "mu_min at ss_hot"]
    assert lines[4] == "| ss_hot | 4.220 | missing | missing | missing |"


def test_table_failed_run(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "noise_tt.log").write_text("noise tt: ngspice: Error: Q1 takes 0.00388 A at the operating point\n")
    assert check(tmp_path)[1][0].startswith("nf_max at tt: not measured")


def test_table_garbled_figure(tmp_path):
    write_logs(tmp_path)
    path = tmp_path / "sparam_ff_hot.log"
    path.write_text(path.read_text().replace("mu_min=1.14", "mu_min=1.1.4"))
    misses = check(tmp_path)[1]
    assert len(misses) == 1
    assert misses[0].startswith(f"mu_min at ff_hot: not measured, {path}: no mu_min: sparam ff_hot:")


def test_table_command(tmp_path):
    write_logs(tmp_path, {"ss_hot": {"nf_max_db": 5.22}})
    result = subprocess.run([sys.executable, "-m", "asalna_meas.wiring", tmp_path, "--table", tmp_path / "table.md"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "MISSED: nf_max at ss_hot: 5.22 misses the limit (at most 5)" in result.stdout
    assert (tmp_path / "table.md").read_text() == result.stdout


# Extraction merges parallel HBTs with the same nets into one line with nx, which then
# takes the drawn devices together; any other count of lines is refused.
PLACING = """
import sys
sys.path.insert(0, sys.argv[1])
import wiring

class Drawn:
    devices = {name: {"model": "npn13g2", "nets": {"c": "x", "b": "rb", "e": "re"},
                      "terminals": {"c": [name + "c"], "b": [name + "b"], "e": [name + "e"]}} for name in ("q0", "q1")}
    probes = {}

    def place(self, device, kind):
        return (0.0, 0.0)

key = ("npn13g2", ("x", "rb", "re"))
for lines in ([(7, 2)], [(3, 1), (5, 1)], [(7, 3)], []):
    try:
        print(sorted(wiring.place_devices(Drawn(), ["q0", "q1"], {key: lines}, "case.spice").items()))
    except wiring.WiringError as error:
        print(error)
"""


def test_merged_devices():
    result = run("-c", PLACING, ROOT / "layout")
    assert result.returncode == 0, result.stderr
    merged, apart, wrong, none = result.stdout.splitlines()
    assert merged == "[('q0', 7), ('q1', 7)]"
    assert apart == "[('q0', 3), ('q1', 5)]"
    assert wrong.startswith("case.spice: 1 npn13g2 lines on x rb re for 2 drawn devices")
    assert none.startswith("case.spice: no npn13g2 line on x rb re for the device at")
