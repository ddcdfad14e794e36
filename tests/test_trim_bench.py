"""Trim bench tests"""

import numpy as np
import pytest

from talrin import measure, trim_bench
from signals import phase, uneven_time

SUPPLY = 1.2


def clock_wave(frequency_at, stop, step=10e-12):
    """Square clock whose instantaneous frequency in Hz follows frequency_at(time), and a supply current."""
    time = uneven_time(stop, step)
    fine = np.linspace(0, stop, 200001)
    cycles = np.concatenate(([0.0], np.cumsum(np.diff(fine) * frequency_at(fine[1:]))))
    edges = np.interp(np.arange(0.25, cycles[-1]), cycles, fine)
    clock = np.where(np.mod(phase(time, edges), 1.0) < 0.5, SUPPLY, 0.0)
    current = np.full(time.shape, -100e-6)
    return time, clock, current


def settling(final, start, constant):
    return lambda time: final * (1 + (start / final - 1) * np.exp(-time / constant))


# Window distance

@pytest.mark.parametrize("control, expected", [
    (0.85, 50.0), (0.83, 30.0), (0.88, 20.0), (0.80, 0.0), (0.90, 0.0), (0.78, -20.0), (0.91, -10.0)])
def test_distance_is_positive_inside_and_negative_outside(control, expected):
    assert trim_bench.window_distance_mv(control) == pytest.approx(expected, abs=1e-9)


# Interpolation

def test_interpolation_inside_a_bracket_is_not_extrapolated():
    control, beyond = trim_bench.interpolate_lock([(0.85, 380.0), (0.90, 420.0)], 400.0)
    assert control == pytest.approx(0.875)
    assert beyond == 0.0


def test_interpolation_takes_the_narrowest_bracket():
    points = [(0.80, 350.0), (0.86, 395.0), (0.87, 405.0), (0.90, 430.0)]
    control, beyond = trim_bench.interpolate_lock(points, 400.0)
    assert control == pytest.approx(0.865)
    assert beyond == 0.0


def test_extrapolation_reports_its_distance():
    control, beyond = trim_bench.interpolate_lock([(0.85, 350.0), (0.90, 395.0)], 400.0)
    assert control == pytest.approx(0.90 + 5 / 900)
    assert beyond == pytest.approx(5 / 900)


def test_interpolation_needs_two_points():
    with pytest.raises(measure.MeasureError):
        trim_bench.interpolate_lock([(0.85, 400.0)], 400.0)


def test_flat_points_cannot_place_the_lock():
    with pytest.raises(measure.MeasureError):
        trim_bench.interpolate_lock([(0.85, 350.0), (0.90, 350.0)], 400.0)


# Lock-point search

def curved(centre_mhz, gain, bend=-2260.0):
    """Frequency against control with the gain falling toward the top of the window, as measured."""
    return lambda control: centre_mhz + gain * (control - 0.85) + bend / 2 * (control - 0.85) ** 2


def exact_lock(law, low=0.5, high=1.2):
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if law(middle) < 400.0 else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("centre_mhz", [351.1, 380.0, 399.9, 400.4, 410.9, 460.0])
def test_search_finds_the_lock_point_in_few_points(centre_mhz):
    law = curved(centre_mhz, 900.0)
    calls = []

    def frequency_at(control):
        calls.append(control)
        return law(control)

    lock = trim_bench.find_lock(frequency_at, 400.0, 950.0)
    assert lock.control == pytest.approx(exact_lock(law), abs=0.3e-3)
    assert lock.beyond <= trim_bench.EXTRAPOLATION_LIMIT
    assert len(calls) <= trim_bench.LOCK_POINTS
    assert len(set(calls)) == len(calls)


def test_search_starts_where_it_is_told():
    calls = []

    def frequency_at(control):
        calls.append(control)
        return curved(350.0, 900.0)(control)

    lock = trim_bench.find_lock(frequency_at, 400.0, 900.0, start=0.9)
    assert calls[0] == 0.9
    assert (0.9, curved(350.0, 900.0)(0.9)) in lock.points


def test_search_fails_when_the_lock_lies_far_beyond_its_points():
    # the frequency barely moves with control, so five points cannot reach 400 MHz
    with pytest.raises(measure.MeasureError, match="beyond the measured points"):
        trim_bench.find_lock(lambda control: 300.0 + 20.0 * control, 400.0, 900.0)


def test_search_refuses_a_falling_frequency():
    with pytest.raises(measure.MeasureError, match="does not rise"):
        trim_bench.find_lock(lambda control: 700.0 - 400.0 * control, 400.0, 900.0)


def test_next_point_steps_off_the_chord_toward_the_far_end():
    # the chord gives 0.8625 V, nearer 0.85 V, so the next point moves toward 0.90 V
    control = trim_bench.next_control([(0.85, 390.0), (0.90, 430.0)], 400.0, 900.0)
    assert control == pytest.approx(0.8625 + trim_bench.LOCK_OFFSET, abs=1e-3)


# Settled points

