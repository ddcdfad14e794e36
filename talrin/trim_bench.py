"""Code search on the transistors."""

import sys
from pathlib import Path

from talrin import measure, spice

TARGET_MHZ = 400.0
BITS = 6
CENTRE = 0.85
SWEEP = [round(0.80 + 0.01 * step, 2) for step in range(11)]
SKIP = 3e-9
PERIODS = 10

BODY = """
VDD vdd 0 {{vdd}}
IREF iref_source 0 8u
VCTRL ctrl_source 0 {control}
VRST rst_n 0 pwl(0 0 1n 0 1.05n {{vdd}})
{trims}
.ic v(xdut.xcore.xring_n1)=0
.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vdd)
tran 20p 45n
wrdata {name}.txt v(clk) i(vdd)
rusage time
.endc
"""


def progress(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


class Bench:
    def __init__(self, folder, header, netlist, supply):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.supply = supply
        self.results = {}

    def point(self, code, control):
        """Frequency in MHz and macro power in uW at one code and control voltage."""
        key = (code, control)
        if key in self.results:
            return self.results[key]

        # write and run the deck
        trims = "\n".join(f"VT{bit} trim{bit}_source 0 {self.supply if code >> bit & 1 else 0}" for bit in range(BITS))
        name = f"code{code:02d}_{int(round(control * 1000))}mv"
        body = BODY.format(control=control, trims=trims, name=name)
        spice.run(spice.deck(body, self.header, self.netlist), self.folder, name)

        # measure the last periods after start-up
        wave = measure.read_wave(self.folder / f"{name}.txt")
        keep = wave["time"] >= SKIP
        time, clock, current = wave["time"][keep], wave["v(clk)"][keep], wave["i(vdd)"][keep]
        rises = measure.crossings(time, clock, self.supply / 2, "rise")
        if len(rises) < PERIODS + 1:
            raise measure.MeasureError(f"{name}: {len(rises)} rising edges, need {PERIODS + 1}")
        frequency = measure.frequency(time, clock, self.supply / 2, PERIODS) / 1e6
        power = -measure.average(time, current, rises[-PERIODS - 1], rises[-1]) * self.supply * 1e6
        progress(f"code {code:2d}, control {control:.2f} V: {frequency:.2f} MHz, {power:.1f} uW")
        self.results[key] = (frequency, power)
        return self.results[key]

    def search(self):
        """Successive approximation to the highest code at or below the target, then the nearer neighbour."""
        code = 0
        for bit in reversed(range(BITS)):
            trial = code | 1 << bit
            if self.point(trial, CENTRE)[0] <= TARGET_MHZ:
                code = trial
        candidates = [code] + ([code + 1] if code < 2 ** BITS - 1 else [])
        return min(candidates, key=lambda candidate: abs(self.point(candidate, CENTRE)[0] - TARGET_MHZ))


def main():
    environment = spice.signoff_environment()
    if environment is None:
        print("trim: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    bench = Bench(*environment)

    try:
        # pick the code at the centre voltage
        code = bench.search()
        frequency, power = bench.point(code, CENTRE)

        # sweep the control window at that code
        sweep = [bench.point(code, control)[0] for control in SWEEP]
        low = measure.gain(0.80, sweep[0], CENTRE, sweep[5])
        high = measure.gain(CENTRE, sweep[5], 0.90, sweep[10])
        least_step = measure.steps(sweep)[0]
    except (spice.SimulationError, measure.MeasureError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"f_picked_mhz = {frequency:.3f}")
    print(f"freq_err_pct = {abs(frequency - TARGET_MHZ) / TARGET_MHZ * 100:.3f}")
    print(f"kvco_low_mhz_per_v = {low:.1f}")
    print(f"kvco_high_mhz_per_v = {high:.1f}")
    print(f"tuning_min_step_mhz = {least_step:.3f}")
    print(f"power_uw = {power:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
