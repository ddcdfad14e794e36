"""Talrin measurement tests"""

import math

import numpy as np
import pytest

import signals

from talrin import measure
from talrin.measure import MeasureError

VDD = 1.2


# Synthetic signals

def clock(time, edges, vdd=VDD):
    # Clip a large sine so that the rails are flat and the mid crossings stay near-linear.
    return vdd / 2 + vdd / 2 * np.clip(1.5 * np.sin(2 * np.pi * signals.phase(time, edges)), -1, 1)


def steady_edges(first, period, count):
    return first + period * np.arange(count)


def edges_from_periods(first, periods):
    return first + np.concatenate(([0.0], np.cumsum(periods)))


def pulse(time, period, duty, edge, first, vdd=VDD):
    # rise centred on first + k period, fall duty later
    position = np.mod(time - first + edge / 2, period)
    high = duty * period
    value = np.where(position < edge, position / edge, 1.0)
    value = np.where(position >= high, 1 - (position - high) / edge, value)
    value = np.where(position >= high + edge, 0.0, value)
    return vdd * value


def write_text(path, text):
    path.write_text(text)
    return path


# Waveform files

GOOD_WAVE = """ time            v(clk)          i(vdd)
 0.00000000e+00  0.00000000e+00  0.00000000e+00
 1.00000000e-13  6.28318489e-04 -6.28318489e-07
 2.00000000e-13  1.25663697e-03 -1.25663697e-06
"""


def test_read_wave_parses_names_and_columns(tmp_path):
    wave = measure.read_wave(write_text(tmp_path / "osc.txt", GOOD_WAVE))
    assert list(wave) == ["time", "v(clk)", "i(vdd)"]
    np.testing.assert_allclose(wave["time"], [0.0, 1e-13, 2e-13])
    np.testing.assert_allclose(wave["v(clk)"], [0.0, 6.28318489e-04, 1.25663697e-03])
    np.testing.assert_allclose(wave["i(vdd)"], [0.0, -6.28318489e-07, -1.25663697e-06])


BAD_WAVES = {
    "empty": "",
    "blank": "\n  \n",
    "no_header": " 0.0 0.0\n 1e-13 0.1\n 2e-13 0.2\n 3e-13 0.3\n",
    "no_time": " v(clk) i(vdd)\n 0.0 0.0\n 0.1 0.1\n 0.2 0.2\n",
    "short_row": GOOD_WAVE + " 3.00000000e-13  1.8e-03\n",
    "long_row": GOOD_WAVE + " 3.00000000e-13  1.8e-03 0.0 0.0\n",
    "non_numeric": GOOD_WAVE + " 3.00000000e-13  abc  0.0\n",
    "not_a_number": GOOD_WAVE + " 3.00000000e-13  nan  0.0\n",
    "time_falls": GOOD_WAVE + " 1.50000000e-13  1.8e-03  0.0\n",
    "two_rows": " time v(clk)\n 0.0 0.0\n 1e-13 0.1\n",
    "repeated_name": " time v(clk) v(clk)\n 0.0 0.0 0.0\n 1e-13 0.1 0.1\n 2e-13 0.2 0.2\n",
}


@pytest.mark.parametrize("case", sorted(BAD_WAVES))
def test_read_wave_rejects_garbled_file(tmp_path, case):
    path = write_text(tmp_path / f"{case}.txt", BAD_WAVES[case])
    with pytest.raises(MeasureError):
        measure.read_wave(path)


def test_read_wave_drops_repeated_final_point(tmp_path):
    wave = measure.read_wave(write_text(tmp_path / "end.txt", GOOD_WAVE + " 2.00000000e-13  1.8e-03  0.0\n"))
    np.testing.assert_allclose(wave["time"], [0.0, 1e-13, 2e-13])
    np.testing.assert_allclose(wave["v(clk)"], [0.0, 6.28318489e-04, 1.25663697e-03])


def test_read_wave_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.read_wave(tmp_path / "absent.txt")


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# Crossings

