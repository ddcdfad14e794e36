"""Bench run times from ngspice logs."""

import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_\d+$")


class RunTimeMissing(ValueError):
    pass


def log_seconds(folder):
    """Analysis seconds of each ngspice log in one run folder; each log is one ngspice process."""
    seconds = {}
    for log in sorted(Path(folder).glob("*.log")):
        values = ANALYSIS_TIME.findall(log.read_text(errors="replace"))
        if values:
            seconds[log.name] = sum(float(value) for value in values)
    if not seconds:
        raise RunTimeMissing(f"{folder}: no 'Total analysis time' line in its logs")
    return seconds


def run_seconds(folder):
    """Analysis seconds of one run folder, summed over the ngspice logs in it."""
    return sum(log_seconds(folder).values())


def collect(spec_folder):
    """Seconds by (bench, corner), with mismatch samples added to their corner, and the longest process."""
    spec_folder = Path(spec_folder)
    if (spec_folder / "spec").is_dir():
        spec_folder = spec_folder / "spec"
    runs = [folder for folder in sorted(spec_folder.glob("*/*")) if folder.is_dir()]
    if not runs:
        raise RunTimeMissing(f"{spec_folder}: no bench runs found")

    table = defaultdict(lambda: [0.0, 0])
    missing = []
    without = []
    longest = (0.0, "")
    for folder in runs:
        bench = folder.parent.name
        sample = SAMPLE.match(folder.name)
        corner = f"{sample['corner']} (samples)" if sample else folder.name

        # the logic and flow commands write no ngspice deck at all
        if not any(folder.glob("*.sp")):
            without.append(f"{bench} {folder.name}")
            continue
        try:
            seconds = log_seconds(folder)
        except RunTimeMissing as error:
            missing.append(str(error))
            continue
        table[bench, corner][0] += sum(seconds.values())
        table[bench, corner][1] += 1

        # keep the longest single ngspice process
        log, value = max(seconds.items(), key=lambda item: item[1])
        if value > longest[0]:
            longest = (value, f"{bench} {folder.name} {log}")
    return dict(table), missing, longest, without


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m talrin.runtime SIGNOFF_OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        table, missing, longest, without = collect(argv[0])
    except RunTimeMissing as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1

    # print one row per bench and corner
    print("| Bench | Corner | Runs | ngspice seconds |")
    print("|---|---|---|---|")
    for (bench, corner), (seconds, runs) in sorted(table.items()):
        print(f"| {bench} | {corner} | {runs} | {seconds:.0f} |")
    total = sum(seconds for seconds, runs in table.values())
    seconds, label = longest
    print(f"total ngspice seconds: {total:.0f}")
    print(f"longest single ngspice run: {seconds:.0f} s ({label})")
    if without:
        print(f"runs with no ngspice deck: {', '.join(without)}")
    for line in missing:
        print(f"runtime: not recorded: {line}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())


def report_seconds(folder, report):
    """Report a bench folder's ngspice seconds, or why they are missing."""
    try:
        report(f"ngspice analysis time: {run_seconds(folder):.0f} s")
    except RunTimeMissing as error:
        report(str(error))
