"""ngspice decks for command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
# lines of ngspice's output that void a run
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                        r"Undefined parameter|Unable to open")


class SimulationError(RuntimeError):
    pass


def signoff_environment(bench):
    """Run folder, header, netlist and supply that signoff gives a command bench, or None if any is unset."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    values = [os.environ.get(name) for name in names]
    if not all(values):
        print(f"{bench}: {', '.join(names[:-1])} and {names[-1]} must be set", file=sys.stderr)
        return None
    folder, header, netlist, supply = values
    return folder, header, netlist, float(supply)


def defined_cells(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def flatten(path, skip_cells, seen=None):
    """Inline a cell file and its includes, leaving out files that define a cell in skip_cells."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    text = path.read_text()

    # leave out cells that the sign-off netlist already holds
    if defined_cells(text) & skip_cells:
        return f"* {path.name} comes from the sign-off netlist\n"

    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.append(flatten(path.parent / match.group(1).strip('"'), skip_cells, seen))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def deck_body(text):
    """A deck's body: the deck without its title line, fixture include or .end."""
    lines = text.splitlines()[1:]
    return "\n".join(line for line in lines if not INCLUDE.match(line) and line.strip().lower() != ".end") + "\n"


def deck(body, header, netlist):
    """A whole deck: sign-off header and cells, the macro's upper levels, then the body."""
    cells = Path(netlist).read_text()
    upper = flatten(ROOT / "cells" / "talrin.spice", defined_cells(cells))

    # take the bench fixture without its own include of the macro
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    fixture = "\n".join(line for line in fixture.splitlines() if not INCLUDE.match(line))
    return "\n".join([
        "* Talrin command bench run",
        Path(header).read_text(),
        cells,
        upper,
        fixture,
        body,
        ".end",
    ]) + "\n"


def run(text, folder, name):
    """Run one deck in folder; any ngspice error fails the run."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log_path.write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck_path}: ngspice failed: {(bad or ['exit code %d' % result.returncode])[0]}")
    return log_path


TRAN_LINE = re.compile(r"^\s*tran\s", re.IGNORECASE)
MARKER = "@@talrin-ready@@"


def control_parts(text):
    """A deck split into its lines outside .control, the control lines before its one tran line, the
    tran line, the record line that follows it, and the control lines after that."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SimulationError("a continued transient needs one .control block")
    control = lines[starts[0] + 1:ends[0]]
    outside = lines[:starts[0]] + lines[ends[0] + 1:]
    trans = [index for index, line in enumerate(control) if TRAN_LINE.match(line)]
    if len(trans) != 1:
        raise SimulationError("a continued transient needs one tran line in its .control block")
    records = [index for index, line in enumerate(control) if line.strip().lower().startswith("wrdata")]
    if len(records) != 1 or records[0] < trans[0]:
        raise SimulationError("a continued transient needs one wrdata line after its tran line")
    tran, record = trans[0], records[0]
    return (outside, control[:tran], control[tran], control[tran + 1:record + 1],
            control[record + 1:])


class Transient:
    """One transient in ngspice's pipe mode. Each advance runs on to a later time and writes the record
    of the deck's wrdata line so far, so that a run found too short goes on from where it stopped
    instead of starting again. limit is the stop time, in seconds, of the deck's own tran line, the
    longest run; any ngspice error fails."""

    def __init__(self, text, folder, name, limit):
        self.folder = Path(folder)
        self.name = name
        outside, self.setup, self.tran, self.record, self.after = control_parts(text)
        self.limit = limit
        self.log = []
        self.started = False
        self.ended = False
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text("\n".join(outside) + "\n")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"))
        self.command(f"source {deck_path.name}", *self.setup)

    def command(self, *lines):
        """Send lines and read ngspice's answer up to the marker that follows them."""
        for line in lines:
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {MARKER}\n")
        self.process.stdin.flush()
        answer = []
        for line in self.process.stdout:
            if line.strip() == MARKER:
                break
            answer.append(line.rstrip("\n"))
        else:
            self.log.extend(answer)
            self.write_log()
            raise SimulationError(f"{self.folder / self.name}.sp: ngspice ended before answering "
                                  f"'{lines[-1] if lines else 'echo'}'")
        self.log.extend(answer)
        bad = [line for line in answer if ERROR_LINE.search(line)]
        if bad:
            self.close(failed=True)
            raise SimulationError(f"{self.folder / self.name}.sp: ngspice failed: {bad[0]}")
        return answer

    def advance(self, stop):
        """Run on until just past stop seconds, or to the deck's end where stop lies beyond it, and write
        the record. Returns the time reached."""
        if self.ended:
            raise SimulationError(f"{self.name}: the transient has already reached its end")
        lines = ["delete all"] if self.started else []
        if stop < self.limit:
            lines.append(f"stop when time > {stop:.6g}")
        lines.append("resume" if self.started else self.tran)
        self.started = True
        self.command(*lines, *self.record)
        self.ended = stop >= self.limit
        return self.limit if self.ended else stop

    def close(self, failed=False):
        """Run the lines after the record (its time report), end ngspice and write the log."""
        if self.process.poll() is None:
            try:
                if not failed:
                    self.command(*self.after)
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                rest = self.process.communicate(timeout=60)[0]
                self.log.extend(rest.splitlines())
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.write_log()

    def write_log(self):
        (self.folder / f"{self.name}.log").write_text("\n".join(self.log) + "\n")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if self.process.poll() is None:
            self.close(failed=kind is not None)
        return False
