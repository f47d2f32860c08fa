"""Current density of every DC conductor of the drawn blocks against the kit's limits, as a signoff command bench.

The operating point comes from a transient of the whole amplifier at trim code 15, on a copy of
the extracted netlist in which every device terminal sits behind its own 0 V source. Each block's
nets are solved on the resistor networks that layout/wiring.py extracts with Magic, each device
terminal's current fed in at its probes (a MOS strip's and, in a mesh, an rppd head's spread over
its contacts) and each pin taking the rest. In rf_core and bias_opamp a probe about every MESH um
along every metal keeps Magic's resistors short, so that each stands for one piece of metal.

A Magic resistor between the probes of one via array or stack belongs to that stack; each of its
via levels, with the cuts of all its arrays at that level, is judged by the current that enters
the stack on the metals below that level, so a line that only passes across the stack on one
metal loads none of its vias. Any other resistor is one piece of metal on the layer that both its
ends lie on, judged at the narrowest cross-section across the line between its ends (on a line
shorter than wiring.py's SHORT, the narrowest width in any direction). Where both ends lie on
several metals, as inside a stack, the metals are side by side and each takes its share by width
over sheet resistance; where they share none, the narrowest of their layers counts. A piece with
both ends off every metal runs through the substrate, diffusion or poly, for which the kit gives
no limit; it is judged as one contact, which its current must pass on the way to metal.

What this leaves approximate: Magic's networks are reduced, so a resistor's current is the
current of the piece that it stands for only as far as the probes pin its ends; and Magic's
extraction of the kit gives diffusion no resistance, so a substrate tie stripe shorts gnd's
metal where its diffusion runs beside it.
"""

import json
import math
import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from . import cli
from .bias import CODE_MAX
from .errors import MeasError
from .spice import environment, existing, run
from .trim import CELLS, DECK, REFERENCES, SETTLED

# kit limits for 11 years, in mA
METAL = {"Metal1": (1.0, 0.36, 0.16, 0.36), "Metal2": (2.0, 0.6, 0.2, 0.3), "Metal3": (2.0, 0.6, 0.2, 0.3),
         "Metal4": (2.0, 0.6, 0.2, 0.3), "Metal5": (2.0, 0.6, 0.2, 0.3), "TopMetal1": (15.0, 15.0, 0, 0),
         "TopMetal2": (16.0, 16.0, 0, 0)}
VIA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
CONTACT = 0.3
# sheet resistance in mohm of each metal, as Magic's extraction of the kit takes it
SHEET = {"Metal1": 110, "Metal2": 88, "Metal3": 88, "Metal4": 88, "Metal5": 88, "TopMetal1": 18, "TopMetal2": 11}
# metals from the bottom, and the metal under each via level
RANK = {"Metal1": 1, "Metal2": 2, "Metal3": 3, "Metal4": 4, "Metal5": 5, "TopMetal1": 6, "TopMetal2": 7}
VIAS_LOWER = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3", "Via4": "Metal4", "TopVia1": "Metal5",
              "TopVia2": "TopMetal1"}
RESISTOR = {"rppd": 1.2, "rhigh": 0.6}

BLOCKS = {"rf_core": "xcore", "bias_opamp": "xamp", "trim_dac": "xdac"}
TERMINALS = {"npn13g2": 3, "rppd": 2}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
WIRING = "layout/wiring.py"
# um between probes along every metal, so that each of Magic's resistors is one short piece.
# trim_dac goes without: its mesh took 380 s against 132 s a run, and at ff_cold both gave
# the same worst piece (a switch strip at 0.792 of its limit).
MESH = {"rf_core": 1.0, "bias_opamp": 1.0, "trim_dac": None}
MAGIC_MINUTES = 15

# a net's currents must balance to this unless it is a pin
BALANCE = 1e-6


def metal_limit(layer, width):
    """mA that a line of the layer and width may carry."""
    if layer not in METAL:
        raise MeasError(f"no current limit for layer {layer}")
    wide, narrow, low, high = METAL[layer]
    return (narrow if low <= width <= high else wide) * width


# ----------------------------------------------------------------------------
# operating point
# ----------------------------------------------------------------------------

def model_of(fields):
    for k, field in enumerate(fields):
        if field.lower() in TERMINALS or field.lower() in MOS:
            return k, field.lower()
    return None, None


