"""Latch-up tie distance and wide-metal spacing"""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYER_FILE = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
LAYER_NAMES = (
    "Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "DigiSub.drawing",
    "IND.drawing", "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
    "Metal5.drawing", "TopMetal2.drawing",
)

LUB_RULE = "LU.b"
LUB_LIMIT_UM = 20.0

# A 128-sided circle leaves at most 0.006 um uncovered at 20 um, and only off the axes.
CIRCLE_SIDES = 128
LISTED_PER_RULE = 20


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    space_um: float
    width_um: float
    run_um: float
    excluded: tuple = ()


WIDE_RULES = (
    WideRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideRule("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(rule for level in range(2, 6) for rule in (
        WideRule(f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0),
        WideRule(f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0),
    )),
    WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, excluded=("IND",)),
)


class RulesError(Exception):
    pass


class LayerMapError(RulesError):
    pass


@dataclass
class LubViolation:
    area_um: tuple
    far_parts_um: list
    worst_um: float


@dataclass
class LubResult:
    nplus_areas: int
    ties: int
    worst_um: float
    limit_um: float = LUB_LIMIT_UM
    violations: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.violations


@dataclass
class WideViolation:
    rule: str
    layer: str
    space_um: float
    limit_um: float
    location_um: tuple


@dataclass
class WideResult:
    violations: list = field(default_factory=list)
    counts: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.violations

    def count(self, rule):
        return sum(1 for violation in self.violations if violation.rule == rule)


def progress(text):
    print(f"rules: {text}", file=sys.stderr, flush=True)


# Layer map

def default_layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayerMapError("PDK_ROOT is not set, so the kit's layer table cannot be read")
    return Path(root) / LAYER_FILE


def read_layer_map(path=None):
    """Layer and datatype of every layer the rules use, by kit layer name."""
    path = Path(path) if path else default_layer_file()
    if not path.is_file():
        raise LayerMapError(f"{path}: kit layer table not found")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LayerMapError(f"{path}: unreadable layer table ({error})") from error

    found = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            found.setdefault(name.strip(), source.strip())

    layers = {}
    for name in LAYER_NAMES:
        if name not in found:
            raise LayerMapError(f"{path}: no layer {name}")
        numbers = found[name].split("@")[0].split("/")
        try:
            layers[name.split(".")[0] if name.endswith(".drawing") else name] = (int(numbers[0]), int(numbers[1]))
        except (ValueError, IndexError) as error:
            raise LayerMapError(f"{path}: layer {name} has source '{found[name]}', not LAYER/DATATYPE") from error
    return layers


# Layout loading

def load_layout(gds_path):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise RulesError(f"{gds_path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise RulesError(f"{gds_path}: unreadable layout ({str(error).strip()})") from error
    if layout.cells() == 0:
        raise RulesError(f"{gds_path}: the layout holds no cell")
    return layout


def top_cell(layout, name=None):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise RulesError(f"no cell named {name}")
        return cell
    tops = list(layout.top_cells())
    if not tops:
        raise RulesError("the layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops)[:10])
        raise RulesError(f"{len(tops)} top cells ({names}{', ...' if len(tops) > 10 else ''}); choose one with --top")
    return tops[0]


def require_shapes(layout, cell, layers):
    """Fail a cell with no shape on any rule layer, as a layout drawn with another layer table would be."""
    for layer, datatype in layers.values():
        index = layout.find_layer(layer, datatype)
        if index is not None and not cell.bbox(index).empty():
            return
    names = ", ".join(f"{name} {layer}/{datatype}" for name, (layer, datatype) in layers.items())
    raise RulesError(f"cell {cell.name} has no shape on any rule layer ({names}); is the layer table right?")


def flat_region(layout, cell, layers, name):
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def box_um(layout, box):
    return tuple(round(value * layout.dbu, 4) for value in (box.left, box.bottom, box.right, box.top))


# LU.b: N+ Activ to substrate tie

def derive_lub_layers(layout, cell, layers):
    """N+ Activ and pSD ties in PWell, derived as the kit's DRC deck does."""
    activ = flat_region(layout, cell, layers, "Activ")
    psd = flat_region(layout, cell, layers, "pSD")
    nsd_block = flat_region(layout, cell, layers, "nSD.block")
    nwell = flat_region(layout, cell, layers, "NWell")
    pwell_block = flat_region(layout, cell, layers, "PWell.block")
    digisub = flat_region(layout, cell, layers, "DigiSub")

    # Build PWell from the cell extent, less a 1 nm ring inside DigiSub
    extent = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = extent - pwell_block - nwell - digisub_gap

    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


def circle(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_SIDES)),
                 round(radius * math.sin(2 * math.pi * step / CIRCLE_SIDES)))
        for step in range(CIRCLE_SIDES)
    ])


