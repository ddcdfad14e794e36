"""Merge the parallel fingers of Magic's extraction of the drawn core into one instance a device.

Magic writes every drawn finger as a transistor of its own, so the extracted core holds about 550
transistors where the schematics hold about a fifth as many instances, and every ngspice step evaluates
each of them. Fingers of one kind, length and width whose gate, bulk and pair of source and drain nets
are the same are one device in parallel. They are written as one instance of the finger with m set to
their count and with their mean junction areas and perimeters on each of the two nets, which draws the
current and charge of the fingers, and the kit's threshold and mobility mismatch of their summed gate
area; its width and length offsets are one draw for them all. A finger with fingers (ng) or a
multiplier (m) of its own is kept as it is. Transistors whose four terminals lie on one net carry no current (the dummies at the ends of the rows)
and are left out. A finger with no source area, which the kit's model would size for itself, is kept
as it is. Every capacitor and resistor is kept as Magic wrote it.

usage: python3 layout/merge_parallel.py EXTRACTED.spice MERGED.spice
"""

import re
import sys
from pathlib import Path

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SIZES = ("w", "l", "ng", "m", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)$", re.IGNORECASE)


class MergeError(ValueError):
    pass


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if match is None:
        raise MergeError(f"cannot read the number '{text}'")
    suffix = match.group(2).lower()
    return float(match.group(1)) * (1e6 if suffix == "meg" else SCALE[suffix])


def joined_lines(text):
    """Lines with SPICE's '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


class Finger:
    def __init__(self, line):
        self.line = line
        fields = line.split()
        self.name, self.drain, self.gate, self.source, self.bulk, self.model = fields[:6]
        self.params = {}
        for field in fields[6:]:
            key, _, text = field.partition("=")
            if not text:
                raise MergeError(f"{self.name}: cannot read the parameter '{field}'")
            self.params[key.lower()] = text
        for key in ("w", "l"):
            if key not in self.params:
                raise MergeError(f"{self.name}: no {key}")
        self.fingers = int(round(value(self.params.get("ng", "1"))))

    def number(self, key):
        return value(self.params.get(key, "0"))

    def is_dummy(self):
        return self.drain == self.gate == self.source == self.bulk

    def key(self):
        """Fingers with the same key lie in parallel and may be one device."""
        others = tuple(sorted((key, text) for key, text in self.params.items() if key not in SIZES))
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)),
                round(self.number("l") * 1e12), round(self.number("w") * 1e12), others)


def merged_line(name, fingers):
    """One instance of m fingers in parallel, oriented as the first of them, with each finger's mean
    junction areas and perimeters on each of the two nets."""
    first = fingers[0]
    drain_area = source_area = drain_perimeter = source_perimeter = 0.0
    for finger in fingers:
        if (finger.drain, finger.source) == (first.drain, first.source):
            drain_area += finger.number("ad")
            source_area += finger.number("as")
            drain_perimeter += finger.number("pd")
            source_perimeter += finger.number("ps")
        else:
            drain_area += finger.number("as")
            source_area += finger.number("ad")
            drain_perimeter += finger.number("ps")
            source_perimeter += finger.number("pd")
    count = len(fingers)
    others = " ".join(f"{key}={text}" for key, text in first.params.items() if key not in SIZES)
    return (f"{name} {first.drain} {first.gate} {first.source} {first.bulk} {first.model} "
            f"w={first.params['w']} l={first.params['l']} m={count} ad={drain_area / count:.6g} "
            f"as={source_area / count:.6g} pd={drain_perimeter / count:.6g} ps={source_perimeter / count:.6g}"
            + (f" {others}" if others else ""))


def merge(text):
    """The extracted netlist with parallel fingers merged, and a count of what was done."""
    lines = joined_lines(text)
    kept, groups = [], {}
    dummies = alone = 0
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][:1].upper() == "X" and fields[5] in TRANSISTORS:
            finger = Finger(line)
            if finger.is_dummy():
                dummies += 1
                continue
            if finger.number("as") <= 1e-50 or finger.fingers != 1 or "m" in finger.params:
                alone += 1
                kept.append(line)
                continue
            key = finger.key()
            if key not in groups:
                groups[key] = []
                kept.append(key)
            groups[key].append(finger)
        else:
            kept.append(line)

    out = []
    for item in kept:
        if isinstance(item, tuple):
            fingers = groups[item]
            out.append(merged_line(fingers[0].name, fingers) if len(fingers) > 1 else fingers[0].line)
        else:
            out.append(item)
    transistors = sum(len(group) for group in groups.values()) + alone + dummies
    counts = {"transistors": transistors, "instances": len(groups) + alone, "dummies": dummies}
    return "\n".join(out) + "\n", counts


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        text = source.read_text()
        if "extracted by Magic" not in (text.splitlines() or [""])[0]:
            raise MergeError(f"{source} does not begin as Magic's extraction ('* CELL, extracted by Magic')")
        text, counts = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    header = (f"* {source.name} with parallel fingers merged by layout/merge_parallel.py: "
              f"{counts['transistors']} transistors as {counts['instances']} instances, "
              f"{counts['dummies']} dummies left out\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + text)
    print(f"merge_parallel: {counts['transistors']} transistors written as {counts['instances']} instances, "
          f"{counts['dummies']} dummies left out, in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
