"""Code sweep command tests"""

import math
import re

import numpy as np
import pytest

from signals import settling_wave
from talrin import codes_bench, measure, model, post, spice

DECK = """* Talrin frequency at one code, supply and control voltage
.param code=0 level=1.2 control=0.85 stop=60n
.csparam stop={stop}
.include $ROOT/benches/fixture.spice
VDD vdd 0 {level}
.ic v(xdut.xcore.xring_n1)=0
.control
tran 20p $&stop
.endc
.end
"""


class FakeRun:
    """A continued transient that returns a synthetic record up to each time it is advanced to."""

    def __init__(self, points, code, level, final):
        self.points = points
        self.code = code
        self.level = level
        self.final = final

    def advance(self, stop_ns):
        reached = min(stop_ns, codes_bench.LIMIT_NS)
        self.points.runs.append((self.code, self.level, reached))
        return reached, settling_wave(reached, self.final, **self.points.settling)

    def __enter__(self):
        self.points.transients += 1
        return self

    def __exit__(self, kind, value, trace):
        return False


class FakeRuns(codes_bench.Points):
    """Points whose transients return synthetic records in place of ngspice; runs lists each check."""

    def __init__(self, final_hz=400e6, **settling):
        super().__init__("/nowhere", "header", "netlist", 1.2, report=self.note)
        self.final_hz = final_hz
        self.settling = settling
        self.runs = []
        self.transients = 0
        self.notes = []

    def note(self, text):
        self.notes.append(text)

    def start(self, code, level, control, name):
        final = self.final_hz(code) if callable(self.final_hz) else self.final_hz
        return FakeRun(self, code, level, final)


# Deck body

def test_body_sets_the_point():
    text = codes_bench.body(45, 1.32, 0.8, 110, DECK)
    assert ".param code=45 level=1.32 control=0.8 stop=110.007n" in text
    assert "code=0 " not in text


@pytest.mark.parametrize("stop", [codes_bench.LIMIT_NS, 50, 70, 100, 140, 200])
def test_body_ends_every_run_off_the_20_ps_grid(stop):
    text = codes_bench.body(0, 1.08, 0.85, stop, DECK)
    stop_ns = float(re.search(r"stop=(\S+)n", text)[1])
    steps = stop_ns / 0.02
    assert abs(steps - round(steps)) > 0.1
    assert stop < stop_ns < stop + 0.02


def test_body_drops_title_include_and_end():
    text = codes_bench.body(0, 1.2, 0.85, 50, DECK)
    assert "Talrin frequency" not in text
    assert ".include" not in text
    assert ".end\n" not in text.replace(".endc", "")
    assert "VDD vdd 0 {level}" in text


def test_body_refuses_a_deck_without_its_point_line():
    with pytest.raises(spice.SimulationError, match="code=N level=V"):
        codes_bench.body(0, 1.2, 0.85, 50, DECK.replace(".param code=0 level=1.2 control=0.85 stop=60n\n", ""))


def test_body_refuses_a_deck_with_two_point_lines():
    with pytest.raises(spice.SimulationError, match="needs one"):
        codes_bench.body(0, 1.2, 0.85, 50, DECK.replace(".csparam", ".param code=1 level=1 control=1 stop=1n\n.csparam"))


def test_body_refuses_a_deck_without_its_kick():
    with pytest.raises(spice.SimulationError, match="xring_n1"):
        codes_bench.body(0, 1.2, 0.85, 50, DECK.replace(".ic v(xdut.xcore.xring_n1)=0\n", ""))


def test_body_kicks_the_node_of_the_view():
    assert ".ic v(xdut.xcore.xring_n1)=0" in codes_bench.body(0, 1.2, 0.85, 50, DECK).splitlines()
    text = codes_bench.body(0, 1.2, 0.85, 50, DECK, view="schematic")
    assert ".ic v(xdut.xcore.xring.n1)=0" in text.splitlines()
    assert "xring_n1" not in text


