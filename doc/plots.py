#!/usr/bin/env python3
"""Generate the datasheet's PNG plots from a sign-off run"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from talrin import measure, post, trim_bench  # noqa: E402
from talrin.measure import MeasureError  # noqa: E402

LIMITS = ROOT / "signoff" / "talrin.limits.toml"
CONTROL_PNG = "frequency_vs_control.png"
CODE_PNG = "frequency_vs_code.png"
PICKED_LINE = re.compile(r"code = (\d+)")

# the codes bench's record of every code
RECORD = "codes_record.txt"

# small figures for the repository
FIGURE_SIZE = (6.4, 4.2)
DPI = 80


class PlotError(MeasureError):
    """A run folder that cannot give a whole curve."""


class Limits(NamedTuple):
    corners: dict[str, float]
    code0_max: float
    code63_min: float
    trim_pct: float
    target: float


class CodeRecord(NamedTuple):
    model: np.ndarray
    transistors: dict[int, float]


class Sweep(NamedTuple):
    code: int
    controls: np.ndarray
    frequencies: np.ndarray


def progress(text):
    print(f"plots: {text}", file=sys.stderr, flush=True)


# Limits and corners

def read_limits(path=LIMITS):
    """Corners with their supplies, and the limits that the plots draw."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PlotError(f"{path}: limits file not found") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: cannot read limits ({error})") from None

    # pick the rows by name
    rows = {row.get("name"): row for row in table.get("spec", [])}

    def bound(name, key):
        try:
            return float(rows[name][key])
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: row {name} has no numeric {key}") from None

    corners = {}
    for corner in table.get("corner", []):
        try:
            corners[corner["name"]] = float(corner["vdd"])
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: a corner has no name or numeric vdd: {corner!r}") from None
    if not corners:
        raise PlotError(f"{path}: no corners")
    return Limits(corners, bound("range_low", "max"), bound("range_high", "min"), bound("trim_freq", "max"),
                  trim_bench.TARGET_MHZ)


# Code sweep

def code_frequencies(folder):
    """Model frequency in MHz of every code at the centre control, and the transistor codes, from one
    corner's code record."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no codes records for this corner")
    path = folder / RECORD
    post.require(folder, [RECORD])
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["code", "current_ua", "model_mhz", "transistors_mhz"]:
        raise PlotError(f"{path}: no column line 'code current_ua model_mhz transistors_mhz'")

    model, transistors = [], {}
    for number, fields in enumerate(lines[1:], 2):
        try:
            code, frequency = int(fields[0]), float(fields[2])
            measured = None if fields[3] == "-" else float(fields[3])
        except (IndexError, ValueError):
            raise PlotError(f"{path}: line {number} cannot be read") from None
        if code != len(model):
            raise PlotError(f"{path}: line {number} holds code {code}, code {len(model)} was expected")
        model.append(frequency)
        if measured is not None:
            transistors[code] = measured
    if len(model) != post.CODE_COUNT:
        raise PlotError(f"{path}: {len(model)} codes, {post.CODE_COUNT} are needed")
    return CodeRecord(np.array(model), transistors)


# Control sweep at the picked code

def picked_code(log):
    """The code that the trim bench printed as 'code = N'."""
    log = Path(log)
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise PlotError(f"{log}: trim log not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{log}: cannot read trim log ({error})") from None
    codes = [int(match[1]) for line in text.splitlines() if (match := PICKED_LINE.fullmatch(line.strip()))]
    if len(codes) != 1:
        raise PlotError(f"{log}: {len(codes)} 'code = N' lines, exactly one is needed")
    if not 0 <= codes[0] < post.CODE_COUNT:
        raise PlotError(f"{log}: picked code {codes[0]} lies outside 0 to {post.CODE_COUNT - 1}")
    return codes[0]


def point_frequency(path, vdd):
    """Frequency in MHz of one trim bench record, measured as the bench measures it."""
    wave = measure.read_wave(path)
    for column in ("v(clk)", "i(vdd)"):
        if column not in wave:
            raise PlotError(f"{path}: no {column} column")
    return trim_bench.settled_point(wave["time"], wave["v(clk)"], wave["i(vdd)"], vdd)[0]


def point_record(folder, base):
    """The record that the bench kept for one point: its longest rerun, or its first run."""
    # a rerun adds its length to the point's own name; a point at another temperature adds "_0c" first
    pattern = re.compile(rf"{re.escape(base)}_(\d+)ns\.txt")
    reruns = sorted((int(match[1]), path) for path in Path(folder).iterdir() if (match := pattern.fullmatch(path.name)))
    return reruns[-1][1] if reruns else Path(folder) / f"{base}.txt"


def control_frequencies(folder, vdd):
    """Picked code and its frequency in MHz over the control sweep, from one corner's trim records."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no trim records for this corner")
    code = picked_code(folder / "command.log")
    controls = np.array(trim_bench.SWEEP)
    records = [point_record(folder, f"code{code:02d}_{round(control * 1000)}mv") for control in controls]
    post.require(folder, [record.name for record in records])
    frequencies = np.array([point_frequency(record, vdd) for record in records])
    return Sweep(code, controls, frequencies)


# Whole run

