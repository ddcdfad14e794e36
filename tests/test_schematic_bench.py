"""Schematic bench tests"""

import pytest

from signals import settling_wave
from talrin import codes_bench, schematic_bench

SCHEMATIC = ".subckt talrin_vi vdd vss vctrl iref isum\n.ends\n.subckt talrin_stage vdd vss vbn vbp in out\n.ends\n"
EXTRACTED = ".subckt talrin_core vdd vss vctrl iref trim0 trim1 trim2 trim3 trim4 trim5 ring_out\n.ends\n"


def environment(monkeypatch, folder, text):
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", "header")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")


class FakeRun:
    """A continued transient that returns a synthetic record up to each time it is advanced to."""

    def __init__(self, final_hz, runs, point):
        self.final_hz = final_hz
        self.runs = runs
        self.point = point

    def advance(self, stop_ns):
        self.runs.append((*self.point, stop_ns))
        return stop_ns, settling_wave(stop_ns, self.final_hz, excess=0.01, tau=3e-9)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        return False


def fake_run(final_hz, runs):
    def start(self, code, level, control, name):
        return FakeRun(final_hz, runs, (code, level, control))
    return start


def test_prints_the_settled_frequency_at_code_32(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, SCHEMATIC)
    runs = []
    monkeypatch.setattr(codes_bench.Points, "start", fake_run(412e6, runs))
    monkeypatch.setattr(schematic_bench.runtime, "report_seconds", lambda folder, report: None)
    assert schematic_bench.main() == 0
    # the first check holds too few edges for two windows at 412 MHz, the second settles
    assert runs[0] == (32, 1.32, 0.85, codes_bench.FIRST_CHECK_NS)
    assert len(runs) == 2
    value = float(capsys.readouterr().out.strip().removeprefix("freq_mhz = "))
    assert value == pytest.approx(412.0, rel=2e-4)


def test_refuses_an_extracted_core(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, EXTRACTED + SCHEMATIC)
    runs = []
    monkeypatch.setattr(codes_bench.Points, "start", fake_run(412e6, runs))
    assert schematic_bench.main() == 1
    assert runs == []
    assert "extracted core" in capsys.readouterr().err


def test_fails_on_a_point_that_never_settles(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, SCHEMATIC)

    class Drifting(FakeRun):
        def advance(self, stop_ns):
            return stop_ns, settling_wave(stop_ns, 412e6, excess=0.5, tau=1e-6)

    monkeypatch.setattr(codes_bench.Points, "start", lambda self, code, level, control, name:
                        Drifting(412e6, [], (code, level, control)))
    assert schematic_bench.main() == 1
    assert "freq_mhz" not in capsys.readouterr().out


def test_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert schematic_bench.main() == 2
