"""Frequency over the 64 codes, from the model and the transistors."""

import re
import sys
from pathlib import Path

from talrin import measure, model, post, runtime, spice

DECK = spice.ROOT / "benches" / "codes.sp"
POINT_LINE = re.compile(r"^\.param code=\S+ level=\S+ control=\S+ stop=\S+$", re.MULTILINE)
SKIP = 3e-9

# Run lengths in ns. A point starts at the length that settled the previous point at its supply, and
# runs again at the next length while its last two windows disagree. Run the codes from the top down,
# because the lowest codes at the fast corners settle slowest (75 to 100 ns at code 0).
STOPS = (50, 70, 100, 140, 200, 280)

# The extracted core flattens the ring's nodes, so the kicked node has two names.
KICK = {"extracted": "xdut.xcore.xring_n1", "schematic": "xdut.xcore.xring.n1"}

# End every run 7 ps past its length, off the 20 ps grid. At the slow corners most steps are capped at
# 20 ps, and a stop time on that grid left a last step of 2.5e-23 s, which ngspice refused as
# 'timestep too small' (code 0 at ss_1p08V_0C, 100 ns; 100.007 ns ran).
STOP_OFFSET = 0.007


def progress(text):
    print(f"codes: {text}", file=sys.stderr, flush=True)


def body(code, level, control, stop, text=None, view="extracted"):
    """The deck's body for one point: no title, no fixture include, no .end."""
    text = DECK.read_text() if text is None else text
    if len(POINT_LINE.findall(text)) != 1:
        raise spice.SimulationError(f"{DECK.name}: needs one '.param code=N level=V control=V stop=T' line")
    kick = f".ic v({KICK['extracted']})=0"
    if text.count(kick) != 1:
        raise spice.SimulationError(f"{DECK.name}: needs one '{kick}' line")
    line = f".param code={code} level={level:g} control={control:g} stop={stop + STOP_OFFSET:g}n"
    text = POINT_LINE.sub(line, text).replace(kick, f".ic v({KICK[view]})=0")
    return spice.deck_body(text)


def view(netlist):
    """Which view of the core the sign-off netlist holds: its extraction, or the schematics of its blocks."""
    return "extracted" if "talrin_core" in spice.defined_cells(Path(netlist).read_text()) else "schematic"


class Points:
    """Frequency of the extracted core at single points, each read where its last two windows agree."""

    def __init__(self, folder, header, netlist, supply, stops=STOPS, report=progress):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.supply = supply
        self.stops = stops
        self.report = report
        self.results = {}
        self.first = {}

    def run(self, code, level, control, stop, name):
        """Run one point and return its clock record."""
        clock = self.folder / "clock.txt"
        clock.unlink(missing_ok=True)
        text = body(code, level, control, stop, view=view(self.netlist))
        spice.run(spice.deck(text, self.header, self.netlist), self.folder, name)
        if not clock.is_file():
            raise measure.MeasureError(f"{name}: ngspice wrote no clock record")
        clock.rename(self.folder / f"{name}.txt")
        return measure.read_wave(self.folder / f"{name}.txt")

    def frequency(self, code, level=None, control=model.CENTRE, start=None):
        """Settled frequency in MHz; a point still moving after the longest run fails. A point starts at
        the first length of at least start ns, when given, or else where the last point settled."""
        level = self.supply if level is None else level
        key = (code, round(level, 3), round(control, 3))
        if key in self.results:
            return self.results[key]

        base = f"code{code:02d}_{round(level * 1000)}mv_{round(control * 1000)}mv"
        where = f"code {code:2d} at {level:.2f} V, {control:.2f} V"
        index = self.first.get(key[1], 0)
        if start is not None:
            index = next((position for position, stop in enumerate(self.stops) if stop >= start),
                         len(self.stops) - 1)
        runs = 0
        while True:
            stop = self.stops[index]
            last = index == len(self.stops) - 1
            wave = self.run(code, level, control, stop, f"{base}_{stop}ns")
            runs += 1
            keep = wave["time"] >= SKIP
            time, clock = wave["time"][keep], wave["v(clk)"][keep]

            # too few edges: go straight to a length that holds the windows half again over
            rising = measure.crossings(time, clock, level / 2, "rise")
            needed = 2 * post.SETTLE_PERIODS + 1
            if rising.size < needed:
                text = f"{rising.size} rising crossings of {level / 2:g} V in {stop} ns, {needed} are needed"
                if last:
                    raise measure.MeasureError(f"{where}: {text} after {runs} runs")
                self.report(f"{where}: {text}, running longer")
                index = self.longer(index, rising)
                continue

            settling = post.tail_windows(time, clock, level / 2)
            if post.is_settled(settling):
                frequency = settling.frequency / 1e6
                self.report(f"{where}: {frequency:.3f} MHz, last two windows {settling.change * 100:.3f} % apart "
                            f"({stop} ns)")
                self.results[key] = frequency
                self.first[key[1]] = index
                return frequency
            text = f"last two windows {settling.change * 100:.3f} % apart in {stop} ns"
            if last:
                raise measure.MeasureError(f"{where}: not settled within {post.SETTLE_TOLERANCE * 100:g} % after "
                                           f"{runs} runs, {text}")
            self.report(f"{where}: {text}, over {post.SETTLE_TOLERANCE * 100:g} %, running longer")
            index += 1

    def longer(self, index, rising):
        """Index of the next run length, skipping lengths too short for the frequency seen so far."""
        if rising.size < 2:
            return index + 1
        period = (rising[-1] - rising[0]) / (rising.size - 1)
        wanted = (SKIP + 1.5 * 2 * post.SETTLE_PERIODS * period) * 1e9
        later = [later for later in range(index + 1, len(self.stops)) if self.stops[later] >= wanted]
        return later[0] if later else len(self.stops) - 1


