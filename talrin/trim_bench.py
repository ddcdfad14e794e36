"""Talrin trim bench"""

import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

from talrin import measure, model, phase_noise, post, spice, trim

TARGET_MHZ = 400.0
BITS = 6
CENTRE = 0.85
SWEEP = [round(0.80 + 0.01 * step, 2) for step in range(11)]

# settled windows: two successive windows of eight periods within 0.2 %
WINDOW_PERIODS = 8
TOLERANCE = 0.002

# A point is one transient that stops to be judged, first where its start-up and two windows at 85 %
# of the frequency expected there could have passed, then every CHECK_NS, and goes on from where it
# stopped while the windows disagree. A point still moving at LIMIT_FACTOR times the length that holds its
# start-up and three windows fails.
FIRST_EDGE = 2e-9
MIN_LENGTH = 60e-9
EXPECTED_MARGIN = 0.85
FIRST_CHECK = 30e-9
CHECK_NS = 5
LIMIT_FACTOR = 2.56

# trim at the production temperature, hold the lock point at both ends of the range
TRIM_TEMPERATURE = 27.0
DRIFT_ENDS = (0.0, 100.0)
WINDOW = (0.80, 0.90)

# lock-point search at one temperature
# The search overshoots its linear step to land on the far side of the target, and places a
# point inside a bracket a little off the chord toward the far end, because the gain falls
# with control voltage and a point on the chord itself lands on the near side again.
LOCK_POINTS = 5
LOCK_BRACKET = 0.04
LOCK_CLOSE_MHZ = 0.5
LOCK_OVERSHOOT = 1.2
LOCK_OFFSET = 0.003
LOCK_STEP_LIMIT = 0.1
LOCK_RANGE = (0.60, 1.10)
EXTRAPOLATION_LIMIT = 0.01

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
{temperature}tran 20p {stop}
wrdata {name}.txt v(clk) i(vdd)
rusage time
.endc
"""

ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


class LockError(measure.MeasureError):
    """No lock point that measured points can place."""


class Lock(NamedTuple):
    control: float
    beyond: float
    points: list


def progress(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def run_length(expected_mhz):
    """Transient length for start-up and three windows at the expected frequency."""
    return max(MIN_LENGTH, FIRST_EDGE + 3 * WINDOW_PERIODS / (EXPECTED_MARGIN * expected_mhz * 1e6))


def settled_point(time, clock, current, supply):
    """Frequency in MHz, power in uW and the last window's start in ns, from the record's last two
    windows, which must agree."""
    settling = post.tail_windows(time, clock, supply / 2, WINDOW_PERIODS)
    if not post.is_settled(settling, TOLERANCE):
        raise measure.MeasureError(f"the last two windows of {WINDOW_PERIODS} periods differ by "
                                   f"{settling.change * 100:.3f} %, {TOLERANCE * 100:g} % is allowed")
    power = -measure.average(time, current, settling.start, settling.stop) * supply * 1e6
    return settling.frequency / 1e6, power, settling.start * 1e9


def window_distance_mv(control, window=WINDOW):
    """Distance in mV from the control voltage to the nearer end of the window, negative outside."""
    low, high = window
    return min(control - low, high - control) * 1000


def interpolate_lock(points, target):
    """Control voltage for the target frequency from (control, frequency) points, and how far in
    volts it lies beyond the measured points (zero when it lies inside a measured bracket)."""
    ordered = sorted(points)
    if len(ordered) < 2:
        raise LockError(f"a lock point needs two measured points, got {len(ordered)}")

    # take the narrowest bracket of neighbouring points
    brackets = [(right[0] - left[0], left, right) for left, right in zip(ordered, ordered[1:])
                if min(left[1], right[1]) <= target <= max(left[1], right[1]) and left[1] != right[1]]
    if brackets:
        _, (v1, f1), (v2, f2) = min(brackets)
        return v1 + (target - f1) * (v2 - v1) / (f2 - f1), 0.0

    # otherwise extend the line through the two points nearest the target in frequency
    (v1, f1), (v2, f2) = sorted(sorted(ordered, key=lambda point: abs(point[1] - target))[:2])
    if f1 == f2:
        raise LockError(f"points at {v1:.3f} and {v2:.3f} V read the same frequency, {f1:.2f} MHz")
    control = v1 + (target - f1) * (v2 - v1) / (f2 - f1)
    beyond = min(abs(control - voltage) for voltage, _ in ordered)
    return control, beyond


def next_control(points, target, gain):
    """Next control voltage of the lock-point search, rounded to 1 mV and not yet measured."""
    ordered = sorted(points)
    taken = {round(voltage, 3) for voltage, _ in ordered}
    brackets = [(left, right) for left, right in zip(ordered, ordered[1:])
                if min(left[1], right[1]) <= target <= max(left[1], right[1]) and left[1] != right[1]]

    if brackets:
        # step off the chord toward the bracket's far end
        (v1, f1), (v2, f2) = min(brackets, key=lambda pair: pair[1][0] - pair[0][0])
        chord = v1 + (target - f1) * (v2 - v1) / (f2 - f1)
        toward = v1 if chord - v1 > v2 - chord else v2
        guess = chord + math.copysign(min(LOCK_OFFSET, abs(toward - chord) / 2), toward - chord)
    else:
        # overshoot the linear step from the point nearest the target
        nearest = sorted(ordered, key=lambda point: abs(point[1] - target))
        voltage, frequency = nearest[0]
        if len(nearest) > 1 and nearest[1][1] != frequency:
            slope = (frequency - nearest[1][1]) / (voltage - nearest[1][0])
        else:
            slope = gain
        if slope <= 0:
            raise LockError(f"frequency does not rise with control near {voltage:.3f} V")
        step = LOCK_OVERSHOOT * (target - frequency) / slope
        guess = voltage + max(-LOCK_STEP_LIMIT, min(LOCK_STEP_LIMIT, step))

    # keep to the search range and to new points
    guess = round(max(LOCK_RANGE[0], min(LOCK_RANGE[1], guess)), 3)
    for nudge in (0, 1, -1, 2, -2):
        candidate = round(guess + nudge * 0.001, 3)
        if candidate not in taken and LOCK_RANGE[0] <= candidate <= LOCK_RANGE[1]:
            return candidate
    raise LockError(f"the lock-point search has no new point near {guess:.3f} V")


def lock_done(points, target):
    """True once a bracket is narrow enough or a point lies close to the target."""
    if len(points) < 2:
        return False
    ordered = sorted(points)
    for (v1, f1), (v2, f2) in zip(ordered, ordered[1:]):
        if min(f1, f2) <= target <= max(f1, f2) and v2 - v1 <= LOCK_BRACKET:
            return True
    return min(abs(frequency - target) for _, frequency in ordered) <= LOCK_CLOSE_MHZ


def find_lock(frequency_at, target, gain, start=CENTRE):
    """Control voltage that gives the target frequency, from as few measured points as the search needs."""
    points = [(start, frequency_at(start))]

    # measure until the lock point is pinned or the points run out
    while not lock_done(points, target) and len(points) < LOCK_POINTS:
        control = next_control(points, target, gain)
        points.append((control, frequency_at(control)))

    # interpolate, or extend a short way only
    control, beyond = interpolate_lock(points, target)
    if beyond > EXTRAPOLATION_LIMIT:
        raise LockError(
            f"{target:g} MHz lies {beyond * 1000:.1f} mV beyond the measured points {sorted(points)}, "
            f"more than {EXTRAPOLATION_LIMIT * 1000:g} mV")
    return Lock(control, beyond, sorted(points))


class Bench:
    def __init__(self, folder, header, netlist, supply, temperature):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.supply = supply
        self.temperature = temperature
        self.results = {}
        self.runs = 0
        self.analysis_seconds = 0.0

    def point(self, code, control, temperature=None, expected=None):
        """Frequency in MHz and macro power in uW at one code and control voltage, in a settled window,
        at the corner's temperature or at another one."""
        temperature = self.temperature if temperature is None else float(temperature)
        key = (code, round(control, 3), temperature)
        if key in self.results:
            return self.results[key]

        trims = "\n".join(f"VT{bit} trim{bit}_source 0 {self.supply if code >> bit & 1 else 0}" for bit in range(BITS))
        base = f"code{code:02d}_{int(round(control * 1000))}mv"
        other = temperature != self.temperature
        if other:
            base += f"_{temperature:g}c"
        setting = f"option temp={temperature:g}\n" if other else ""

        # expect the nearest point measured at this code, or the target
        if expected is None:
            near = sorted((abs(other[1] - control) + abs(other[2] - temperature) / 1000, value[0])
                          for other, value in self.results.items() if other[0] == code)
            expected = near[0][1] if near else TARGET_MHZ

        # one transient, judged at each check and run on while the windows disagree
        limit = round(LIMIT_FACTOR * run_length(expected), 9)
        stop = max(FIRST_CHECK, FIRST_EDGE + 2 * WINDOW_PERIODS / (EXPECTED_MARGIN * expected * 1e6))
        body = BODY.format(control=f"{control:.3f}", trims=trims, name=base, temperature=setting,
                           stop=f"{limit * 1e9:.3f}n")
        with spice.Transient(spice.deck(body, self.header, self.netlist), self.folder, base, limit) as run:
            while True:
                reached = run.advance(stop)
                wave = measure.read_wave(self.folder / f"{base}.txt")
                try:
                    frequency, power, settle = settled_point(wave["time"], wave["v(clk)"], wave["i(vdd)"],
                                                             self.supply)
                    break
                except measure.MeasureError as error:
                    if reached >= limit:
                        raise measure.MeasureError(f"{base}: not settled in {limit * 1e9:.0f} ns ({error})") \
                            from None
                    stop = min(round(stop + CHECK_NS * 1e-9, 12), limit)
        self.count_time(self.folder / f"{base}.log")

        where = f" at {temperature:g} C" if other else ""
        progress(f"code {code:2d}, control {control:.3f} V{where}: {frequency:.2f} MHz, {power:.1f} uW, "
                 f"last window from {settle:.1f} ns")
        self.results[key] = (frequency, power)
        return self.results[key]

    def count_time(self, log):
        log = Path(log)
        match = ANALYSIS_TIME.search(log.read_text()) if log.exists() else None
        if match is None:
            raise spice.SimulationError(f"{log}: no analysis time line")
        self.runs += 1
        self.analysis_seconds += float(match.group(1))

    def vco(self, temperature=None):
        """Model from the blocks' DC currents and the ring curve, both at one temperature."""
        temperature = self.temperature if temperature is None else float(temperature)
        where = "" if temperature == self.temperature else f" at {temperature:g} C"

        # block currents on the schematics
        progress(f"DC runs of the input stage, DAC, divider and bias{where}")
        if temperature == self.temperature:
            currents = model.block_currents(self.folder, self.header, self.netlist, self.supply)
        else:
            steps = f"option temp={temperature:g}\n" + model.dc_steps(self.supply)
            body = model.DC_BODY.format(vdd="{vdd}", centre=CENTRE, trims=model.trim_sources(0, self.supply),
                                        steps=steps)
            log = spice.run(model.block_deck(body, self.header, self.netlist), self.folder,
                            f"blocks_{temperature:g}c")
            currents = model.read_currents(log.read_text())

        # ring curve from the extracted core, fastest code first to size the slower codes' runs
        fitted = {}
        for code in reversed(model.FIT_CODES):
            fitted[code] = self.point(code, CENTRE, temperature, fit_hint(currents, fitted, code))[0]
        measured = [fitted[code] for code in model.FIT_CODES]
        ring = model.RingCurve.fit([currents.total(code, CENTRE) for code in model.FIT_CODES], measured)
        progress(f"ring curve{where}: f_max {ring.f_max:.1f} MHz, offset {ring.offset * 1e6:.3f} uA, "
                 f"knee {ring.knee * 1e6:.3f} uA")
        vco = model.Model(currents, ring)
        residual = max(abs(error) for error in vco.residuals(dict(zip(model.FIT_CODES, measured))).values())
        return vco, residual


