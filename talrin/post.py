"""Talrin bench post-processing"""

import argparse
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from talrin import measure
from talrin.measure import MeasureError

PARAMETER_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
TUNE_POINTS = ("0p80", "0p85", "0p90")
NOMINAL_SUPPLY = 1.20
CODE_COUNT = 64
CARRIES = ((7, 8), (15, 16), (31, 32), (47, 48))


def progress(message):
    print(f"talrin.post: {message}", file=sys.stderr)


def volts(label):
    return float(label.replace("p", "."))


# Bench inputs

def require(folder, names):
    missing = [name for name in names if not (folder / name).is_file()]
    if missing:
        raise MeasureError(f"missing in {folder}: {', '.join(missing)}")


def read_params(path, names):
    progress(f"reading {path.name}")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read parameters ({error.strerror})") from None

    # parse strict name = number lines
    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = PARAMETER_LINE.fullmatch(line)
        if not match:
            raise MeasureError(f"{path}: line {number} is not 'name = number': {line.strip()!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}: line {number} has a non-numeric value {field!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number} has a non-finite value")
        if name in params:
            raise MeasureError(f"{path}: line {number} repeats {name}")
        params[name] = value

    # check the expected names
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    unexpected = [name for name in params if name not in names]
    if unexpected:
        raise MeasureError(f"{path}: unexpected {', '.join(unexpected)}")
    return params


def read_clock(folder, name, columns=("v(clk)",)):
    progress(f"reading {name}")
    wave = measure.read_wave(folder / name)
    missing = [column for column in columns if column not in wave]
    if missing:
        raise MeasureError(f"{folder / name}: missing columns {', '.join(missing)}")
    return wave


def positive(params, name):
    if params[name] <= 0:
        raise MeasureError(f"{name} must be positive, not {params[name]:g}")
    return params[name]


def clock_frequency(wave, level, skip, periods):
    # Crossings before skip belong to the start-up and are dropped with their samples.
    keep = wave["time"] >= skip
    return measure.frequency(wave["time"][keep], wave["v(clk)"][keep], level, periods)


# Benches

BIAS_LINES = {"vbn": "v(xdut.xcore.vbn)", "vbp": "v(xdut.xcore.vbp)"}


def osc(folder):
    require(folder, ("osc.params", "osc.txt"))
    params = read_params(folder / "osc.params", ("vdd", "ramp_end"))
    vdd = positive(params, "vdd")
    wave = read_clock(folder, "osc.txt", ("v(clk)", BIAS_LINES["vbn"], BIAS_LINES["vbp"], "i(vdd)"))
    time = wave["time"]
    if params["ramp_end"] >= time[-1]:
        raise MeasureError(f"ramp_end {params['ramp_end']:g} s is not inside the record")

    # find the settled windows
    progress("measuring the settled frequency")
    settled = measure.settled_window(time, wave["v(clk)"], vdd / 2, 8, 0.002)
    swing = measure.swing_pct(time, wave["v(clk)"], vdd, settled.start)
    current = measure.average(time, wave["i(vdd)"], settled.start, settled.stop)

    # settle the bias lines
    progress("measuring the bias settling")
    bias = {}
    edges = measure.crossings(time, wave["v(clk)"], vdd / 2, "rise")
    for line in ("vbn", "vbp"):
        # average each ring period out, since the switching ripple alone is a few millivolts
        middles, means = measure.period_means(time, wave[BIAS_LINES[line]], edges)
        settle = measure.settle_time(middles, means, 2e-3, middles[-1])
        bias[line] = max(settle - params["ramp_end"], 0.0)

    return [
        ("freq_mhz", settled.frequency / 1e6),
        ("settle_ns", settled.settle_time * 1e9),
        ("swing_pct", swing),
        ("vbn_settle_ns", bias["vbn"] * 1e9),
        ("vbp_settle_ns", bias["vbp"] * 1e9),
        ("power_uw", -current * vdd * 1e6),
    ]


