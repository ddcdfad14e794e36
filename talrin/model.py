"""Talrin frequency model."""

import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

from talrin import counter, spice, trim

CODES = 64
BITS = 6
CONTROL_SWEEP = [round(0.75 + 0.01 * step, 2) for step in range(21)]
CENTRE = 0.85
FIT_CODES = (0, 21, 42, 63)

# window phase of the model's counter against the VCO; the procedure's tests sweep every phase
PHASE = 0.5

# f = F(I_master), with I_sum = I_dac(code) + I_vi(vctrl) into the summing node and I_master = S(I_sum) I_sum,
# where S is the share of I_sum that the divider leaves to the NMOS master. The divider and the master
# both hang on the summing node, so at one supply and temperature that share follows I_sum alone.
DC_BODY = """
VDD vdd 0 {vdd}
VCTRL vctrl 0 {centre}
IREF iref 0 8u
{trims}
Xvi vdd 0 vctrl iref vi_out talrin_vi
Vvi vi_out isum 0
Xdac vdd 0 iref dac_out trim0 trim1 trim2 trim3 trim4 trim5 talrin_dac
Vdac dac_out isum 0
Xdivide vdd 0 iref steered talrin_divide
Vsteer isum steered 0
Xbias vdd 0 isum vbn vbp talrin_bias
.control
{steps}
.endc
"""

# the control sweep runs at the middle code for the input stage's current, and at both end codes so
# that the master's share is read over every summed current that the codes and the sweep reach
SWEEP_CODES = (0, 32, 63)
MIDDLE = 32

# summed currents this far outside the DC points take the share of the nearest one; the input stage's
# current differs by about 0.1 % between the end codes and the middle one, where it is read
SHARE_REACH = 0.01


class ModelError(ValueError):
    pass


def trim_sources(code, supply):
    return "\n".join(f"VT{bit} trim{bit} 0 {supply if code >> bit & 1 else 0}" for bit in range(BITS))


def block_deck(body, header, netlist):
    """Header, cells and body, with no fixture: the blocks are instantiated by the body."""
    return "\n".join(["* Talrin block currents", Path(header).read_text(), Path(netlist).read_text(), body, ".end"]) + "\n"


def dc_steps(supply, codes=range(CODES), controls=CONTROL_SWEEP):
    """Control lines: the codes at the centre voltage, then the control sweep at each sweep code."""
    lines = []

    def set_code(code):
        for bit in range(BITS):
            lines.append(f"alter vt{bit} dc = {supply if code >> bit & 1 else 0}")

    for code in codes:
        set_code(code)
        lines.append("op")
        lines.append(f'echo "code {code} $&i(vdac) $&i(vvi) $&i(vsteer) $&i(vdd)"')
    for code in SWEEP_CODES:
        set_code(code)
        for control in controls:
            lines.append(f"alter vctrl dc = {control}")
            lines.append("op")
            lines.append(f'echo "control {code} {control} $&i(vdac) $&i(vvi) $&i(vsteer) $&i(vdd)"')
        lines.append(f"alter vctrl dc = {CENTRE}")
    return "\n".join(lines)


@dataclass
class Currents:
    """Block currents in amperes from the DC runs of the schematic blocks."""
    dac: np.ndarray
    supply: np.ndarray
    control: np.ndarray
    vi: np.ndarray
    summed: np.ndarray
    master: np.ndarray

    def vi_at(self, control):
        if not self.control[0] <= control <= self.control[-1]:
            raise ModelError(f"control {control} V lies outside the DC sweep")
        return float(np.interp(control, self.control, self.vi))

    def share_at(self, summed):
        low, high = self.summed[0], self.summed[-1]
        if not low * (1 - SHARE_REACH) <= summed <= high * (1 + SHARE_REACH):
            raise ModelError(f"summed current {summed * 1e6:.3f} uA lies outside the DC points, "
                             f"{low * 1e6:.3f} to {high * 1e6:.3f} uA")
        return float(np.interp(summed, self.summed, self.master / self.summed))

    def total(self, code, control):
        """The NMOS master's current."""
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} lies outside 0 to {CODES - 1}")
        summed = float(self.dac[code] + self.vi_at(control))
        if not np.isfinite(summed):
            raise ModelError(f"code {code} was not run at DC")
        return summed * self.share_at(summed)


