"""Divider and counter logic bench."""

import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/freqcount_tb.sv", "rtl/talrin_div2.sv", "rtl/talrin_counter.sv", "rtl/talrin_freqcount.sv"]
TOP = "freqcount_tb"
FIGURES = ("failures", "reset_unknowns")
END = re.compile(r"^freqcount_tb: all cases run, (\d+) checks$")
RESULT = re.compile(r"^(failures|reset_unknowns)\b\s*=\s*(.*)$")
TIME_LIMIT = 600  # seconds for each tool, an overall guard only


class LogicBenchError(RuntimeError):
    pass


def progress(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def read_results(text):
    """The two figures that the testbench prints after its last case."""
    lines = [line.strip() for line in text.splitlines()]
    ends = [index for index, line in enumerate(lines) if END.match(line)]
    if not ends:
        raise LogicBenchError("the testbench did not reach its end")
    if len(ends) > 1:
        raise LogicBenchError("the testbench printed its end line more than once")
    checks = int(END.match(lines[ends[0]]).group(1))
    if checks == 0:
        raise LogicBenchError("the testbench ran no checks")

    # read each figure exactly once, after the end line
    figures = {}
    for index, line in enumerate(lines):
        match = RESULT.match(line)
        if not match:
            continue
        name, value = match.groups()
        if index < ends[0]:
            raise LogicBenchError(f"{name} printed before the end of the cases")
        if name in figures:
            raise LogicBenchError(f"{name} printed more than once")
        if not re.fullmatch(r"\d+", value.strip()):
            raise LogicBenchError(f"{name} is not a count: {value.strip()!r}")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LogicBenchError(f"no {' or '.join(missing)} line after the end of the cases")

    # every failure has its own line
    failed = sum(1 for line in lines if line.startswith("FAIL "))
    if failed != figures["failures"]:
        raise LogicBenchError(f"{failed} FAIL lines against failures = {figures['failures']}")
    return figures


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicBenchError(f"{name} is not on the PATH")
    return path


def run(command, log, step, echo=()):
    """Run a tool into its log, passing lines that start with an echo prefix on to stderr."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

        # kill a tool that hangs, so that the run fails rather than waits
        timer = threading.Timer(TIME_LIMIT, process.kill)
        timer.start()
        lines = []
        try:
            for line in process.stdout:
                handle.write(line)
                lines.append(line.rstrip("\n"))
                if echo and line.startswith(echo):
                    progress(line.rstrip())
            code = process.wait()
        finally:
            timed_out = not timer.is_alive()
            timer.cancel()
    if timed_out:
        raise LogicBenchError(f"{step} ran over {TIME_LIMIT} s")
    if code != 0:
        tail = "\n".join(lines[-10:])
        raise LogicBenchError(f"{step} failed with exit code {code}, see {log}\n{tail}")
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        iverilog = tool("iverilog")
        vvp = tool("vvp")
        missing = [source for source in SOURCES if not (ROOT / source).is_file()]
        if missing:
            raise LogicBenchError(f"missing {', '.join(missing)}")
        folder.mkdir(parents=True, exist_ok=True)

        # compile the RTL and testbench
        image = folder / f"{TOP}.vvp"
        progress(f"compiling {len(SOURCES)} files into {image}")
        run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(image)]
            + [str(ROOT / source) for source in SOURCES], folder / "compile.log", "iverilog", echo=("",))

        # run the testbench
        log = folder / f"{TOP}.log"
        progress(f"running {TOP}, log in {log}")
        text = run([vvp, "-n", str(image)], log, "vvp", echo=(f"{TOP}: ", "FAIL ", "UNKNOWN "))
        figures = read_results(text)
    except (LogicBenchError, OSError) as error:
        progress(str(error))
        return 1

    progress(f"{figures['failures']} failures, {figures['reset_unknowns']} unknown bits at reset")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