def tune(folder):
    names = [f"tune_{point}.txt" for point in TUNE_POINTS]
    require(folder, ["tune.params", *names])
    params = read_params(folder / "tune.params", ("vdd", "skip"))
    vdd = positive(params, "vdd")

    # measure each control point
    frequency = {}
    for point, name in zip(TUNE_POINTS, names):
        wave = read_clock(folder, name, ("v(clk)", "i(vdd)"))
        frequency[point] = clock_frequency(wave, vdd / 2, params["skip"], 10) / 1e6

    # take the gain over each half
    low = measure.gain(volts("0p80"), frequency["0p80"], volts("0p85"), frequency["0p85"])
    high = measure.gain(volts("0p85"), frequency["0p85"], volts("0p90"), frequency["0p90"])

    return [
        *((f"f_{point}_mhz", frequency[point]) for point in TUNE_POINTS),
        ("tuning_mhz", frequency["0p90"] - frequency["0p80"]),
        ("kvco_low_mhz_per_v", low),
        ("kvco_high_mhz_per_v", high),
    ]


# Settled points of the command benches

SETTLE_PERIODS = 8
SETTLE_TOLERANCE = 0.002
SUPPLIES = (1.08, 1.20, 1.32)
TRANSISTOR_CODES = (0, 1, 2, 3, 7, 8, 15, 16, 31, 32, 47, 48, 60, 61, 62, 63)


class Settling(NamedTuple):
    frequency: float
    change: float
    start: float
    stop: float


def tail_windows(time, clock, level, periods=SETTLE_PERIODS):
    """Frequency of the record's last window, its change from the window before, and its bounds."""
    # Take the two windows at the end of the record, not the first agreeing pair, because an early pair
    # can agree at a turn of the start-up while the frequency still moves after it.
    rising = measure.crossings(time, clock, level, "rise")
    needed = 2 * periods + 1
    if rising.size < needed:
        raise MeasureError(f"{rising.size} rising crossings of {level:g} V, {needed} are needed for two windows "
                           f"of {periods} periods")
    bounds = rising[-needed::periods]
    earlier, last = periods / np.diff(bounds)
    return Settling(float(last), float(abs(last - earlier) / last), float(bounds[1]), float(bounds[2]))


def is_settled(settling, tolerance=SETTLE_TOLERANCE):
    return settling.change <= tolerance


# Code rows

class CodeFigure(NamedTuple):
    name: str
    row: str
    value: float
    source: str
    model: float
    transistors: float
    model_where: str
    transistors_where: str


def adjacent_steps(frequencies):
    """Steps between adjacent codes that are both present, keyed by the upper code."""
    return {code: frequencies[code] - frequencies[code - 1] for code in sorted(frequencies)
            if code - 1 in frequencies}


def _finite(values, what):
    for key, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{what} at code {key} is not finite")


