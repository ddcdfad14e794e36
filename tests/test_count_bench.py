"""Count window measurement tests"""

import numpy as np
import pytest

from talrin import count_bench, measure

SUPPLY = 1.2


def square(time, frequency, delay=0.0):
    return np.where(((time - delay) * frequency) % 1.0 < 0.5, SUPPLY, 0.0) * (time >= delay)


def wave(vco=400e6, count=128, done=True, start_rises=(15e-9,), stop=1.04e-6):
    time = np.arange(0.0, stop, 5e-12)
    start = np.zeros_like(time)
    for rise in start_rises:
        start[time >= rise] = SUPPLY
        if len(start_rises) > 1:
            start[time >= rise + 5e-9] = 0.0
    result = {"time": time, "v(clk)": square(time, vco), "v(ref_clk)": square(time, 25e6, 10e-9),
              "v(start)": start, "v(done)": np.full_like(time, SUPPLY if done else 0.0)}
    for bit in range(9):
        result[f"v(c{bit})"] = np.full_like(time, SUPPLY if count >> bit & 1 else 0.0)
    return result


@pytest.mark.parametrize("count", [128, 321, 0, 511])
def test_reading_decodes_the_bits(count):
    assert count_bench.reading(wave(count=count), SUPPLY) == count


def test_reading_needs_done():
    with pytest.raises(measure.MeasureError, match="done"):
        count_bench.reading(wave(done=False), SUPPLY)


def test_reading_refuses_a_bit_between_levels():
    record = wave()
    record["v(c3)"][-1] = 0.6
    with pytest.raises(measure.MeasureError, match="c3"):
        count_bench.reading(record, SUPPLY)


@pytest.mark.parametrize("vco", [400e6, 523.7e6, 291.3e6])
def test_true_count_is_half_the_vco_over_16_reference_periods(vco):
    expected, frequency = count_bench.true_count(wave(vco=vco), SUPPLY)
    assert frequency == pytest.approx(vco, rel=1e-4)
    assert expected == pytest.approx(vco / 2 * 640e-9, rel=1e-4)


def test_true_count_needs_one_start_and_enough_reference_edges():
    with pytest.raises(measure.MeasureError, match="start rose 2"):
        count_bench.true_count(wave(start_rises=(15e-9, 30e-9)), SUPPLY)
    with pytest.raises(measure.MeasureError, match="reference edges"):
        count_bench.true_count(wave(stop=600e-9), SUPPLY)


def test_body_drops_title_include_and_end():
    text = count_bench.body()
    assert ".include" not in text
    assert ".end\n" not in text.replace(".endc", "")
    assert "d_cosim" in text


def test_main_fails_without_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert count_bench.main() == 2
    assert "count: SIGNOFF_DIR" in capsys.readouterr().err