def read_currents(log_text, codes=range(CODES), controls=CONTROL_SWEEP):
    """Currents from the echo lines of the DC run; every code and control point asked for must be there.
    Codes that were not run hold NaN."""
    wanted = [float(code) for code in codes]
    found, swept = {}, {}
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or (fields[0], len(fields)) not in (("code", 6), ("control", 7)):
            continue
        try:
            key = tuple(float(field) for field in fields[1:-4])
            values = [float(value) for value in fields[-4:]]
        except ValueError as error:
            raise ModelError(f"garbled current line: {line!r}") from error
        if not all(np.isfinite(values)):
            raise ModelError(f"current line not finite: {line!r}")
        (found if fields[0] == "code" else swept)[key[0] if len(key) == 1 else key] = values
    if sorted(found) != sorted(wanted):
        raise ModelError(f"the DC run gave {len(found)} of {len(wanted)} codes")
    expected = sorted((float(code), float(control)) for code in SWEEP_CODES for control in controls)
    if sorted(swept) != expected:
        raise ModelError(f"the DC run gave {len(swept)} of {len(expected)} control points")
    by_code = np.full((CODES, 4), np.nan)
    for code, values in found.items():
        by_code[int(code)] = values

    # summed current and the master's share of it at every point
    points = list(found.values()) + list(swept.values())
    summed = np.array([dac + vi for dac, vi, _, _ in points])
    master = np.array([dac + vi - steered for dac, vi, steered, _ in points])
    if np.any(summed <= 0) or np.any(master <= 0) or np.any(master > summed):
        raise ModelError("the DC run gave a summed current or a master's share outside 0 to 1")
    order = np.argsort(summed)

    # the supply source's current flows into its positive node, so the blocks draw its negative
    sweep = sorted(controls)
    return Currents(dac=by_code[:, 0], supply=-by_code[:, 3], control=np.array(sweep),
                    vi=np.array([swept[(float(MIDDLE), control)][1] for control in sweep]),
                    summed=summed[order], master=master[order])


def block_currents(folder, header, netlist, supply, codes=range(CODES), controls=CONTROL_SWEEP):
    steps = dc_steps(supply, codes, controls)
    body = DC_BODY.format(vdd="{vdd}", centre=CENTRE, trims=trim_sources(0, supply), steps=steps)
    log = spice.run(block_deck(body, header, netlist), folder, "blocks")
    return read_currents(log.read_text(), codes, controls)


def ring_law(current, f_max, offset, knee):
    """Frequency of the ring against the master's current: it follows the current, then saturates."""
    excess = current - offset
    return f_max * excess / (excess + knee)


@dataclass
class RingCurve:
    f_max: float
    offset: float
    knee: float

    @classmethod
    def fit(cls, currents, frequencies, least=4):
        """Least-squares fit; three points, the law's own count, give an exact fit with no residual."""
        currents = np.asarray(currents, float)
        frequencies = np.asarray(frequencies, float)
        if least < 3:
            raise ModelError("the ring curve has three parameters, so it needs at least three points")
        if currents.size < least or currents.size != frequencies.size:
            raise ModelError(f"the ring curve needs at least {least} points of current and frequency")
        if np.any(np.diff(currents) <= 0):
            raise ModelError("the fitting currents must rise")

        # start from a line through the end points, which the law approaches for a large knee
        slope = (frequencies[-1] - frequencies[0]) / (currents[-1] - currents[0])
        offset = currents[0] - frequencies[0] / slope
        start = (4 * frequencies[-1], offset, 4 * frequencies[-1] / slope)
        try:
            # an exact fit has no covariance, which scipy warns of
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", OptimizeWarning)
                values, _ = curve_fit(ring_law, currents, frequencies, p0=start, maxfev=20000)
        except RuntimeError as error:
            raise ModelError(f"the ring curve did not fit: {error}") from error
        curve = cls(*map(float, values))
        if curve.f_max <= 0 or curve.knee <= 0 or np.any(currents <= curve.offset):
            raise ModelError(f"the ring curve fitted to an unphysical law: {curve}")
        return curve

    def __call__(self, current):
        return ring_law(current, self.f_max, self.offset, self.knee)

    def slope(self, current):
        """dF/dI in frequency units per ampere."""
        excess = current - self.offset
        return self.f_max * self.knee / (excess + self.knee) ** 2


@dataclass
class Model:
    currents: Currents
    ring: RingCurve

    def frequency(self, code, control=CENTRE):
        return float(self.ring(self.currents.total(code, control)))

    def gain(self, code, low, high):
        return (self.frequency(code, high) - self.frequency(code, low)) / (high - low)

    def record(self, control=CENTRE):
        """Frequency of every code at one control voltage."""
        return [self.frequency(code, control) for code in range(CODES)]

    def residuals(self, measured, control=CENTRE):
        """Model against measured frequencies by code, in percent of the measured."""
        return {code: (self.frequency(code, control) - value) / value * 100 for code, value in measured.items()}


def fit_ring(currents, measured, control=CENTRE, least=4):
    """Ring curve through measured frequencies by code, taken in order of the blocks' current."""
    points = sorted((currents.total(code, control), value) for code, value in measured.items())
    return RingCurve.fit([current for current, _ in points], [value for _, value in points], least)


def build(folder, header, netlist, supply, frequency, codes=FIT_CODES):
    """Model at the run's corner: DC runs of every code, and the ring curve fitted to frequency(code),
    the extracted core's frequency in MHz at the centre control voltage."""
    currents = block_currents(folder, header, netlist, supply)
    measured = {code: frequency(code) for code in codes}
    return Model(currents, fit_ring(currents, measured)), measured


def pick(vco, phase=PHASE):
    """The code that the trim procedure picks through the model's counter."""
    return trim.trim(counter.ModelCounter(lambda code: vco.frequency(code) * 1e6, phase))