def collect(run, corners):
    """Both sweeps at every corner; any gap fails before a curve is drawn."""
    run = Path(run)
    if not run.is_dir():
        raise PlotError(f"{run}: run folder not found")
    codes, sweeps = {}, {}
    for corner, vdd in corners.items():
        progress(f"{corner}: reading {post.CODE_COUNT} codes")
        codes[corner] = code_frequencies(run / "spec" / "codes" / corner)
        progress(f"{corner}: code 0 {codes[corner].model[0]:.2f} MHz, code 63 {codes[corner].model[-1]:.2f} MHz "
                 f"on the model, {len(codes[corner].transistors)} codes on transistors")
        sweeps[corner] = control_frequencies(run / "spec" / "trim" / corner, vdd)
        sweep = sweeps[corner]
        progress(f"{corner}: picked code {sweep.code}, {sweep.frequencies[0]:.2f} to {sweep.frequencies[-1]:.2f} MHz "
                 f"over {sweep.controls[0]:.2f} to {sweep.controls[-1]:.2f} V")
    return codes, sweeps


def run_name(run, given=None):
    """The run as the caption names it: as given, by the commit in report.json, or by its folder."""
    if given:
        return given
    try:
        report = json.loads((Path(run) / "report.json").read_text())
    except (OSError, ValueError):
        report = {}
    commit = report.get("commit") if isinstance(report, dict) else None
    if isinstance(commit, str) and commit:
        return f"run of commit {commit[:7]}"
    return f"run in {run}"


# Figures

def draw_codes(codes, limits, caption, path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, record in codes.items():
        line, = axes.plot(np.arange(record.model.size), record.model, linewidth=1, label=corner)
        axes.plot(list(record.transistors), list(record.transistors.values()), linestyle="none", marker="o",
                  markersize=3, color=line.get_color())

    # draw the range limits and the target
    axes.axhline(limits.code0_max, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(limits.code63_min, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(limits.target, color="black", linestyle=":", linewidth=0.8)
    label = {"fontsize": 7, "textcoords": "offset points", "ha": "right"}
    axes.annotate(f"code 0 at most {limits.code0_max:g} MHz", (post.CODE_COUNT - 1, limits.code0_max),
                  xytext=(-2, -9), color="dimgrey", **label)
    # the slowest corner ends near the upper limit, so its label sits mid-plot
    axes.annotate(f"code 63 at least {limits.code63_min:g} MHz", (post.CODE_COUNT * 3 // 4, limits.code63_min),
                  xytext=(-2, -9), color="dimgrey", **label)
    axes.annotate(f"{limits.target:g} MHz", (post.CODE_COUNT - 1, limits.target), xytext=(-2, -9), **label)

    axes.set_xlabel("Trim code")
    axes.set_ylabel("Frequency at 0.85 V control (MHz)")
    axes.set_xlim(0, post.CODE_COUNT - 1)
    finish(figure, axes, caption, path)


def draw_control(sweeps, limits, caption, path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, sweep in sweeps.items():
        axes.plot(sweep.controls, sweep.frequencies, marker=".", markersize=4, linewidth=1,
                  label=f"{corner}, code {sweep.code}")

    # draw the target with the trimmed part's window at the centre
    centre = trim_bench.CENTRE
    band = limits.target * limits.trim_pct / 100
    axes.axhline(limits.target, color="black", linestyle=":", linewidth=0.8)
    axes.errorbar([centre], [limits.target], yerr=[[band], [band]], color="black", capsize=4, linewidth=1)
    axes.annotate(f"{limits.target:g} MHz \u00b1 {limits.trim_pct:g} % at {centre:.2f} V", (centre, limits.target - band),
                  xytext=(6, 0), textcoords="offset points", fontsize=7, va="center")

    axes.set_xlabel("Control voltage vctrl (V)")
    axes.set_ylabel("Frequency at the picked code (MHz)")
    axes.set_xlim(trim_bench.SWEEP[0], trim_bench.SWEEP[-1])
    finish(figure, axes, caption, path)


def finish(figure, axes, caption, path):
    import matplotlib.pyplot as plt

    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.text(0.01, 0.01, caption, fontsize=7, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py", "Description": caption})
    plt.close(figure)
    progress(f"wrote {path} ({Path(path).stat().st_size} bytes)")


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py",
                                     description="Write the datasheet's frequency plots from a sign-off run folder.")
    parser.add_argument("run", type=Path, help="sign-off run folder, such as build/signoff/talrin")
    parser.add_argument("--run-name", help="how the caption names the run, such as 'CI run of commit 4562718'")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    progress(f"generating {CONTROL_PNG} and {CODE_PNG} from {args.run}")

    # read every record before drawing
    try:
        limits = read_limits()
        codes, sweeps = collect(args.run, limits.corners)
    except MeasureError as error:
        progress(f"error: {error}")
        return 1

    try:
        import matplotlib
    except ImportError:
        progress("error: matplotlib is not installed (python3 -m pip install matplotlib)")
        return 1
    matplotlib.use("Agg")

    # draw both figures
    caption = f"Generated by doc/plots.py from the {run_name(args.run, args.run_name)}. Extracted core, schematic buffer and flop."
    args.out.mkdir(parents=True, exist_ok=True)
    draw_control(sweeps, limits, caption, args.out / CONTROL_PNG)
    draw_codes(codes, limits, caption, args.out / CODE_PNG)
    return 0


if __name__ == "__main__":
    sys.exit(main())
