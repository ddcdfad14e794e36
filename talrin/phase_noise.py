"""Talrin phase-noise estimate."""

import math
import re
from collections import defaultdict

from talrin import model, spice

BOLTZMANN = 1.380649e-23
OFFSET = 1e6

# Abidi's least phase noise of a ring of inverters, in units of kT/P (f0/offset)^2
RING_BOUND = 7.33

# The fixture's reference sink, 8 uA behind 10 MOhm, and a small-signal current into isum, to which
# ngspice refers the noise of each bias line
NOISE_BODY = """
VDD vdd 0 {{vdd}}
VCTRL vctrl 0 {centre}
IREF iref_source 0 8u
RREFOUT iref_source 0 10meg
CREFOUT iref_source 0 0.5p
RREF iref iref_source 1k
{trims}
Xvi vdd 0 vctrl iref isum talrin_vi
Xdac vdd 0 iref isum trim0 trim1 trim2 trim3 trim4 trim5 talrin_dac
Xdivide vdd 0 iref isum talrin_divide
Xbias vdd 0 isum vbn vbp talrin_bias
IINJ 0 isum dc 0 ac 1
.control
noise v(vbn) iinj lin 1 {offset} {offset} 1
echo "line vbn"
print all
noise v(vbp) iinj lin 1 {offset} {offset} 1
echo "line vbp"
print all
.endc
"""

VALUE = re.compile(r"^(\S+(?: \S+)*?)\s+=\s+([-+0-9.eE]+)$")
GENERATOR = re.compile(r"^n\.(x\w+)\.(x[a-z]+)")


class NoiseError(ValueError):
    pass


def read_noise(log_text):
    """Referred current noise (A/rtHz) and each device group's share of it, for each bias line."""
    lines = {}
    values = None
    for text in log_text.splitlines():
        text = text.strip()
        if text in ("line vbn", "line vbp"):
            values = lines.setdefault(text.split()[1], {})
            continue
        match = VALUE.match(text)
        if match and values is not None:
            values[match.group(1)] = float(match.group(2))

    result = {}
    for line in ("vbn", "vbp"):
        values = lines.get(line)
        if not values or "inoise_spectrum" not in values or "onoise_spectrum" not in values:
            raise NoiseError(f"the noise run printed no spectrum for {line}")
        generators = {name[len("onoise_"):]: value for name, value in values.items()
                      if name.startswith("onoise_") and name != "onoise_spectrum"}

        # a device's total is the generator whose name heads its own sources
        totals = [name for name in generators
                  if any(other.startswith(name + "_") or other.startswith(name + " ") for other in generators)]
        output = values["onoise_spectrum"] ** 2
        if not totals or not math.isfinite(output) or output <= 0:
            raise NoiseError(f"the noise run for {line} gave no device totals or no output noise")
        if abs(sum(generators[name] ** 2 for name in totals) / output - 1) > 1e-3:
            raise NoiseError(f"the device totals for {line} do not add up to the output noise")

        # group the devices by block and device role
        shares = defaultdict(float)
        for name in totals:
            match = GENERATOR.match(name)
            group = f"{match.group(1)}.{match.group(2)}" if match else "bench"
            shares[group] += generators[name] ** 2 / output * 100
        result[line] = (values["inoise_spectrum"], dict(shares))
    return result


def noise_run(folder, header, netlist, supply, code):
    body = NOISE_BODY.format(centre=model.CENTRE, trims=model.trim_sources(code, supply), offset=OFFSET)
    log = spice.run(model.block_deck(body, header, netlist), folder, "noise")
    return read_noise(log.read_text())


def estimate(slope, noise_vbn, noise_vbp, f0, ring_power, macro_power, temperature):
    """Phase noise in dBc/Hz at OFFSET, with the bias chain's and the ring's shares.

    slope is dF/dI (Hz/A) at the picked code; the noises are referred to isum (A/rtHz). Each bias
    line times one edge of the period, so each carries half of the slope; adding their powers
    in full counts the common part from isum exactly and the separate parts twice.
    """
    kt = BOLTZMANN * (temperature + 273.15)
    numbers = (slope, noise_vbn, noise_vbp, f0, ring_power, macro_power)
    if not all(math.isfinite(value) and value > 0 for value in numbers):
        raise NoiseError(f"phase noise needs positive finite inputs, got {numbers}")
    if ring_power > macro_power:
        raise NoiseError(f"ring power {ring_power:g} W exceeds the macro's {macro_power:g} W")

    # bias chain: narrow-band frequency modulation by the referred current noise
    frequency_noise = slope ** 2 * (noise_vbn ** 2 + noise_vbp ** 2) / 2
    bias = frequency_noise / (2 * OFFSET ** 2)

    # ring devices at their thermal bound, for the ring's own power
    ring = RING_BOUND * kt / ring_power * (f0 / OFFSET) ** 2

    total = bias + ring
    refuse_past_bound(total, f0, macro_power, temperature)
    return 10 * math.log10(total), 10 * math.log10(bias), 10 * math.log10(ring)


def refuse_past_bound(total, f0, power, temperature):
    """Refuse a phase noise (linear, at OFFSET) below the ring thermal bound at the macro's power."""
    bound = RING_BOUND * BOLTZMANN * (temperature + 273.15) / power * (f0 / OFFSET) ** 2
    if not total >= bound:
        raise NoiseError(f"estimate {total:.3e} at 1 MHz lies past the ring thermal bound {bound:.3e}")
