"""Talrin gain and drift budgets"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/talrin.toml"
GAIN_MHZ_PER_V = (385.0, 900.0)
WINDOW = (0.80, 0.85, 0.90)
TRIM_TEMP = 27
TEMPERATURES = (0, 27, 100)

# corner, its process and supply, its own temperature
CORNERS = (
    ("tt_1p20V_27C", "tt_1p20V", 27),
    ("ss_1p08V_0C", "ss_1p08V", 0),
    ("ss_1p08V_100C", "ss_1p08V", 100),
    ("ff_1p08V_100C", "ff_1p08V", 100),
    ("ff_1p32V_0C", "ff_1p32V", 0),
)

NEEDED = {
    "dc": ("vi_0p80_ua", "vi_0p85_ua", "vi_0p90_ua", "vi_gm_low_ua_per_v", "vi_gm_high_ua_per_v",
           "dac_0_ua", "dac_63_ua", "dac_unit_ua"),
    "spread": ("i400_ua", "slope_mhz_per_ua", "elasticity"),
}

LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[^\s:]+)*): (.*)$")


def progress(text):
    # write each line whole, since two runs report at once
    sys.stderr.write(f"budget: {text}\n")
    sys.stderr.flush()


# Output of signoff sim

def parse(text):
    """Figures of every bench line as {(bench, corner, overrides): {name: text}}, and the lines
    that printed no figures as {(bench, corner, overrides): text}."""
    figures, failures = {}, {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in NEEDED:
            continue
        key = (match[1], match[2], match[3].strip())
        pairs = [item.split("=", 1) for item in match[4].split(", ")]
        if all(len(pair) == 2 for pair in pairs):
            figures[key] = {name: value for name, value in pairs if value}
        else:
            failures[key] = match[4]
    return figures, failures


def overrides_text(temperature):
    # signoff prints an override as a float, e.g. temp=0.0
    return "" if temperature is None else f"temp={float(temperature)}"


def pick(text, bench, corner, temperature):
    """The needed figures of one bench at one point as floats; ValueError names what is missing."""
    figures, failures = parse(text)
    key = (bench, corner, overrides_text(temperature))
    where = " ".join(part for part in key if part)
    if key not in figures:
        raise ValueError(f"{where}: {failures.get(key, 'no figure line')}")
    found = figures[key]
    missing = [name for name in NEEDED[bench] if name not in found]
    if missing:
        raise ValueError(f"{where}: missing {', '.join(missing)}")
    return {name: float(found[name]) for name in NEEDED[bench]}


# Runs

class Point:
    """One process and supply at one temperature, with the run folders of its dc and spread figures."""

    def __init__(self, group, temperature, corner, override):
        self.group = group
        self.temperature = temperature
        self.corner = corner
        self.override = override
        self.name = corner if override is None else f"{corner}_temp{override}"
        self.sources = {}
        self.figures = {}
        self.curve = None


def points():
    """Every process, supply and temperature that the two tables need, on a corner where one has that
    temperature, else on the group's first corner with the temperature set."""
    chosen = {}
    for corner, group, own in CORNERS:
        for temperature in TEMPERATURES:
            here = own == temperature
            key = (group, temperature)
            if key not in chosen or (here and chosen[key].override is not None):
                chosen[key] = Point(group, temperature, corner, None if here else temperature)
    return chosen


def command(point, benches, folder):
    line = ["signoff", "sim", CONFIG, *benches, "--corner", point.corner, "--out", str(folder), "-j", "1"]
    if point.override is not None:
        line += ["--at", f"temp={point.override}"]
    return line


def complete(log, benches, point):
    if not log.is_file():
        return False
    text = log.read_text()
    try:
        for bench in benches:
            pick(text, bench, point.corner, point.override)
    except ValueError:
        return False
    return True