def test_crossings_tell_rise_from_fall_at_30_percent_duty():
    period, first = 2.5e-9, 1.0e-9
    time = signals.uneven_time(11.5e-9, 1e-12)
    value = pulse(time, period, 0.3, 50e-12, first)

    rise = measure.crossings(time, value, VDD / 2, "rise")
    fall = measure.crossings(time, value, VDD / 2, "fall")

    np.testing.assert_allclose(rise, first + period * np.arange(rise.size), rtol=0, atol=1e-15)
    np.testing.assert_allclose(fall, first + 0.3 * period + period * np.arange(fall.size), rtol=0, atol=1e-15)
    assert rise.size == 5 and fall.size == 4


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    value = np.array([0.0, 0.2, 1.0, 0.0])
    np.testing.assert_allclose(measure.crossings(time, value, 0.6, "rise"), [2.0])
    np.testing.assert_allclose(measure.crossings(time, value, 0.6, "fall"), [3.4])


@pytest.mark.parametrize("edge", ["both", "Rise", "", None])
def test_crossings_reject_unknown_edge(edge):
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.crossings(time, np.sin(6 * time), 0.0, edge)


def test_crossings_reject_mismatched_arrays():
    with pytest.raises(MeasureError):
        measure.crossings(np.linspace(0, 1, 10), np.zeros(9), 0.0, "rise")


# Frequency

@pytest.mark.parametrize("hertz", [400e6, 373e6])
def test_frequency_of_sine_at_uneven_times(hertz):
    time = signals.uneven_time(40e-9, 10e-12)
    value = VDD / 2 + 0.5 * np.sin(2 * np.pi * hertz * time + 0.3)
    assert measure.frequency(time, value, VDD / 2, 10) == pytest.approx(hertz, rel=1e-5)


def test_frequency_uses_last_periods():
    edges = np.concatenate((steady_edges(0.5e-9, 1 / 300e6, 12)[:-1], steady_edges(0.5e-9 + 11 / 300e6, 2.5e-9, 12)))
    time = signals.uneven_time(edges[-1] + 1e-9, 10e-12)
    value = clock(time, edges)
    assert measure.frequency(time, value, VDD / 2, 8) == pytest.approx(400e6, rel=1e-5)
    assert measure.frequency(time, value, VDD / 2, 20) < 360e6


def test_frequency_needs_periods_plus_one_crossings():
    edges = steady_edges(1e-9, 2.5e-9, 8)
    time = signals.uneven_time(edges[-1] + 0.5e-9, 10e-12)
    value = clock(time, edges)
    assert measure.frequency(time, value, VDD / 2, 7) == pytest.approx(400e6, rel=1e-5)
    with pytest.raises(MeasureError, match="rising crossings"):
        measure.frequency(time, value, VDD / 2, 8)


def test_frequency_rejects_flat_signal():
    time = signals.uneven_time(10e-9, 10e-12)
    with pytest.raises(MeasureError):
        measure.frequency(time, np.full_like(time, VDD), VDD / 2, 1)


# Settled frequency

def test_settled_frequency_of_steady_ring_settles_at_first_rise():
    period, first = 2.5e-9, 1.0e-9
    time = signals.uneven_time(50e-9, 5e-12)
    value = pulse(time, period, 0.3, 50e-12, first)
    hertz, settle = measure.settled_frequency(time, value, VDD / 2, 8, 0.002)
    assert hertz == pytest.approx(400e6, rel=1e-6)
    assert settle == pytest.approx(first, abs=1e-13)


