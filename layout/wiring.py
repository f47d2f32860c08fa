"""Series resistance of rf_core's RF nets, from Magic's resistance extraction of a built GDS."""

import argparse
import heapq
import itertools
import json
import math
import os
import platform
import re
import shlex
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

# one core: the machine's simulations share it
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
import pya  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
THICK_OXIDE = (44, 0)
EMITTER = (33, 0)
POLYRES = (128, 0)
PIN, LABEL = 2, 25
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
# via levels: cut layer, lower and upper metal, and the gap up to which cuts count as one array
VIAS = {"Via1": ((19, 0), "Metal1", "Metal2", 0.5), "Via2": ((29, 0), "Metal2", "Metal3", 0.5),
        "Via3": ((49, 0), "Metal3", "Metal4", 0.5), "Via4": ((66, 0), "Metal4", "Metal5", 0.5),
        "TopVia1": ((125, 0), "Metal5", "TopMetal1", 1.0), "TopVia2": ((133, 0), "TopMetal1", "TopMetal2", 2.0)}

# every labelled net that carries signal or supply current, along the signal path and then the bias
NETS = ["b1", "e1", "ce1", "c1", "cb", "lpk1", "b2", "c2", "e2", "e3", "e3b", "ce3", "c3", "lpk", "rf_out",
        "vcc", "istack", "x", "vref"]
GROUND = "gnd"
INPUT_BASE, INPUT_EMITTER = "b1", "e1"
REPLICA_COLLECTOR = "x"
REPLICA = "replica emitters"

# ground returns: name, what lies between gnd and the named nets
RETURNS = [
    ("q1_ties", "ties", None),
    ("q3_emitter_resistor", "rppd", ("e3b",)),
    ("q3_emitter_bypass", "cap_cmim", ("e3b",)),
    ("replica_emitter_resistor", "rppd", REPLICA),
    ("bleeder", "rppd", ("e2",)),
    ("cb_divider", "rppd", ("cb",)),
    ("cb_bypass", "cap_cmim", ("cb",)),
    ("q2_collector_bypass", "cap_cmim", ("c2",)),
    ("vref_sink", "rppd", ("vref",)),
    ("stack_resistor", "rppd", ("s4",)),
]

PROBE = 0.05
STRIP_PITCH = 1.0
TIE_REACH = 6.0
MAGIC_MINUTES = 10
KINDS = {"b": "base", "c": "collector", "e": "emitter", "h": "head", "s": "substrate ties", "top": "top plate", "bottom": "bottom plate",
         "x": "source or drain", "g": "gate"}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")

MAGIC_SCRIPT = """\
crashbackups stop
drc off
gds read flat.gds
load flat
select top cell
expand
puts "UNIT [cif scale out]"
port makeall
extract do local
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o flat.spice
puts "WIRING DONE"
quit -noprompt
"""


class WiringError(Exception):
    pass


# ----------------------------------------------------------------------------
# layout: flatten, find device terminals, place a probe on each
# ----------------------------------------------------------------------------

def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    return pya.Region(cell.shapes(index)).merged()


def center(box, dbu):
    return box.center().x * dbu, box.center().y * dbu


def along(box):
    """The finger axis of an HBT, from the shape of one emitter window: 0 for x, 1 for y."""
    return 0 if box.height() >= box.width() else 1


def span(box, axis):
    return (box.left, box.right) if axis == 0 else (box.bottom, box.top)


def hbt_probes(layout, top):
    """Probes on every HBT finger's base, collector and emitter contacts, and the outline of each HBT."""
    dbu = layout.dbu
    base, emitter, cont = (region(layout, top, spec) for spec in (NSD_BLOCK, EMITTER, CONT))
    probes, outlines = [], {}
    for number, shape in enumerate(base.interacting(emitter).each()):
        device = f"q{number}"
        inside = pya.Region(shape)
        windows = sorted((emitter & inside).each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y))
        axis = along(windows[0].bbox())
        reach = round(0.5 / dbu)
        outline = shape.bbox().enlarged(reach if axis else 0, 0 if axis else reach)
        outlines[device] = (outline, axis)
        base_contacts = [p.bbox() for p in (cont & inside).each()]
        collector_contacts = [p.bbox() for p in (cont & pya.Region(outline)).not_interacting(inside).each()]
        for finger, window in enumerate(windows):
            position = window.bbox().center()
            middle = position.x if axis == 0 else position.y
            probes.append(dict(device=device, kind="e", finger=finger, at=center(window.bbox(), dbu)))
            for kind, contacts in (("b", base_contacts), ("c", collector_contacts)):
                hits = [box for box in contacts if span(box, axis)[0] <= middle <= span(box, axis)[1]]
                if len(hits) != 1:
                    x, y = center(window.bbox(), dbu)
                    raise WiringError(f"the HBT finger at ({x:.3f}, {y:.3f}) has {len(hits)} {KINDS[kind]} contacts, expected 1")
                probes.append(dict(device=device, kind=kind, finger=finger, at=center(hits[0], dbu)))
    return probes, outlines


