"""Trim on the model, then the transistors at the picked code."""

import os
import sys
from pathlib import Path

from talrin import counter, measure, model, phase_noise, spice, trim

TARGET_MHZ = 400.0
BITS = 6
FIT_CODES = [0, 21, 42, 63]

# window phase of the model's counter against the VCO; the procedure's tests sweep every phase
PHASE = 0.5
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
{temperature}tran 20p 45n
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

    def point(self, code, control, temperature=None):
        """Frequency in MHz and macro power in uW at one code and control voltage, at the corner's
        temperature or at another one."""
        key = (code, control, temperature)
        if key in self.results:
            return self.results[key]

        # write and run the deck
        trims = "\n".join(f"VT{bit} trim{bit}_source 0 {self.supply if code >> bit & 1 else 0}" for bit in range(BITS))
        name = f"code{code:02d}_{int(round(control * 1000))}mv" + ("" if temperature is None else f"_{temperature:g}c")
        setting = "" if temperature is None else f"option temp={temperature:g}\n"
        body = BODY.format(control=control, trims=trims, name=name, temperature=setting)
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
        where = "" if temperature is None else f" at {temperature:g} C"
        progress(f"code {code:2d}, control {control:.2f} V{where}: {frequency:.2f} MHz, {power:.1f} uW")
        self.results[key] = (frequency, power)
        return self.results[key]


def main():
    environment = spice.signoff_environment("trim")
    if environment is None:
        return 2
    folder, header, netlist, supply = environment
    bench = Bench(*environment)

    try:
        # block currents and the ring curve from the extracted core
        progress("DC runs of the input stage, DAC, sink and bias")
        currents = model.block_currents(folder, header, netlist, supply)
        fitted = [bench.point(code, CENTRE)[0] for code in FIT_CODES]
        ring = model.RingCurve.fit([currents.total(code, CENTRE) for code in FIT_CODES], fitted)
        vco = model.Model(currents, ring)
        progress(f"ring curve: f_max {ring.f_max:.1f} MHz, offset {ring.offset * 1e6:.3f} uA, "
                 f"knee {ring.knee * 1e6:.3f} uA")
        residual = max(abs(vco.frequency(code) - measured) / measured * 100 for code, measured in zip(FIT_CODES, fitted))

        # run the procedure on the model's counter
        picked = trim.trim(counter.ModelCounter(lambda code: vco.frequency(code) * 1e6, PHASE))
        code = picked.code
        modelled = vco.frequency(code)

        # transistors at the picked code
        frequency, power = bench.point(code, CENTRE)
        sweep = [bench.point(code, control)[0] for control in SWEEP]
        low = measure.gain(0.80, sweep[0], CENTRE, sweep[5])
        high = measure.gain(CENTRE, sweep[5], 0.90, sweep[10])
        least_step = measure.steps(sweep)[0]

        # drift of the trimmed part from 0 to 100 C, at the corner's process and supply
        corner_temperature = float(os.environ["SIGNOFF_TEMP"])
        ends = [frequency if corner_temperature == end else bench.point(code, CENTRE, end)[0] for end in (0, 100)]
        drift = (ends[1] - ends[0]) / 100

        # compare the model with points that its fit never used
        held_out = []
        for control, measured in zip(SWEEP, sweep):
            if code in FIT_CODES and control == CENTRE:
                continue
            error = (vco.frequency(code, control) - measured) / measured * 100
            held_out.append(error)
            progress(f"held out: code {code}, control {control:.2f} V: model {vco.frequency(code, control):.2f} "
                     f"MHz, transistors {measured:.2f} MHz, {error:+.2f} %")

        # phase-noise estimate from the bias chain's noise and the ring's thermal bound
        noise = phase_noise.noise_run(folder, header, netlist, supply, code)
        for line, (referred, shares) in noise.items():
            listed = ", ".join(f"{group} {share:.1f} %" for group, share in sorted(shares.items(), key=lambda item: -item[1]))
            progress(f"noise on {line}, referred to isum: {referred * 1e12:.3f} pA/rtHz; shares {listed}")
        # the ring and buffer draw what the bias blocks leave of the macro's supply current
        ring_power = power * 1e-6 - supply * currents.supply[code]
        estimate, bias_part, ring_part = phase_noise.estimate(
            ring.slope(currents.total(code, CENTRE)) * 1e6, noise["vbn"][0], noise["vbp"][0],
            frequency * 1e6, ring_power, power * 1e-6, corner_temperature)
        progress(f"phase noise estimate at 1 MHz: {estimate:.1f} dBc/Hz (bias chain {bias_part:.1f}, "
                 f"ring and buffer at the thermal bound {ring_part:.1f})")
    except (spice.SimulationError, measure.MeasureError, model.ModelError, phase_noise.NoiseError,
            trim.TrimError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"f_model_mhz = {modelled:.3f}")
    print(f"f_picked_mhz = {frequency:.3f}")
    print(f"model_err_pct = {abs(modelled - TARGET_MHZ) / TARGET_MHZ * 100:.3f}")
    print(f"freq_err_pct = {abs(frequency - TARGET_MHZ) / TARGET_MHZ * 100:.3f}")
    print(f"model_agree_pct = {abs(modelled - frequency) / frequency * 100:.3f}")
    print(f"fit_residual_pct = {residual:.3f}")
    print(f"held_out_err_pct = {max(abs(error) for error in held_out):.3f}")
    print(f"kvco_low_mhz_per_v = {low:.1f}")
    print(f"kvco_high_mhz_per_v = {high:.1f}")
    print(f"tuning_min_step_mhz = {least_step:.3f}")
    print(f"power_uw = {power:.2f}")
    print(f"drift_mhz_per_k = {drift:.4f}")
    print(f"pn_1mhz_dbc = {estimate:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