def test_settled_frequency_after_start_up():
    # windows at 3.2, 2.9, 2.6 ns, then 2.5025 ns which is 0.1 % off the final 2.5 ns
    periods = np.repeat([3.2e-9, 2.9e-9, 2.6e-9, 2.5025e-9, 2.5e-9, 2.5e-9], 8)
    edges = edges_from_periods(1.0e-9, periods)
    time = signals.uneven_time(edges[-1] + 1e-9, 10e-12)
    value = clock(time, edges)

    settled = measure.settled_window(time, value, VDD / 2, 8, 0.002)

    assert settled.frequency == pytest.approx(400e6, rel=1e-5)
    assert settled.settle_time == pytest.approx(edges[24], abs=2e-12)
    assert settled.start == pytest.approx(edges[32], abs=2e-12)
    assert settled.stop == pytest.approx(edges[40], abs=2e-12)
    assert measure.settled_frequency(time, value, VDD / 2, 8, 0.002) == (settled.frequency, settled.settle_time)


def test_settled_frequency_fails_on_drift_to_the_end():
    # each period 0.06 % longer, so successive windows differ by about 0.5 %
    periods = 2.5e-9 * 1.0006 ** np.arange(60)
    edges = edges_from_periods(1.0e-9, periods)
    time = signals.uneven_time(edges[-1] + 1e-9, 10e-12)
    value = clock(time, edges)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled_frequency(time, value, VDD / 2, 8, 0.002)
    hertz, _ = measure.settled_frequency(time, value, VDD / 2, 8, 0.01)
    assert 300e6 < hertz < 400e6


def test_settled_frequency_needs_two_windows():
    edges = steady_edges(1e-9, 2.5e-9, 16)
    time = signals.uneven_time(edges[-1] + 0.5e-9, 10e-12)
    with pytest.raises(MeasureError, match="two windows"):
        measure.settled_frequency(time, clock(time, edges), VDD / 2, 8, 0.002)


# Swing

def test_swing_pct_from_start_on():
    time = signals.uneven_time(20e-9, 10e-12)
    value = 0.6 + 0.5 * np.clip(1.5 * np.sin(2 * np.pi * 400e6 * time), -1, 1)
    value[time < 5e-9] *= 1.1
    assert measure.swing_pct(time, value, VDD, 5e-9) == pytest.approx(100 / 1.2, rel=1e-9)
    assert measure.swing_pct(time, value, VDD, 0.0) == pytest.approx((1.21 - 0.1) / 1.2 * 100, rel=1e-3)


def test_swing_pct_rejects_start_after_record():
    time = signals.uneven_time(20e-9, 10e-12)
    with pytest.raises(MeasureError):
        measure.swing_pct(time, np.sin(time * 1e9), VDD, 30e-9)


# Steps

@pytest.mark.parametrize(
    "frequencies, expected",
    [
        ([100.0, 103.0, 104.5, 110.0], (1.5, 5.5)),
        ([110.0, 104.5, 103.0, 100.0], (-5.5, -1.5)),
        ([100.0, 104.0, 103.0, 108.0], (-1.0, 5.0)),
        ([108.0, 103.0, 104.0, 100.0], (-5.0, 1.0)),
    ],
)
def test_steps_keep_sign_and_order(frequencies, expected):
    assert measure.steps(frequencies) == pytest.approx(expected)


@pytest.mark.parametrize("frequencies", [[], [400.0], [400.0, math.nan], [400.0, math.inf, 410.0]])
def test_steps_reject_short_or_non_finite(frequencies):
    with pytest.raises(MeasureError):
        measure.steps(frequencies)


# Pushing and gain

@pytest.mark.parametrize(
    "frequency_by_supply",
    [
        {1.08: 395e6, 1.20: 400e6, 1.32: 402e6},
        {1.32: 402e6, 1.20: 400e6, 1.08: 395e6},
        {1.20: 400e6, 1.08: 402e6, 1.32: 395e6},
    ],
)
def test_pushing_pct_ignores_order(frequency_by_supply):
    assert measure.pushing_pct(frequency_by_supply, 1.20) == pytest.approx(1.75)


def test_pushing_pct_divides_by_nominal():
    assert measure.pushing_pct({1.08: 380.0, 1.20: 400.0, 1.32: 420.0}, 1.08) == pytest.approx(40 / 380 * 100)