def split_terminals(text, blocks):
    """The netlist with every resistor, HBT and MOS terminal of the blocks behind its own 0 V source.

    Returns the text and {(block, line, position): source name}.
    """
    out, sources, block = [], {}, None
    for line in text.splitlines():
        fields = line.split()
        lower = [field.lower() for field in fields]
        if lower[:1] == [".subckt"] and len(fields) > 1 and fields[1] in blocks:
            block = fields[1]
        elif lower[:1] == [".ends"]:
            block = None
        elif block and fields and fields[0][0] in "Xx":
            position, model = model_of(fields)
            if model:
                count = TERMINALS.get(model, 3)
                for k in range(count):
                    source = f"vt_{fields[0].lower()}_{k}"
                    node = f"{fields[1 + k]}__{source}"
                    out.append(f"{source} {fields[1 + k]} {node} 0")
                    sources[block, fields[0], k] = source
                    fields[1 + k] = node
                line = " ".join(fields)
        out.append(line)
    if not sources:
        raise MeasError(f"no device lines in {', '.join(blocks)}")
    return "\n".join(out) + "\n", sources


STEP = """
alterparam code={code}
reset
destroy all
save {vectors}
tran 10n 6u 0 20n
{measures}
"""


def operating_point_deck(header, netlist, cells, steps, results):
    """The trim bench's deck at code 15, with the benches' reference."""
    return DECK.format(title="current density at code 15", header=header, netlist=netlist,
                       cells="\n".join(f'.include "{path}"' for path in cells),
                       reference=REFERENCES["bench"], code=CODE_MAX, results=results, steps=steps)


def operating_point(folder, header, netlist, cells):
    text, sources = split_terminals(Path(netlist).read_text(), BLOCKS)
    split = folder / "density_netlist.spice"
    split.write_text(f"* written by asalna_meas/density.py from {netlist}\n" + text)
    vectors = {key: f"i(v.xdut.{BLOCKS[key[0]]}.{source})" for key, source in sources.items()}
    results = "density_currents.txt"
    measures = []
    for number, vector in enumerate(vectors.values()):
        measures.append(f"meas tran early{number} avg {vector} from=5u to=5.5u")
        measures.append(f"meas tran late{number} avg {vector} from=5.5u to=6u")
        measures.append(f"print early{number} late{number} >> {results}")
    steps = STEP.format(code=CODE_MAX, vectors=" ".join(vectors.values()), measures="\n".join(measures))
    (folder / results).unlink(missing_ok=True)
    run(folder, "density_op", operating_point_deck(header, split, cells, steps, results))
    values = read_currents(folder / results, len(vectors))
    return {key: values[number] for number, key in enumerate(vectors)}


def read_currents(path, count):
    """[late average] of each source, after checking that each settled."""
    if not path.is_file():
        raise MeasError(f"{path}: not written, so the simulation stopped early")
    found = {}
    for line in path.read_text(errors="replace").splitlines()[1:]:
        name, equals, value = line.partition("=")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise MeasError(f"{path}: {line.strip()!r} is not a value (failed measure?)") from None
    values = []
    for number in range(count):
        early, late = found.get(f"early{number}"), found.get(f"late{number}")
        if early is None or late is None or not math.isfinite(early) or not math.isfinite(late):
            raise MeasError(f"{path}: no finite current for source {number}")
        if abs(late - early) > SETTLED * abs(late) + 1e-9:
            raise MeasError(f"{path}: source {number} moved from {early:.6g} to {late:.6g} A, not settled")
        values.append(late)
    return values


# ----------------------------------------------------------------------------
# networks
# ----------------------------------------------------------------------------

def load(path):
    try:
        data = json.loads(Path(path).read_text())
        for net in data["nets"].values():
            for a, b, ohms, conductor in net["resistors"]:
                if not (isinstance(ohms, (int, float)) and ohms > 0 and 0 <= conductor < len(data["conductors"])):
                    raise ValueError
        for conductor in data["conductors"]:
            if conductor["kind"] not in ("metal", "vias", "silicon"):
                raise ValueError
        for device in data["devices"]:
            if set(device["positions"]) != set(device["terminals"]):
                raise ValueError
    except OSError:
        raise MeasError(f"{path}: extraction missing") from None
    except (ValueError, KeyError, TypeError):
        raise MeasError(f"{path}: extraction can't be parsed") from None
    return data


