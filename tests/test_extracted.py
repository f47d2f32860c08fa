"""Device count of rf_core's extracted netlist: the replica's four devices stay apart."""

import re
import subprocess

import pytest

from conftest import ROOT

CONFIG = "signoff/asalna.toml"


class NetlistError(Exception):
    pass


def hbts(text, cell="rf_core"):
    """(collector, base, emitter, nx) of every npn13G2 in the cell's subcircuit."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt {cell}\b.*?$(.*?)^\.ends", text)
    if match is None:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    devices = []
    for line in match.group(1).splitlines():
        words = line.lower().split()
        if not words or not words[0].startswith("x") or "npn13g2" not in words:
            continue
        nodes = words[1 : words.index("npn13g2")]
        if len(nodes) != 4:
            raise NetlistError(f"npn13G2 without four terminals: {line.strip()}")
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        devices.append((nodes[0], nodes[1], nodes[2], int(float(settings.get("nx", "1")))))
    return devices


def on_collector(devices, net):
    return [device for device in devices if device[0] == net]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    done = subprocess.run(
        ["signoff", "extract", CONFIG, "rf_core", "--out", str(folder / "work"), "--to", str(folder / "netlist")],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert done.returncode == 0, f"signoff extract failed:\n{done.stdout}{done.stderr}"
    netlist = folder / "netlist" / "rf_core.spice"
    assert netlist.is_file(), f"signoff extract wrote no {netlist}"
    return hbts(netlist.read_text())


def test_replica_is_four_single_devices(extracted):
    replica = on_collector(extracted, "x")
    assert len(replica) == 4, replica
    assert all(nx == 1 for *_, nx in replica), replica
    assert len({emitter for _, _, emitter, _ in replica}) == 4, replica


def test_input_device_is_four_devices_of_ten(extracted):
    q1 = [device for device in extracted if device[:3] == ("ce1", "b1", "e1")]
    assert q1 == [("ce1", "b1", "e1", 10)] * 4


# known cases of the reading
MERGED = """\
.subckt rf_core x rbase gnd
X1 x rbase re gnd npn13g2 nx=4
X2 ce1 b1 e1 gnd npn13g2
+ nx=10
.ends
"""


def test_merged_replica_reads_as_one_device():
    devices = hbts(MERGED)
    assert on_collector(devices, "x") == [("x", "rbase", "re", 4)]
    assert on_collector(devices, "ce1") == [("ce1", "b1", "e1", 10)]


def test_device_without_nx_counts_as_one():
    devices = hbts(".subckt rf_core a\nXq1 x rbase rea gnd npn13G2\n.ends\n")
    assert devices == [("x", "rbase", "rea", 1)]


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="no .subckt rf_core"):
        hbts(".subckt other a\n.ends\n")


def test_garbled_device_line_fails():
    with pytest.raises(NetlistError, match="four terminals"):
        hbts(".subckt rf_core a\nX1 x rbase npn13g2 nx=1\n.ends\n")
