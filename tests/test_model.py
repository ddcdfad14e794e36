"""Frequency model tests"""

import numpy as np
import pytest

from talrin import model


def current_log(dac_step=0.2e-6, vi_slope=40e-6, steered=15e-6, drop_code=None):
    lines = ["some ngspice banner", "code = 3"]
    for code in range(model.CODES):
        if code == drop_code:
            continue
        lines.append(f"code {code} {10e-6 + dac_step * code:.6e} {13e-6:.6e} {steered:.6e} {-50e-6 - dac_step * code:.6e}")
    for control in model.CONTROL_SWEEP:
        lines.append(f"control {control} {16e-6:.6e} {13e-6 + vi_slope * (control - 0.85):.6e} {steered:.6e} -6e-05")
    return "\n".join(lines) + "\n"


def test_read_currents_known_values():
    currents = model.read_currents(current_log())
    assert currents.dac[0] == pytest.approx(10e-6)
    assert currents.dac[63] == pytest.approx(10e-6 + 0.2e-6 * 63)
    assert currents.supply[10] == pytest.approx(52e-6)
    assert currents.vi_at(0.90) == pytest.approx(15e-6)
    assert currents.vi_at(0.845) == pytest.approx(12.8e-6)

    # total = dac + vi - steered at code 5 and 0.80 V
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


def test_ring_curve_through_three_points_is_exact_when_asked():
    truth = model.RingCurve(f_max=1100.0, offset=-1e-6, knee=20e-6)
    currents = np.array([6e-6, 12e-6, 19e-6])
    with pytest.raises(model.ModelError, match="at least 4"):
        model.RingCurve.fit(currents, truth(currents))
    curve = model.RingCurve.fit(currents, truth(currents), least=3)
    assert curve(9e-6) == pytest.approx(truth(9e-6), rel=1e-6)
    with pytest.raises(model.ModelError, match="three parameters"):
        model.RingCurve.fit(currents[:2], truth(currents[:2]), least=2)


def test_read_currents_of_some_codes_leaves_the_others_unrun():
    wanted = [7, 8, 48]
    lines = [line for line in current_log().splitlines()
             if not line.startswith("code ") or line.split()[1] in {str(code) for code in wanted}]
    lines = [line for line in lines if not line.startswith("control ") or line.split()[1] == "0.85"]
    currents = model.read_currents("\n".join(lines), wanted, [0.85])
    assert currents.total(8, 0.85) == pytest.approx(10e-6 + 0.2e-6 * 8 + 13e-6 - 15e-6)
    with pytest.raises(model.ModelError, match="code 9 was not run"):
        currents.total(9, 0.85)
    with pytest.raises(model.ModelError, match="2 of 3 codes"):
        model.read_currents("\n".join(line for line in lines if not line.startswith("code 48")), wanted, [0.85])


def test_dc_steps_run_only_the_codes_and_controls_asked_for():
    text = model.dc_steps(1.2, [7, 8], [0.85])
    assert text.count("\nop\n") + text.startswith("op\n") == 3
    assert 'echo "code 7 ' in text and 'echo "code 8 ' in text and 'echo "code 9 ' not in text
    assert 'echo "control 0.85 ' in text and 'echo "control 0.8 ' not in text


def test_model_rises_with_code_and_control():
    currents = model.read_currents(current_log())
    vco = model.Model(currents, model.RingCurve(f_max=1100.0, offset=-1e-6, knee=20e-6))
    assert vco.frequency(40) > vco.frequency(39)
    assert vco.frequency(20, 0.86) > vco.frequency(20, 0.84)

    # 40 uA/V through the curve's slope at the centre current
    centre = currents.total(20, 0.85)
    assert vco.gain(20, 0.84, 0.86) == pytest.approx(vco.ring.slope(centre) * 40e-6, rel=1e-3)


# Model at a corner

TRUTH = model.RingCurve(f_max=1100.0, offset=-1e-6, knee=20e-6)


def test_fit_ring_takes_codes_in_order_of_current():
    currents = model.read_currents(current_log())
    measured = {code: float(TRUTH(currents.total(code, 0.85))) for code in (63, 42, 21, 0)}
    curve = model.fit_ring(currents, measured)
    assert curve.f_max == pytest.approx(1100.0, rel=1e-4)
    assert curve.offset == pytest.approx(-1e-6, rel=1e-3)


def test_fit_ring_refuses_two_codes_at_one_current():
    currents = model.read_currents(current_log(dac_step=0.0))
    with pytest.raises(model.ModelError, match="must rise"):
        model.fit_ring(currents, {0: 300.0, 1: 301.0, 2: 302.0, 3: 303.0})


def test_build_runs_every_fitting_code_once_and_fits_them(monkeypatch):
    currents = model.read_currents(current_log())
    monkeypatch.setattr(model, "block_currents", lambda *arguments: currents)
    asked = []

    def frequency(code):
        asked.append(code)
        return float(TRUTH(currents.total(code, model.CENTRE)))

    vco, measured = model.build("folder", "header", "netlist", 1.2, frequency)
    assert asked == list(model.FIT_CODES)
    assert sorted(measured) == sorted(model.FIT_CODES)
    assert vco.frequency(30) == pytest.approx(float(TRUTH(currents.total(30, model.CENTRE))), rel=1e-5)
    assert max(abs(error) for error in vco.residuals(measured).values()) < 1e-4


def test_record_and_residuals():
    currents = model.read_currents(current_log())
    vco = model.Model(currents, TRUTH)
    record = vco.record()
    assert len(record) == model.CODES
    assert record[17] == vco.frequency(17)
    assert vco.residuals({17: record[17] / 1.02})[17] == pytest.approx(2.0)


def test_pick_finds_the_code_nearest_400_mhz():
    # 4 MHz a code from 300 MHz crosses 400 MHz at code 25
    currents = model.read_currents(current_log(dac_step=0.2e-6))
    vco = model.Model(currents, model.RingCurve(f_max=2e4, offset=currents.total(0, model.CENTRE) - 15e-6, knee=1e-3))
    frequencies = vco.record()
    picked = model.pick(vco)
    nearest = min(range(model.CODES), key=lambda code: abs(frequencies[code] - 400.0))
    assert abs(picked.code - nearest) <= 1
    assert abs(frequencies[picked.code] - 400.0) < 2 * (frequencies[1] - frequencies[0])


def test_pick_fails_when_the_ends_miss_400_mhz():
    currents = model.read_currents(current_log())
    vco = model.Model(currents, model.RingCurve(f_max=300.0, offset=-1e-6, knee=20e-6))
    with pytest.raises(model.trim.OutOfRange):
        model.pick(vco)
