"""Frequency model tests"""

import numpy as np
import pytest

from talrin import model


def share(summed):
    """A divider that leaves the master 0.6 of 20 uA and 0.7 of 40 uA."""
    return 0.5 + 5e3 * summed


def current_line(kind, key, dac, vi):
    steered = (dac + vi) * (1 - share(dac + vi))
    return f"{kind} {key} {dac:.6e} {vi:.6e} {steered:.6e} {-50e-6 - dac:.6e}"


def current_log(dac_step=0.2e-6, vi_slope=40e-6, drop_code=None, drop_control=None):
    lines = ["some ngspice banner", "code = 3"]
    for code in range(model.CODES):
        if code != drop_code:
            lines.append(current_line("code", code, 10e-6 + dac_step * code, 13e-6))
    for code in model.SWEEP_CODES:
        for control in model.CONTROL_SWEEP:
            if (code, control) != drop_control:
                lines.append(current_line("control", f"{code} {control}", 10e-6 + dac_step * code,
                                          13e-6 + vi_slope * (control - 0.85)))
    return "\n".join(lines) + "\n"


def test_read_currents_known_values():
    currents = model.read_currents(current_log())
    assert currents.dac[0] == pytest.approx(10e-6)
    assert currents.dac[63] == pytest.approx(10e-6 + 0.2e-6 * 63)
    assert currents.supply[10] == pytest.approx(62e-6)
    assert currents.vi_at(0.90) == pytest.approx(15e-6)
    assert currents.vi_at(0.845) == pytest.approx(12.8e-6)

    # the master's share of dac + vi at code 5 and 0.80 V, where no DC point lies
    assert currents.total(5, 0.80) == pytest.approx(22e-6 * share(22e-6), rel=1e-6)
    assert currents.total(63, 0.95) == pytest.approx(39.6e-6 * share(39.6e-6), rel=1e-6)


def test_share_follows_the_summed_current_not_the_code():
    # at code 5 and 0.80 V the divider steers 8.58 uA, where its current at 0.85 V is 9.12
    currents = model.read_currents(current_log())
    at_centre = 24e-6 * (1 - share(24e-6))
    assert currents.total(5, 0.80) - (22e-6 - at_centre) == pytest.approx(0.54e-6, rel=0.02)


def test_read_currents_refuses_a_missing_control_point():
    with pytest.raises(model.ModelError, match="62 of 63 control points"):
        model.read_currents(current_log(drop_control=(63, 0.9)))


def test_share_refuses_a_current_outside_the_points():
    currents = model.read_currents(current_log())
    assert currents.share_at(19e-6 * 0.995) == pytest.approx(share(19e-6), rel=1e-6)
    with pytest.raises(model.ModelError, match="outside the DC points"):
        currents.share_at(18e-6)
    with pytest.raises(model.ModelError, match="outside the DC points"):
        currents.share_at(41e-6)


def test_read_currents_refuses_a_share_over_one():
    lines = [line for line in current_log().splitlines() if not line.startswith("code 9 ")]
    lines.append(f"code 9 {11.8e-6:.6e} {13e-6:.6e} {-1e-6:.6e} -6e-05")
    with pytest.raises(model.ModelError, match="outside 0 to 1"):
        model.read_currents("\n".join(lines))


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
    lines = [line for line in lines if not line.startswith("control ") or line.split()[2] == "0.85"]
    currents = model.read_currents("\n".join(lines), wanted, [0.85])
    assert currents.total(8, 0.85) == pytest.approx(24.6e-6 * share(24.6e-6), rel=1e-6)
    with pytest.raises(model.ModelError, match="code 9 was not run"):
        currents.total(9, 0.85)
    with pytest.raises(model.ModelError, match="2 of 3 codes"):
        model.read_currents("\n".join(line for line in lines if not line.startswith("code 48")), wanted, [0.85])


def test_dc_steps_run_only_the_codes_and_controls_asked_for():
    text = model.dc_steps(1.2, [7, 8], [0.85])
    assert 'echo "code 7 ' in text and 'echo "code 8 ' in text and 'echo "code 9 ' not in text
    assert text.count("\nop\n") == 5
    assert 'echo "control 32 0.85 ' in text and 'echo "control 0 0.85 ' in text and 'echo "control 63 0.85 ' in text
    assert 'echo "control 32 0.8 ' not in text


def test_model_rises_with_code_and_control():
    currents = model.read_currents(current_log())
    vco = model.Model(currents, model.RingCurve(f_max=1100.0, offset=-1e-6, knee=20e-6))
    assert vco.frequency(40) > vco.frequency(39)
    assert vco.frequency(20, 0.86) > vco.frequency(20, 0.84)

    # 40 uA/V into the summing node, of which the master takes d(I S(I))/dI, through the curve's slope
    summed = 10e-6 + 0.2e-6 * 20 + 13e-6
    master_gain = 40e-6 * (0.5 + 2 * 5e3 * summed)
    assert vco.gain(20, 0.84, 0.86) == pytest.approx(vco.ring.slope(currents.total(20, 0.85)) * master_gain, rel=1e-3)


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
