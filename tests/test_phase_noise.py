"""Phase-noise estimate tests"""

import math

import pytest

from talrin import phase_noise


def noise_log(vbn=6.8e-12, vbp=7.6e-12, scale=1.0):
    lines = []
    for line, referred in (("vbn", vbn), ("vbp", vbp)):
        lines += [f"line {line}", f"inoise_spectrum = {referred:.6e}", f"onoise_spectrum = {5e-8 * scale:.6e}",
                  f"onoise_n.xbias.xmnm.nsg13_lv_nmos = {3e-8:.6e}",
                  f"onoise_n.xbias.xmnm.nsg13_lv_nmos_idid = {3e-8:.6e}",
                  f"onoise_n.xdac.xmr12.nsg13_lv_pmos = {4e-8:.6e}",
                  f"onoise_n.xdac.xmr12.nsg13_lv_pmos_flicker = {4e-8:.6e}"]
    return "\n".join(lines) + "\n"


def test_read_noise_gives_referred_noise_and_shares():
    result = phase_noise.read_noise(noise_log())
    referred, shares = result["vbp"]
    assert referred == pytest.approx(7.6e-12)
    assert shares["xbias.xmnm"] == pytest.approx(36.0)
    assert shares["xdac.xmr"] == pytest.approx(64.0)


def test_read_noise_refuses_totals_that_do_not_add_up():
    with pytest.raises(phase_noise.NoiseError, match="add up"):
        phase_noise.read_noise(noise_log(scale=2.0))


def test_read_noise_refuses_a_missing_line():
    text = noise_log().split("line vbp")[0]
    with pytest.raises(phase_noise.NoiseError, match="vbp"):
        phase_noise.read_noise(text)


def test_estimate_known_answer():
    # 30 MHz/uA and 7 pA/rtHz on both lines: 210 Hz/rtHz of frequency noise, so 2.2e-8 at 1 MHz
    total, bias, ring = phase_noise.estimate(30e12, 7e-12, 7e-12, 400e6, 90e-6, 150e-6, 27.0)
    assert bias == pytest.approx(10 * math.log10(210.0 ** 2 / 2e12), abs=0.01)
    kt = 1.380649e-23 * 300.15
    assert ring == pytest.approx(10 * math.log10(7.33 * kt / 90e-6 * 400.0 ** 2), abs=0.01)
    assert total == pytest.approx(10 * math.log10(10 ** (bias / 10) + 10 ** (ring / 10)), abs=0.01)

    # twice the slope is 6 dB more
    assert phase_noise.estimate(60e12, 7e-12, 7e-12, 400e6, 90e-6, 150e-6, 27.0)[1] == pytest.approx(bias + 6.02, abs=0.01)


@pytest.mark.parametrize("arguments", [
    (float("nan"), 7e-12, 7e-12, 400e6, 90e-6, 150e-6, 27.0),
    (30e12, -7e-12, 7e-12, 400e6, 90e-6, 150e-6, 27.0),
    (30e12, 7e-12, 7e-12, 400e6, 160e-6, 150e-6, 27.0),
])
def test_estimate_refuses_broken_inputs(arguments):
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.estimate(*arguments)


def test_bound_refuses_an_estimate_quieter_than_the_ring_can_be():
    kt = 1.380649e-23 * 300.15
    bound = 7.33 * kt / 150e-6 * 400.0 ** 2
    phase_noise.refuse_past_bound(bound * 1.01, 400e6, 150e-6, 27.0)
    with pytest.raises(phase_noise.NoiseError, match="bound"):
        phase_noise.refuse_past_bound(bound * 0.99, 400e6, 150e-6, 27.0)
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.refuse_past_bound(float("nan"), 400e6, 150e-6, 27.0)
