"""Frequency over all 64 codes, run as four ngspice processes of 16 codes each.

One process for all 64 codes on the extracted core passes 15 minutes, so the command runs
benches/codes.sp once for each run of 16 codes, one after the other, in the sign-off run
folder, and then measures the codes as the codes post-processor does.
"""

import re
import sys
from pathlib import Path

from talrin import measure, post, spice

CODES_PER_RUN = 16
SKIP = 3e-9
DECK = spice.ROOT / "benches" / "codes.sp"
RANGE_LINE = re.compile(r"^\.param first_code=\d+ last_code=\d+$", re.MULTILINE)


def progress(text):
    print(f"codes: {text}", file=sys.stderr, flush=True)


def runs():
    """First and last code of each ngspice process, in order."""
    return [(first, first + CODES_PER_RUN - 1) for first in range(0, post.CODE_COUNT, CODES_PER_RUN)]


def body(first, last, text=None):
    """The deck's body for codes first to last: no title, no fixture include, no .end."""
    text = DECK.read_text() if text is None else text
    if len(RANGE_LINE.findall(text)) != 1:
        raise spice.SimulationError(f"{DECK.name}: needs one '.param first_code=N last_code=M' line")
    return spice.deck_body(RANGE_LINE.sub(f".param first_code={first} last_code={last}", text))


def main():
    environment = spice.signoff_environment("codes")
    if environment is None:
        return 2
    folder, header, netlist, supply = environment
    folder = Path(folder)

    try:
        # run the codes in four processes, one after the other
        for first, last in runs():
            progress(f"codes {first} to {last}")
            spice.run(spice.deck(body(first, last), header, netlist), folder, f"codes_{first:02d}_{last:02d}")

        # measure them as one sweep
        (folder / "codes.params").write_text(f"vdd = {supply}\nskip = {SKIP}\n")
        figures = post.codes(folder)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
