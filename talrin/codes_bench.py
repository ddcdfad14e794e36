"""Frequency over the 64 codes, from the model and the transistors."""

import math
import re
import sys
from pathlib import Path

from talrin import measure, model, post, runtime, spice

DECK = spice.ROOT / "benches" / "codes.sp"
POINT_LINE = re.compile(r"^\.param code=\S+ level=\S+ control=\S+ stop=\S+$", re.MULTILINE)
SKIP = 3e-9

# Each point is one transient that stops to be judged, first at FIRST_CHECK_NS (or a given start) and
# then every CHECK_NS, and goes on from where it stopped until its last two windows agree. A point still
# moving at LIMIT_NS fails. The lowest codes at the fast corners settle slowest (75 to 100 ns at code 0).
FIRST_CHECK_NS = 30
CHECK_NS = 5
LIMIT_NS = 280

# A record with too few edges goes on to a length that holds its two windows a tenth over, at the
# frequency seen so far. On the 374 settled points of the codes, supply, carries and schematic benches
# of one CI run, a tenth over (against half again) shortened their runs by 6 to 10 % and moved no
# settled frequency by more than 0.016 %.
LENGTH_MARGIN = 1.1

# The extracted core flattens the ring's nodes, so the kicked node has two names.
KICK = {"extracted": "xdut.xcore.xring_n1", "schematic": "xdut.xcore.xring.n1"}

# End the transient 7 ps past its limit, off the 20 ps grid. At the slow corners most steps are capped
# at 20 ps, and a stop time on that grid left a last step of 2.5e-23 s, which ngspice refused as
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


class ClockRun:
    """A point's transient in ngspice's pipe mode: advance runs it on and returns its clock record."""

    def __init__(self, folder, text, name):
        self.folder = Path(folder)
        self.name = name
        self.transient = spice.Transient(text, folder, name, (LIMIT_NS + STOP_OFFSET) * 1e-9)

    def advance(self, stop_ns):
        """Time reached in ns and the clock record up to it."""
        reached = self.transient.advance(stop_ns * 1e-9) * 1e9
        clock = self.folder / "clock.txt"
        if not clock.is_file():
            raise measure.MeasureError(f"{self.name}: ngspice wrote no clock record")
        return reached, measure.read_wave(clock)

    def __enter__(self):
        (self.folder / "clock.txt").unlink(missing_ok=True)
        return self

    def __exit__(self, kind, value, trace):
        self.transient.__exit__(kind, value, trace)
        clock = self.folder / "clock.txt"
        if clock.is_file():
            clock.rename(self.folder / f"{self.name}.txt")
        return False


class Points:
    """Frequency of the core at single points, each read where its last two windows agree."""

    def __init__(self, folder, header, netlist, supply, report=progress):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.supply = supply
        self.report = report
        self.results = {}

    def start(self, code, level, control, name):
        """The point's transient, run on by its advance."""
        text = body(code, level, control, LIMIT_NS, view=view(self.netlist))
        return ClockRun(self.folder, spice.deck(text, self.header, self.netlist), name)

    def frequency(self, code, level=None, control=model.CENTRE, start=None):
        """Settled frequency in MHz; a point still moving at LIMIT_NS fails. Its first check comes at
        FIRST_CHECK_NS, or at start ns when given."""
        level = self.supply if level is None else level
        key = (code, round(level, 3), round(control, 3))
        if key in self.results:
            return self.results[key]

        base = f"code{code:02d}_{round(level * 1000)}mv_{round(control * 1000)}mv"
        where = f"code {code:2d} at {level:.2f} V, {control:.2f} V"
        stop = FIRST_CHECK_NS if start is None else min(max(start, FIRST_CHECK_NS), LIMIT_NS)
        needed = 2 * post.SETTLE_PERIODS + 1
        with self.start(code, level, control, base) as run:
            checks = 0
            while True:
                reached, wave = run.advance(stop)
                checks += 1
                last = reached >= LIMIT_NS
                keep = wave["time"] >= SKIP
                time, clock = wave["time"][keep], wave["v(clk)"][keep]

                # too few edges: go on to a length that holds the windows LENGTH_MARGIN over
                rising = measure.crossings(time, clock, level / 2, "rise")
                if rising.size < needed:
                    if last:
                        raise measure.MeasureError(f"{where}: {rising.size} rising crossings of {level / 2:g} V "
                                                   f"in {LIMIT_NS} ns, {needed} are needed")
                    stop = self.longer(stop, rising)
                    continue

                settling = post.tail_windows(time, clock, level / 2)
                if post.is_settled(settling):
                    break
                if last:
                    raise measure.MeasureError(
                        f"{where}: not settled within {post.SETTLE_TOLERANCE * 100:g} % in {LIMIT_NS} ns, "
                        f"last two windows {settling.change * 100:.3f} % apart")
                stop += CHECK_NS

        frequency = settling.frequency / 1e6
        self.report(f"{where}: {frequency:.3f} MHz, last two windows {settling.change * 100:.3f} % apart "
                    f"({reached:g} ns, {checks} checks)")
        self.results[key] = frequency
        return frequency

    @staticmethod
    def longer(stop, rising):
        """Next check time for a record with too few edges: one that holds the two windows LENGTH_MARGIN
        over at the frequency seen so far, and at least CHECK_NS on."""
        if rising.size < 2:
            return stop + CHECK_NS
        period = (rising[-1] - rising[0]) / (rising.size - 1)
        wanted = (SKIP + LENGTH_MARGIN * 2 * post.SETTLE_PERIODS * period) * 1e9
        return min(max(stop + CHECK_NS, math.ceil(wanted / CHECK_NS) * CHECK_NS), LIMIT_NS)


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
