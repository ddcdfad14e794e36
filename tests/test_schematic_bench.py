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


def fake_run(final_hz, runs):
    def run(self, code, level, control, stop, name):
        runs.append((code, level, control, stop))
        return settling_wave(stop, final_hz, excess=0.01, tau=3e-9)
    return run


def test_prints_the_settled_frequency_at_code_32(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, SCHEMATIC)
    runs = []
    monkeypatch.setattr(codes_bench.Points, "run", fake_run(412e6, runs))
    monkeypatch.setattr(schematic_bench.runtime, "report_seconds", lambda folder, report: None)
    assert schematic_bench.main() == 0
    assert runs == [(32, 1.32, 0.85, schematic_bench.FIRST_STOP_NS)]
    value = float(capsys.readouterr().out.strip().removeprefix("freq_mhz = "))
    assert value == pytest.approx(412.0, rel=2e-4)


def test_refuses_an_extracted_core(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, EXTRACTED + SCHEMATIC)
    runs = []
    monkeypatch.setattr(codes_bench.Points, "run", fake_run(412e6, runs))
    assert schematic_bench.main() == 1
    assert runs == []
    assert "extracted core" in capsys.readouterr().err


def test_fails_on_a_point_that_never_settles(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, SCHEMATIC)

    def drifting(self, code, level, control, stop, name):
        return settling_wave(stop, 412e6, excess=0.5, tau=1e-6)

    monkeypatch.setattr(codes_bench.Points, "run", drifting)
    assert schematic_bench.main() == 1
    assert "freq_mhz" not in capsys.readouterr().out


def test_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert schematic_bench.main() == 2