def write_record(path, vco, measured, codes=range(model.CODES)):
    lines = ["code current_ua model_mhz transistors_mhz"]
    for code in codes:
        current = vco.currents.total(code, model.CENTRE) * 1e6
        transistors = f"{measured[code]:.4f}" if code in measured else "-"
        lines.append(f"{code} {current:.5f} {vco.frequency(code):.4f} {transistors}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    environment = spice.signoff_environment("codes")
    if environment is None:
        return 2
    folder, header, netlist, supply = environment
    points = Points(*environment)

    try:
        # model from the DC runs and the transistor codes, each code in a settled window
        codes = sorted(post.TRANSISTOR_CODES, reverse=True)
        progress("DC runs of the input stage, DAC, divider and bias at every code; transistors at "
                 f"codes {', '.join(map(str, codes))}")
        vco, measured = model.build(folder, header, netlist, supply, points.frequency, codes)
        ring = vco.ring
        progress(f"ring curve: f_max {ring.f_max:.1f} MHz, offset {ring.offset * 1e6:.3f} uA, "
                 f"knee {ring.knee * 1e6:.3f} uA")
        residuals = vco.residuals(measured)
        for code, error in sorted(residuals.items()):
            progress(f"code {code:2d}: model {vco.frequency(code):.3f} MHz, transistors {measured[code]:.3f} MHz, "
                     f"{error:+.3f} %")
        write_record(Path(folder) / "codes_record.txt", vco, measured)

        # each row's figure, the worse of the model's record and the transistors
        figures = post.codes(vco.record(), measured)
    except (spice.SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1

    for figure in figures:
        progress(f"{figure.row}: {figure.name} {figure.value:.3f} MHz from the {figure.source} "
                 f"(model {figure.model:.3f} at {figure.model_where}, transistors {figure.transistors:.3f} "
                 f"at {figure.transistors_where})")
    runtime.report_seconds(folder, progress)

    for figure in figures:
        print(f"{figure.name} = {figure.value:.6g}")
    for figure in figures:
        print(f"model_{figure.name} = {figure.model:.6g}")
        print(f"transistors_{figure.name} = {figure.transistors:.6g}")
    print(f"f_code32_mhz = {measured[32]:.6g}")
    print(f"fit_residual_pct = {max(abs(error) for error in residuals.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