def head_probes(layout, top, spread=False):
    """A probe on each rppd head's contacts: one in the middle of the row, or with spread one
    about every STRIP_PITCH along it, which share the head's current as its contacts do."""
    dbu = layout.dbu
    bodies = region(layout, top, POLYRES)
    heads = region(layout, top, GATPOLY) - bodies
    cont = region(layout, top, CONT)
    probes = []
    for number, body in enumerate(bodies.each()):
        ends = list(heads.interacting(pya.Region(body)).each())
        box = body.bbox()
        width = min(box.width(), box.height())
        if len(ends) == 2:
            a, b = ends[0].bbox().center(), ends[1].bbox().center()
            width = box.height() if abs(a.x - b.x) >= abs(a.y - b.y) else box.width()
        for end, head in enumerate(ends):
            contacts = cont & pya.Region(head)
            if contacts.is_empty():
                continue
            points = [head_point(contacts, dbu)]
            if spread:
                row = sorted(polygon.bbox() for polygon in contacts.each())
                axis = 0 if contacts.bbox().width() >= contacts.bbox().height() else 1
                row.sort(key=lambda box: span(box, axis)[0])
                groups = [[row[0]]]
                for box in row[1:]:
                    if (span(box, axis)[1] - span(groups[-1][0], axis)[0]) * dbu > STRIP_PITCH:
                        groups.append([])
                    groups[-1].append(box)
                points = [center(group[len(group) // 2], dbu) for group in groups]
            for at in points:
                probes.append(dict(device=f"r{number}", kind="h", finger=end, at=at,
                                   cuts=contacts.count(), width=round(width * dbu, 4)))
    return probes


def head_point(contacts, dbu):
    """The centre of the head's contact nearest the middle of its row.

    The middle of a long row can fall between two contacts, where Magic left the
    probe out of the net.
    """
    middle = contacts.bbox().center()
    return center(min((polygon.bbox() for polygon in contacts.each()), key=lambda box: box.center().sq_distance(middle)), dbu)


def mos_probes(layout, top, outlines):
    """Probes on the source and drain contacts of each MOS channel, and one on a gate contact.

    Each channel is one device, as extraction gives one line a finger. A strip between two
    channels serves both, so its probes name both owners.
    """
    dbu = layout.dbu
    activ, poly, cont = (region(layout, top, spec) for spec in (ACTIV, GATPOLY, CONT))
    polyres, psd, thick = (region(layout, top, spec) for spec in (POLYRES, PSD, THICK_OXIDE))
    gates = (activ & poly).not_interacting(polyres)
    for outline, _ in outlines.values():
        gates = gates.not_inside(pya.Region(outline))
    strips = list((activ - poly).interacting(gates).each())
    strip_region = [pya.Region(strip) for strip in strips]
    probes, found, owners = [], [], defaultdict(list)
    for number, gate in enumerate(sorted(gates.each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y))):
        device = f"t{number}"
        inside = pya.Region(gate)
        x, y = center(gate.bbox(), dbu)
        model = ("sg13_hv_" if not thick.interacting(inside).is_empty() else "sg13_lv_") + \
                ("pmos" if not psd.interacting(inside).is_empty() else "nmos")
        sides = [k for k, strip in enumerate(strip_region) if not strip.interacting(inside).is_empty()]
        if len(sides) != 2:
            raise WiringError(f"the MOS gate at ({x:.3f}, {y:.3f}) touches {len(sides)} diffusion strips, expected 2")
        for side, strip in enumerate(sorted(sides, key=lambda k: (strips[k].bbox().center().x, strips[k].bbox().center().y))):
            owners[strip].append((device, f"x{side}", model))
        gate_poly = poly.interacting(inside)
        contacts = (cont & (gate_poly - activ))
        if contacts.is_empty():
            raise WiringError(f"the MOS gate at ({x:.3f}, {y:.3f}) has no contact")
        nearest = min(contacts.each(), key=lambda p: (p.bbox().center() - gate.bbox().center()).length())
        found.append(dict(device=device, model=model, gate=center(nearest.bbox(), dbu)))
    gate_probes = {}
    for item in found:
        key = item["gate"]
        if key not in gate_probes:
            gate_probes[key] = dict(device=item["device"], kind="g", finger=0, at=key, owners=[])
            probes.append(gate_probes[key])
        gate_probes[key]["owners"].append((item["device"], "g", item["model"]))
    for strip, hands in sorted(owners.items()):
        contacts = sorted((cont & strip_region[strip]).each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y))
        if not contacts:
            x, y = center(strips[strip].bbox(), dbu)
            raise WiringError(f"the MOS diffusion at ({x:.3f}, {y:.3f}) has no contact")
        # one probe about every STRIP_PITCH along the strip keeps Magic's run short
        axis = 1 if strips[strip].bbox().height() >= strips[strip].bbox().width() else 0
        contacts.sort(key=lambda p: span(p.bbox(), axis)[0])
        groups = [[contacts[0]]]
        for contact in contacts[1:]:
            if (span(contact.bbox(), axis)[1] - span(groups[-1][0].bbox(), axis)[0]) * dbu > STRIP_PITCH:
                groups.append([])
            groups[-1].append(contact)
        bounds = pya.Box()
        for contact in contacts:
            bounds += contact.bbox()
        for group in groups:
            probes.append(dict(device=hands[0][0], kind="x", finger=0, at=center(group[len(group) // 2].bbox(), dbu),
                               owners=hands, strip=strip, cuts=len(contacts), middle=center(bounds, dbu)))
    return probes


def tie_probes(layout, top, outlines):
    """The substrate tie contact nearest to each end of every HBT's row of fingers, within TIE_REACH."""
    dbu = layout.dbu
    ties = region(layout, top, ACTIV) & region(layout, top, PSD)
    for outline, _ in outlines.values():
        ties -= pya.Region(outline)
    contacts = [p.bbox().center() for p in (region(layout, top, CONT) & ties).each()]
    reach = TIE_REACH / dbu
    probes = []
    for device, (outline, axis) in outlines.items():
        ends = (outline.left, outline.right) if axis == 0 else (outline.bottom, outline.top)
        middle = outline.center().y if axis == 0 else outline.center().x
        for side, end in enumerate(ends):
            near = []
            for point in contacts:
                along_row, across = (point.x, point.y) if axis == 0 else (point.y, point.x)
                beyond = end - along_row if side == 0 else along_row - end
                if 0 < beyond <= reach and abs(across - middle) <= reach:
                    near.append((beyond + abs(across - middle), point.x, point.y))
            if near:
                _, x, y = min(near)
                probes.append(dict(device=device, kind="s", finger=side, at=(x * dbu, y * dbu)))
    return probes


def via_groups(cuts, lower, upper, gap, dbu):
    """Cuts within the gap of each other under one lower and one upper shape, each a list of boxes.

    The shapes keep apart the cuts of neighbouring wires, such as a transistor's gate and its strips.
    """
    groups = []
    for near in cuts.sized(round(gap / 2 / dbu)).merged().each():
        inside = cuts.interacting(pya.Region(near))
        for below in lower.interacting(inside).each():
            under = inside.interacting(pya.Region(below))
            for above in upper.interacting(under).each():
                boxes = [polygon.bbox() for polygon in under.interacting(pya.Region(above)).each()]
                if boxes:
                    groups.append(boxes)
    return groups


def via_arrays(layout, top):
    """Every array of cuts of each via level, with its cut count and the centre of its middle cut."""
    dbu = layout.dbu
    arrays = []
    for level, (spec, lower, upper, gap) in VIAS.items():
        cuts = region(layout, top, spec)
        lower_region, upper_region = region(layout, top, METALS[lower]), region(layout, top, METALS[upper])
        for inside in via_groups(cuts, lower_region, upper_region, gap, dbu):
            bounds = pya.Box()
            for box in inside:
                bounds += box
            middle = min(inside, key=lambda box: (box.center() - bounds.center()).length())
            arrays.append(dict(level=level, lower=lower, upper=upper, cuts=len(inside),
                               box=[bounds.left * dbu, bounds.bottom * dbu, bounds.right * dbu, bounds.top * dbu],
                               at=center(middle, dbu)))
    return arrays


def via_probes(arrays, others):
    """A probe on the lower and on the upper metal of each array, one a place and layer.

    Magic keeps one of two probes that touch, so none lands within two probes' widths of
    another on its layer; the one already there serves both.
    """
    probes = []
    taken = defaultdict(list)
    for probe in others:
        taken[probe.get("layer", "Metal1")].append(probe["at"])
    for number, array in enumerate(arrays):
        for side in ("lower", "upper"):
            layer = array[side]
            if any(math.dist(array["at"], at) < 2 * PROBE for at in taken[layer]):
                continue
            taken[layer].append(array["at"])
            probes.append(dict(device=f"v{number}", kind="l", finger=0, layer=layer, at=array["at"]))
    return probes


def mesh_probes(layout, top, others, pitch):
    """A probe about every pitch along the middle of each rectangle of every metal, away from the others.

    Magic's network has nodes only at probes and terminals, and between them a resistor that may
    stand for a whole bus with its branches, whose current is no single piece's. Probes along every
    piece keep the resistors short, so that each is the piece of metal that it is judged as.
    """
    dbu = layout.dbu
    taken = defaultdict(list)
    for probe in others:
        taken[probe.get("layer", "Metal1")].append(probe["at"])
    probes = []
    for layer, spec in METALS.items():
        near = defaultdict(list)
        for at in taken[layer]:
            near[int(at[0] // pitch), int(at[1] // pitch)].append(at)
        for box in region(layout, top, spec).decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
            box = box.bbox()
            length, width = (box.width(), box.height()) if box.width() >= box.height() else (box.height(), box.width())
            if width * dbu < 3 * PROBE:
                continue
            count = max(1, round((length - width) * dbu / pitch) + 1)
            for k in range(count):
                step = (length - width) * (k / (count - 1) if count > 1 else 0.5) + width / 2
                x, y = ((box.left + step, box.center().y) if box.width() >= box.height() else (box.center().x, box.bottom + step))
                at = (round(x * dbu, 4), round(y * dbu, 4))
                cell = int(at[0] // pitch), int(at[1] // pitch)
                if any(math.dist(at, other) < 2 * PROBE for i in (-1, 0, 1) for j in (-1, 0, 1)
                       for other in near.get((cell[0] + i, cell[1] + j), ())):
                    continue
                near[cell].append(at)
                probes.append(dict(device="m", kind="l", finger=0, layer=layer, at=at))
    return probes


def prepare(gds, work, vias=False, mesh=None):
    layout = pya.Layout()
    try:
        layout.read(str(gds))
    except Exception as error:
        raise WiringError(f"{gds}: can't read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WiringError(f"{gds}: {len(tops)} top cells, expected one")
    top = tops[0]
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (PIN, LABEL):
            labels += [(shape.text_string, info.layer, shape.text_dpos) for shape in top.shapes(index).each(pya.Shapes.STexts)]
    if not labels:
        raise WiringError(f"{gds}: no net labels in {top.name}")

    # Labels below the top cell and the pin and label layers are dropped, because
    # Magic would take the pins for metal and join every like-named label.
    top.flatten(True)
    for index in layout.layer_indexes():
        top.shapes(index).clear(pya.Shapes.STexts)
        if layout.get_info(index).datatype in (PIN, LABEL):
            top.shapes(index).clear()
    layout.cleanup()

    hbts, outlines = hbt_probes(layout, top)
    probes = hbts + head_probes(layout, top, bool(mesh)) + tie_probes(layout, top, outlines) + mos_probes(layout, top, outlines)
    arrays = via_arrays(layout, top) if vias else []
    probes += via_probes(arrays, probes)
    if mesh:
        probes += mesh_probes(layout, top, probes, mesh)

    # Each probe is a cell of its own holding a tiny square of metal with a port.
    # Magic's extresist ends a net's network at every subcell connection, while it
    # leaves an npn13G2's base and collector on the net's first node and its emitter open.
    half = PROBE / 2
    for number, probe in enumerate(probes):
        probe["name"] = f"wp{number}"
        layer, datatype = METALS[probe.get("layer", "Metal1")]
        cell = layout.create_cell(probe["name"])
        cell.shapes(layout.layer(layer, datatype)).insert(pya.DBox(-half, -half, half, half))
        cell.shapes(layout.layer(layer, LABEL)).insert(pya.DText("p", 0, 0))
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(*probe["at"])))
    for text, layer, position in labels:
        top.shapes(layout.layer(layer, LABEL)).insert(pya.DText(text, position.x, position.y))
    top.name = "flat"
    work.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(work / "flat.gds"), options)
    (work / "probes.json").write_text(json.dumps(probes, indent=1) + "\n")
    (work / "vias.json").write_text(json.dumps(arrays, indent=1) + "\n")
    cells = [dict(device=device, box=[outline.left * layout.dbu, outline.bottom * layout.dbu,
                                      outline.right * layout.dbu, outline.top * layout.dbu])
             for device, (outline, _) in outlines.items()]
    (work / "hbts.json").write_text(json.dumps(cells, indent=1) + "\n")


def run_magic(work):
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.exists():
        raise WiringError(f"no Magic setup at {rcfile}; PDK_ROOT must point at the kit")
    if not shutil.which("magic"):
        raise WiringError("magic is not on PATH")
    (work / "extract.tcl").write_text(MAGIC_SCRIPT)
    for name in ("flat.ext", "flat.res.ext", "flat.spice"):
        (work / name).unlink(missing_ok=True)
    log = work / "magic.log"
    # Magic's extresist splits a net differently from run to run (about 2% on gnd here)
    # unless address randomisation is off, so it runs under setarch -R where there is one.
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"]
    if shutil.which("setarch"):
        command = ["setarch", platform.machine(), "-R", *command]
    try:
        done = subprocess.run(command, cwd=work,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=MAGIC_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise WiringError(f"Magic took over {MAGIC_MINUTES} minutes; see {log}") from None
    log.write_text(done.stdout)
    if done.returncode != 0 or "WIRING DONE" not in done.stdout:
        raise WiringError(f"Magic failed (exit {done.returncode}); see {log}")
    for name in ("flat.ext", "flat.res.ext"):
        if not (work / name).exists():
            raise WiringError(f"Magic wrote no {name}; see {log}")


# ----------------------------------------------------------------------------
# Magic's files
# ----------------------------------------------------------------------------

class Joined:
    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[a] = b

    def lead(self, name):
        """Make name the one that its group is known by."""
        root = self.find(name)
        self.parent[root] = name
        self.parent[name] = name


def words(path, number, line):
    try:
        return shlex.split(line)
    except ValueError:
        raise WiringError(f"{path}:{number}: can't parse: {line.strip()[:80]}") from None


def read_ext(path):
    nets, ports = Joined(), []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = words(path, number, line)
        if not fields:
            continue
        if fields[0] == "merge":
            if len(fields) < 3:
                raise WiringError(f"{path}:{number}: can't parse: {line.strip()[:80]}")
            nets.join(fields[1], fields[2])
        elif fields[0] == "port":
            if len(fields) < 8:
                raise WiringError(f"{path}:{number}: can't parse: {line.strip()[:80]}")
            ports.append(fields[1])
    for port in ports:
        nets.lead(port)
    return nets, ports


def read_res_ext(path):
    resistors, places, devices = [], {}, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = words(path, number, line)
        try:
            if not fields or fields[0] in ("scale", "killnode"):
                continue
            if fields[0] == "resist" and len(fields) == 4:
                resistors.append((fields[1], fields[2], float(fields[3])))
            elif fields[0] == "rnode" and len(fields) == 7:
                places[fields[1]] = (int(fields[4]), int(fields[5]))
            elif fields[0] == "device" and len(fields) >= 12:
                devices.append(fields)
            else:
                raise ValueError
        except ValueError:
            raise WiringError(f"{path}:{number}: can't parse: {line.strip()[:80]}") from None
    if not resistors:
        raise WiringError(f"{path}: Magic wrote no resistor")
    return resistors, places, devices


def magic_unit(work):
    match = re.search(r"^UNIT (\S+)", (work / "magic.log").read_text(errors="replace"), re.M)
    if not match:
        raise WiringError(f"{work / 'magic.log'}: no UNIT line")
    return float(match[1])


class Extraction:
    """Magic's resistor network of every net, with the device terminals on each."""

    def __init__(self, work):
        for name in ("probes.json", "flat.ext", "flat.res.ext", "magic.log"):
            if not (work / name).exists():
                raise WiringError(f"{work / name} is missing")
        try:
            self.probes = {probe["name"]: probe for probe in json.loads((work / "probes.json").read_text())}
        except (ValueError, KeyError, TypeError):
            raise WiringError(f"{work / 'probes.json'}: can't parse") from None
        self.nets, self.ports = read_ext(work / "flat.ext")
        self.resistors, self.places, devices = read_res_ext(work / "flat.res.ext")
        self.unit = magic_unit(work)
        self.by_net = {}
        self.devices = {}  # name: model, nodes and net of each terminal
        for probe in self.probes.values():
            if probe["kind"] == "l":
                continue
            node = f"{probe['name']}_0/p"
            if "owners" in probe:
                for device, kind, model in probe["owners"]:
                    self.add(device, kind, node, model)
                continue
            self.add(probe["device"], probe["kind"] + (str(probe["finger"]) if probe["kind"] in "hs" else ""), node,
                     "rppd" if probe["kind"] == "h" else "npn13g2")
        for number, fields in enumerate(devices):
            if fields[2] == "cap_cmim":
                self.add(f"m{number}", "top", fields[8], "cap_cmim")
                self.add(f"m{number}", "bottom", fields[11], "cap_cmim")
        for device in self.devices.values():
            for kind, nodes in device["terminals"].items():
                nets = {self.net(node) for node in nodes}
                if len(nets) != 1:
                    raise WiringError(f"the {KINDS[kind.rstrip('01')]} of one device lies on {len(nets)} nets: {sorted(nets)}")
                device["nets"][kind] = nets.pop()

    def add(self, device, kind, node, model):
        entry = self.devices.setdefault(device, {"model": model, "terminals": {}, "nets": {}})
        entry["terminals"].setdefault(kind, []).append(node)

    def net(self, node):
        base = re.sub(r"\.[nt]\d+$", "", node)
        # Magic drops the # of an unlabelled net's name in its resistor nodes
        if base not in self.nets.parent and base + "#" in self.nets.parent:
            base += "#"
        return self.nets.find(base)

    def place(self, device, kind):
        entry = self.devices[device]
        if entry["model"] == "cap_cmim":
            x, y = self.places.get(entry["terminals"][kind][0], (0, 0))
            return x * self.unit, y * self.unit
        points = [self.probes[node.split("_0/")[0]]["at"] for node in entry["terminals"][kind]]
        return tuple(sum(axis) / len(points) for axis in zip(*points))

    def network(self, net, port, terminals):
        """Resistance matrix of the terminals, each a list of nodes joined, seen from the port node."""
        return np.linalg.inv(self.conductances(net, port, terminals)[1:, 1:])

    def conductances(self, net, port, terminals):
        """Conductance matrix of the port and the terminals, each terminal a list of nodes joined."""
        if not self.by_net:
            for a, b, ohms in self.resistors:
                self.by_net.setdefault(self.net(a), []).append((a, b, ohms))
        resistors = self.by_net.get(net, [])
        nodes = {node for a, b, _ in resistors for node in (a, b)}
        if port not in nodes:
            raise WiringError(f"net {net}: its label {port} is not in Magic's network")
        joined = {}
        for number, group in enumerate(terminals):
            present = [node for node in group if node in nodes]
            if not present:
                raise WiringError(f"net {net}: terminal {number} ({group[0]}) is not in Magic's network")
            for node in present:
                joined[node] = number

        links = defaultdict(dict)
        for a, b, ohms in resistors:
            a, b = joined.get(a, a), joined.get(b, b)
            if a != b:
                siemens = 1.0 / max(ohms, 1e-6)
                links[a][b] = links[b][a] = links[a].get(b, 0.0) + siemens

        # only the piece that holds the label
        reached, queue = {port}, [port]
        while queue:
            for other in links[queue.pop()]:
                if other not in reached:
                    reached.add(other)
                    queue.append(other)
        if missing := [number for number in range(len(terminals)) if number not in reached]:
            raise WiringError(f"net {net}: terminal {missing[0]} ({terminals[missing[0]][0]}) is not joined to {port} in Magic's network")
        links = {node: {other: siemens for other, siemens in around.items() if other in reached}
                 for node, around in links.items() if node in reached}
        eliminate(links, {port, *range(len(terminals))})

        order = [port, *range(len(terminals))] + sorted((node for node in links if not isinstance(node, int) and node != port), key=str)
        index = {node: i for i, node in enumerate(order)}
        laplacian = np.zeros((len(order), len(order)))
        for node, around in links.items():
            for other, siemens in around.items():
                laplacian[index[node], index[other]] -= siemens
                laplacian[index[node], index[node]] += siemens
        kept = len(terminals) + 1
        inner = laplacian[kept:, kept:]
        if not len(inner):
            return laplacian
        return laplacian[:kept, :kept] - laplacian[:kept, kept:] @ np.linalg.solve(inner, laplacian[kept:, :kept])


def eliminate(links, kept, most=40):
    """Remove the nodes not kept, fewest links first, each star replaced by the equal mesh."""
    queue = [(len(around), str(node), node) for node, around in links.items() if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, _, node = heapq.heappop(queue)
        if node not in links or len(links[node]) != degree:
            continue
        if degree > most:
            break
        around = links.pop(node)
        total = sum(around.values())
        for other in around:
            del links[other][node]
        for a, b in itertools.combinations(around, 2):
            siemens = around[a] * around[b] / total
            links[a][b] = links[b][a] = links[a].get(b, 0.0) + siemens
        for other in around:
            if other not in kept:
                heapq.heappush(queue, (len(links[other]), str(other), other))


# ----------------------------------------------------------------------------
# what is measured
# ----------------------------------------------------------------------------

def terminals_on(extraction, net):
    """(device, kind) of every device terminal on the net; the transistors' alone where it has any."""
    found = [(device, kind) for device, entry in sorted(extraction.devices.items())
             for kind, on in entry["nets"].items() if on == net and kind[0] != "s"]
    transistors = [item for item in found if extraction.devices[item[0]]["model"] == "npn13g2"]
    return found, transistors or found


def describe(extraction, device, kind):
    model = extraction.devices[device]["model"]
    x, y = extraction.place(device, kind)
    name = {"npn13g2": "HBT", "rppd": "rppd", "cap_cmim": "MIM"}.get(model, model)
    return f"{name} {KINDS[kind.rstrip('01')]} ({x:.2f}, {y:.2f})"


def figures(matrix):
    ohms = np.diag(matrix)
    # the one resistor that dissipates as much when the current divides equally
    lumped = matrix.sum() / len(ohms) ** 2
    return ohms, lumped


def returns(extraction):
    """{name: [(device, [kinds on gnd])]} of the ground returns, in the order of RETURNS."""
    found = {}
    q1 = [device for device, entry in extraction.devices.items() if entry["model"] == "npn13g2"
          and entry["nets"].get("b") == INPUT_BASE and entry["nets"].get("e") == INPUT_EMITTER]
    if not q1:
        raise WiringError(f"no HBT has its base on {INPUT_BASE} and its emitter on {INPUT_EMITTER}")
    for name, model, others in RETURNS:
        if model == "ties":
            found[name] = [(device, [kind for kind, net in extraction.devices[device]["nets"].items() if net == GROUND])
                           for device in q1 if device in extraction.devices]
            found[name] = [(device, kinds) for device, kinds in found[name] if kinds]
            if not found[name]:
                raise WiringError(f"{name}: no substrate tie found beside the input HBT")
            continue
        if others == REPLICA:
            others = replica_emitters(extraction)
        elif missing := [other for other in others if other not in extraction.ports]:
            raise WiringError(f"{name}: the net {missing[0]} has no label")
        hits = []
        for device, entry in sorted(extraction.devices.items()):
            nets = entry["nets"]
            if entry["model"] == model and any(sorted(nets.values()) == sorted([other, GROUND]) for other in others):
                hits.append((device, [kind for kind, net in nets.items() if net == GROUND]))
        if not hits:
            raise WiringError(f"{name}: no {model} between {' or '.join(others)} and {GROUND}")
        found[name] = hits

    # any other resistor or capacitor to gnd, named by its other net
    claimed = {device for hits in found.values() for device, _ in hits}
    for device, entry in sorted(extraction.devices.items(), key=lambda item: (item[0][0], int(item[0][1:]))):
        nets = entry["nets"]
        if device in claimed or entry["model"] not in ("rppd", "cap_cmim") or GROUND not in nets.values():
            continue
        others = sorted(net for net in nets.values() if net != GROUND) or [GROUND]
        found.setdefault(f"{entry['model']}_to_{others[0]}", []).append(
            (device, [kind for kind, net in nets.items() if net == GROUND]))
    return found


def replica_emitters(extraction):
    """The emitter nets of the HBTs whose collectors are on the replica's collector net.

    By structure rather than by label, since one emitter net with one resistor may become one
    net and one resistor for each replica device.
    """
    if REPLICA_COLLECTOR not in extraction.ports:
        raise WiringError(f"the net {REPLICA_COLLECTOR} has no label")
    nets = sorted({entry["nets"]["e"] for entry in extraction.devices.values()
                   if entry["model"] == "npn13g2" and entry["nets"].get("c") == REPLICA_COLLECTOR and "e" in entry["nets"]})
    if not nets:
        raise WiringError(f"no HBT has its collector on {REPLICA_COLLECTOR}")
    return nets


def measure(extraction, nets, with_returns):
    rows, details = [], []
    for net in nets:
        if net not in extraction.ports:
            raise WiringError(f"the net {net} has no label")
        every, chosen = terminals_on(extraction, net)
        if not chosen:
            raise WiringError(f"the net {net} reaches no device terminal")
        groups = [extraction.devices[device]["terminals"][kind] for device, kind in every]
        matrix = extraction.network(net, net, groups)
        ohms_every = np.diag(matrix)
        picked = [every.index(item) for item in chosen]
        ohms, lumped = figures(matrix[np.ix_(picked, picked)])
        worst = int(np.argmax(ohms))
        rows.append((net, len(chosen), ohms[worst], ohms.mean(), lumped, describe(extraction, *chosen[worst])))
        details += [(net, describe(extraction, *item), value) for item, value in zip(every, ohms_every)]

    for name, hits in (returns(extraction) if with_returns else {}).items():
        groups = [[node for kind in kinds for node in extraction.devices[device]["terminals"][kind]] for device, kinds in hits]
        matrix = extraction.network(GROUND, GROUND, groups)
        ohms, lumped = figures(matrix)
        worst = int(np.argmax(ohms))
        device, kinds = hits[worst]
        rows.append((f"{GROUND}:{name}", len(hits), ohms[worst], ohms.mean(), lumped, describe(extraction, device, kinds[0])))
        details += [(f"{GROUND}:{name}", describe(extraction, device, kinds[0]), value) for (device, kinds), value in zip(hits, ohms)]
    return rows, details


# ----------------------------------------------------------------------------
# netlist with the resistor networks
# ----------------------------------------------------------------------------

# each model's terminals and their places on its netlist line; the two ends of an rppd, and the
# source and drain of a MOS, are told apart by their nets
MODELS = {"npn13g2": {"c": 0, "b": 1, "e": 2}, "rppd": {"h0": None, "h1": None}, "cap_cmim": {"top": 0, "bottom": 1},
          **{model: {"x0": None, "x1": None, "g": 1} for model in MOS}}
EITHER = {"rppd": (0, 1), **{model: (0, 2) for model in MOS}}


def device_key(model, nets):
    """The nets that find a netlist line, from the line's nets in order."""
    if model in MOS:
        return tuple(sorted((nets[0], nets[2]))) + (nets[1],)
    return tuple(sorted(nets[:2])) if model == "rppd" else tuple(nets[: len(MODELS[model])])


def drawn_key(model, nets):
    """The same key from a drawn device's {terminal: net}."""
    if model in MOS:
        return tuple(sorted((nets["x0"], nets["x1"]))) + (nets["g"],)
    if model == "rppd":
        return tuple(sorted((nets["h0"], nets["h1"])))
    return tuple(nets[kind] for kind in MODELS[model])


def line_position(model, kind, fields, net):
    """Place on the line's node list of a drawn terminal."""
    position = MODELS[model][kind]
    if position is None:
        position = next((i for i in EITHER[model] if fields[1 + i] == net), EITHER[model][0])
    return position


def read_netlist(path, cell=None):
    if not path.exists():
        raise WiringError(f"{path}: no such file")
    lines = []
    text = path.read_text().splitlines()
    if cell is not None:
        starts = [k for k, line in enumerate(text) if line.lower().split()[:2] == [".subckt", cell.lower()]]
        if len(starts) != 1:
            raise WiringError(f"{path}: {len(starts)} subcircuits named {cell}")
        end = next((k for k in range(starts[0], len(text)) if text[k].lower().startswith(".ends")), None)
        if end is None:
            raise WiringError(f"{path}: {cell} has no .ends")
        text = text[starts[0]:end + 1]
    for line in text:
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"{path}: can't parse: {line[:80]}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise WiringError(f"{path}: no .subckt")
    return lines


def split_nets(extraction, nets, returns_found):
    """{net: [(device, kind)]}: the terminals that get nodes of their own.

    The ties are only reported, and each HBT's substrate terminal stays on gnd.
    """
    split = {}
    for net in nets:
        split[net] = terminals_on(extraction, net)[0]
    ties = {name for name, model, _ in RETURNS if model == "ties"}
    split[GROUND] = [(device, kind) for name, hits in returns_found.items() if name not in ties
                     for device, kinds in hits for kind in kinds]
    return split


def fingers(extraction, device):
    return len(extraction.devices[device]["terminals"].get("e", [])) or 1


def arrangements(model, nets):
    """Each order of a drawn device's nets in which a netlist line may list them."""
    if model in EITHER:
        ends = [kind for kind in MODELS[model] if MODELS[model][kind] is None]
        rest = tuple(nets[kind] for kind in MODELS[model] if MODELS[model][kind] is not None)
        return {(nets[ends[0]], nets[ends[1]]) + rest, (nets[ends[1]], nets[ends[0]]) + rest}
    return {tuple(nets[kind] for kind in MODELS[model])}


def line_order(model, fields):
    """A line's nets in the order of arrangements()."""
    if model in MOS:
        return (fields[0], fields[2], fields[1])
    return tuple(fields[: len(MODELS[model])])


def match_nets(extraction, devices, lines, source):
    """{drawn net: netlist net}. Labelled nets keep their names; each unlabelled one takes the
    netlist's net that every device on it allows, found by narrowing until nothing changes."""
    orders = defaultdict(list)
    for fields in lines:
        models = [k for k, field in enumerate(fields) if field.lower() in MODELS]
        if models:
            model = fields[models[0]].lower()
            orders[model].append(line_order(model, fields[1:models[0]]))
    known = {net for order in orders.values() for nets in order for net in nets}
    drawn = {net for device in devices for net in extraction.devices[device]["nets"].values()}
    rename = {net: net for net in drawn if net in known}
    open_nets = {net: None for net in drawn if net not in known}
    changed = True
    while open_nets and changed:
        changed = False
        taken = set(rename.values())
        for device in devices:
            entry = extraction.devices[device]
            if not any(net in open_nets for net in entry["nets"].values()):
                continue
            allowed = defaultdict(set)
            for drawn_order in arrangements(entry["model"], entry["nets"]):
                for line in orders[entry["model"]]:
                    pairs = list(zip(drawn_order, line))
                    if all(rename[a] == b if a in rename else b not in taken and (open_nets[a] is None or b in open_nets[a])
                           for a, b in pairs):
                        for a, b in pairs:
                            if a in open_nets:
                                allowed[a].add(b)
            for net in {net for net in entry["nets"].values() if net in open_nets}:
                narrowed = allowed[net] if open_nets[net] is None else open_nets[net] & allowed[net]
                if not narrowed:
                    raise WiringError(f"{source}: no net fits {net}, which the {describe(extraction, device, next(iter(entry['terminals'])))} reaches")
                if narrowed != open_nets[net]:
                    open_nets[net] = narrowed
                    changed = True
                if len(narrowed) == 1:
                    rename[net] = next(iter(narrowed))
                    del open_nets[net]
                    taken.add(rename[net])
                    changed = True
    if open_nets:
        net, candidates = sorted(open_nets.items())[0]
        raise WiringError(f"{source}: {len(open_nets)} unlabelled nets fit more than one net, {net} among {sorted(candidates)}")
    return rename


def place_devices(extraction, devices, rows, source, rename=None):
    """{device: line number}: each drawn device onto the netlist's line with the same nets.

    Like lines are alike. Where extraction merged parallel HBTs into one line with nx, the
    drawn devices all go onto that line, and their terminals are then joined.
    """
    drawn = {}
    for device in sorted(devices, key=lambda name: (name[0], int(name[1:]))):
        entry = extraction.devices[device]
        kinds = MODELS[entry["model"]]
        if lacking := [kind for kind in kinds if kind not in entry["nets"]]:
            raise WiringError(f"the {entry['model']} at {describe(extraction, device, next(iter(entry['terminals'])))} has no {KINDS[lacking[0].rstrip('01')]}")
        nets = {kind: (rename or {}).get(net, net) for kind, net in entry["nets"].items()}
        drawn.setdefault((entry["model"], drawn_key(entry["model"], nets)), []).append(device)
    placed = {}
    for key, group in drawn.items():
        found = rows.get(key, [])
        where = describe(extraction, group[0], next(iter(extraction.devices[group[0]]["terminals"])))
        if len(found) == len(group):
            placed.update(zip(group, (number for number, _ in found)))
            continue
        merged = sum(fingers(extraction, device) for device in group)
        if key[0] == "npn13g2" and len(found) == 1 and found[0][1] == merged:
            placed.update((device, found[0][0]) for device in group)
            continue
        if not found:
            raise WiringError(f"{source}: no {key[0]} line on {' '.join(key[1])} for the device at {where}")
        raise WiringError(f"{source}: {len(found)} {key[0]} lines on {' '.join(key[1])} for {len(group)} drawn devices like the one at {where}")
    return placed


def write_netlist(extraction, nets, with_returns, source, target):
    lines = read_netlist(source)
    split = split_nets(extraction, nets, returns(extraction) if with_returns else {})
    wanted = {device for terminals in split.values() for device, _ in terminals}

    # the netlist's lines of each kind of device, by the nets on their terminals, with nx
    rows = {}
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        models = [k for k, field in enumerate(fields) if field.lower() in MODELS]
        if not models:
            continue
        model = fields[models[0]].lower()
        nx = next((int(float(field.split("=")[1])) for field in fields if field.lower().startswith("nx=")), 1)
        rows.setdefault((model, device_key(model, fields[1:models[0]])), []).append((number, nx))
    placed = place_devices(extraction, wanted, rows, source)

    fields = {number: lines[number].split() for number in placed.values()}
    extra = []
    for net, terminals in split.items():
        if not terminals:
            continue
        # terminals of merged devices share a node
        joined = {}
        for device, kind in terminals:
            joined.setdefault((placed[device], kind), []).extend(extraction.devices[device]["terminals"][kind])
        siemens = extraction.conductances(net, net, list(joined.values()))
        nodes = [net] + [f"{net}__w{k}" for k in range(len(joined))]
        for k, (number, kind) in enumerate(joined):
            row = fields[number]
            device = next(device for device, number_of in placed.items() if number_of == number)
            position = line_position(extraction.devices[device]["model"], kind, row, net)
            if row[1 + position] != net:
                raise WiringError(f"{source}: {row[0]} has {row[1 + position]} where the layout has {net}")
            row[1 + position] = nodes[k + 1]
        for i, j in itertools.combinations(range(len(nodes)), 2):
            if -siemens[i, j] > 1e-12:
                extra.append(f"Rwire{len(extra)} {nodes[i]} {nodes[j]} {1 / -siemens[i, j]:.6g}")
    for number, row in fields.items():
        lines[number] = " ".join(row)

    end = max(k for k, line in enumerate(lines) if line.lower().startswith(".ends"))
    header = f"* {source.name} with the wiring resistance of {', '.join(net for net, found in split.items() if found)}, written by layout/wiring.py"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([header, *lines[:end], *extra, *lines[end:]]) + "\n")
    return len(extra)


# ----------------------------------------------------------------------------
# conductors of every net, for the current-density check
# ----------------------------------------------------------------------------

GRID = 10.0
STEP = 0.2
SHORT = 0.5
MOST_SAMPLES = 200


def runs(polygon, axis):
    """(x1, y1, x2, y2, width) of the polygon's runs along the axis (0 for x), each band between vertices apart."""
    edges = [(edge.p1, edge.p2) for edge in polygon.each_edge()]
    flip = (lambda p: (p.x, p.y)) if axis == 0 else (lambda p: (p.y, p.x))
    edges = [(flip(a), flip(b)) for a, b in edges]
    levels = sorted({point[1] for edge in edges for point in edge})
    found = []
    for low, high in zip(levels, levels[1:]):
        middle = (low + high) / 2
        crossings = sorted(a[0] + (b[0] - a[0]) * (middle - a[1]) / (b[1] - a[1])
                           for a, b in edges if min(a[1], b[1]) < middle < max(a[1], b[1]))
        for start, end in zip(crossings[::2], crossings[1::2]):
            found.append((start, low, end, high, end - start) if axis == 0 else (low, start, high, end, end - start))
    return found


class Widths:
    """Narrowest width of each metal's shape at a point: the shorter of its runs along x and along y there."""

    def __init__(self, layout, top):
        dbu = layout.dbu
        self.index = {}
        for layer, spec in METALS.items():
            grid = defaultdict(list)
            for number, polygon in enumerate(region(layout, top, spec).each()):
                for axis in (0, 1):
                    for x1, y1, x2, y2, width in runs(polygon, axis):
                        piece = (x1 * dbu, y1 * dbu, x2 * dbu, y2 * dbu, width * dbu, axis, number)
                        for i in range(int(piece[0] // GRID), int(piece[2] // GRID) + 1):
                            for j in range(int(piece[1] // GRID), int(piece[3] // GRID) + 1):
                                grid[i, j].append(piece)
            self.index[layer] = grid

    def extents(self, layer, x, y, shapes=None):
        """([run along x, run along y], shape) of the layer at the point, or None off the layer."""
        best = [0.0, 0.0]
        shape = None
        for x1, y1, x2, y2, width, axis, number in self.index[layer].get((int(x // GRID), int(y // GRID)), ()):
            if x1 <= x <= x2 and y1 <= y <= y2 and (shapes is None or number in shapes):
                # on a boundary between runs the metal goes on, so the longer run counts
                best[axis] = max(best[axis], width)
                shape = number
        if not best[0] or not best[1]:
            return None
        return best, shape

    def at(self, layer, x, y, shapes=None):
        """(width, shape) of the layer at the point, or None off the layer."""
        found = self.extents(layer, x, y, shapes)
        return None if found is None else (min(found[0]), found[1])

    def section(self, layer, x, y, axis, shapes=None):
        """(width, shape) of the layer's cross-section at the point for a current along the axis
        (1 for x, as in across), or None off the layer."""
        found = self.extents(layer, x, y, shapes)
        return None if found is None else (found[0][axis], found[1])

    def across(self, layer, x, y, axis, shapes, reach=2.0):
        """Width of the layer's nearest cross-section through the point, for a point beside the metal
        on a straight line between two nodes; axis 1 for a line along x. None if none is within reach."""
        along, aside = (x, y) if axis == 1 else (y, x)
        best = None
        for i in range(int(x // GRID) - 1, int(x // GRID) + 2):
            for j in range(int(y // GRID) - 1, int(y // GRID) + 2):
                for x1, y1, x2, y2, width, run_axis, number in self.index[layer].get((i, j), ()):
                    if run_axis != axis or number not in shapes:
                        continue
                    low, high, side_low, side_high = (x1, x2, y1, y2) if axis == 1 else (y1, y2, x1, x2)
                    if low <= along <= high:
                        distance = max(side_low - aside, aside - side_high, 0.0)
                        if distance <= reach and (best is None or distance < best[0]):
                            best = (distance, width)
        return None if best is None else (best[1], None)

    def layers(self, x, y):
        return {layer: found[1] for layer in METALS if (found := self.at(layer, x, y))}


class Silicon:
    """What lies under a piece that is off every metal: diffusion, poly, or the bare substrate."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.regions = [("rppd body", region(layout, top, POLYRES)), ("poly", region(layout, top, GATPOLY)),
                        ("diffusion", region(layout, top, ACTIV))]

    def at(self, x1, y1, x2, y2):
        found = []
        for x, y in ((x1, y1), (x2, y2)):
            point = pya.Box(round(x / self.dbu) - 1, round(y / self.dbu) - 1, round(x / self.dbu) + 1, round(y / self.dbu) + 1)
            found.append(next((name for name, shapes in self.regions if not shapes.interacting(pya.Region(point)).is_empty()),
                              "substrate"))
        return " to ".join(sorted(set(found)))


def kit_bar(extraction, hbts, net, at):
    """Words for a piece of Metal1 inside an npn13G2 cell, which the kit's cell draws."""
    x, y = at
    for cell in hbts:
        x1, y1, x2, y2 = cell["box"]
        if x1 <= x <= x2 and y1 <= y <= y2:
            entry = extraction.devices.get(cell["device"], {"nets": {}})
            kind = next((KINDS[kind] for kind in "cbe" if entry["nets"].get(kind) == net), "Metal1")
            return f"npn13G2 {kind} bar of the device at ({(x1 + x2) / 2:.2f}, {(y1 + y2) / 2:.2f})"
    return None


def piece(widths, start, end, start_layers, end_layers):
    """(layer, narrowest width, where) of the metal between two nodes, the narrower layer where it is ambiguous.

    The width at a point is the metal's cross-section across the line's direction, the current's;
    on a line shorter than SHORT, whose direction says little, it is the narrower of both.
    """
    both = {layer: {start_layers[layer], end_layers[layer]} for layer in start_layers.keys() & end_layers.keys()}
    candidates = both or {layer: {shape} for layer, shape in {**start_layers, **end_layers}.items()}
    length = math.dist(start, end)
    count = min(MOST_SAMPLES, max(2, int(length / STEP) + 1))
    points = [(start[0] + (end[0] - start[0]) * k / (count - 1), start[1] + (end[1] - start[1]) * k / (count - 1))
              for k in range(count)]
    # where the straight line leaves the metal, as past a neck, the metal's cross-section there counts
    axis = 1 if abs(end[0] - start[0]) >= abs(end[1] - start[1]) else 0
    narrowest = None
    each = {}
    for layer, shapes in candidates.items():
        on = [(x, y, widths.at(layer, x, y, shapes) if length < SHORT else widths.section(layer, x, y, axis, shapes))
              for x, y in points]
        if not any(found for _, _, found in on):
            continue
        for x, y, found in on:
            found = found or widths.across(layer, x, y, axis, shapes)
            if found and (layer not in each or found[0] < each[layer][1]):
                each[layer] = (layer, found[0], (round(x, 3), round(y, 3)))
    if each:
        narrowest = min(each.values(), key=lambda item: item[1])
        # ends that both lie on several metals: those metals side by side, each with its share
        narrowest += ([(layer, round(width, 4)) for layer, width, _ in each.values()] if len(both) > 1 and len(each) > 1 else [],)
    return narrowest


def conductors(extraction, work, lines=None, cell=None):
    """Every net's resistor network with each resistor's conductor, and the devices' terminals.

    A resistor between two nodes inside one via array (or a stack of arrays at one place) belongs
    to that array; the array is judged by the current through its place. Any other resistor is
    a piece of metal on the layer that both its ends lie on (the probes say which), judged at the
    narrowest width along the line between its ends; where the ends share no layer or several,
    the narrowest of their layers counts. A resistor with both ends off every metal is a piece of
    silicon. Conductors carry the netlist's name of their net, the networks Magic's.
    """
    layout = pya.Layout()
    layout.read(str(work / "flat.gds"))
    top = layout.top_cell()
    widths = Widths(layout, top)
    silicon = Silicon(layout, top)
    try:
        hbts = json.loads((work / "hbts.json").read_text())
    except (OSError, ValueError):
        raise WiringError(f"{work / 'hbts.json'}: missing or can't parse") from None
    try:
        arrays = json.loads((work / "vias.json").read_text())
    except (OSError, ValueError):
        raise WiringError(f"{work / 'vias.json'}: missing or can't parse") from None
    if not arrays:
        raise WiringError(f"{work}: extracted without via probes (--vias)")

    # where each node is, and on which layers
    unit = extraction.unit
    places = {node: (x * unit, y * unit) for node, (x, y) in extraction.places.items()}
    layers = {}
    for probe in extraction.probes.values():
        node = f"{probe['name']}_0/p"
        places[node] = tuple(probe["at"])
        if "layer" in probe:
            found = widths.at(probe["layer"], *probe["at"])
            layers[node] = {probe["layer"]: found[1]} if found else {}

    # via arrays that share a node are one stack
    margin = 0.01
    stacks = Joined()
    inside = defaultdict(list)
    for number, array in enumerate(arrays):
        stacks.find(number)
    grid = defaultdict(list)
    for number, array in enumerate(arrays):
        x1, y1, x2, y2 = array["box"]
        for i in range(int(x1 // GRID), int(x2 // GRID) + 1):
            for j in range(int(y1 // GRID), int(y2 // GRID) + 1):
                grid[i, j].append(number)
    for node, (x, y) in places.items():
        hits = [number for number in grid.get((int(x // GRID), int(y // GRID)), ())
                if arrays[number]["box"][0] - margin <= x <= arrays[number]["box"][2] + margin
                and arrays[number]["box"][1] - margin <= y <= arrays[number]["box"][3] + margin]
        for number in hits[1:]:
            stacks.join(hits[0], number)
        if hits:
            inside[node] = hits
    stack_of = {node: stacks.find(hits[0]) for node, hits in inside.items()}
    # a node inside a stack lies on every metal of the stack there, joined by its vias
    metals_of = defaultdict(set)
    for number, array in enumerate(arrays):
        metals_of[stacks.find(number)] |= {array["lower"], array["upper"]}
    for node, stack in stack_of.items():
        joined = {layer: shape for layer, shape in widths.layers(*places[node]).items() if layer in metals_of[stack]}
        if joined:
            layers[node] = joined

    found, kinds, nets = [], {}, {}
    for a, b, ohms in extraction.resistors:
        net = extraction.net(a)
        if a not in places or b not in places:
            raise WiringError(f"net {net}: Magic gave no place for {a if a not in places else b}")
        if a in stack_of and stack_of.get(b) == stack_of[a]:
            key = ("stack", stack_of[a])
            if key not in kinds:
                members = sorted({number for number, array in enumerate(arrays) if stacks.find(number) == stack_of[a]})
                kinds[key] = len(found)
                x, y = arrays[members[0]]["at"]
                levels = [dict(layer=arrays[number]["level"], cuts=arrays[number]["cuts"]) for number in members]
                metals = []
                for number in members:
                    for side in ("lower", "upper"):
                        width = widths.at(arrays[number][side], x, y)
                        metals.append(dict(layer=arrays[number][side], width=round(width[0], 4) if width else 0.0))
                found.append(dict(kind="vias", net=net, at=[round(x, 3), round(y, 3)], levels=levels, metals=metals,
                                  nodes=sorted(node for node, stack in stack_of.items() if stack == stack_of[a])))
            conductor = kinds[key]
        else:
            for node in (a, b):
                if node not in layers:
                    layers[node] = widths.layers(*places[node])
            metal = piece(widths, places[a], places[b], layers[a], layers[b])
            conductor = len(found)
            if metal is None:
                # Both ends lie off every metal: Magic's substrate between ties and a device's
                # substrate terminal, or a path through diffusion or poly between contacts.
                middle = [round((places[a][i] + places[b][i]) / 2, 3) for i in (0, 1)]
                found.append(dict(kind="silicon", net=net, what=silicon.at(*places[a], *places[b]), at=middle))
            else:
                item = dict(kind="metal", net=net, layer=metal[0], width=round(metal[1], 4), at=list(metal[2]))
                if metal[3]:
                    item["parallel"] = [dict(layer=layer, width=width) for layer, width in metal[3]]
                if not (layers[a].keys() & layers[b].keys()) and len(layers[a].keys() | layers[b].keys()) > 1:
                    item["ambiguous"] = True
                if metal[0] == "Metal1" and (bar := kit_bar(extraction, hbts, net, metal[2])):
                    item["cell"] = bar
                found.append(item)
        nets.setdefault(net, {"port": net if net in extraction.ports else None, "resistors": []})
        nets[net]["resistors"].append([a, b, ohms, conductor])
    for net, entry in nets.items():
        if entry["port"] is not None:
            reached = {node for a, b, _, _ in entry["resistors"] for node in (a, b)}
            if entry["port"] not in reached:
                entry["port"] = None
    # nodes of a stack on other nets stay out of its list
    for conductor in found:
        if conductor["kind"] == "vias":
            conductor["nodes"] = [node for node in conductor["nodes"] if extraction.net(node) == conductor["net"]]

    devices, names = [], {}
    if lines:
        devices, names = device_lines(extraction, widths, arrays, lines, cell)
    for conductor in found:
        conductor["net"] = names.get(conductor["net"], conductor["net"])
    return {"generated": "layout/wiring.py", "nets": nets, "conductors": found, "devices": devices}


def device_lines(extraction, widths, arrays, path, cell):
    """Each drawn HBT, rppd and MOS with the netlist line it was extracted as and its terminals' nodes, an rppd's
    width and cuts, and a MOS strip's cuts and narrowest Metal1."""
    lines = read_netlist(path, cell)
    boxes = [array["box"] for array in arrays if array["lower"] == "Metal1"]
    rows = {}
    names = {}
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        models = [k for k, field in enumerate(fields) if field.lower() in MODELS]
        if not models:
            continue
        model = fields[models[0]].lower()
        nx = next((int(float(field.split("=")[1])) for field in fields if field.lower().startswith("nx=")), 1)
        rows.setdefault((model, device_key(model, fields[1:models[0]])), []).append((number, nx))
        names[number] = fields[0]
    # HBTs wholly on gnd, and MOS dummies with source and drain on one net, carry no current
    wanted = [device for device, entry in extraction.devices.items()
              if (entry["model"] == "npn13g2" and set(entry["nets"].values()) != {GROUND}) or entry["model"] == "rppd"
              or (entry["model"] in MOS and entry["nets"]["x0"] != entry["nets"]["x1"])]
    rename = match_nets(extraction, wanted, [line.split() for line in lines], path)
    placed = place_devices(extraction, wanted, rows, path, rename)
    devices = []
    for device in sorted(wanted, key=lambda name: (name[0], int(name[1:]))):
        entry = extraction.devices[device]
        terminals = {kind: nodes for kind, nodes in entry["terminals"].items() if kind[0] != "s"}
        fields = lines[placed[device]].split()
        item = dict(name=device, model=entry["model"], line=names[placed[device]], fingers=fingers(extraction, device),
                    terminals=terminals, nets={kind: entry["nets"][kind] for kind in terminals},
                    positions={kind: line_position(entry["model"], kind, fields, rename[entry["nets"][kind]]) for kind in terminals},
                    at=[round(value, 3) for value in extraction.place(device, next(iter(terminals)))])
        if entry["model"] == "rppd":
            heads = {f"h{probe['finger']}": probe for probe in extraction.probes.values() if probe["device"] == device}
            item["width"] = next(iter(heads.values()))["width"]
            item["cuts"] = {kind: probe["cuts"] for kind, probe in heads.items()}
            item["heads"] = {kind: [round(value, 3) for value in probe["at"]] for kind, probe in heads.items()}
        if entry["model"] in MOS:
            item["strips"] = {}
            for kind in ("x0", "x1"):
                probes = [extraction.probes[node.split("_0/")[0]] for node in entry["terminals"][kind]]
                points = [probe["at"] for probe in probes]
                found = [widths.at("Metal1", *point) for point in points]
                if not all(found):
                    raise WiringError(f"the {entry['model']} strip at ({points[0][0]:.3f}, {points[0][1]:.3f}) has a contact without Metal1")
                inside = all(any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in boxes) for x, y in points)
                item["strips"][kind] = dict(strip=probes[0]["strip"], cuts=probes[0]["cuts"], width=round(min(width for width, _ in found), 4),
                                            under_vias=inside, at=[round(value, 3) for value in probes[0]["middle"]])
        devices.append(item)
    return devices, {net: name for net, name in rename.items() if net != name}


def table(rows):
    lines = [f"{'net':<32} {'terminals':>9} {'worst_ohm':>10} {'mean_ohm':>10} {'lumped_ohm':>10}  worst_at"]
    lines += [f"{net:<32} {count:>9d} {worst:>10.3f} {mean:>10.3f} {lumped:>10.3f}  {where}" for net, count, worst, mean, lumped, where in rows]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="wiring.py", description=__doc__.strip().splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--work", type=Path, required=True, help="folder for the flattened GDS and Magic's files")
    parser.add_argument("--reuse", action="store_true", help="read Magic's files in --work from an earlier run")
    parser.add_argument("--nets", nargs="+", default=NETS, help=f"labelled nets to measure (default {' '.join(NETS)})")
    parser.add_argument("--no-returns", action="store_true", help=f"leave out the ground returns on {GROUND}")
    parser.add_argument("--details", type=Path, help="write every terminal's resistance here")
    parser.add_argument("--netlist", type=Path, help="capacitance-only netlist of the same layout")
    parser.add_argument("--write", type=Path, help="that netlist with the RF nets' resistor networks added")
    parser.add_argument("--vias", action="store_true", help="probe both metals of every via array too")
    parser.add_argument("--mesh", type=float, help="with --vias: also probe every metal about every MESH um")
    parser.add_argument("--conductors", type=Path, help="write every net's network with its conductors here (with --vias), and measure nothing")
    parser.add_argument("--lines", type=Path, help="with --conductors: netlist whose device lines the HBTs and resistors were extracted as")
    parser.add_argument("--cell", help="the subcircuit in --lines")
    arguments = parser.parse_args(argv)
    if bool(arguments.netlist) != bool(arguments.write):
        parser.error("--netlist and --write go together")
    if arguments.lines and not arguments.conductors:
        parser.error("--lines goes with --conductors")
    try:
        if not arguments.reuse:
            if not arguments.gds.exists():
                raise WiringError(f"{arguments.gds}: no such file")
            prepare(arguments.gds, arguments.work, arguments.vias, arguments.mesh)
            run_magic(arguments.work)
        extraction = Extraction(arguments.work)
        if arguments.conductors:
            found = conductors(extraction, arguments.work, arguments.lines, arguments.cell)
            arguments.conductors.write_text(json.dumps(found) + "\n")
            print(f"{len(found['nets'])} nets, {sum(len(net['resistors']) for net in found['nets'].values())} resistors, "
                  f"{len(found['conductors'])} conductors, {len(found['devices'])} devices")
            return 0
        rows, details = measure(extraction, arguments.nets, not arguments.no_returns)
        if arguments.details:
            arguments.details.write_text("".join(f"{net:<32} {ohms:10.3f}  {what}\n" for net, what, ohms in details))
        if arguments.netlist:
            write_netlist(extraction, arguments.nets, not arguments.no_returns, arguments.netlist, arguments.write)
    except WiringError as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