def test_view_follows_the_netlist(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt talrin_core vdd vss\n.ends\n.subckt talrin_buffer vdd vss in out\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt talrin_vi vdd vss vctrl iref isum\n.ends\n* talrin_core comes later\n")
    assert codes_bench.view(extracted) == "extracted"
    assert codes_bench.view(schematic) == "schematic"


def test_committed_deck_drives_every_bit_of_every_code():
    text = codes_bench.body(0, 1.2, 0.85, 50)
    sources = dict(re.findall(r"^VT(\d) trim\d_source 0 \{(.+)\}$", text, re.MULTILINE))
    assert sorted(sources) == [str(bit) for bit in range(6)]

    # evaluate each pin's expression as ngspice does, with floor
    for code in range(post.CODE_COUNT):
        for bit, expression in sources.items():
            level = eval(expression, {"floor": math.floor, "level": 1.2, "code": code})
            assert level == pytest.approx(1.2 * (code >> int(bit) & 1)), (code, bit)


def test_committed_deck_sets_the_flop_supply_and_writes_the_clock():
    text = codes_bench.body(0, 1.32, 0.85, 50)
    assert "alter vflop dc = $&level" in text
    assert "tran 20p $&stop" in text
    assert "wrdata clock.txt v(clk)" in text


# Settled points

def test_point_takes_the_last_window_once_settled():
    points = FakeRuns(final_hz=400e6, excess=0.01, tau=3e-9)
    frequency = points.frequency(63)
    assert points.transients == 1
    assert points.runs[0] == (63, 1.2, codes_bench.FIRST_CHECK_NS)
    # the last window, 8 periods of 2.5 ns ending near the check, lies within a few ppm of the final frequency
    assert frequency == pytest.approx(400.0, rel=2e-4)


def test_point_runs_on_until_its_windows_agree():
    points = FakeRuns(final_hz=330e6, excess=0.06, tau=18e-9)
    frequency = points.frequency(0)
    stops = [stop for _, _, stop in points.runs]
    assert points.transients == 1
    assert len(stops) > 1
    assert stops == sorted(set(stops))
    assert set(np.diff(stops)[1:]) == {codes_bench.CHECK_NS}
    assert frequency == pytest.approx(330.0, rel=2e-3)
    assert "checks" in points.notes[-1]


def test_point_that_never_settles_fails_at_its_limit():
    points = FakeRuns(final_hz=330e6, excess=0.5, tau=1e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        points.frequency(0)
    assert points.runs[-1][2] == codes_bench.LIMIT_NS
    assert points.transients == 1


def test_point_with_too_few_edges_skips_to_a_time_that_holds_its_windows():
    # 150 MHz, starting 6 % high, gives 4 rising edges in 30 ns, 6.52 ns apart; two windows of 8 such
    # periods a tenth over end at 117.8 ns, so the next check comes at 120 ns; the start-up's excess
    # then takes four more checks, CHECK_NS apart, to fall inside the tolerance
    points = FakeRuns(final_hz=150e6)
    frequency = points.frequency(0)
    assert [stop for _, _, stop in points.runs] == [codes_bench.FIRST_CHECK_NS, 120, 125, 130, 135, 140]
    assert frequency == pytest.approx(150.0, rel=1e-3)


def test_point_without_edges_fails_at_its_limit():
    points = FakeRuns(final_hz=1e6)
    with pytest.raises(measure.MeasureError, match="rising crossings"):
        points.frequency(0)
    assert points.runs[-1][2] == codes_bench.LIMIT_NS


def test_point_given_a_start_checks_first_there():
    points = FakeRuns(excess=0.01, tau=3e-9)
    points.frequency(7, start=65)
    assert points.runs[0][2] == 65
    points.frequency(9, start=10_000)
    assert points.runs[-1][2] == codes_bench.LIMIT_NS


def test_point_is_run_once():
    points = FakeRuns(excess=0.01, tau=3e-9)
    assert points.frequency(5) == points.frequency(5, level=1.2)
    assert points.transients == 1


# Record and command

class Linear:
    """Model stand-in: 300 MHz at code 0, 4 MHz a code."""

    def __init__(self):
        self.currents = model.Currents(dac=np.linspace(5e-6, 20e-6, 64), supply=np.zeros(64),
                                       control=np.array([0.8, 0.9]), vi=np.array([1e-6, 1e-6]),
                                       summed=np.array([1e-6, 1e-3]), master=np.array([1e-6, 1e-3]))

    def frequency(self, code):
        return 300.0 + 4 * code

    def record(self):
        return [self.frequency(code) for code in range(64)]


def test_record_lists_every_code_and_marks_the_transistor_codes(tmp_path):
    codes_bench.write_record(tmp_path / "record.txt", Linear(), {0: 301.5, 63: 550.25})
    lines = (tmp_path / "record.txt").read_text().splitlines()
    assert lines[0] == "code current_ua model_mhz transistors_mhz"
    assert len(lines) == 65
    assert lines[1].split() == ["0", "6.00000", "300.0000", "301.5000"]
    assert lines[2].split()[3] == "-"
    assert lines[64].split() == ["63", "21.00000", "552.0000", "550.2500"]


def test_main_fails_without_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert codes_bench.main() == 2


def environment(monkeypatch, folder, supply="1.2"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", "header")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist")
    monkeypatch.setenv("SIGNOFF_VDD", supply)


def block_currents(dac_step=0.25e-6):
    dac = 8e-6 + dac_step * np.arange(64)
    return model.Currents(dac=dac, supply=np.full(64, 40e-6), control=np.array([0.8, 0.9]), vi=np.array([4e-6, 6e-6]),
                          summed=np.array([1e-6, 1e-3]), master=np.array([0.9e-6, 0.9e-3]))


TRUTH = model.RingCurve(f_max=1200.0, offset=1e-6, knee=25e-6)


def test_main_prints_the_worse_figure_of_model_and_transistors(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)
    currents = block_currents()
    monkeypatch.setattr(model, "block_currents", lambda *arguments: currents)

    # transistors on the true curve, but code 1 slower than code 0
    def transistors(self, code, level=None, control=model.CENTRE):
        frequency = float(TRUTH(currents.total(code, control)))
        return frequency - 6.0 if code == 1 else frequency

    monkeypatch.setattr(codes_bench.Points, "frequency", transistors)
    assert codes_bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed)[:4] == ["f_min_mhz", "f_max_mhz", "min_step_mhz", "max_step_mhz"]

    # the falling code 1 sets the least step from the transistors; the model keeps rising
    assert float(printed["transistors_min_step_mhz"]) < 0
    assert float(printed["model_min_step_mhz"]) > 0
    assert float(printed["min_step_mhz"]) == float(printed["transistors_min_step_mhz"])
    assert float(printed["max_step_mhz"]) == max(float(printed["model_max_step_mhz"]),
                                                 float(printed["transistors_max_step_mhz"]))
    assert (tmp_path / "codes_record.txt").is_file()


def test_main_fails_on_an_unsettled_point(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)
    monkeypatch.setattr(model, "block_currents", lambda *arguments: block_currents())

    def unsettled(self, code, level=None, control=model.CENTRE):
        raise measure.MeasureError(f"code {code}: not settled")

    monkeypatch.setattr(codes_bench.Points, "frequency", unsettled)
    assert codes_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not settled" in captured.err


class StalledRuns(FakeRuns):
    """Transients that stop with an ngspice error at their first check."""

    def start(self, code, level, control, name):
        points = self

        class Stalled(FakeRun):
            def advance(self, stop_ns):
                points.runs.append((code, level, stop_ns))
                raise spice.SimulationError(f"{name}.sp: ngspice failed: doAnalyses: TRAN:  Timestep too small")

        return Stalled(self, code, level, 400e6)


def test_point_stopped_by_ngspice_fails_at_once():
    points = StalledRuns(excess=0.01, tau=3e-9)
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        points.frequency(63)
    assert len(points.runs) == 1
