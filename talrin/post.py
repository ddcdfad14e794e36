"""Talrin bench post-processing"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from talrin import measure
from talrin.measure import MeasureError

PARAMETER_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
TUNE_POINTS = ("0p80", "0p85", "0p90")
SUPPLY_POINTS = ("1p08", "1p20", "1p32")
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


def codes(folder):
    names = [f"code_{code:02d}.txt" for code in range(CODE_COUNT)]
    require(folder, ["codes.params", *names])
    params = read_params(folder / "codes.params", ("vdd", "skip"))
    vdd = positive(params, "vdd")

    # measure each code in order
    frequencies = []
    for name in names:
        wave = read_clock(folder, name)
        frequencies.append(clock_frequency(wave, vdd / 2, params["skip"], 8) / 1e6)
    min_step, max_step = measure.steps(frequencies)

    return [
        ("f_min_mhz", frequencies[0]),
        ("f_max_mhz", frequencies[-1]),
        ("min_step_mhz", min_step),
        ("max_step_mhz", max_step),
        ("f_code32_mhz", frequencies[32]),
    ]


def supply(folder):
    names = [f"supply_{point}.txt" for point in SUPPLY_POINTS]
    require(folder, ["supply.params", *names])
    params = read_params(folder / "supply.params", ("skip",))

    # measure each supply at its own mid level
    frequency = {}
    for point, name in zip(SUPPLY_POINTS, names):
        wave = read_clock(folder, name)
        frequency[point] = clock_frequency(wave, volts(point) / 2, params["skip"], 10) / 1e6
    pushing = measure.pushing_pct({volts(point): frequency[point] for point in SUPPLY_POINTS}, NOMINAL_SUPPLY)

    return [
        *((f"f_{point}_mhz", frequency[point]) for point in SUPPLY_POINTS),
        ("pushing_pct", pushing),
    ]


def carries(folder):
    codes_run = sorted({code for carry in CARRIES for code in carry})
    names = {code: f"carry_{code:02d}.txt" for code in codes_run}
    require(folder, ["carries.params", *names.values()])
    params = read_params(folder / "carries.params", ("vdd", "skip"))
    vdd = positive(params, "vdd")

    # measure each code, then the step across each carry
    frequency = {}
    for code, name in names.items():
        frequency[code] = clock_frequency(read_clock(folder, name), vdd / 2, params["skip"], 8) / 1e6
    carry_steps = [frequency[high] - frequency[low] for low, high in CARRIES]

    return [
        *((f"carry_{high:02d}_step_mhz", step) for (low, high), step in zip(CARRIES, carry_steps)),
        ("carry_min_step_mhz", min(carry_steps)),
        ("carry_max_step_mhz", max(carry_steps)),
    ]


BENCHES = {"osc": osc, "tune": tune, "codes": codes, "supply": supply, "carries": carries}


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
