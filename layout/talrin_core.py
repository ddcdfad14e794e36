"""Talrin core layout"""

import argparse
import atexit
import math
import os
import re
import shutil
import sys
import tempfile
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
GDS_PATH = ROOT / "build" / "gds" / "talrin_core.gds"
PNG_PATH = ROOT / "doc" / "talrin_core_layout.png"
TOP = "talrin_core"
PICTURE_PIXELS = 900
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# Give the kit's PCell library a private temporary folder: it writes its preprocessed modules there
# under fixed names and deletes them again, so parallel runs would clash.
tempfile.tempdir = tempfile.mkdtemp(prefix="talrin_core_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LIBRARY = "SG13_dev"

# GDS layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
PSD = (14, 0)
THICK_OXIDE = (44, 0)
POLY_RESISTOR = (128, 0)
BOUNDARY = (189, 4)
LABELS = {METAL3: (30, 25), METAL4: (50, 25)}

# Kit devices and their PCells
PCELLS = {
    "sg13_lv_nmos": ("nmos", "n"),
    "sg13_lv_pmos": ("pmos", "p"),
    "sg13_hv_nmos": ("nmosHV", "hv"),
    "sg13_hv_pmos": ("pmosHV", "phv"),
    "rppd": ("rppd", "res"),
    "rsil": ("rsil", "res"),
}
SUBSTRATE_NET = "vss"

# Geometry in nm
VIA = 190
VIA_SIDE = 5
VIA_END = 50
STUB = VIA + 2 * VIA_SIDE
STUB_END = VIA // 2 + VIA_END
STRIP_PAD_WIDTH = 210
STRIP_PAD_HEIGHT = 300
# Widen the via pad of a strip shorter than this, so that Metal1 reaches 0.09 um2 (M1.d)
SHORT_STRIP = 560
SHORT_STRIP_PAD_WIDTH = 310
GATE_PAD = 300
GATE_OFFSET = 450
CONTACT = 160
TRACK_START = 600
TRACK_PITCH = 500
TRACK_WIDTH = 200
TRACK_END = 150
TRACK_GAP = 300
# Stubs of one track closer than this share one via (M2.b, V2.b)
CLOSE_STUBS = 410
SHORTEST_WIRE = 760
SPINE_PITCH = 500
SPINE_WIDTH = 200
NWELL_MARGIN = 600
THICK_OXIDE_MARGIN = 400
# Fold resistors into pieces no longer than these: each joint adds two heads, 70 Ohm in rppd and 9 Ohm in rsil at 0.5 um
LONGEST_RESISTOR = {"rppd": 32_000, "rsil": 48_000}
RESISTOR_GAP = 450
DAC_ROW_PITCH = 5500
TAP_REACH = 30_000
TIE_PITCH = 12_000
WIDEST_ROW = 40_000
STACK_GAP = 200
# Keep ring stages narrow: the ring's wires span two stage pitches and load its nodes
RING_WIDEST = 2800
# Space the tracks between the switching rows wider: they carry the ring's nodes alone
RING_TRACK_PITCH = 1000
GAPS = {"n": 350, "p": 350, "hv": 1500, "phv": 1500, "res": 600, "ptap": 600, "ntap": 1000}
ROW_GAPS = {"same": 600, "wells": 1800, "well": 1400, "oxide": 2000}


class LayoutError(Exception):
    pass


def progress(text):
    print(f"talrin_core: {text}", file=sys.stderr, flush=True)


def nm(microns):
    return int(round(microns * 1000))


def grid(value, step=5):
    return int(round(value / step)) * step


# Netlist reading

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    params: dict = field(default_factory=dict)


@dataclass
class Device:
    path: str
    cell: str
    name: str
    model: str
    nets: list
    w: float = 0.0
    l: float = 0.0
    fingers: int = 1

    @property
    def kind(self):
        return PCELLS[self.model][1]

    @property
    def owner(self):
        return self.path.rsplit(".", 1)[0] if "." in self.path else ""


def value_of(text, params):
    word = text.strip().strip("{}'\"").lower()
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", word)
    if match:
        return float(match[1]) * SCALES.get(match[2] or "", 1.0)
    if word in params:
        return value_of(params[word], params)
    raise LayoutError(f"cannot read the size '{text}': give a number or a .param of the cell")


def spice_lines(path):
    joined = []
    for raw in path.read_text().splitlines():
        line = re.sub(r"\s[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_netlists(folder):
    """Every .subckt in the cells folder, by lower-case name."""
    found = {}
    for path in sorted(folder.glob("*.spice")):
        inside = None
        for line in spice_lines(path):
            words = re.sub(r"\s*=\s*", "=", line).split()
            first = words[0].lower()
            if first == ".subckt":
                inside = Subcircuit(words[1].lower(), [word.lower() for word in words[2:] if "=" not in word])
            elif first == ".ends":
                if inside is not None:
                    found[inside.name] = inside
                inside = None
            elif first == ".param" and inside is not None:
                inside.params.update(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            elif inside is not None and first[0] in "xm":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                inside.elements.append((words[0], nodes[:-1], nodes[-1], params))
    return found


def flatten(subcircuits, top):
    """Kit devices of top, with nets named as in the schematic's flat form (x1/n becomes x1_n)."""
    devices = []

    def walk(cell, prefix, nets):
        part = subcircuits[cell]
        for name, nodes, model, params in part.elements:
            local = [nets.get(node) or (f"{prefix.replace('.', '_')}_{node}" if prefix else node) for node in nodes]
            path = f"{prefix}.{name.lower()}" if prefix else name.lower()
            if model in subcircuits:
                child = subcircuits[model]
                if len(child.ports) != len(local):
                    raise LayoutError(f"{path}: {len(local)} nodes for {model}, which has {len(child.ports)} ports")
                walk(model, path, dict(zip(child.ports, local)))
            elif model in PCELLS:
                if "m" in params and value_of(params["m"], part.params) != 1:
                    raise LayoutError(f"{path}: m= is not drawn; repeat the instance instead")
                device = Device(path, cell, name.upper(), model, local)
                device.w = value_of(params["w"], part.params) * 1e6
                device.l = value_of(params["l"], part.params) * 1e6
                device.fingers = int(round(value_of(params.get("ng", "1"), part.params)))
                devices.append(device)
            else:
                raise LayoutError(f"{path}: no drawing for the model {model}")

    walk(top, "", {port: port for port in subcircuits[top].ports})
    return devices


# Kit cells

class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {name}")
            self.cells[key] = cell
        return self.cells[key]


def size_word(microns):
    return f"{round(microns, 4):g}u"


def boxes(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    return sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: (box.left, box.bottom))


# Elements: one kit device, or a tie, in a frame whose access side faces +y

@dataclass
class Terminal:
    """Where a net leaves an element: side +1 for the channel on its access side, -1 for the one behind it."""

    net: str
    x: int
    y: int
    side: int = 1


@dataclass
class Element:
    kind: str
    label: str
    instances: list = field(default_factory=list)
    shapes: dict = field(default_factory=lambda: defaultdict(list))
    terminals: list = field(default_factory=list)
    extent: db.Box = field(default_factory=db.Box)
    gap: int = 350

    @property
    def width(self):
        return self.extent.width()

    def add(self, layer, box):
        self.shapes[layer].append(box)

    def covered(self, layers):
        return sum((trans * box for cell, trans in self.instances for layer in layers for box in boxes(cell, layer)), db.Box())

    def finish(self):
        area = self.covered((ACTIV, POLY, METAL1))
        for layer in (ACTIV, POLY, METAL1, METAL2):
            for box in self.shapes.get(layer, []):
                area += box
        self.extent = area
        return self


def via1(element, x, y):
    element.add(VIA1, db.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))


def finger_pitch(device):
    return device.l + 0.38


def stack_count(device, widest=None):
    """How many PCells in parallel, stacked in y, draw the device: the fewest within a given width, or else
    the count that brings the stack nearest to square."""
    counts = [count for count in range(1, device.fingers + 1) if device.fingers % count == 0]

    def width(count):
        return (device.fingers // count) * finger_pitch(device) + 0.9

    def height(count):
        return count * (device.w / device.fingers + (GATE_PAD + 2 * 180 + STACK_GAP) / 1000)

    if widest:
        return next((count for count in counts if width(count) <= widest / 1000), counts[-1])
    return min(counts, key=lambda count: (round(abs(math.log(width(count) / height(count))), 2), count))


def transistor(kit, device, nets, label, widest=None, behind=()):
    """A MOS as stacked PCells; each has a gate bar on its access side, a gate pad to its left and a via on
    each strip, and M2 columns join the stack's strips and pads. Nets in behind leave through the back."""
    name, kind = PCELLS[device.model]
    count = stack_count(device, widest)
    fingers = device.fingers // count
    finger = device.w / device.fingers
    if finger < 0.3 - 1e-9 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise LayoutError(f"{label}: a finger of {finger:g} um under 0.3 um must be a multiple of 10 nm")
    cell = kit.cell(name, w=size_word(device.w / count), l=size_word(device.l), ng=str(fingers))
    activ = sum(boxes(cell, ACTIV), db.Box())
    strips = [box.moved(-activ.left, -activ.top) for box in boxes(cell, METAL1) if box.bottom >= activ.bottom and box.top <= activ.top]
    gates = [box.moved(-activ.left, -activ.top) for box in boxes(cell, POLY) if box.bottom < activ.bottom and box.top > activ.top]
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise LayoutError(f"{label}: the PCell drew {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    drain, gate, source, _body = nets
    element = Element(kind, label, gap=GAPS[kind])
    bar_bottom = max(box.top for box in gates)
    bar_top = bar_bottom + GATE_PAD
    middle = (bar_bottom + bar_top) // 2
    pad_x = strips[0].center().x - GATE_OFFSET
    pitch = bar_top - min(box.bottom for box in gates) + STACK_GAP

    for level in range(count):
        shift = -level * pitch
        element.instances.append((cell, db.Trans(-activ.left, -activ.top + shift)))

        # Join the gates in a bar above the channel, with a contact and a via at the pad
        element.add(POLY, db.Box(pad_x - GATE_PAD // 2, bar_bottom + shift, max(box.right for box in gates), bar_top + shift))
        element.add(CONT, db.Box(pad_x - CONTACT // 2, middle - CONTACT // 2 + shift, pad_x + CONTACT // 2, middle + CONTACT // 2 + shift))
        element.add(METAL1, db.Box(pad_x - GATE_PAD // 2, bar_bottom + shift, pad_x + GATE_PAD // 2, bar_top + shift))
        via1(element, pad_x, middle + shift)

        # Put a via on the top of each strip
        for strip in strips:
            x = strip.center().x
            half = (SHORT_STRIP_PAD_WIDTH if strip.height() < SHORT_STRIP else STRIP_PAD_WIDTH) // 2
            element.add(METAL1, db.Box(x - half, shift - STRIP_PAD_HEIGHT, x + half, shift))
            via1(element, x, shift - STRIP_PAD_HEIGHT // 2)

    # Join the levels with M2 columns, source on the even strips
    lowest = -(count - 1) * pitch

    def leaving(net, x, y):
        if net in behind:
            return Terminal(net, x, y + STUB_END, -1)
        return Terminal(net, x, y - STUB_END)

    element.terminals.append(leaving(gate, pad_x, middle))
    if count > 1:
        element.add(METAL2, db.Box(pad_x - STUB // 2, lowest + middle - STUB_END, pad_x + STUB // 2, middle + STUB_END))
    for index, strip in enumerate(strips):
        x = strip.center().x
        via_y = -STRIP_PAD_HEIGHT // 2
        element.terminals.append(leaving(source if index % 2 == 0 else drain, x, via_y))
        if count > 1:
            element.add(METAL2, db.Box(x - STUB // 2, lowest + via_y - STUB_END, x + STUB // 2, via_y + STUB_END))

    # Fill the pSD between the levels of a PMOS stack, and cover an HV device and its pad with thick oxide
    if kind in ("p", "phv") and count > 1:
        element.add(PSD, element.covered([PSD]))
    if kind in ("hv", "phv"):
        cover = element.covered([THICK_OXIDE]) + db.Box(pad_x - GATE_PAD // 2, lowest + bar_bottom, pad_x, bar_top).enlarged(THICK_OXIDE_MARGIN, THICK_OXIDE_MARGIN)
        element.add(THICK_OXIDE, cover)
    return element.finish()


def resistor(kit, device, label):
    """A poly resistor as an odd number of PCells of about equal length, lying along x, stacked in y and
    joined in series at alternate ends; LVS merges the pieces back into one. Both free ends face +y."""
    name = PCELLS[device.model][0]
    count = max(1, math.ceil(device.l / (LONGEST_RESISTOR[device.model] / 1000)))
    count += 1 - count % 2

    # Keep every piece on the 5 nm grid; the first ones take what rounding leaves over
    total = nm(device.l)
    lengths = [grid(total / count)] * count
    lengths[0] += total - sum(lengths)
    element = Element("res", label, gap=GAPS["res"])
    heads, y = [], 0
    for length in lengths:
        cell = kit.cell(name, w=size_word(device.w), l=size_word(length / 1000), **({"b": "0"} if name == "rppd" else {}))
        turn = db.Trans(db.Trans.R270)
        body = turn * sum(boxes(cell, POLY_RESISTOR), db.Box())
        outline = turn * cell.bbox()
        place = db.Trans(-body.left, y) * turn
        element.instances.append((cell, place))
        heads.append(sorted((place * box for box in boxes(cell, METAL1)), key=lambda box: box.left))
        y -= outline.height() + RESISTOR_GAP

    # Join the pieces at alternate ends on M1
    for level in range(count - 1):
        side = level % 2 == 0
        upper, lower = heads[level][side], heads[level + 1][side]
        element.add(METAL1, db.Box(upper.left, lower.bottom, upper.right, upper.top))

    # Reach the top piece's left head directly and the bottom piece's right head by an M2 column
    a, b = device.nets[0], device.nets[1]
    first, last = heads[0][0].center(), heads[-1][1].center()
    for centre in (first, last):
        via1(element, centre.x, centre.y)
    element.terminals.append(Terminal(a, first.x, first.y - STUB_END))
    element.terminals.append(Terminal(b, last.x, heads[0][1].center().y - STUB_END))
    if count > 1:
        element.add(METAL2, db.Box(last.x - STUB // 2, last.y - STUB_END, last.x + STUB // 2, heads[0][1].center().y + STUB_END))
    element.finish()
    element.extent += sum((place * cell.bbox() for cell, place in element.instances), db.Box())
    return element


def tie(kit, kind, net, label, height=0, side=1):
    """A column of substrate (ptap1) or NWell (ntap1) ties down a row of the given height, joined by an M2
    column and reached through the via of the top one, from the access side or from behind."""
    if kind == "ptap":
        cell = kit.cell("ptap1", w="0.78u", l="0.78u")
    else:
        # NBL.a: the tie's nBuLay must be 1 um wide
        cell = kit.cell("ntap1", w="1u", l="1u")
    activ = sum(boxes(cell, ACTIV), db.Box())
    reach = height - activ.height()
    count = 1 + (math.ceil(reach / TIE_PITCH) if reach > TIE_PITCH // 2 else 0)
    step = grid(reach / (count - 1)) if count > 1 else 0
    element = Element(kind, label, gap=GAPS[kind])
    centre = activ.moved(-activ.left, -activ.top).center()
    for level in range(count):
        element.instances.append((cell, db.Trans(-activ.left, -activ.top - level * step)))
        via1(element, centre.x, centre.y - level * step)
    if count > 1:
        element.add(METAL2, db.Box(centre.x - STUB // 2, centre.y - (count - 1) * step - STUB_END, centre.x + STUB // 2, centre.y + STUB_END))
    element.terminals.append(Terminal(net, centre.x, centre.y - side * STUB_END, side))
    return element.finish()


# Rows

@dataclass
class Row:
    name: str
    kind: str
    facing: int
    elements: list = field(default_factory=list)
    xs: list = field(default_factory=list)
    base: int = 0
    face: int = 0
    track_pitch: int = TRACK_PITCH

    def pack(self, start=0):
        self.xs, x = [], start
        for index, element in enumerate(self.elements):
            if index:
                x += max(element.gap, self.elements[index - 1].gap)
            self.xs.append(x - element.extent.left)
            x += element.width
        return x

    @property
    def bottom(self):
        return min(element.extent.bottom for element in self.elements)

    @property
    def top(self):
        return max(element.extent.top for element in self.elements)

    def trans(self, index):
        if self.facing > 0:
            return db.Trans(self.xs[index], self.base)
        return db.Trans(db.Trans.M0, self.xs[index], self.base)

    def box(self):
        left = self.xs[0] + self.elements[0].extent.left
        right = self.xs[-1] + self.elements[-1].extent.right
        if self.facing > 0:
            return db.Box(left, self.base + self.bottom, right, self.base + self.top)
        return db.Box(left, self.base - self.top, right, self.base - self.bottom)


def with_ties(kit, row, net):
    """Ties at both ends of the row and wherever its elements run on past TAP_REACH."""
    kind = "ptap" if row.kind in ("n", "hv") else "ntap"
    height = -min(element.extent.bottom for element in row.elements)
    laid, run = [tie(kit, kind, net, f"{row.name}.tie0", height)], 0
    for element in row.elements:
        if run + element.width > TAP_REACH and run:
            laid.append(tie(kit, kind, net, f"{row.name}.tie{len(laid)}", height))
            run = 0
        laid.append(element)
        run += element.width + element.gap
    laid.append(tie(kit, kind, net, f"{row.name}.tie{len(laid)}", height))
    row.elements = laid
    return row


# Floorplan

ROLE_PATTERNS = [
    ("talrin_stage", r"XMPS\d*", "stage_starve_p"),
    ("talrin_stage", r"XMNS\d*", "stage_starve_n"),
    ("talrin_stage", r"XMP\d*", "stage_switch_p"),
    ("talrin_stage", r"XMN\d*", "stage_switch_n"),
    ("talrin_bias", r"XMNM\w*", "bias_master"),
    ("talrin_bias", r"XMNC\w*", "bias_copy"),
    ("talrin_bias", r"XMPD\w*", "bias_diode_p"),
    ("talrin_bias", r"XR\w*", "bias_resistor"),
    ("talrin_vi", r"XMI\w*", "vi_input"),
    ("talrin_vi", r"XR\w*", "vi_resistor"),
    ("talrin_vi", r"XMPD\w*", "vi_diode"),
    ("talrin_vi", r"XMPM\w*", "vi_mirror"),
    ("talrin_dac", r"XMR\d+", "dac_reference"),
    ("talrin_dac", r"XMB\d+", "dac_base"),
    ("talrin_dac", r"XMU\d+_\d+", "dac_unit"),
    ("talrin_dac", r"XSB", "dac_switch"),
    ("talrin_dac", r"XS\d+", "dac_switch"),
    ("talrin_dac", r"XIP\d+", "dac_inverter_p"),
    ("talrin_dac", r"XIN\d+", "dac_inverter_n"),
]


def role(device):
    for cell, pattern, name in ROLE_PATTERNS:
        if device.cell == cell and re.fullmatch(pattern, device.name):
            return name
    return "other"


def ring_order(count):
    """Stages 1..count folded in two and interleaved: no wire spans more than two stage pitches."""
    order = []
    low, high = 0, count - 1
    while low <= high:
        order.append(low)
        if high != low:
            order.append(high)
        low, high = low + 1, high - 1
    return order


def ring_stages(devices):
    """The ring's stage instances in signal order, from the nets of their switching pairs."""
    stages = defaultdict(list)
    for device in devices:
        if device.cell == "talrin_stage":
            stages[device.owner].append(device)
    if not stages:
        return []
    inputs, outputs = {}, {}
    for owner, parts in stages.items():
        switches = [device for device in parts if role(device) in ("stage_switch_p", "stage_switch_n")]
        if not any(role(device) == "stage_switch_n" for device in switches):
            raise LayoutError(f"{owner}: a ring stage needs its switching NMOS XMN to find its output")
        inputs[owner] = switches[0].nets[1]
        outputs[owner] = next(device.nets[0] for device in switches if role(device) == "stage_switch_n")
    first = min(stages, key=lambda owner: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", owner)])
    chain, seen = [first], {first}
    while len(chain) < len(stages):
        following = [owner for owner in stages if inputs[owner] == outputs[chain[-1]] and owner not in seen]
        if len(following) != 1:
            raise LayoutError(f"the ring's stages do not form one chain after {chain[-1]}")
        chain.append(following[0])
        seen.add(following[0])
    return [stages[owner] for owner in chain]


def dummy_of(device, net):
    return Device(f"{device.path}_dummy", device.cell, device.name, device.model, [net] * 4, device.w, device.l, device.fingers)


def dac_array(units, reference, base, pitch):
    """Positions of the DAC's unit sources: a grid whose groups share its centre, point-symmetric in pairs."""
    groups = {"reference": reference, "base": base}
    for device in units:
        groups.setdefault(device.nets[0], []).append(device)
    total = sum(len(members) for members in groups.values())
    odd = sum(len(members) % 2 for members in groups.values())
    paired = sum(len(members) // 2 for members in groups.values())

    # Choose a near-square grid; an odd group's last unit takes the centre, or else a pair with a dummy
    shapes = []
    for columns in range(2, total + 2):
        for rows in range(max(1, math.ceil(total / columns)), math.ceil(total / columns) + 3):
            centre = rows % 2 == 1 and columns % 2 == 1
            needed = paired + odd - (1 if centre and odd else 0)
            available = (rows * columns - centre) // 2
            if available < needed:
                continue
            aspect = abs(math.log((columns + 2) * pitch / (rows * DAC_ROW_PITCH)))
            shapes.append((rows * columns - total + 20 * aspect, rows, columns))
    _, rows, columns = min(shapes)
    middle = (rows // 2, columns // 2) if rows % 2 and columns % 2 else None
    pairs = []
    for row in range(rows):
        for column in range(columns):
            position, mirror = (row, column), (rows - 1 - row, columns - 1 - column)
            if position < mirror:
                pairs.append((position, mirror))
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs.sort(key=lambda pair: (math.hypot(pair[0][0] - centre[0], (pair[0][1] - centre[1]) * 0.5), pair))

    # Deal the pairs from the centre out to the groups in proportion, so that every group is spread out
    queues = {name: list(members) for name, members in groups.items()}
    grid_of, dealt, step = {}, defaultdict(int), 0
    while any(len(queue) >= 2 for queue in queues.values()):
        step += 1
        pair = pairs.pop(0)
        wanting = [name for name, queue in queues.items() if len(queue) >= 2]
        name = max(wanting, key=lambda one: (len(groups[one]) * step / total * 2 - dealt[one], len(groups[one])))
        for position in pair:
            grid_of[position] = (name, queues[name].pop(0))
        dealt[name] += 2
    singles = [(name, queue[0]) for name, queue in queues.items() if queue]
    if middle:
        grid_of[middle] = singles.pop(0) if singles else ("dummy", None)
    for single in singles:
        pair = pairs.pop(0)
        grid_of[pair[0]], grid_of[pair[1]] = single, ("dummy", None)
    for pair in pairs:
        for position in pair:
            grid_of[position] = ("dummy", None)
    return rows, columns, grid_of


def aligned(rows, columns):
    """Lay columns of elements across several rows, every column starting at one x in all of them."""
    last, ends = [None] * len(rows), [0] * len(rows)
    for column in columns:
        start = max([ends[index] + max(last[index].gap, column[index][0].gap)
                     for index in range(len(rows)) if column[index] and last[index]] + [0])
        for index, row in enumerate(rows):
            cursor = start
            for number, element in enumerate(column[index]):
                if number:
                    cursor += max(column[index][number - 1].gap, element.gap)
                row.elements.append(element)
                row.xs.append(cursor - element.extent.left)
                cursor += element.width
            if column[index]:
                last[index], ends[index] = column[index][-1], cursor


def ring_block(kit, stages, bias_n, bias_p):
    """Starving devices, switching pairs and the bias masters in four rows of aligned columns. The channel
    between the switching rows carries the ring's nodes alone: everything else in those rows leaves through
    the back to the starving rows' channels."""
    starve_n = Row("ring_starve_n", "n", +1)
    switch_n = Row("ring_switch_n", "n", +1, track_pitch=RING_TRACK_PITCH)
    switch_p = Row("ring_switch_p", "p", -1, track_pitch=RING_TRACK_PITCH)
    starve_p = Row("ring_starve_p", "p", -1)
    rows = [starve_n, switch_n, switch_p, starve_p]
    places = {"stage_starve_n": 0, "stage_switch_n": 1, "stage_switch_p": 2, "stage_starve_p": 3}
    body = next(device.nets[3] for parts in stages for device in parts if device.kind == "p")

    def parts_of(parts):
        column = [[], [], [], []]
        for device in sorted(parts, key=lambda device: (role(device) not in places, device.name)):
            index = places.get(role(device), 1 if device.kind == "n" else 2)
            column[index].append(device)
        return column

    def ties(label):
        return [[tie(kit, "ptap" if row.kind == "n" else "ntap", SUBSTRATE_NET if row.kind == "n" else body, f"{row.name}.{label}", depth,
                     -1 if row.name in switching else 1)]
                for row, depth in zip(rows, depths)]

    def dummies(devices, label):
        return [[transistor(kit, dummy_of(device, net), [net] * 4, f"{row.name}.{label}", RING_WIDEST, {net} if row.name in switching else ())]
                if device else [] for device, row, net in
                zip(devices, rows, [SUBSTRATE_NET, SUBSTRATE_NET, body, body])]

    # Send each switching device's source behind it, to its starving device
    def drawn(device):
        behind = {device.nets[2]} if role(device) in ("stage_switch_n", "stage_switch_p") else ()
        return transistor(kit, device, device.nets, device.path, RING_WIDEST, behind)

    switching = {switch_n.name, switch_p.name}
    order = [parts_of(stages[index]) for index in ring_order(len(stages))]
    built = [[[drawn(device) for device in side] for side in column] for column in order]
    masters = [[transistor(kit, device, device.nets, device.path) for device in bias_n], [], [],
               [transistor(kit, device, device.nets, device.path) for device in bias_p]]
    depths = [-min([element.extent.bottom for column in built + [masters] for element in column[index]] + [0]) for index in range(4)]
    first = [column[0] if column else None for column in order[0]]
    final = [column[-1] if column else None for column in order[-1]]
    final[0] = bias_n[-1] if bias_n else final[0]
    final[3] = bias_p[-1] if bias_p else final[3]
    columns = [ties("tie_left"), dummies(first, "dummy_left")]
    run = 0
    for number, elements in enumerate(built):
        width = max(sum(element.width + element.gap for element in side) for side in elements)
        if run + width > TAP_REACH and run:
            columns.append(ties(f"tie{number}"))
            run = 0
        columns.append(elements)
        run += width
    columns += [masters, dummies(final, "dummy_right"), ties("tie_right")]
    aligned(rows, columns)
    return rows


def floorplan(kit, devices):
    """The rows of the core, from the bottom up."""
    by_role = defaultdict(list)
    for device in devices:
        by_role[role(device)].append(device)
    rows = []

    # Ring, stages interleaved in folded order, with the bias masters beside their copies
    stages = ring_stages(devices)
    for name in ("stage_starve_p", "stage_starve_n", "stage_switch_p", "stage_switch_n"):
        by_role.pop(name, None)
    by_role["other"] = [device for device in by_role.get("other", []) if device.cell != "talrin_stage"]
    bias_n = [device for name in ("bias_master", "bias_copy") for device in by_role.pop(name, [])]
    bias_p = by_role.pop("bias_diode_p", [])
    bias_n += [device for device in by_role["other"] if device.cell == "talrin_bias" and device.kind == "n"]
    bias_p += [device for device in by_role["other"] if device.cell == "talrin_bias" and device.kind == "p"]
    by_role["other"] = [device for device in by_role["other"] if device not in bias_n and device not in bias_p]
    if stages:
        rows += ring_block(kit, stages, bias_n, bias_p)
    else:
        by_role["other"] += bias_n + bias_p

    # Input stage and resistors
    hv = Row("vi_hv", "hv", +1, [transistor(kit, device, device.nets, device.path) for device in by_role.pop("vi_input", [])])
    resistors = Row("resistors", "res", +1)
    for name in ("vi_resistor", "bias_resistor"):
        for device in by_role.pop(name, []):
            resistors.elements.append(resistor(kit, device, device.path))
    vi_p = Row("vi_p", "p", +1)
    for name in ("vi_diode", "vi_mirror"):
        vi_p.elements += [transistor(kit, device, device.nets, device.path) for device in by_role.pop(name, [])]

    # Anything else, by the rows that its well needs
    others = defaultdict(list)
    for device in by_role.pop("other", []):
        if device.kind == "res":
            resistors.elements.append(resistor(kit, device, device.path))
        else:
            others[device.kind].append(transistor(kit, device, device.nets, device.path))
    vi_p.elements += others.pop("p", [])
    hv.elements += others.pop("hv", [])
    generic_n = Row("other_n", "n", +1, others.pop("n", []))
    if others:
        raise LayoutError(f"no row for devices of kind {', '.join(others)}")

    # DAC switches and inverters
    logic_n = Row("dac_n", "n", +1, [transistor(kit, device, device.nets, device.path) for device in by_role.pop("dac_inverter_n", [])])
    switches = sorted(by_role.pop("dac_switch", []), key=lambda device: device.name)
    logic_p = Row("dac_p", "p", +1, [transistor(kit, device, device.nets, device.path)
                                      for device in by_role.pop("dac_inverter_p", []) + switches])

    # DAC unit array about a common centroid, with a dummy at each end of every row
    units = by_role.pop("dac_unit", [])
    reference = by_role.pop("dac_reference", [])
    base = by_role.pop("dac_base", [])
    array_rows = []
    if units or reference or base:
        sample = (reference or base or units)[0]
        body = sample.nets[3]
        pitch = transistor(kit, sample, sample.nets, "sample").width + GAPS[sample.kind]
        count_rows, count_columns, grid_of = dac_array(units, reference, base, pitch)
        for number in range(count_rows):
            row = Row(f"dac_array{number}", "p", +1)
            row.elements.append(transistor(kit, dummy_of(sample, body), [body] * 4, f"{row.name}.dummy_left"))
            for column in range(count_columns):
                _, member = grid_of[(number, column)]
                device = member or dummy_of(sample, body)
                nets = member.nets if member else [body] * 4
                row.elements.append(transistor(kit, device, nets, member.path if member else f"{row.name}.dummy{column}"))
            row.elements.append(transistor(kit, dummy_of(sample, body), [body] * 4, f"{row.name}.dummy_right"))
            array_rows.append(row)
    if by_role:
        raise LayoutError(f"no place for the roles {', '.join(by_role)}")

    # Wrap the other rows at the width of the ring and the array, and give each its ties
    limit = max([row.box().width() for row in rows if row.xs] + [row.pack() for row in array_rows] + [WIDEST_ROW])
    body_p = next((device.nets[3] for device in devices if device.kind == "p"), "vdd")
    laid = []
    for row in [hv, resistors, generic_n, vi_p, logic_n, logic_p]:
        laid += wrapped(kit, row, limit, SUBSTRATE_NET if row.kind in ("n", "hv") else body_p)
    for row in array_rows:
        with_ties(kit, row, body_p)
        row.pack()
    return rows + laid + array_rows


def wrapped(kit, row, limit, net):
    """The row as several, none wider than limit; all but resistor rows get ties."""
    pieces, current, width = [], [], 0
    for element in row.elements:
        if current and width + element.gap + element.width > limit:
            pieces.append(current)
            current, width = [], 0
        current.append(element)
        width += element.gap + element.width
    if current:
        pieces.append(current)
    laid = []
    for number, elements in enumerate(pieces):
        piece = Row(row.name if number == 0 else f"{row.name}{number}", row.kind, row.facing, elements)
        if piece.kind != "res":
            with_ties(kit, piece, net)
        piece.pack()
        laid.append(piece)
    return laid


# Routing: M2 stubs to M3 tracks in the channel on each row's access side, M4 spines between channels

@dataclass
class Stub:
    net: str
    x: int
    y: int
    row: int
    side: int = 1
    below: bool = True


@dataclass
class Track:
    net: str
    left: int
    right: int
    stubs: list
    index: int = 0


@dataclass
class Channel:
    """The tracks between a row facing up (lower) and a row facing down (upper); either may be missing."""

    lower: int = None
    upper: int = None
    tracks: list = field(default_factory=list)
    count: int = 0
    floor: int = 0
    pitch: int = TRACK_PITCH

    def y(self, index):
        if self.lower is None:
            return self.floor + self.height - TRACK_START - index * self.pitch
        return self.floor + TRACK_START + index * self.pitch

    @property
    def height(self):
        return 2 * TRACK_START + (self.count - 1) * self.pitch if self.count else 0


def row_spacing(lower, upper):
    kinds = {lower.kind, upper.kind}
    if kinds & {"hv", "phv"}:
        return ROW_GAPS["oxide"]
    if ("p" in kinds) != (kinds <= {"p"}):
        return ROW_GAPS["well"]
    # NBL.b: the nBuLay of the NWell ties in two P rows must lie 1.5 um apart
    if kinds == {"p"}:
        return ROW_GAPS["wells"]
    return ROW_GAPS["same"]


def channels_of(rows):
    """One channel above each row facing up, one below each row facing down, shared where two face each other."""
    found, by_row = [], {}
    for number, row in enumerate(rows):
        if row.facing > 0:
            channel = Channel(lower=number, pitch=row.track_pitch)
            if number + 1 < len(rows) and rows[number + 1].facing < 0:
                channel.upper = number + 1
                channel.pitch = max(channel.pitch, rows[number + 1].track_pitch)
                by_row[number + 1] = channel
            found.append(channel)
            by_row[number] = channel
        elif number not in by_row:
            channel = Channel(upper=number, pitch=row.track_pitch)
            found.append(channel)
            by_row[number] = channel
    return found, by_row


def assign_tracks(channel):
    """Left-edge assignment from the side of the first track, the lower row's if there is one. A stub from
    that side must end short of any stub of another net that comes from the far side at the same place, so
    such a net waits for a later track."""
    below = defaultdict(set)
    stubs = [(stub, track) for track in channel.tracks for stub in track.stubs]

    def near(stub):
        return stub.below == (channel.lower is not None)

    for stub, track in stubs:
        for other, other_track in stubs:
            if near(stub) and not near(other) and track is not other_track and abs(stub.x - other.x) < STUB + 250:
                below[id(other_track)].add(id(track))
    placed, index, left = set(), 0, list(channel.tracks)
    while left:
        end = None
        ready = [track for track in sorted(left, key=lambda one: (one.left, one.right)) if below[id(track)] <= placed]
        if not ready:
            raise LayoutError("the stubs of a channel cross in a cycle")
        taken = []
        for track in ready:
            if end is None or track.left - TRACK_END >= end + TRACK_GAP:
                track.index, end = index, track.right + TRACK_END
                taken.append(track)
        placed |= {id(track) for track in taken}
        left = [track for track in left if id(track) not in placed]
        index += 1
    channel.count = index


def channel_behind(rows, by_row, number):
    """The channel on the back of a row: that of the next row away from its access side, if nothing else
    uses that channel's near side."""
    row = rows[number]
    neighbour = number - row.facing
    if 0 <= neighbour < len(rows) and rows[neighbour].facing == row.facing:
        channel = by_row[neighbour]
        if (channel.upper if row.facing > 0 else channel.lower) is None:
            return channel
    raise LayoutError(f"the row {row.name} has no channel behind it")


def route(rows):
    """Assign every net's tracks and spines, then place the rows from the bottom up around their channels."""
    channels, by_row = channels_of(rows)
    points = defaultdict(lambda: defaultdict(list))
    for number, row in enumerate(rows):
        for index, element in enumerate(row.elements):
            for terminal in element.terminals:
                channel = by_row[number] if terminal.side > 0 else channel_behind(rows, by_row, number)
                stub = Stub(terminal.net, row.xs[index] + terminal.x, terminal.y, number, terminal.side, row.facing * terminal.side > 0)
                points[id(channel)][terminal.net].append(stub)

    # Choose a spine column for each net that reaches more than one channel
    order = {id(channel): number for number, channel in enumerate(channels)}
    spans = defaultdict(list)
    for key, nets in points.items():
        for net in nets:
            spans[net].append(order[key])
    spine_x, taken = {}, []
    for net in sorted((net for net, numbers in spans.items() if len(numbers) > 1), key=lambda net: (-len(spans[net]), net)):
        xs = sorted(stub.x for key, nets in points.items() for stub in nets.get(net, []))
        ideal = grid(xs[len(xs) // 2], 5)
        low, high = min(spans[net]), max(spans[net])
        found = None
        for step in range(0, 4000):
            for candidate in (ideal + step * SPINE_PITCH // 2, ideal - step * SPINE_PITCH // 2):
                if all(abs(candidate - x) >= SPINE_PITCH or high < a or low > b for x, a, b in taken):
                    found = candidate
                    break
            if found is not None:
                break
        if found is None:
            raise LayoutError(f"no free column for the spine of {net}")
        spine_x[net] = found
        taken.append((found, low, high))

    # Make one track segment for each net in each channel
    for channel in channels:
        for net, stubs in sorted(points[id(channel)].items()):
            xs = [stub.x for stub in stubs] + ([spine_x[net]] if net in spine_x else [])
            # Stretch a short track to Metal3's least area (M3.d)
            short = max(0, SHORTEST_WIRE - 2 * TRACK_END - (max(xs) - min(xs)))
            channel.tracks.append(Track(net, min(xs) - short // 2 - short % 2, max(xs) + short // 2, stubs))
        assign_tracks(channel)

    # Stack the rows with their channels
    device_top, reserved = 0, 0
    for number, row in enumerate(rows):
        channel = by_row[number]
        spacing = row_spacing(rows[number - 1], row) if number else 0
        clear = max(device_top + spacing, reserved)
        if row.facing < 0:
            if channel.lower is None:
                channel.floor = clear
                face = channel.floor + channel.height
            else:
                face = max(channel.floor + channel.height, device_top + spacing)
            row.face = grid(face)
            row.base = row.face + row.top
            device_top, reserved = row.base - row.bottom, 0
        else:
            row.base = grid(clear - row.bottom)
            row.face = row.base + row.top
            channel.floor = row.face
            device_top = row.face
            reserved = row.face + channel.height if channel.upper is None else 0
    return channels, spine_x


def draw(layout, top, rows, channels, spine_x, ports):
    layer = {key: layout.layer(*key) for key in (METAL2, VIA2, METAL3, VIA3, METAL4, NWELL, BOUNDARY)}
    labels = {key: layout.layer(*value) for key, value in LABELS.items()}

    # Place the kit's cells and their local shapes
    for row in rows:
        for index, element in enumerate(row.elements):
            trans = row.trans(index)
            for cell, place in element.instances:
                top.insert(db.CellInstArray(cell.cell_index(), trans * place))
            for key, found in element.shapes.items():
                for box in found:
                    top.shapes(layout.layer(*key)).insert(trans * box)

    # Draw stubs, vias and tracks
    spine_ends = defaultdict(list)
    for channel in channels:
        for track in channel.tracks:
            y = channel.y(track.index)
            top.shapes(layer[METAL3]).insert(db.Box(track.left - TRACK_END, y - TRACK_WIDTH // 2, track.right + TRACK_END, y + TRACK_WIDTH // 2))
            vias = []
            for stub in sorted(track.stubs, key=lambda stub: stub.x):
                row = rows[stub.row]
                start = row.base + row.facing * stub.y
                low, high = sorted((start, y + row.facing * stub.side * STUB_END))
                top.shapes(layer[METAL2]).insert(db.Box(stub.x - STUB // 2, low, stub.x + STUB // 2, high))

                # Bridge a stub to a close one at the track, or else give it its own via
                close = [x for x in vias if stub.x - x < CLOSE_STUBS]
                if close:
                    top.shapes(layer[METAL2]).insert(db.Box(close[-1] - STUB // 2, y - STUB_END, stub.x + STUB // 2, y + STUB_END))
                    continue
                top.shapes(layer[VIA2]).insert(db.Box(stub.x - VIA // 2, y - VIA // 2, stub.x + VIA // 2, y + VIA // 2))
                vias.append(stub.x)
            if track.net in spine_x:
                spine_ends[track.net].append(y)

    # Draw spines between the channels of each net
    for net, ys in spine_ends.items():
        x = spine_x[net]
        top.shapes(layer[METAL4]).insert(db.Box(x - SPINE_WIDTH // 2, min(ys) - STUB_END, x + SPINE_WIDTH // 2, max(ys) + STUB_END))
        for y in ys:
            top.shapes(layer[VIA3]).insert(db.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

    # Cover each P row with NWell, joining near neighbours
    wells = db.Region()
    for row in rows:
        if row.kind in ("p", "phv"):
            wells.insert(row.box().enlarged(NWELL_MARGIN, NWELL_MARGIN))
    wells = wells.sized(500).sized(-500)
    top.shapes(layer[NWELL]).insert(wells)

    # Label the ports on their spine or track
    for port in ports:
        if port in spine_ends:
            ys = spine_ends[port]
            top.shapes(labels[METAL4]).insert(db.Text(port, spine_x[port], (min(ys) + max(ys)) // 2))
            continue
        tracks = [(channel, track) for channel in channels for track in channel.tracks if track.net == port]
        if not tracks:
            raise LayoutError(f"the port {port} reaches no device")
        channel, track = tracks[0]
        top.shapes(labels[METAL3]).insert(db.Text(port, (track.left + track.right) // 2, channel.y(track.index)))
    top.shapes(layer[BOUNDARY]).insert(top.bbox())


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    scale = PICTURE_PIXELS / max(box.width(), box.height())
    view.save_image(str(png), max(100, round(box.width() * scale)), max(100, round(box.height() * scale)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/talrin_core.py", description="Draw the Talrin core from its schematic netlists.")
    parser.add_argument("--gds", default=str(GDS_PATH), help="GDS to write")
    parser.add_argument("--png", default=str(PNG_PATH), help="picture to write ('' for none)")
    parser.add_argument("--cell", default=TOP, help="subcircuit to draw")
    arguments = parser.parse_args(argv)

    try:
        subcircuits = read_netlists(CELLS)
        if arguments.cell not in subcircuits:
            raise LayoutError(f"no .subckt {arguments.cell} in {CELLS}")
        devices = flatten(subcircuits, arguments.cell)
        progress(f"read {len(devices)} devices of {arguments.cell} from {CELLS.relative_to(ROOT)}")

        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        kit = Kit(layout)
        rows = floorplan(kit, devices)
        progress(f"placed {sum(len(row.elements) for row in rows)} elements in {len(rows)} rows")

        channels, spine_x = route(rows)
        progress(f"routed {sum(len(channel.tracks) for channel in channels)} track segments in {len(channels)} channels and {len(spine_x)} spines")

        top = layout.create_cell(arguments.cell)
        draw(layout, top, rows, channels, spine_x, subcircuits[arguments.cell].ports)
        box = top.dbbox()
        progress(f"{arguments.cell} is {box.width():.2f} um by {box.height():.2f} um")

        gds = Path(arguments.gds)
        gds.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(gds))
        progress(f"wrote {gds}")
        if arguments.png:
            picture(gds, Path(arguments.png))
            progress(f"wrote {arguments.png}")
    except LayoutError as error:
        progress(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