def codes(record, measured):
    """The code rows, each the worse of the model's 64-code record and the transistors' codes."""
    if len(record) != CODE_COUNT:
        raise MeasureError(f"the model record holds {len(record)} codes, {CODE_COUNT} are needed")
    model = {code: float(value) for code, value in enumerate(record)}
    transistors = {int(code): float(value) for code, value in measured.items()}
    _finite(model, "the model's frequency")
    _finite(transistors, "the transistors' frequency")
    missing = [code for code in (0, CODE_COUNT - 1) if code not in transistors]
    if missing:
        raise MeasureError(f"the transistors lack code {', '.join(map(str, missing))}")
    outside = [code for code in transistors if not 0 <= code < CODE_COUNT]
    if outside:
        raise MeasureError(f"transistor code {outside[0]} lies outside 0 to {CODE_COUNT - 1}")

    # take each figure from both records
    model_steps = adjacent_steps(model)
    transistor_steps = adjacent_steps(transistors)
    if not transistor_steps:
        raise MeasureError("the transistors hold no two adjacent codes")
    top = CODE_COUNT - 1
    both = {
        "f_min_mhz": ((model[0], "code 0"), (transistors[0], "code 0")),
        "f_max_mhz": ((model[top], f"code {top}"), (transistors[top], f"code {top}")),
        "min_step_mhz": [(steps[code], f"codes {code - 1} to {code}") for steps in (model_steps, transistor_steps)
                         for code in [min(steps, key=steps.get)]],
        "max_step_mhz": [(steps[code], f"codes {code - 1} to {code}") for steps in (model_steps, transistor_steps)
                         for code in [max(steps, key=steps.get)]],
    }

    # keep the worse against the row's limit
    rows = (("range_low", "f_min_mhz", max), ("range_high", "f_max_mhz", min),
            ("monotonic", "min_step_mhz", min), ("step", "max_step_mhz", max))
    figures = []
    for row, name, worse in rows:
        (model_value, model_where), (transistor_value, transistor_where) = both[name]
        value = worse(model_value, transistor_value)
        if model_value == transistor_value:
            source = "model and transistors"
        else:
            source = "model" if value == model_value else "transistors"
        figures.append(CodeFigure(name, row, value, source, model_value, transistor_value, model_where,
                                  transistor_where))
    return figures


# Supply pushing

def supply(frequencies, picked):
    """Pushing at code 0, the picked code and code 63, and the worst of them."""
    wanted = {"code0": 0, "picked": picked, "code63": CODE_COUNT - 1}
    figures = []
    pushing = {}
    for label, code in wanted.items():
        if code not in frequencies:
            raise MeasureError(f"no frequencies at code {code}")
        by_supply = {}
        for level in SUPPLIES:
            found = [value for other, value in frequencies[code].items() if math.isclose(level, other, abs_tol=1e-9)]
            if len(found) != 1:
                raise MeasureError(f"code {code} has {len(found)} frequencies at {level:g} V, one is needed")
            by_supply[level] = found[0]
        pushing[label] = measure.pushing_pct(by_supply, NOMINAL_SUPPLY)
        figures.extend((f"f_{label}_{level:.2f}".replace(".", "p") + "_mhz", by_supply[level]) for level in SUPPLIES)
        figures.append((f"pushing_{label}_pct", pushing[label]))
    figures.append(("picked_code", float(picked)))
    figures.append(("pushing_pct", max(pushing.values())))
    return figures


def carries(frequency, currents):
    """Steps across the DAC's major carries, from frequency(code) in MHz and the blocks' current by code."""
    missing = sorted({code for carry in CARRIES for code in carry} - set(currents))
    if missing:
        raise MeasureError(f"no current at code {', '.join(map(str, missing))}")
    steps = [frequency(high) - frequency(low) for low, high in CARRIES]
    if not all(math.isfinite(step) for step in steps):
        raise MeasureError("a carry step is not finite")

    return [
        *((f"carry_{high:02d}_step_mhz", step) for (low, high), step in zip(CARRIES, steps)),
        *((f"carry_{high:02d}_step_ua", (currents[high] - currents[low]) * 1e6) for low, high in CARRIES),
        ("carry_min_step_mhz", min(steps)),
        ("carry_max_step_mhz", max(steps)),
    ]


BENCHES = {"osc": osc, "tune": tune}


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m talrin.post", description="Print the figures of a Talrin bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    bench = parser.parse_args(argv).bench

    # locate the bench outputs
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        progress("error: SIGNOFF_DIR is not set")
        return 1
    folder = Path(folder)
    if not folder.is_dir():
        progress(f"error: SIGNOFF_DIR {folder} is not a folder")
        return 1

    # measure every figure before printing any
    try:
        figures = BENCHES[bench](folder)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        progress(f"error: {bench}: {error}")
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    progress(f"{bench}: {len(figures)} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
