"""ngspice decks for command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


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
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                        r"Undefined parameter|Unable to open", line)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck_path}: ngspice failed: {(bad or ['exit code %d' % result.returncode])[0]}")
    return log_path