def run(point, benches, out):
    folder = out / point.name
    log = out / f"{point.name}.log"
    line = command(point, benches, folder)
    (out / f"{point.name}.cmd").write_text(" ".join(line) + "\n")
    if complete(log, benches, point):
        progress(f"{point.name}: kept {log}")
        return None
    progress(f"{point.name}: {' '.join(line)}")
    result = subprocess.run(line, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    progress(f"{point.name}: exit {result.returncode}")
    return f"{point.name}: signoff sim exited {result.returncode} (see {log})" if result.returncode else None


def gather(out, spread_from, jobs=2):
    """Run what is missing, two signoff runs at a time, then read every figure; errors lists what
    could not be read."""
    chosen = points()
    plan = []
    for point in chosen.values():
        benches = ["dc", "spread"]

        # take the ring at a corner's own temperature from the earlier runs, never running it again
        if spread_from is not None and point.override is None:
            point.sources["spread"] = (spread_from / f"spread_{point.corner}", spread_from / f"spread_{point.corner}.log")
            benches = ["dc"]
        for bench in benches:
            point.sources[bench] = (out / point.name, out / f"{point.name}.log")
        plan.append((point, benches))

    # start the spread runs first, since they take minutes and dc seconds
    plan.sort(key=lambda item: len(item[1]), reverse=True)
    with ThreadPoolExecutor(jobs) as pool:
        errors = [error for error in pool.map(lambda item: run(item[0], item[1], out), plan) if error]
    for point in chosen.values():
        for bench, (folder, log) in point.sources.items():
            try:
                point.figures[bench] = pick(log.read_text() if log.is_file() else "", bench, point.corner, point.override)
            except ValueError as error:
                errors.append(f"{point.name}: {error} (see {log})")
    return chosen, errors


# Gain product

def gain_row(spread, dc):
    """The ring's slope and elasticity at 400 MHz with the input stage's gm in each half-window."""
    low = dc["vi_gm_low_ua_per_v"]
    high = dc["vi_gm_high_ua_per_v"]
    current = spread["i400_ua"]
    slope = spread["slope_mhz_per_ua"]
    return {
        "i400_ua": current,
        "slope_mhz_per_ua": slope,
        "elasticity": spread["elasticity"],
        "gm_low_ua_per_v": low,
        "gm_high_ua_per_v": high,
        "gm_over_i_low": low / current,
        "gm_over_i_high": high / current,
        "gain_low_mhz_per_v": slope * low,
        "gain_high_mhz_per_v": slope * high,
    }


def ratio(values):
    values = list(values)
    if min(values) <= 0:
        raise ValueError(f"a spread needs positive values, got {values}")
    return max(values) / min(values)


def product(rows):
    """Spread of the gain over every corner and half, and its factors, from gain_row results."""
    gains = {(corner, half): row[f"gain_{half}_mhz_per_v"] for corner, row in rows.items() for half in ("low", "high")}
    highest = max(gains, key=gains.get)
    lowest = min(gains, key=gains.get)
    return {
        "product": ratio(gains.values()),
        "limit": GAIN_MHZ_PER_V[1] / GAIN_MHZ_PER_V[0],
        "highest": highest,
        "lowest": lowest,
        "elasticity": ratio(row["elasticity"] for row in rows.values()),
        "gm_over_i": ratio(row[f"gm_over_i_{half}"] for row in rows.values() for half in ("low", "high")),
        "gm_over_i_low": ratio(row["gm_over_i_low"] for row in rows.values()),
        "halves": max(ratio((row["gm_low_ua_per_v"], row["gm_high_ua_per_v"])) for row in rows.values()),
    }


# Drift after trim

class Stage:
    """The input stage's current against control voltage, straight between the three swept points
    and carried on with the end half's gm outside them."""

    def __init__(self, dc):
        self.volts = WINDOW
        self.currents = (dc["vi_0p80_ua"], dc["vi_0p85_ua"], dc["vi_0p90_ua"])
        if not self.currents[0] < self.currents[1] < self.currents[2]:
            raise ValueError(f"input stage current does not rise with control voltage: {self.currents}")

    def segment(self, index):
        (v0, v1), (i0, i1) = self.volts[index:index + 2], self.currents[index:index + 2]
        return v0, i0, (i1 - i0) / (v1 - v0)

    def current(self, volts):
        v0, i0, gm = self.segment(0 if volts < self.volts[1] else 1)
        return i0 + gm * (volts - v0)

    def voltage(self, current):
        """Control voltage for a current, and whether it lies outside the swept 0.80 to 0.90 V."""
        v0, i0, gm = self.segment(0 if current < self.currents[1] else 1)
        volts = v0 + (current - i0) / gm
        return volts, not self.volts[0] <= volts <= self.volts[-1]


class Curve:
    """The input stage's current on a dense control-voltage sweep, read back by interpolation."""

    def __init__(self, volts, currents):
        pairs = sorted(zip(volts, currents))
        self.volts = [volts for volts, _ in pairs]
        self.currents = [current for _, current in pairs]
        if len(pairs) < 2 or any(b <= a for a, b in zip(self.currents, self.currents[1:])):
            raise ValueError("wide sweep of the input stage does not rise with control voltage")

    def voltage(self, current):
        if not self.currents[0] <= current <= self.currents[-1]:
            raise ValueError(f"{current:.3f} uA lies outside the wide sweep's "
                             f"{self.currents[0]:.3f} to {self.currents[-1]:.3f} uA")
        for index in range(len(self.currents) - 1):
            i0, i1 = self.currents[index:index + 2]
            if current <= i1:
                v0, v1 = self.volts[index:index + 2]
                return v0 + (current - i0) * (v1 - v0) / (i1 - i0)


WIDE = (0.60, 1.10, 0.005)
WIDE_CONTROL = f""".control
dc vctrl {WIDE[0]} {WIDE[1]} {WIDE[2]}
let current = i(vvi)*1e6
set wr_singlescale
wrdata wide.txt current
.endc"""


def wide_deck(text):
    """The dc run's own deck with its analysis replaced by a wide sweep of the control voltage."""
    start, end = text.find(".control"), text.find(".endc")
    if start < 0 or end < start:
        raise ValueError("the dc run's deck has no control section")
    return text[:start] + WIDE_CONTROL + text[end + len(".endc"):]


def read_wide(text):
    volts, currents = [], []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2:
            volts.append(float(fields[0]))
            currents.append(float(fields[1]))
    expected = round((WIDE[1] - WIDE[0]) / WIDE[2]) + 1
    if len(volts) != expected:
        raise ValueError(f"wide sweep has {len(volts)} points, {expected} expected")
    return Curve(volts, currents)


def sweep_wide(point, out):
    """Sweep the input stage from 0.60 to 1.10 V on the netlist, models and temperature of the point's
    dc run. The dc deck steps the control voltage over 0.80 to 0.90 V only, and an override cannot
    move it, so this copy of the run's own deck checks the extrapolation."""
    folder, _ = point.sources["dc"]
    decks = sorted((folder / "spec" / "dc").glob("*/run.sp"))
    if len(decks) != 1:
        raise ValueError(f"{point.name}: {len(decks)} dc decks under {folder}, one expected")
    wide = out / "wide" / point.name
    wide.mkdir(parents=True, exist_ok=True)
    (wide / "cells.spice").write_text((decks[0].parent / "cells.spice").read_text())
    (wide / ".spiceinit").write_text((folder / "spice" / ".spiceinit").read_text())
    (wide / "run.sp").write_text(wide_deck(decks[0].read_text()))
    (wide / "wide.txt").unlink(missing_ok=True)
    (wide / "run.cmd").write_text(f"cd {wide} && ngspice -b run.sp (the deck of {decks[0]}, analysis replaced)\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=wide, capture_output=True, text=True)
    (wide / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (wide / "wide.txt").is_file():
        raise ValueError(f"{point.name}: wide sweep failed, see {wide / 'run.log'}")
    point.sources["wide"] = (wide, wide / "run.log")
    return read_wide((wide / "wide.txt").read_text())


def dac_line(dc, code):
    # the DAC's current as a straight line through codes 0 and 63
    return dc["dac_0_ua"] + code * dc["dac_unit_ua"]


def drift(figures, curves=None):
    """Lock voltage at every temperature of a part trimmed at 27 C, with its shift from 0.85 V split
    into the terms of the input stage, the DAC and the ring with its divider (mV). figures maps a temperature
    to its {"dc": ..., "spread": ...}, and curves, where given, a temperature to its wide sweep."""
    trim = figures[TRIM_TEMP]
    centre = WINDOW[1]
    stage_trim = Stage(trim["dc"]).current(centre)
    dac_trim = trim["spread"]["i400_ua"] - stage_trim
    code = (dac_trim - trim["dc"]["dac_0_ua"]) / trim["dc"]["dac_unit_ua"]

    results = {}
    for temperature, here in figures.items():
        stage = Stage(here["dc"])
        dac = dac_trim * dac_line(here["dc"], 32) / dac_line(trim["dc"], 32)
        ring = here["spread"]["i400_ua"]
        needed = ring - dac
        volts, outside = stage.voltage(needed)

        # currents that the input stage must make up, each against its trimmed value
        shares = {
            "stage": -(stage.current(centre) - stage_trim),
            "dac": -(dac - dac_trim),
            "ring": ring - trim["spread"]["i400_ua"],
        }
        total = sum(shares.values())

        # share the shift by the stage's secant gm over it, so the terms add up to the shift exactly
        shift = volts - centre
        if abs(total) > 1e-12 and abs(shift) > 1e-12:
            gm = total / shift
        else:
            gm = (stage.currents[2] - stage.currents[0]) / (stage.volts[2] - stage.volts[0])
        results[temperature] = {
            "volts": volts,
            "outside": outside,
            "shift_mv": 1000 * shift,
            "terms_mv": {name: 1000 * share / gm for name, share in shares.items()},
            "dac_ua": dac,
            "wide_volts": curves[temperature].voltage(needed) if curves else None,
        }
    return {"dac_trim_ua": dac_trim, "code": code, "temperatures": results}


def worst_drift(results):
    """Per corner, the larger shift of 0 and 100 C with its largest term."""
    lines = []
    for corner, result in results.items():
        temperature, here = max(result["temperatures"].items(), key=lambda item: abs(item[1]["shift_mv"]))
        term = max(here["terms_mv"], key=lambda name: abs(here["terms_mv"][name]))
        lines.append(f"{corner} {here['shift_mv']:+.1f} mV at {temperature} C to {here['volts']:.4f} V, "
                     f"largest term {term} {here['terms_mv'][term]:+.1f} mV")
    return lines


def hold_mv(volts):
    """Distance of a lock voltage to the nearer end of the window, negative outside (mV)."""
    return 1000 * min(volts - WINDOW[0], WINDOW[-1] - volts)


# Tables

def simple_table(headers, rows):
    """reStructuredText simple table; an empty cell reads '..' so that no row continues another."""
    cells = [[str(cell) if str(cell) != "" else ".." for cell in row] for row in [headers, *rows]]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def label(point, bench):
    # a run folder by its own name, which the run table resolves
    folder = point.sources[bench][0]
    return f"{folder.parent.name}/{folder.name}" if bench == "wide" else folder.name


def runs_table(chosen):
    seen, rows = set(), []
    for point in chosen.values():
        for bench, (folder, log) in point.sources.items():
            if folder in seen:
                continue
            seen.add(folder)
            benches = [name for name, (other, _) in point.sources.items() if other == folder]
            written = [path for path in (folder.parent / f"{folder.name}.cmd", folder / "run.cmd") if path.is_file()]
            how = written[0].read_text().strip() if written else f"earlier run, not rerun; figures read from {log}"
            rows.append([label(point, bench), " ".join(benches), str(folder), how])
    return simple_table(["Run", "benches", "folder", "command"], rows)


def gain_table(chosen):
    rows, out = {}, []
    for corner, group, own in CORNERS:
        point = chosen[(group, own)]
        row = gain_row(point.figures["spread"], point.figures["dc"])
        rows[corner] = row
        out.append([corner, f"{row['i400_ua']:.3f}", f"{row['slope_mhz_per_ua']:.3f}", f"{row['elasticity']:.3f}",
                    f"{row['gm_low_ua_per_v']:.2f}", f"{row['gm_high_ua_per_v']:.2f}",
                    f"{row['gm_over_i_low']:.3f}", f"{row['gm_over_i_high']:.3f}",
                    f"{row['gain_low_mhz_per_v']:.1f}", f"{row['gain_high_mhz_per_v']:.1f}",
                    "yes" if all(GAIN_MHZ_PER_V[0] <= row[f"gain_{half}_mhz_per_v"] <= GAIN_MHZ_PER_V[1]
                                 for half in ("low", "high")) else "no",
                    label(point, "spread"), label(point, "dc")])
    headers = ["Corner", "i400 (uA)", "slope (MHz/uA)", "e", "m gm low (uA/V)", "m gm high (uA/V)",
               "m gm/I low (1/V)", "m gm/I high (1/V)", "gain low (MHz/V)", "gain high (MHz/V)",
               "in 385 to 900", "spread run", "dc run"]
    summary = product(rows)
    spreads = [
        ["gain, every corner and half", f"{summary['product']:.3f}",
         f"{summary['limit']:.3f}", f"highest {summary['highest'][0]} {summary['highest'][1]}, "
         f"lowest {summary['lowest'][0]} {summary['lowest'][1]}"],
        ["e", f"{summary['elasticity']:.3f}", "..", "over the corners"],
        ["m gm/I", f"{summary['gm_over_i']:.3f}", "..", "over the corners and halves"],
        ["m gm/I, lower half", f"{summary['gm_over_i_low']:.3f}", "..", "over the corners"],
        ["half-windows", f"{summary['halves']:.3f}", "..", "largest ratio of the two halves' gm at one corner"],
        ["factors multiplied", f"{summary['elasticity'] * summary['gm_over_i'] * summary['halves']:.3f}", "..",
         "e, m gm/I over corners and halves, half-windows"],
    ]
    text = simple_table(headers, out) + "\n\n" + simple_table(["Spread", "max/min", "limit", "note"], spreads)
    return text, summary


def drift_table(chosen):
    out, results = [], {}
    for corner, group, own in CORNERS:
        figures = {temperature: chosen[(group, temperature)].figures for temperature in TEMPERATURES}
        curves = {temperature: chosen[(group, temperature)].curve for temperature in TEMPERATURES}
        result = drift(figures, curves)
        results[corner] = result
        for temperature in (0, 100):
            here = result["temperatures"][temperature]
            terms = here["terms_mv"]
            runs = ", ".join(dict.fromkeys(label(chosen[(group, t)], bench) for t in (TRIM_TEMP, temperature)
                                           for bench in ("dc", "spread")))
            runs += f"; wide sweep {label(chosen[(group, temperature)], 'wide')}"
            note = "extrapolated beyond 0.80 to 0.90 V" if here["outside"] else "interpolated"
            if result["dac_trim_ua"] < 0:
                note += "; negative DAC current, not realisable"
            code = f"{result['code']:.1f}"
            out.append([corner, code, f"{result['dac_trim_ua']:.2f}", temperature,
                        f"{here['volts']:.4f}", note, f"{here['wide_volts']:.4f}", f"{here['shift_mv']:+.1f}",
                        f"{terms['stage']:+.1f}", f"{terms['dac']:+.1f}",
                        f"{terms['ring']:+.1f}", f"{hold_mv(here['volts']):+.1f}", runs])
    headers = ["Corner", "code", "DAC at 27 C (uA)", "T (C)", "vctrl (V)", "vctrl from", "wide sweep (V)", "shift (mV)",
               "stage (mV)", "DAC (mV)", "ring (mV)", "to window end (mV)", "runs"]
    return simple_table(headers, out), results


GAIN_CAPTION = (
    "Gain at 400 MHz. The slope at 400 MHz is from the spread bench (the ring with its bias and the "
    "proportional divider, fed by an ideal summed current), and the input stage's m gm in each half-window "
    "from the dc bench. Every corner runs at its own temperature. The gain is the slope times m gm, and "
    "m gm/I takes I as the summed current for 400 MHz. The product of spreads is the largest gain over the "
    "smallest, over every corner and half, against 900/385.")

DRIFT_CAPTION = (
    "Drift after trim. The part is trimmed at 27 C at the corner's process and supply to the DAC current, "
    "continuous in code, that gives the summed current for 400 MHz with the input stage at 0.85 V. At 0 "
    "and 100 C the DAC current follows its code-32 current, which the dc bench does not print, so it is taken "
    "on the straight line through codes 0 and 63. The control voltage comes from the input stage's points at "
    "0.80, 0.85 and 0.90 V, straight between them and carried on with the end half's gm beyond them. The wide "
    "sweep column reads the same current from a 0.60 to 1.10 V sweep on a copy of the dc run's own deck. Each "
    "term is the current that the input stage must make up for one block's change from 27 C, divided by the "
    "stage's secant gm between 0.85 V and the lock point, so the three terms add up to the shift. ss_1p08V_0C "
    "and ss_1p08V_100C share a process and supply, so their rows are the same.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m talrin.budget")
    parser.add_argument("out", type=Path)
    parser.add_argument("--spread-from", type=Path, default=None,
                        help="folder with spread_<corner>.log and spread_<corner>/ at the corners' own temperatures")
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    chosen, errors = gather(out, arguments.spread_from)

    # check the input stage beyond the swept window on each dc run's own deck
    for point in chosen.values():
        point.curve = None
        if "dc" not in point.figures:
            continue
        try:
            progress(f"{point.name}: wide sweep of the input stage")
            point.curve = sweep_wide(point, out)
        except (ValueError, OSError) as error:
            errors.append(f"{point.name}: {error}")
    if errors:
        for error in errors:
            print(f"budget: {error}")
        print(f"budget: {len(errors)} runs or figures missing, no table")
        return 1

    gain, summary = gain_table(chosen)
    drift_text, results = drift_table(chosen)
    text = "\n\n".join([
        GAIN_CAPTION, gain,
        DRIFT_CAPTION, drift_text,
        "Run folders. A run of the earlier folder was read, never run again.", runs_table(chosen),
    ]) + "\n"
    (out / "budget.rst").write_text(text)
    print(text)

    # sum up the two budgets
    progress(f"gain product {summary['product']:.3f} against {summary['limit']:.3f}, "
             f"{' '.join(summary['highest'])} over {' '.join(summary['lowest'])}")
    for line in worst_drift(results):
        progress(f"drift: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