def test_settled_point_reads_the_settled_frequency_not_the_start():
    time, clock, current = clock_wave(settling(400e6, 420e6, 5e-9), 80e-9)
    frequency, power, settle = trim_bench.settled_point(time, clock, current, SUPPLY)
    assert frequency == pytest.approx(400.0, rel=0.002)
    assert power == pytest.approx(120.0, rel=1e-6)
    assert settle > 15


def test_settled_point_refuses_a_wave_that_is_still_drifting():
    time, clock, current = clock_wave(settling(400e6, 440e6, 60e-9), 70e-9)
    with pytest.raises(measure.MeasureError):
        trim_bench.settled_point(time, clock, current, SUPPLY)


def test_settled_point_refuses_a_short_record():
    time, clock, current = clock_wave(lambda time: np.full(time.shape, 400e6), 40e-9)
    with pytest.raises(measure.MeasureError, match="needed for two windows"):
        trim_bench.settled_point(time, clock, current, SUPPLY)


def test_settled_point_refuses_a_start_up_that_turns_back():
    # the frequency overshoots, dwells near 400 MHz early, then rises again: an early pair of
    # windows agrees, but the record's last two do not
    def frequency_at(time):
        return np.where(time < 45e-9, 400e6, 400e6 + 30e6 * (time - 45e-9) / 35e-9)

    time, clock, current = clock_wave(frequency_at, 80e-9)
    with pytest.raises(measure.MeasureError, match="last two windows"):
        trim_bench.settled_point(time, clock, current, SUPPLY)


def test_first_run_holds_three_windows_at_the_margin():
    for expected in (290.0, 400.0, 640.0):
        length = trim_bench.run_length(expected)
        needed = trim_bench.FIRST_EDGE + 3 * trim_bench.WINDOW_PERIODS / (expected * 1e6)
        assert length >= needed
        assert length >= trim_bench.MIN_LENGTH


class FakeTransient:
    """A continued transient that writes a synthetic wave up to each time it is advanced to."""

    def __init__(self, bench, text, folder, name, limit):
        self.bench = bench
        self.folder = folder
        self.name = name
        self.limit = limit
        self.checks = []
        bench.transients.append(self)

    def advance(self, stop):
        reached = min(stop, self.limit)
        self.checks.append(reached)
        time, clock, current = clock_wave(self.bench.law, reached)
        rows = "\n".join(f"{t:.6e} {c:.6e} {i:.6e}" for t, c, i in zip(time, clock, current))
        (self.folder / f"{self.name}.txt").write_text(f"time v(clk) i(vdd)\n{rows}\n")
        return reached

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        (self.folder / f"{self.name}.log").write_text("Total analysis time (seconds) = 1.5\n")
        return False


class FakeBench(trim_bench.Bench):
    """A bench whose transients follow one frequency law in place of ngspice."""

    def __init__(self, folder, law):
        super().__init__(folder, "header", "netlist", SUPPLY, 27.0)
        self.law = law
        self.transients = []


@pytest.fixture
def fake(monkeypatch, tmp_path):
    def make(law):
        bench = FakeBench(tmp_path, law)
        monkeypatch.setattr(trim_bench.spice, "deck", lambda body, header, netlist: body)
        monkeypatch.setattr(trim_bench.spice, "Transient",
                            lambda text, folder, name, limit: FakeTransient(bench, text, folder, name, limit))
        return bench
    return make


def test_point_runs_on_until_it_settles(fake):
    bench = fake(settling(400e6, 440e6, 12e-9))
    frequency, _ = bench.point(8, 0.85)
    assert frequency == pytest.approx(400.0, rel=0.002)
    assert len(bench.transients) == 1
    checks = bench.transients[0].checks
    assert len(checks) > 1
    assert checks[0] == pytest.approx(max(trim_bench.FIRST_CHECK, trim_bench.FIRST_EDGE + 2 * 8 / (0.85 * 400e6)))
    assert np.diff(checks) == pytest.approx(trim_bench.CHECK_NS * 1e-9)
    assert bench.runs == 1
    assert bench.analysis_seconds == pytest.approx(1.5)


def test_point_first_check_leaves_room_for_two_windows_at_the_margin(fake):
    bench = fake(lambda time: np.full(time.shape, 150e6))
    bench.point(8, 0.85, expected=150.0)
    first = bench.transients[0].checks[0]
    assert first >= trim_bench.FIRST_EDGE + 2 * trim_bench.WINDOW_PERIODS / (0.85 * 150e6)


def test_point_fails_at_its_limit(fake):
    # 2 MHz more every ns: no two windows ever agree
    bench = fake(lambda time: 350e6 + 2e15 * time)
    with pytest.raises(measure.MeasureError, match="not settled"):
        bench.point(8, 0.85)
    transient = bench.transients[0]
    assert transient.checks[-1] == pytest.approx(transient.limit)
    assert transient.limit == pytest.approx(trim_bench.LIMIT_FACTOR * trim_bench.run_length(400.0), abs=1e-9)


def test_point_at_the_corner_temperature_is_one_point(fake):
    bench = fake(settling(400e6, 404e6, 4e-9))
    bench.point(8, 0.85)
    bench.point(8, 0.85, 27)
    bench.point(8, 0.850000001)
    assert len(bench.transients) == 1
    bench.point(8, 0.85, 100)
    assert len(bench.transients) == 2


