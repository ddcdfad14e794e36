#!/usr/bin/env python3
"""Results table from a sign-off run"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "talrin.toml"


# the datasheet's words for each row
LABELS = {
    "function_tt": "Tuning over 0.80 to 0.90 V at code 32",
    "function": "Swing at the flop's clock pin, code 32",
    "trim_model": "Model at the picked code off 400 MHz",
    "trim_freq": "Transistors at the picked code off 400 MHz",
    "model_agree": "Model against the transistors at the picked code",
    "range_low": "Code 0",
    "range_high": "Code 63",
    "monotonic": "Least step between codes",
    "step": "Largest step between codes",
    "kvco_low": "Gain, 0.80 to 0.85 V, picked code",
    "kvco_high": "Gain, 0.85 to 0.90 V, picked code",
    "kvco_monotonic": "Least rise over a 10 mV control step",
    "ctrl_leak": "Control-pin current at 0.90 V, 100 C and 1.32 V",
    "pushing": "Supply pushing, codes 0, picked and 63, 1.08 to 1.32 V",
    "power": "Power at the picked code",
    "power_stretch": "Power at the picked code, stretch",
    "sigma": "Frequency sigma over mean from mismatch, code 32, 30 seeds",
    "phase_noise": "Phase noise at 1 MHz, estimate, stretch",
    "count_window": "Counter against the transistors in one window, code 32",
    "mirror": "Starving current against three times isum, 2.5 to 20 uA, schematic",
    "ceiling": "Ring with both bias lines at the rails",
    "carry_monotonic": "Least step across the carries, 30 seeds",
    "carry_step": "Largest step across the carries, 30 seeds",
    "trim_hold": "Lock point at 0 and 100 C after a trim at 27 C, inside the window by",
    "tuning_bw": "Bandwidth from vctrl to the NMOS line, schematic, ring stages held at the rails",
    "sigma_corners": "Frequency sigma over mean from mismatch, code 32, 30 seeds, schematic",
    "vi_headroom": "Least Vds - Vdsat in the input stage, 0.80 to 0.90 V, schematic",
}


class ResultsError(ValueError):
    pass


def progress(text):
    print(f"results: {text}", file=sys.stderr, flush=True)


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ResultsError(f"{path}: not found") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path}: cannot read ({error})") from None


def read_rows(config=CONFIG):
    """Corners and rows of a configuration and the limits file that it includes, in file order."""
    table = read_toml(config)
    included = table.get("include")
    limits = read_toml(ROOT / included) if included else {}
    corners = [corner["name"] for corner in limits.get("corner", []) + table.get("corner", [])]
    rows = {}
    for row in limits.get("spec", []) + table.get("spec", []):
        if "name" not in row:
            raise ResultsError(f"a row without a name: {row!r}")
        rows[row["name"]] = row
    if not corners:
        raise ResultsError(f"{config}: no corners")
    return corners, rows


def place(where):
    """The corner of a value's place, and whether the place is one mismatch sample. A place may add
    conditions ('tt_1p20V_27C temp=100 vdd=1.32'), a sample ('tt_1p20V_27C sample 3') or a statistic
    ('tt_1p20V_27C, sigma/mean of 30 samples')."""
    corner = where.split(",")[0].split()[0] if where.strip() else ""
    sample = re.fullmatch(r"\S+ sample \d+", where.strip()) is not None
    return corner, sample


def read_values(path):
    """Values by row and place from a run's values.csv, as (value, number of samples) lists."""
    values = {}
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise ResultsError(f"{path}: not found") from None
    for number, record in enumerate(records, 2):
        try:
            corner, sample = place(record["where"])
            values.setdefault((record["row"], corner), []).append((float(record["value"]), sample))
        except (KeyError, TypeError, ValueError, AttributeError):
            raise ResultsError(f"{path}, line {number}: cannot read {record!r}") from None
    if not values:
        raise ResultsError(f"{path}: no values")
    return values


def worst(row, found):
    """The value with the least margin, and how many samples it was taken from."""
    samples = [value for value, sample in found if sample]
    if samples and len(samples) != len(found):
        raise ResultsError(f"row {row['name']} mixes samples with plain values at one corner")
    if not samples and len(found) != 1:
        raise ResultsError(f"row {row['name']} has {len(found)} values at one corner")
    value = min((value for value, _ in found), key=lambda value: margin(row, value))
    return value, len(samples)


def margin(row, value):
    """Distance to the nearer limit, negative where the limit is missed."""
    distances = []
    if "min" in row:
        distances.append(value - float(row["min"]))
    if "max" in row:
        distances.append(float(row["max"]) - value)
    if not distances:
        raise ResultsError(f"row {row['name']} has no limit")
    return min(distances)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def number(value):
    if value != 0 and (abs(value) < 1e-3 or abs(value) >= 1e5):
        return f"{value:.3g}"
    return f"{value:.4g}" if abs(value) < 10 else f"{value:.1f}"


def cells(corners, rows, values):
    """Each row with any value: its name, limit, unit and one cell a corner, the value and its margin."""
    unplaced = sorted({where for (_, where) in values} - set(corners))
    if unplaced:
        raise ResultsError(f"values at places that are no corner: {', '.join(unplaced)}")
    found = []
    for name, row in rows.items():
        line = []
        for corner in corners:
            if (name, corner) not in values:
                line.append("")
                continue
            value, samples = worst(row, values[(name, corner)])
            spare = margin(row, value)
            shown = number(value)
            places = len(shown.split(".")[1]) if "." in shown and "e" not in shown else None
            # the value's decimals, unless they leave a small margin under two significant digits
            small = places is not None and spare != 0 and abs(spare) < 10 ** (1 - places)
            spare_shown = number(spare) if places is None or small else f"{spare:.{places}f}"
            line.append(f"{shown} ({spare_shown})" + (f", worst of {samples} seeds" if samples else "")
                        + (", missed" if spare < 0 else ""))
        if any(line):
            found.append([name, limit_text(row), row.get("unit", ""), *line])
    return found


def table(corners, rows, values):
    """Markdown table: one line a row, one column a corner, each cell the value and its margin."""
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    lines += ["| " + " | ".join(line) + " |" for line in cells(corners, rows, values)]
    return "\n".join(lines) + "\n"


def list_table(corners, rows, values):
    """The same table as a reStructuredText list-table, each row in the datasheet's words."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    found = cells(corners, rows, values)
    for line in found:
        unit = f" ({line[2]})" if line[2] else ""
        line[0:3] = [f"{LABELS.get(line[0], line[0])}{unit}", line[1]]
    for line in [["Row", "Limit", *corners], *found]:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the results table of a sign-off run with each row's margin.")
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/talrin")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--rst", action="store_true", help="write a reStructuredText list-table")
    arguments = parser.parse_args(argv)

    try:
        corners, rows = read_rows(arguments.config)
        values = read_values(Path(arguments.run) / "spec" / "values.csv")
        progress(f"{len(values)} values, {len(rows)} rows, {len(corners)} corners")
        print((list_table if arguments.rst else table)(corners, rows, values), end="")
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