def injections(data, currents, lines, block):
    """{net: {node: A into the network}} from each device terminal's current, shared by fingers and devices."""
    fed = defaultdict(lambda: defaultdict(float))
    present = {name: {node for a, b, _, _ in net["resistors"] for node in (a, b)} for name, net in data["nets"].items()}
    sharing = defaultdict(int)
    for device in data["devices"]:
        sharing[device["line"]] += device["fingers"]
    for device in data["devices"]:
        if device["line"] not in lines:
            raise MeasError(f"{block}: the extraction's device {device['line']} is not in the netlist")
        share = device["fingers"] / sharing[device["line"]]
        for kind, nodes in device["terminals"].items():
            key = (block, device["line"], device["positions"][kind])
            if key not in currents:
                raise MeasError(f"{block}: no current for terminal {key[2]} of {device['line']}")
            # Magic leaves a probe out of the network where it joins it to another node
            net = device["nets"][kind]
            kept = [node for node in nodes if node in present.get(net, ())] or nodes[:1]
            for node in kept:
                fed[net][node] -= currents[key] * share / len(kept)
    return fed


def solve(resistors, fed, port):
    """Current in each resistor (from its first node to its second) with fed currents at nodes; the port, or else
    the node fed most, of each connected piece takes the rest. Returns the currents and each piece's rest."""
    nodes = sorted({node for a, b, _, _ in resistors for node in (a, b)} | set(fed))
    index = {node: k for k, node in enumerate(nodes)}
    a = np.array([index[r[0]] for r in resistors], dtype=int)
    b = np.array([index[r[1]] for r in resistors], dtype=int)
    g = np.array([1.0 / r[2] for r in resistors])
    size = len(nodes)
    laplacian = coo_matrix((np.concatenate([g, g, -g, -g]), (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                           shape=(size, size)).tocsr()
    current = np.zeros(size)
    for node, amps in fed.items():
        current[index[node]] += amps
    pieces, label = connected_components(laplacian, directed=False)
    voltage = np.zeros(size)
    rests = []
    for piece in range(pieces):
        members = np.flatnonzero(label == piece)
        if not np.any(current[members]):
            continue
        names = [nodes[k] for k in members]
        reference = index[port] if port in names else members[np.argmax(np.abs(current[members]))]
        rests.append((nodes[reference], -current[members].sum(), port in names))
        kept = members[members != reference]
        if len(kept):
            voltage[kept] = spsolve(laplacian[kept][:, kept].tocsc(), current[kept]) if len(kept) > 1 else \
                current[kept] / laplacian[kept[0], kept[0]]
    return (voltage[a] - voltage[b]) * g, rests


def level_currents(conductor, conductors, resistors, flows, fed):
    """Current through each via level of a stack: what enters the stack on the levels below it.

    A line that passes across the stack on one metal enters and leaves on that metal, so it adds
    nothing to the vias between other metals. Current fed inside the stack comes from a device
    terminal, which lies below Metal1; so does a silicon piece.
    """
    inside = set(conductor["nodes"])
    below = sum(fed.get(node, 0.0) for node in inside)
    entering = []
    for (a, b, _, number), flow in zip(resistors, flows):
        if (a in inside) != (b in inside):
            piece = conductors[number]
            rank = RANK[piece["layer"]] if piece["kind"] == "metal" else 0
            entering.append((rank, flow if b in inside else -flow))
    return [abs(below + sum(amps for rank, amps in entering if rank <= RANK[VIAS_LOWER[layer]]))
            for layer in stack_levels(conductor)]


def stack_levels(conductor):
    """{via layer: cuts} of a stack: the arrays of one level in a stack share its current, as they touch one node."""
    levels = defaultdict(int)
    for level in conductor["levels"]:
        levels[level["layer"]] += level["cuts"]
    return dict(levels)


def capacity(conductor, level=None, cuts=None):
    """(mA allowed, words) of a conductor, or of one level of a via stack with its cuts."""
    x, y = conductor["at"]
    if conductor["kind"] == "metal":
        words = f"{conductor['layer']} {conductor['width']:.2f} um wide at ({x:.2f}, {y:.2f}) on {conductor['net']}"
        if "cell" in conductor:
            words = f"{conductor['cell']}, {words}"
        if conductor.get("ambiguous"):
            words += ", the narrowest of its ends' layers"
        if conductor.get("parallel"):
            # side by side, each metal takes its width over its sheet resistance; the allowed
            # current is the least at which one of them reaches its own limit
            if unknown := [item["layer"] for item in conductor["parallel"] if item["layer"] not in SHEET]:
                raise MeasError(f"no sheet resistance for layer {unknown[0]}")
            shares = {item["layer"]: item["width"] / SHEET[item["layer"]] for item in conductor["parallel"]}
            total = sum(shares.values())
            allowed = min(metal_limit(item["layer"], item["width"]) * total / shares[item["layer"]]
                          for item in conductor["parallel"])
            beside = ", ".join(f"{item['layer']} {item['width']:.2f} um" for item in conductor["parallel"])
            return allowed, f"{beside} side by side at ({x:.2f}, {y:.2f}) on {conductor['net']}"
        return metal_limit(conductor["layer"], conductor["width"]), words
    if conductor["kind"] == "silicon":
        return CONTACT, f"{conductor['what']} path at ({x:.2f}, {y:.2f}) on {conductor['net']}, judged as one contact"
    if level not in VIA:
        raise MeasError(f"no current limit for via level {level}")
    return cuts * VIA[level], f"{level} level of {cuts} cuts at ({x:.2f}, {y:.2f}) on {conductor['net']}"


def judge_network(data, fed, pins):
    """[(ratio, mA, mA allowed, words)] of every conductor of every net."""
    rows = []
    for name, net in sorted(data["nets"].items()):
        resistors = net["resistors"]
        feeding = fed.get(name, {})
        if not resistors or not feeding:
            continue
        flows, rests = solve(resistors, feeding, net["port"])
        for node, rest, at_port in rests:
            if not (at_port and name in pins) and abs(rest) > BALANCE:
                raise MeasError(f"net {name}: {rest * 1e3:.4f} mA unaccounted at {node}, so a terminal's current is missing")
        by_conductor = defaultdict(float)
        stacks = set()
        for resistor, flow in zip(resistors, flows):
            conductor = data["conductors"][resistor[3]]
            if conductor["kind"] == "vias":
                stacks.add(resistor[3])
            else:
                by_conductor[resistor[3]] = max(by_conductor[resistor[3]], abs(flow))
        for number, amps in by_conductor.items():
            allowed, words = capacity(data["conductors"][number])
            rows.append((amps * 1e3 / allowed, amps * 1e3, allowed, words))
        for number in sorted(stacks):
            stack = data["conductors"][number]
            for (level, cuts), amps in zip(stack_levels(stack).items(),
                                           level_currents(stack, data["conductors"], resistors, flows, feeding)):
                allowed, words = capacity(stack, level, cuts)
                rows.append((amps * 1e3 / allowed, amps * 1e3, allowed, words))
    return rows


def judge_devices(data, currents, block):
    """Rows of each drawn resistor's body and head contacts, and of each MOS diffusion strip's contacts."""
    rows = []
    strips = {}
    for device in data["devices"]:
        model = device["model"]
        if model in RESISTOR:
            amps = abs(currents[block, device["line"], 0]) * 1e3
            x, y = device["at"]
            body = device["width"] * RESISTOR[model]
            rows.append((amps / body, amps, body, f"{model} {device['line']} body {device['width']:.2f} um wide at ({x:.2f}, {y:.2f})"))
            for kind, cuts in sorted(device["cuts"].items()):
                allowed = cuts * CONTACT
                x, y = device["heads"][kind]
                rows.append((amps / allowed, amps, allowed, f"{model} {device['line']} head {kind[1]} with {cuts} contacts at ({x:.2f}, {y:.2f})"))
        elif model in MOS:
            # a strip between two fingers carries the sum of both
            for kind, strip in device["strips"].items():
                entry = strips.setdefault(strip["strip"], dict(amps=0.0, cuts=strip["cuts"], width=strip["width"], at=strip["at"],
                                                               under_vias=strip["under_vias"], lines=[], model=model))
                entry["amps"] += currents[block, device["line"], device["positions"][kind]]
                entry["lines"].append(device["line"])
    for entry in strips.values():
        amps = abs(entry["amps"]) * 1e3
        x, y = entry["at"]
        name = f"{entry['model']} {' '.join(entry['lines'])} strip at ({x:.2f}, {y:.2f})"
        allowed = entry["cuts"] * CONTACT
        rows.append((amps / allowed, amps, allowed, f"{name}, its {entry['cuts']} contacts"))
        # Metal1 under a via array along the strip belongs to the array in the network, so it is
        # judged here with the whole strip's current, though the Metal2 above shares it.
        if entry["under_vias"]:
            allowed = metal_limit("Metal1", entry["width"])
            rows.append((amps / allowed, amps, allowed, f"{name}, its Metal1 {entry['width']:.2f} um wide under Via1 with all of its current"))
    return rows


def block_lines(netlist, block):
    """{instance: fields} of the block's subcircuit and its pins."""
    lines, pins, inside = {}, set(), False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        lower = [field.lower() for field in fields]
        if lower[:1] == [".subckt"] and len(fields) > 1 and fields[1] == block:
            inside, pins = True, set(fields[2:])
        elif lower[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0][0] in "Xx":
            lines[fields[0]] = fields
    if not lines:
        raise MeasError(f"{netlist}: no subcircuit {block}")
    return lines, pins


def extract(folder, block, netlist):
    """Run layout/wiring.py on the block's GDS with via probes and read what it wrote."""
    python = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    target = folder / f"{block}_conductors.json"
    target.unlink(missing_ok=True)
    mesh = ["--mesh", str(MESH[block])] if MESH[block] else []
    command = [python, WIRING, f"build/layout/{block}.gds", "--work", str(folder / f"{block}_magic"), "--vias", *mesh,
               "--conductors", str(target), "--lines", str(netlist), "--cell", block]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=MAGIC_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasError(f"{WIRING} on {block} took over {MAGIC_MINUTES} minutes") from None
    if done.returncode != 0:
        raise MeasError(f"{WIRING} on {block}: {(done.stderr.strip().splitlines() or ['exit ' + str(done.returncode)])[-1]}")
    return load(target)


def check(datas, currents, netlist):
    """Every conductor's row, highest ratio first."""
    rows = []
    for block, data in datas.items():
        lines, pins = block_lines(netlist, block)
        fed = injections(data, currents, lines, block)
        rows += [(ratio, amps, allowed, f"{block} {words}") for ratio, amps, allowed, words in judge_network(data, fed, pins)]
        rows += [(ratio, amps, allowed, f"{block} {words}") for ratio, amps, allowed, words in judge_devices(data, currents, block)]
    if not rows:
        raise MeasError("no conductor carries current")
    return sorted(rows, key=lambda row: -row[0])


def summary(datas):
    """Lines that count the pieces judged on a stand-in conductor, a block a line."""
    lines = []
    for block, data in datas.items():
        silicon = sum(1 for conductor in data["conductors"] if conductor["kind"] == "silicon")
        ambiguous = sum(1 for conductor in data["conductors"] if conductor.get("ambiguous"))
        bars = sum(1 for conductor in data["conductors"] if "cell" in conductor)
        lines.append(f"{block}: {len(data['conductors'])} conductors, {silicon} off every metal judged as one contact, "
                     f"{ambiguous} between two metals judged on the narrower, {bars} on the npn13G2 cells' own Metal1\n")
    return "".join(lines)


def reduce(argv):
    parser = cli.Parser(prog="asalna_meas.density", description=__doc__.strip().splitlines()[0])
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="cell files above the netlist's leaves")
    arguments = parser.parse_args(argv)
    header = existing(environment("SIGNOFF_HEADER"))
    netlist = existing(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    if not folder.is_dir():
        raise MeasError(f"{folder}: run folder not found")
    datas = {block: extract(folder, block, netlist) for block in BLOCKS}
    currents = operating_point(folder, header, netlist, [existing(path) for path in arguments.cells])
    rows = check(datas, currents, netlist)
    report = folder / "density.txt"
    report.write_text("* written by asalna_meas/density.py\n" + summary(datas) + "ratio     mA     limit_mA  conductor\n" +
                      "".join(f"{ratio:6.3f} {amps:8.4f} {allowed:8.4f}  {words}\n" for ratio, amps, allowed, words in rows))
    ratio, amps, allowed, words = rows[0]
    print(f"worst: {words}, {amps:.3f} mA against {allowed:.3f} mA")
    return {"ratio_max": ratio, "worst_ma": amps, "worst_limit_ma": allowed,
            "over_limit": float(sum(1 for row in rows if row[0] > 1.0))}


if __name__ == "__main__":
    sys.exit(cli.main("asalna_meas.density", reduce))