# Run length of the fitting codes

class Currents:
    def __init__(self, by_code):
        self.by_code = by_code

    def total(self, code, control):
        return self.by_code[code]


def test_fit_hint_follows_the_line_through_the_nearest_codes():
    currents = Currents({0: 10e-6, 21: 14e-6, 42: 18e-6, 63: 22e-6})
    assert trim_bench.fit_hint(currents, {}, 63) is None
    assert trim_bench.fit_hint(currents, {63: 600.0}, 42) == pytest.approx(600.0 * 18 / 22)
    assert trim_bench.fit_hint(currents, {63: 600.0, 42: 540.0, 21: 460.0}, 0) == pytest.approx(380.0)


# Whole bench on a synthetic part

class Part:
    """Frequency against code, control and temperature, with the gain falling over the window."""

    def __init__(self, base_mhz, drift_per_k):
        self.base_mhz = base_mhz
        self.drift_per_k = drift_per_k

    def frequency(self, code, control=0.85, temperature=27.0):
        return (self.base_mhz + 5.0 * code + 900.0 * (control - 0.85) - 1130.0 * (control - 0.85) ** 2
                + self.drift_per_k * (temperature - 27.0))


class PartModel:
    def __init__(self, part, temperature):
        self.part = part
        self.temperature = temperature
        self.currents = type("Currents", (), {"supply": [50e-6] * 64, "total": lambda self, code, control: 10e-6})()
        self.ring = type("Ring", (), {"slope": lambda self, current: 2e13})()

    def frequency(self, code, control=0.85):
        return self.part.frequency(code, control, self.temperature)


def run_bench(monkeypatch, tmp_path, capsys, part, corner_temperature):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header"), ("SIGNOFF_NETLIST", "netlist"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", str(corner_temperature))):
        monkeypatch.setenv(name, value)

    def point(self, code, control, temperature=None, expected=None):
        temperature = self.temperature if temperature is None else float(temperature)
        return part.frequency(code, control, temperature), 150.0

    def vco(self, temperature=None):
        return PartModel(part, self.temperature if temperature is None else float(temperature)), 0.1

    monkeypatch.setattr(trim_bench.Bench, "point", point)
    monkeypatch.setattr(trim_bench.Bench, "vco", vco)
    monkeypatch.setattr(trim_bench.phase_noise, "noise_run", lambda *args: {"vbn": (1e-12, {}), "vbp": (1e-12, {})})
    monkeypatch.setattr(trim_bench.phase_noise, "estimate", lambda *args: (-80.0, -80.5, -95.0))
    status = trim_bench.main()
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}, printed.err


def test_bench_holds_the_lock_point_of_the_part_trimmed_at_27c(monkeypatch, tmp_path, capsys):
    part = Part(360.0, -0.6)
    status, figures, _ = run_bench(monkeypatch, tmp_path, capsys, part, 100.0)
    assert status == 0
    code = int(figures["code_27c"])
    assert abs(part.frequency(code) - 400.0) <= 2.5
    for end, name in ((0.0, "vctrl_400_0c_v"), (100.0, "vctrl_400_100c_v")):
        exact = exact_lock(lambda control: part.frequency(code, control, end))
        assert figures[name] == pytest.approx(exact, abs=0.3e-3)
    expected = min(trim_bench.window_distance_mv(figures[name]) for name in ("vctrl_400_0c_v", "vctrl_400_100c_v"))
    assert figures["trim_hold_mv"] == pytest.approx(expected, abs=0.1)
    assert figures["trim_hold_mv"] < 0
    assert figures["drift_mhz_per_k"] == pytest.approx(-0.6)


def test_bench_leaves_trim_hold_out_when_27c_cannot_be_trimmed(monkeypatch, tmp_path, capsys):
    # code 0 runs above 400 MHz at 27 C, while the corner itself, at 100 C, trims
    part = Part(410.0, -0.8)
    status, figures, progress = run_bench(monkeypatch, tmp_path, capsys, part, 100.0)
    assert status == 0
    assert "trim_hold not measured: the procedure fails at 27 C" in progress
    assert "code" in figures and "kvco_low_mhz_per_v" in figures
    assert "trim_hold_mv" not in figures
    assert "code_27c" not in figures


class StalledPart(Part):
    """A part whose frequency stops rising below 400 MHz when hot."""

    def frequency(self, code, control=0.85, temperature=27.0):
        value = super().frequency(code, control, temperature)
        return min(value, 300.0 + 10.0 * control) if temperature >= 100 else value


def test_bench_leaves_trim_hold_out_when_no_lock_point_exists(monkeypatch, tmp_path, capsys):
    status, figures, progress = run_bench(monkeypatch, tmp_path, capsys, StalledPart(360.0, -0.6), 0.0)
    assert status == 0
    assert "trim_hold not measured: no lock point at 100 C" in progress
    assert "kvco_high_mhz_per_v" in figures
    assert "trim_hold_mv" not in figures
    assert "vctrl_400_100c_v" not in figures
