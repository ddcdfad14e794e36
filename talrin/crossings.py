"""Talrin crossings outside CI"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MAIN = "signoff/talrin.toml"
PASSIVES = "signoff/crossings/talrin_crossings.toml"
BENCHES = ("dc", "mirror", "ceiling", "tune", "codes", "trim")

# name, configuration, corner, supply and temperature overrides
CROSSINGS = (
    ("ff_1p32V_100C", MAIN, "ff_1p08V_100C", ("vdd=1.32",)),
    ("ss_1p32V_0C", MAIN, "ss_1p08V_0C", ("vdd=1.32",)),
    ("tt_1p20V_27C_rc_wcs", PASSIVES, "tt_1p20V_27C_rc_wcs", ()),
    ("tt_1p20V_27C_rc_bcs", PASSIVES, "tt_1p20V_27C_rc_bcs", ()),
    ("ss_1p08V_0C_rc_bcs", PASSIVES, "ss_1p08V_0C_rc_bcs", ()),
    ("ss_1p08V_100C_rc_bcs", PASSIVES, "ss_1p08V_100C_rc_bcs", ()),
    ("ff_1p08V_100C_rc_wcs", PASSIVES, "ff_1p08V_100C_rc_wcs", ()),
    ("ff_1p32V_0C_rc_wcs", PASSIVES, "ff_1p32V_0C_rc_wcs", ()),
)

FIGURES = re.compile(r"^(\w+) [^:]+: (.*)$")
ROW = re.compile(r"^row (\w+), (met|missed)\b.*?: (.*)$")


def progress(text):
    print(f"crossings: {text}", file=sys.stderr, flush=True)


def run(crossing, out):
    name, config, corner, overrides = crossing
    command = ["signoff", "sim", config, *BENCHES, "--corner", corner, "--out", str(out / name)]
    for override in overrides:
        command += ["--at", override]
    progress(f"{name}: {' '.join(command)}")
    result = subprocess.run(command, capture_output=True, text=True)
    (out / f"{name}.log").write_text(result.stdout + result.stderr)
    return name, result


def parse(text):
    """Figures and failures by bench, and row verdicts, from the output of signoff sim."""
    figures, failures, rows = {}, {}, []
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            rows.append((row[1], row[2], row[3]))
            continue
        match = FIGURES.match(line)
        if match and match[1] in BENCHES:
            pairs = [item.split("=", 1) for item in match[2].split(", ")]
            if all(len(pair) == 2 for pair in pairs):
                figures[match[1]] = {key: value for key, value in pairs if value}
            else:
                # keep what signoff said about a run that printed no figures
                failures[match[1]] = match[2]
    return figures, failures, rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0] if argv else "build/crossings")
    out.mkdir(parents=True, exist_ok=True)

    # run every crossing, four at a time
    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(lambda crossing: run(crossing, out), CROSSINGS))

    # tabulate the figures and the rows
    lines = ["| Crossing | Bench | Figures | Rows |", "|---|---|---|---|"]
    failed = []
    for name, result in results:
        figures, failures, rows = parse(result.stdout + result.stderr)
        if set(figures) != set(BENCHES):
            failed.append(f"{name}: benches without figures: {sorted(set(BENCHES) - set(figures))}")
        for bench in BENCHES:
            shown = ", ".join(f"{key} {value}" for key, value in figures.get(bench, {}).items())
            shown = shown or failures.get(bench, "no figures")
            verdicts = ", ".join(f"{row} {verdict} ({text})" for row, verdict, text in rows if row in ROWS.get(bench, ()))
            lines.append(f"| {name} | {bench} | {shown} | {verdicts} |")
        failed += [f"{name}: row {row} missed ({text})" for row, verdict, text in rows
                   if verdict == "missed" and row in JUDGED]
    table = "\n".join(lines) + "\n"
    (out / "table.md").write_text(table)
    print(table)
    for line in failed:
        print(f"crossings: {line}")
    print(f"crossings: {len(CROSSINGS)} crossings, {len(failed)} failures")
    return 1 if failed else 0


# function_tt holds at the typical corner alone, so tune is read for its figures only
ROWS = {"mirror": ("mirror",), "ceiling": ("ceiling",), "tune": (), "dc": (),
        "codes": ("range_low", "range_high", "monotonic", "step"),
        "trim": ("trim_model", "trim_freq", "model_agree", "kvco_low", "kvco_high", "kvco_monotonic", "trim_hold")}
JUDGED = {row for rows in ROWS.values() for row in rows}

if __name__ == "__main__":
    sys.exit(main())