def fit_hint(currents, fitted, code):
    """Frequency expected at a fitting code from those already measured: on the line through the two
    nearest in current, or in proportion to current from one."""
    if not fitted:
        return None
    current = currents.total(code, CENTRE)
    nearest = sorted(fitted, key=lambda other: abs(currents.total(other, CENTRE) - current))[:2]
    if len(nearest) == 1:
        return fitted[nearest[0]] * current / currents.total(nearest[0], CENTRE)
    (i1, f1), (i2, f2) = [(currents.total(other, CENTRE), fitted[other]) for other in nearest]
    return f1 + (current - i1) * (f2 - f1) / (i2 - i1)


def main():
    environment = spice.signoff_environment("trim")
    if environment is None:
        return 2
    folder, header, netlist, supply = environment
    try:
        corner_temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("trim: SIGNOFF_TEMP must be set to the corner's temperature", file=sys.stderr)
        return 2
    bench = Bench(folder, header, netlist, supply, corner_temperature)

    try:
        # model at the corner's temperature, and the procedure on its counter
        vco, residual = bench.vco()
        code = model.pick(vco).code
        modelled = vco.frequency(code)

        # transistors at the picked code
        frequency, power = bench.point(code, CENTRE, expected=modelled)
        sweep = [bench.point(code, control, expected=vco.frequency(code, control))[0] for control in SWEEP]
        low = measure.gain(0.80, sweep[0], CENTRE, sweep[5])
        high = measure.gain(CENTRE, sweep[5], 0.90, sweep[10])
        least_step = measure.steps(sweep)[0]

        # drift of the part trimmed at the corner, at the corner's process and supply
        ends = [bench.point(code, CENTRE, end)[0] for end in DRIFT_ENDS]
        drift = (ends[1] - ends[0]) / (DRIFT_ENDS[1] - DRIFT_ENDS[0])

        # compare the model with points that its fit never used
        held_out = []
        for control, measured in zip(SWEEP, sweep):
            if code in model.FIT_CODES and control == CENTRE:
                continue
            error = (vco.frequency(code, control) - measured) / measured * 100
            held_out.append(error)
            progress(f"held out: code {code}, control {control:.2f} V: model {vco.frequency(code, control):.2f} "
                     f"MHz, transistors {measured:.2f} MHz, {error:+.2f} %")

        # trim at 27 C at the corner's process and supply
        # A part that the procedure rejects at 27 C, or whose lock point the measured points cannot
        # place, leaves trim_hold unprinted, so its row fails while the rows judged at the corner
        # keep their figures.
        locks = None
        try:
            if corner_temperature == TRIM_TEMPERATURE:
                code_trimmed, trimmed = code, frequency
            else:
                vco_trim, _ = bench.vco(TRIM_TEMPERATURE)
                code_trimmed = model.pick(vco_trim).code
                trimmed = bench.point(code_trimmed, CENTRE, TRIM_TEMPERATURE, vco_trim.frequency(code_trimmed))[0]
            progress(f"trimmed at {TRIM_TEMPERATURE:g} C: code {code_trimmed}, {trimmed:.2f} MHz at {CENTRE} V")
        except trim.TrimError as error:
            progress(f"trim_hold not measured: the procedure fails at {TRIM_TEMPERATURE:g} C: {error}")
        else:
            # control voltage for 400 MHz at both ends of the temperature range
            # The search starts where the drift points and the corner's gain put the lock point, shifted
            # by the model's step between the two codes; only measured points place the result.
            locks = {}
            gain = (low + high) / 2
            shift = vco.frequency(code_trimmed) - vco.frequency(code)
            for end, reached in zip(DRIFT_ENDS, ends):
                start = round(CENTRE + (TARGET_MHZ - reached - shift) / gain, 3)
                start = CENTRE if code_trimmed == code else min(max(start, LOCK_RANGE[0]), LOCK_RANGE[1])
                try:
                    lock = find_lock(lambda control: bench.point(code_trimmed, control, end)[0], TARGET_MHZ, gain,
                                     start)
                except LockError as error:
                    progress(f"trim_hold not measured: no lock point at {end:g} C, code {code_trimmed}: {error}")
                    locks = None
                    break
                how = "interpolated" if lock.beyond == 0 else f"extrapolated {lock.beyond * 1000:.1f} mV beyond"
                listed = ", ".join(f"{voltage:.3f} V {value:.2f} MHz" for voltage, value in lock.points)
                progress(f"lock at {end:g} C, code {code_trimmed}: {lock.control:.4f} V, {how} the points {listed}")
                locks[end] = lock.control
            if locks is not None:
                hold = min(window_distance_mv(locks[end]) for end in DRIFT_ENDS)

        # phase-noise estimate from the bias chain's noise and the ring's thermal bound
        noise = phase_noise.noise_run(folder, header, netlist, supply, code)
        for line, (referred, shares) in noise.items():
            listed = ", ".join(f"{group} {share:.1f} %" for group, share in sorted(shares.items(), key=lambda item: -item[1]))
            progress(f"noise on {line}, referred to isum: {referred * 1e12:.3f} pA/rtHz; shares {listed}")
        # the ring and buffer draw what the bias blocks leave of the macro's supply current
        ring_power = power * 1e-6 - supply * vco.currents.supply[code]
        estimate, bias_part, ring_part = phase_noise.estimate(
            vco.ring.slope(vco.currents.total(code, CENTRE)) * 1e6, noise["vbn"][0], noise["vbp"][0],
            frequency * 1e6, ring_power, power * 1e-6, corner_temperature)
        progress(f"phase noise estimate at 1 MHz: {estimate:.1f} dBc/Hz (bias chain {bias_part:.1f}, "
                 f"ring and buffer at the thermal bound {ring_part:.1f})")
    except (spice.SimulationError, measure.MeasureError, model.ModelError, phase_noise.NoiseError,
            trim.TrimError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    progress(f"{bench.runs} transients, {bench.analysis_seconds:.0f} s of ngspice analysis time")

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
    if locks is not None:
        print(f"code_27c = {code_trimmed}")
        print(f"f_27c_mhz = {trimmed:.3f}")
        print(f"vctrl_400_0c_v = {locks[0.0]:.4f}")
        print(f"vctrl_400_100c_v = {locks[100.0]:.4f}")
        print(f"drift_ctrl_v = {locks[100.0] - locks[0.0]:.4f}")
        print(f"trim_hold_mv = {hold:.1f}")
    print(f"pn_1mhz_dbc = {estimate:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
