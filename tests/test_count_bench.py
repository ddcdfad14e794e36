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


# Reference edges and settling before the window

def test_reference_runs_the_window_at_25_mhz_and_the_rest_at_50_mhz():
    edges = count_bench.reference_edges(90.0)
    assert len(edges) == 1 + count_bench.OPENS_AT + count_bench.WINDOW + count_bench.HOLD
    opens = count_bench.OPENS_AT
    assert edges[opens] == 90.0
    assert np.diff(edges[1:opens + 1]) == pytest.approx([20.0] * (opens - 1))
    assert np.diff(edges[opens:opens + count_bench.WINDOW + 1]) == pytest.approx([40.0] * count_bench.WINDOW)
    assert np.diff(edges[-count_bench.HOLD - 1:]) == pytest.approx([20.0] * count_bench.HOLD)

    # one edge samples start low after reset, the rest follow start
    assert edges[0] < count_bench.START < edges[1]
    assert count_bench.run_length(edges) == pytest.approx(edges[-1] + 15.007)


def test_reference_refuses_an_opening_before_start():
    with pytest.raises(ValueError, match="before start"):
        count_bench.reference_edges(85.0)


def test_body_sets_the_reference_and_the_length():
    text = count_bench.body(140.0)
    assert ".param stop=875.007n" in text
    assert "pwl(0n 0 4n 0 4.1n {vdd} 32n {vdd} 32.1n 0 60n 0" in text
    assert "\n+ " in text
    assert "pulse(" not in text


def test_body_needs_one_reference_line():
    with pytest.raises(count_bench.spice.SimulationError, match="VREFCLK"):
        count_bench.body(90.0, "* title\n.param stop=1n\n.end\n")


def settling_record(opens, tau=15e-9, excess=0.05, vco=400e6):
    """A VCO whose frequency decays onto vco, with the bench's reference edges for an opening."""
    stop = count_bench.run_length(count_bench.reference_edges(opens)) * 1e-9
    time = np.arange(0.0, stop, 5e-12)
    cycles = vco * (time + excess * tau * (1 - np.exp(-time / tau)))
    reference = np.zeros_like(time)
    for edge in count_bench.reference_edges(opens):
        reference[(time >= edge * 1e-9) & (time < (edge + 5) * 1e-9)] = SUPPLY
    record = wave(vco=vco, stop=stop)
    record = {name: values[:time.size] for name, values in record.items()}
    record.update({"time": time, "v(clk)": np.where(cycles % 1.0 < 0.5, SUPPLY, 0.0), "v(ref_clk)": reference,
                   "v(start)": np.where(time >= count_bench.START * 1e-9, SUPPLY, 0.0)})
    return record


def test_settled_before_reads_the_windows_ahead_of_the_opening():
    early = count_bench.settled_before(settling_record(90.0, tau=30e-9), SUPPLY)
    late = count_bench.settled_before(settling_record(200.0, tau=30e-9), SUPPLY)
    assert early.stop <= 90e-9
    assert late.stop <= 200e-9
    assert early.change > 0.002
    assert late.change < 0.002


def test_main_opens_later_until_the_ring_has_settled(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header"),
                        ("SIGNOFF_NETLIST", "netlist"), ("SIGNOFF_VDD", str(SUPPLY))):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(count_bench, "compile_counter", lambda folder: None)
    monkeypatch.setattr(count_bench.spice, "deck", lambda body, header, netlist: body)
    openings = []

    def run(text, folder, name):
        opens = float(name.split("_")[1].removesuffix("ns"))
        openings.append(opens)
        record = settling_record(opens, tau=30e-9)
        (tmp_path / "count.txt").write_text("")
        monkeypatch.setattr(count_bench.measure, "read_wave", lambda path: record)

    monkeypatch.setattr(count_bench.spice, "run", run)
    assert count_bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert openings[0] == count_bench.OPENINGS[0]
    assert len(openings) > 1
    assert float(printed["opens_ns"]) == openings[-1]
    assert float(printed["settle_change_pct"]) <= 0.2


def test_main_fails_when_the_latest_opening_is_unsettled(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header"),
                        ("SIGNOFF_NETLIST", "netlist"), ("SIGNOFF_VDD", str(SUPPLY))):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(count_bench, "compile_counter", lambda folder: None)
    monkeypatch.setattr(count_bench.spice, "deck", lambda body, header, netlist: body)

    def run(text, folder, name):
        record = settling_record(float(name.split("_")[1].removesuffix("ns")), tau=300e-9, excess=0.2)
        (tmp_path / "count.txt").write_text("")
        monkeypatch.setattr(count_bench.measure, "read_wave", lambda path: record)

    monkeypatch.setattr(count_bench.spice, "run", run)
    assert count_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "latest opening" in captured.err
