"""Counter logic through the flow and routed timing."""

import os
import re
import shutil
import subprocess
import sys
import time
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
NICKNAME = "talrin"
VCO_CLOCK = "clk_vco"
DIV_CLOCK = "clk_div"
CORNERS = (
    ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
)

# overall limit, inside the 40 minutes that signoff gives the bench
TIME_LIMIT_S = 35 * 60

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CLOCK_ROW = re.compile(r"^clock (\S+) period (\S+)$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)

DELAY_KINDS = ("-cell_delay", "-net_delay")
PATH_KINDS = ("-clock", "-data")
EDGE_KINDS = ("-rise", "-fall")
DERATE_FLAGS = set(DELAY_KINDS + PATH_KINDS + EDGE_KINDS + ("-cell_check", "-early", "-late"))


class FlowError(Exception):
    pass


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def parse_number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: '{text}' is not a number")
    return float(text)


# report readers

def section(text, start, end):
    """Lines of the timing log between two of its markers."""
    lines = text.splitlines()
    try:
        first = lines.index(start)
        last = lines.index(end, first)
    except ValueError:
        raise FlowError(f"the timing log has no section from '{start}' to '{end}'")
    return lines[first + 1:last]


def read_clock_periods(text):
    """Clock periods in ns as the timing run derived them, by clock name."""
    periods = {}
    for line in section(text, "timing: clocks", "timing: end of clocks"):
        row = CLOCK_ROW.match(line.strip())
        if row is None:
            raise FlowError(f"clock line not read: '{line.strip()}'")
        periods[row[1]] = parse_number(row[2], f"period of {row[1]}")
    if not periods:
        raise FlowError("the timing run lists no clock")
    return periods


def read_worst_slack(text, kind):
    """Worst slack in ns from report_worst_slack; kind is max (setup) or min (hold)."""
    values = [value for found, value in WORST_SLACK.findall(text) if found == kind]
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line in the timing log, found {len(values)}")
    return parse_number(values[0], f"worst slack {kind}")


def read_setup_warnings(text):
    """check_setup's findings (unclocked registers, unconstrained endpoints, loops), without their pin lists."""
    lines = section(text, "timing: checks", "timing: end of checks")
    return [line.strip() for line in lines if line.strip() and not line[0].isspace()]


def sdc_commands(text):
    """SDC commands with their continuation lines joined."""
    joined = re.sub(r"\\\n", " ", text)
    return [line.strip() for line in joined.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def read_derate_pct(sdc_text):
    """Least early or late delay derate in percent, from an SDC written by write_sdc.

    Every cell and net delay must be derated on both sides. Check derates and those on named
    cells are read but set no figure, because they do not apply to the whole design."""
    coverage = {"-early": set(), "-late": set()}
    margins = []
    for command in sdc_commands(sdc_text):
        words = command.split()
        if words[0] != "set_timing_derate":
            continue
        position = next((index for index, word in enumerate(words) if re.fullmatch(NUMBER, word)), None)
        if position is None:
            raise FlowError(f"derate line has no factor: '{command}'")
        flags = words[1:position]
        objects = words[position + 1:]
        unknown = set(flags) - DERATE_FLAGS
        if unknown:
            raise FlowError(f"derate flag not read: {' '.join(sorted(unknown))} in '{command}'")
        sides = [flag for flag in flags if flag in coverage]
        if len(sides) != 1:
            raise FlowError(f"derate line is neither early nor late: '{command}'")
        side = sides[0]
        factor = parse_number(words[position], "derate factor")
        if "-cell_check" in flags or objects:
            continue

        margin = 1.0 - factor if side == "-early" else factor - 1.0
        margins.append(margin)
        delays = [flag for flag in DELAY_KINDS if flag in flags] or DELAY_KINDS
        paths = [flag for flag in PATH_KINDS if flag in flags] or PATH_KINDS
        edges = [flag for flag in EDGE_KINDS if flag in flags] or EDGE_KINDS
        coverage[side].update(product(delays, paths, edges))

    every = set(product(DELAY_KINDS, PATH_KINDS, EDGE_KINDS))
    for side, covered in coverage.items():
        if covered != every:
            missing = sorted(" ".join(kind) for kind in every - covered)
            raise FlowError(f"no {side[1:]} derate on {', '.join(missing)}")
    return 100.0 * min(margins)


def read_route_violations(log_text):
    """Violations left by the detailed router, from its last count in the route log."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowError("no 'Number of violations' line (DRT-0199) in the route log")
    value = counts[-1]
    if not value.isdigit():
        raise FlowError(f"route violations: '{value}' is not a count")
    return int(value)


def count_drc_report(text):
    """Entries in the detailed router's DRC report."""
    return len(DRC_ENTRY.findall(text))


# flow and timing runs

class Deadline:
    def __init__(self, seconds):
        self.end = time.monotonic() + seconds

    def left(self):
        remaining = self.end - time.monotonic()
        if remaining <= 0:
            raise FlowError(f"the bench's overall limit of {TIME_LIMIT_S // 60} minutes is spent")
        return remaining


def run_logged(command, log, deadline, environment=None):
    """Run a command with its output in a log; fail on a non-zero exit or the overall limit."""
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT,
                                    env=environment, timeout=deadline.left())
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} passed the overall limit of {TIME_LIMIT_S // 60} minutes; log {log}")
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{' '.join(map(str, command))} exited {result.returncode}; log {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def need_file(path, what):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{what} is missing or empty: {path}")
    return path


def run_flow(work, deadline):
    """Run the flow afresh in the work folder; the design's results, logs and reports folders."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    progress(f"running the flow in {work}")
    start = time.monotonic()
    run_logged(["bash", str(FLOW / "run.sh"), str(work)], work / "flow.log", deadline)
    progress(f"flow finished in {time.monotonic() - start:.0f} s")
    tail = Path(PLATFORM) / NICKNAME / "base"
    return work / "results" / tail, work / "logs" / tail, work / "reports" / tail


def time_corner(corner, library, results, work, deadline):
    """One openroad session with one corner's Liberty; its log text and the SDC it applied."""
    environment = dict(os.environ,
                       TIMING_CORNER=corner,
                       TIMING_LIB=str(library),
                       TIMING_ODB=str(need_file(results / "6_final.odb", "routed design")),
                       TIMING_SPEF=str(need_file(results / "6_final.spef", "parasitics")),
                       TIMING_SDC=str(need_file(FLOW / "constraint.sdc", "constraints")),
                       TIMING_OUT=str(work))
    progress(f"timing the routed design at the {corner} corner")
    log = work / f"timing_{corner}.log"
    text = run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")],
                      log, deadline, environment)
    if "timing: done" not in text:
        raise FlowError(f"the {corner} timing run stopped early; log {log}")
    applied = need_file(work / f"applied_{corner}.sdc", f"applied SDC of the {corner} corner")
    return text, applied.read_text()


def measure(work):
    deadline = Deadline(TIME_LIMIT_S)
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    library_folder = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    libraries = {corner: need_file(library_folder / name, f"{corner} Liberty") for corner, name in CORNERS}

    results, logs, reports = run_flow(work, deadline)
    need_file(results / "6_final.gds", "final GDS")

    # count what the router left
    route_violations = read_route_violations(need_file(logs / "5_2_route.log", "route log").read_text(errors="replace"))
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"the router's DRC report is missing: {drc_report}")
    listed = count_drc_report(drc_report.read_text(errors="replace"))
    if listed != route_violations:
        raise FlowError(f"the route log counts {route_violations} violations but its DRC report lists {listed}")
    progress(f"{route_violations} detailed-route violations")

    # time each corner alone
    figures = {}
    periods = {}
    derates = {}
    for corner, _ in CORNERS:
        text, applied = time_corner(corner, libraries[corner], results, work, deadline)
        warnings = read_setup_warnings(text)
        if warnings:
            raise FlowError(f"check_setup at the {corner} corner: " + "; ".join(warning.rstrip(".") for warning in warnings))
        applied_periods = read_clock_periods(text)
        for clock in (VCO_CLOCK, DIV_CLOCK):
            if clock not in applied_periods:
                raise FlowError(f"clock {clock} is not defined in the {corner} timing run")
            if periods.setdefault(clock, applied_periods[clock]) != applied_periods[clock]:
                raise FlowError(f"the period of {clock} differs between corners")
        derates[corner] = read_derate_pct(applied)
        figures[f"setup_slack_{corner}_ns"] = read_worst_slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = read_worst_slack(text, "min")
        progress(f"{corner}: setup {figures[f'setup_slack_{corner}_ns']:.4f} ns, "
                 f"hold {figures[f'hold_slack_{corner}_ns']:.4f} ns")
    if len(set(derates.values())) != 1:
        raise FlowError(f"the derate differs between corners: {derates}")

    return {
        "vco_period_ns": periods[VCO_CLOCK],
        "div_period_ns": periods[DIV_CLOCK],
        "derate_pct": derates["slow"],
        "setup_slack_slow_ns": figures["setup_slack_slow_ns"],
        "setup_slack_fast_ns": figures["setup_slack_fast_ns"],
        "hold_slack_slow_ns": figures["hold_slack_slow_ns"],
        "hold_slack_fast_ns": figures["hold_slack_fast_ns"],
        "route_violations": route_violations,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) / "work" if folder else ROOT / "build" / "flow"
    try:
        figures = measure(work.resolve())
    except (FlowError, OSError) as error:
        progress(str(error))
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