@pytest.mark.parametrize("frequency_by_supply", [{1.20: 400e6}, {1.08: 395e6, 1.32: 402e6}, {}])
def test_pushing_pct_needs_nominal_and_two_supplies(frequency_by_supply):
    with pytest.raises(MeasureError):
        measure.pushing_pct(frequency_by_supply, 1.20)


def test_gain_keeps_sign():
    assert measure.gain(0.80, 350e6, 0.85, 400e6) == pytest.approx(1e9)
    assert measure.gain(0.80, 400e6, 0.85, 350e6) == pytest.approx(-1e9)


@pytest.mark.parametrize("vhigh", [0.80, 0.75])
def test_gain_rejects_reversed_voltages(vhigh):
    with pytest.raises(MeasureError):
        measure.gain(0.80, 350e6, vhigh, 400e6)


# Average

def test_average_of_ramp_interpolates_ends():
    time = signals.uneven_time(10.0, 0.37)
    assert measure.average(time, 2 * time - 1, 2.3, 7.9) == pytest.approx(2 * 5.1 - 1, rel=1e-12)


def test_average_of_supply_current_over_whole_periods():
    time = signals.uneven_time(30e-9, 10e-12)
    current = -(100e-6 + 40e-6 * np.sin(2 * np.pi * 400e6 * time))
    assert measure.average(time, current, 5e-9, 25e-9) == pytest.approx(-100e-6, rel=1e-4)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (5e-9, 31e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_average_rejects_bad_window(start, stop):
    time = signals.uneven_time(30e-9, 10e-12)
    with pytest.raises(MeasureError):
        measure.average(time, np.ones_like(time), start, stop)


# Settle time

@pytest.mark.parametrize("amplitude", [0.1, -0.1])
def test_settle_time_of_exponential(amplitude):
    start, tau = 20e-9, 10e-9
    time = signals.uneven_time(100e-9, 20e-12)
    value = 0.5 + amplitude * np.exp(-np.maximum(time - start, 0) / tau)
    value[time < start] = 0.0

    # take the band around the value at stop, which still holds a small residue
    residue = math.exp(-(time[-1] - start) / tau)
    expected = start - tau * math.log(2e-3 / abs(amplitude) + residue)

    assert measure.settle_time(time, value, 2e-3, time[-1]) == pytest.approx(expected, abs=1e-12)
    assert expected == pytest.approx(start + tau * math.log(50), rel=3e-3)


def test_settle_time_ignores_samples_after_stop():
    time = signals.uneven_time(100e-9, 20e-12)
    value = np.where(time < 30e-9, 0.0, 0.5)
    value[time > 60e-9] = 1.0
    assert measure.settle_time(time, value, 2e-3, 50e-9) == pytest.approx(30e-9, abs=20e-12)


def test_settle_time_of_flat_line_is_record_start():
    time = signals.uneven_time(10e-9, 20e-12) + 1e-9
    assert measure.settle_time(time, np.full_like(time, 0.5), 2e-3, time[-1]) == time[0]


@pytest.mark.parametrize("stop", [0.0, 11e-9])
def test_settle_time_rejects_stop_outside_record(stop):
    time = signals.uneven_time(10e-9, 20e-12)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.ones_like(time), 2e-3, stop)


def test_period_means_remove_ripple_and_keep_trend():
    time = np.linspace(0, 20e-9, 20001)
    edges = np.arange(0, 20.1e-9, 2.5e-9)
    value = 0.5 + 1e-3 * time / 1e-9 + 4e-3 * np.sin(2 * np.pi * time / 2.5e-9)
    middles, means = measure.period_means(time, value, edges)
    np.testing.assert_allclose(middles, edges[:-1] + 1.25e-9)
    np.testing.assert_allclose(means, 0.5 + 1e-3 * middles / 1e-9, atol=2e-6)


def test_period_means_need_three_edges():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(MeasureError):
        measure.period_means(time, np.ones_like(time), [0.0, 2.5e-9])
