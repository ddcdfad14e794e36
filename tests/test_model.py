"""Frequency model tests"""

import numpy as np
import pytest

from talrin import model


def current_log(dac_step=0.2e-6, vi_slope=40e-6, sink=15e-6, drop_code=None):
    lines = ["some ngspice banner", "code = 3"]
    for code in range(model.CODES):
        if code == drop_code:
            continue
        lines.append(f"code {code} {10e-6 + dac_step * code:.6e} {13e-6:.6e} {sink:.6e} {-50e-6 - dac_step * code:.6e}")
    for control in model.CONTROL_SWEEP:
        lines.append(f"control {control} {16e-6:.6e} {13e-6 + vi_slope * (control - 0.85):.6e} {sink:.6e} -6e-05")
    return "\n".join(lines) + "\n"


def test_read_currents_known_values():
    currents = model.read_currents(current_log())
    assert currents.dac[0] == pytest.approx(10e-6)
    assert currents.dac[63] == pytest.approx(10e-6 + 0.2e-6 * 63)
    assert currents.supply[10] == pytest.approx(52e-6)
    assert currents.vi_at(0.90) == pytest.approx(15e-6)
    assert currents.vi_at(0.845) == pytest.approx(12.8e-6)

    # total = dac + vi - sink at code 5 and 0.80 V
    assert currents.total(5, 0.80) == pytest.approx(11e-6 + 11e-6 - 15e-6)


def test_read_currents_refuses_a_missing_code():
    with pytest.raises(model.ModelError, match="63 of 64 codes"):
        model.read_currents(current_log(drop_code=17))


def test_read_currents_refuses_a_garbled_line():
    text = current_log().replace(f"code 4 {10.8e-6:.6e}", "code 4 1.08e-05q")
    assert "1.08e-05q" in text
    with pytest.raises(model.ModelError, match="garbled"):
        model.read_currents(text)


def test_read_currents_refuses_an_empty_log():
    with pytest.raises(model.ModelError):
        model.read_currents("")


def test_total_refuses_points_outside_the_runs():
    currents = model.read_currents(current_log())
    with pytest.raises(model.ModelError):
        currents.total(64, 0.85)
    with pytest.raises(model.ModelError):
        currents.total(3, 0.70)


def test_ring_curve_recovers_a_known_law():
    truth = model.RingCurve(f_max=1100.0, offset=-1e-6, knee=20e-6)
    currents = np.array([6e-6, 10e-6, 14e-6, 19e-6])
    curve = model.RingCurve.fit(currents, truth(currents))
    assert curve.f_max == pytest.approx(1100.0, rel=1e-4)
    assert curve.knee == pytest.approx(20e-6, rel=1e-4)

    # slope against a central difference, and a point between the fitted ones
    assert curve.slope(12e-6) == pytest.approx((truth(12.01e-6) - truth(11.99e-6)) / 0.02e-6, rel=1e-3)
    assert curve(8e-6) == pytest.approx(truth(8e-6), rel=1e-6)


def test_ring_curve_refuses_too_few_or_falling_points():
    with pytest.raises(model.ModelError):
        model.RingCurve.fit([1e-6, 2e-6, 3e-6], [100, 200, 300])
    with pytest.raises(model.ModelError):
        model.RingCurve.fit([4e-6, 3e-6, 5e-6, 6e-6], [300, 250, 350, 400])


def test_model_rises_with_code_and_control():
    currents = model.read_currents(current_log())
    vco = model.Model(currents, model.RingCurve(f_max=1100.0, offset=-1e-6, knee=20e-6))
    assert vco.frequency(40) > vco.frequency(39)
    assert vco.frequency(20, 0.86) > vco.frequency(20, 0.84)

    # 40 uA/V through the curve's slope at the centre current
    centre = currents.total(20, 0.85)
    assert vco.gain(20, 0.84, 0.86) == pytest.approx(vco.ring.slope(centre) * 40e-6, rel=1e-3)