def within(ties, radius):
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(circle(radius))


def farthest(nplus, ties, low, high):
    """Smallest radius in dbu, within one dbu, that brings every part of nplus near a tie."""
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - within(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_lub(layout, top=None, layers=None, limit_um=LUB_LIMIT_UM):
    layers = layers or read_layer_map()
    cell = top if isinstance(top, db.Cell) else top_cell(layout, top)
    nplus, ties = derive_lub_layers(layout, cell, layers)
    areas = list(nplus.each())
    result = LubResult(nplus_areas=len(areas), ties=ties.count(), worst_um=0.0, limit_um=limit_um)
    if not areas:
        return result

    # Flag every N+ area when no tie exists
    if ties.is_empty():
        result.worst_um = math.inf
        for polygon in areas:
            area = box_um(layout, polygon.bbox())
            result.violations.append(LubViolation(area, [area], math.inf))
        return result

    # Bisect the worst distance over all N+ areas
    span = (nplus + ties).bbox()
    high = int(math.ceil(math.hypot(span.width(), span.height()))) + 1
    worst = farthest(nplus, ties, 0, high)
    result.worst_um = worst * layout.dbu

    # Collect the areas with parts beyond the limit
    limit = to_dbu(layout, limit_um)
    beyond = nplus - within(ties, limit)
    for polygon in nplus.interacting(beyond).each():
        area = db.Region(polygon)
        far = area & beyond
        near_ties = ties.interacting(db.Region(polygon.bbox().enlarged(worst + 1, worst + 1)))
        area_worst = farthest(area, near_ties, limit, worst + 1)
        parts = [box_um(layout, part.bbox()) for part in far.each()]
        result.violations.append(LubViolation(box_um(layout, polygon.bbox()), parts, area_worst * layout.dbu))
    return result


# Wide-metal spacing

def wide_part(layout, metal, rule, layers, cell):
    source = metal
    for name in rule.excluded:
        source = source - flat_region(layout, cell, layers, name)

    # Open by half the width: a line of exactly the width vanishes, so only wider lines stay
    half = to_dbu(layout, rule.width_um / 2)
    return source.sized(-half).sized(half)


def check_rule(layout, cell, layers, rule):
    metal = flat_region(layout, cell, layers, rule.layer)
    if metal.is_empty():
        return []
    wide = wide_part(layout, metal, rule, layers, cell)
    if wide.is_empty():
        return []

    # Measure all spaces with the run as projection
    # The check runs on the metal alone rather than metal against the wide part: there, the wide
    # part's own edges shield a wide neighbour and hide its space.
    run = to_dbu(layout, rule.run_um)
    pairs = metal.space_check(to_dbu(layout, rule.space_um), False, db.Region.Projection, None, run + 1, None)
    if pairs.is_empty():
        return []

    # Keep spaces that run along one wide part for more than the run
    # Two dbu of slack absorb rounding of the opened edges on off-grid angles. Pieces along separate
    # wide tabs of one edge do not add up.
    beside = wide.sized(2)
    kept = []
    for pair in pairs.interacting(beside).each():
        pieces = [piece for edge in (pair.first, pair.second) for piece in db.Edges([edge]).inside_part(beside).each()]
        if max((piece.length() for piece in pieces), default=0) > run:
            kept.append(pair)

    # Merge the pairs of one gap into one violation
    markers = db.Region()
    for pair in kept:
        markers.insert(pair.polygon(0))
    markers.merge()
    violations = []
    for marker in markers.each():
        box = marker.bbox()
        space = min(pair.distance() for pair in kept if pair.bbox().overlaps(box) or pair.bbox().touches(box))
        violations.append(WideViolation(rule.name, rule.layer, space * layout.dbu, rule.space_um, box_um(layout, box)))
    return violations


def check_wide_spacing(layout, top=None, layers=None, rules=WIDE_RULES):
    layers = layers or read_layer_map()
    cell = top if isinstance(top, db.Cell) else top_cell(layout, top)
    result = WideResult()
    for rule in rules:
        violations = check_rule(layout, cell, layers, rule)
        result.counts[rule.name] = len(violations)
        result.violations.extend(violations)
    return result


# Report

def format_um(value):
    return "inf" if math.isinf(value) else f"{value:.3f}"


def format_box(box):
    left, bottom, right, top = (f"{value:.3f}" for value in box)
    return f"({left}, {bottom}; {right}, {top})"


def report(lub, wide, out=None):
    out = out or sys.stdout
    print(f"lub_nplus_areas = {lub.nplus_areas}", file=out)
    print(f"lub_ties = {lub.ties}", file=out)
    print(f"lub_violations = {len(lub.violations)}", file=out)
    print(f"lub_worst_um = {format_um(lub.worst_um)}", file=out)
    print(f"wide_space_violations = {len(wide.violations)}", file=out)
    for rule, count in wide.counts.items():
        print(f"wide_space_{rule.replace('.', '_').lower()}_violations = {count}", file=out)

    # List violations
    if lub.passed and wide.passed:
        print("no violations", file=out)
        return
    for violation in lub.violations[:LISTED_PER_RULE]:
        parts = ", ".join(format_box(part) for part in violation.far_parts_um)
        print(f"{LUB_RULE} N+ area {format_box(violation.area_um)}: worst {format_um(violation.worst_um)} um "
              f"to a tie, beyond {lub.limit_um:g} um at {parts}", file=out)
    if len(lub.violations) > LISTED_PER_RULE:
        print(f"{LUB_RULE} ... and {len(lub.violations) - LISTED_PER_RULE} more", file=out)
    for rule in wide.counts:
        listed = [violation for violation in wide.violations if violation.rule == rule]
        for violation in listed[:LISTED_PER_RULE]:
            print(f"{rule} {violation.layer} {format_box(violation.location_um)}: space "
                  f"{violation.space_um:.3f} um, below {violation.limit_um:g} um", file=out)
        if len(listed) > LISTED_PER_RULE:
            print(f"{rule} ... and {len(listed) - LISTED_PER_RULE} more", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/rules.py",
                                     description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="top cell, when the file has more than one")
    parser.add_argument("--layers", help="kit layer table (default: the kit's under $PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        layers = read_layer_map(arguments.layers)
        progress(f"reading {arguments.gds}")
        layout = load_layout(arguments.gds)
        cell = top_cell(layout, arguments.top)
        progress(f"top cell {cell.name}, database unit {layout.dbu:g} um")
        require_shapes(layout, cell, layers)

        progress(f"{LUB_RULE}: N+ Activ in PWell within {LUB_LIMIT_UM:g} um of a pSD tie")
        lub = check_lub(layout, cell, layers)
        progress(f"{LUB_RULE}: {lub.nplus_areas} N+ areas, {lub.ties} ties, worst {format_um(lub.worst_um)} um")

        progress("wide-metal spacing: " + ", ".join(rule.name for rule in WIDE_RULES))
        wide = check_wide_spacing(layout, cell, layers)
        progress(f"wide-metal spacing: {len(wide.violations)} violations")
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    report(lub, wide)
    return 0 if lub.passed and wide.passed else 1


if __name__ == "__main__":
    sys.exit(main())
