"""Ring ceiling on the extracted core."""

import re
import sys
from pathlib import Path

from talrin import measure, spice

SKIP = 3e-9
PERIODS = 8
CORE = "talrin_core"

# starving gates at the rails, buffer and divide-by-two flop as the load
BODY = """
VDD vdd 0 {vdd}
VSS vss 0 0
VBN vbn 0 {vdd}
VBP vbp 0 0
VCTRL vctrl 0 0.85
IREF iref 0 8u
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 0
XBUF vdd vss ring_out clk talrin_buffer
VFLOP vdd_flop 0 {vdd}
VRST rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
XFLOP div div_n clk div_n rst_n vdd_flop 0 sg13g2_dfrbp_1
.ic v(xring_n1)=0
.control
set wr_singlescale
set wr_vecnames
save v(clk)
tran 5p 30n 0 5p
wrdata ceiling.txt v(clk)
rusage time
.endc
"""


def progress(text):
    print(f"ceiling: {text}", file=sys.stderr, flush=True)


def open_core(netlist):
    """The netlist with the core's subcircuit replaced by its body at the top level, so that the
    bias lines are nets of the deck. The sources on vbn and vbp then override the bias."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{CORE}\b", line, re.IGNORECASE)), None)
    if start is None:
        raise spice.SimulationError(f"the netlist holds no {CORE}")
    end = next((index for index in range(start, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise spice.SimulationError(f"{CORE} has no .ends")
    header = start + 1
    while header < end and lines[header].lstrip().startswith("+"):
        header += 1
    body = lines[header:end]
    if not any(re.search(r"\bvbn\b", line) for line in body) or not any(re.search(r"\bvbp\b", line) for line in body):
        raise spice.SimulationError(f"{CORE} has no nets vbn and vbp")
    return "\n".join(lines[:start] + [f"* {CORE}, opened"] + body + lines[end + 1:]) + "\n"


def main():
    environment = spice.signoff_environment("ceiling")
    if environment is None:
        return 2
    folder, header, netlist, supply = environment

    try:
        # run the opened core
        deck = "\n".join(["* Talrin ring ceiling, extracted", Path(header).read_text(),
                          open_core(Path(netlist).read_text()), BODY, ".end"]) + "\n"
        spice.run(deck, folder, "ceiling")

        # measure the buffered clock after start-up
        wave = measure.read_wave(Path(folder) / "ceiling.txt")
        keep = wave["time"] >= SKIP
        frequency = measure.frequency(wave["time"][keep], wave["v(clk)"][keep], supply / 2, PERIODS) / 1e6
    except (spice.SimulationError, measure.MeasureError, KeyError) as error:
        progress(str(error))
        return 1

    progress(f"{frequency:.1f} MHz with both starving gates at the rails")
    print(f"ceiling_mhz = {frequency:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
