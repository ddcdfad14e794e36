#!/usr/bin/env python3
"""Results table from a sign-off run"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "talrin.toml"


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


def read_values(path):
    """Values by row and place from a run's values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise ResultsError(f"{path}: not found") from None
    for number, record in enumerate(records, 2):
        try:
            values[(record["row"], record["where"])] = float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise ResultsError(f"{path}, line {number}: cannot read {record!r}") from None
    if not values:
        raise ResultsError(f"{path}: no values")
    return values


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


def table(corners, rows, values):
    """Markdown table: one line a row, one column a corner, each cell the value and its margin."""
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    unplaced = sorted({where for (_, where) in values} - set(corners))
    if unplaced:
        raise ResultsError(f"values at places that are no corner: {', '.join(unplaced)}")
    for name, row in rows.items():
        cells = []
        for corner in corners:
            if (name, corner) not in values:
                cells.append("")
                continue
            value = values[(name, corner)]
            spare = margin(row, value)
            cells.append(f"{number(value)} ({number(spare)})" + (", missed" if spare < 0 else ""))
        if not any(cells):
            continue
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the results table of a sign-off run with each row's margin.")
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/talrin")
    parser.add_argument("--config", default=str(CONFIG))
    arguments = parser.parse_args(argv)

    try:
        corners, rows = read_rows(arguments.config)
        values = read_values(Path(arguments.run) / "spec" / "values.csv")
        progress(f"{len(values)} values, {len(rows)} rows, {len(corners)} corners")
        print(table(corners, rows, values), end="")
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
