"""Supply pushing command tests"""

import numpy as np
import pytest

from talrin import codes_bench, measure, model, post, supply_bench

# about 296 MHz at code 0 and 5 MHz a code at 1.20 V, so 400 MHz lies near code 21
DAC_STEP = 0.25e-6
RING = model.RingCurve(f_max=2e4, offset=0.0, knee=1e-3)


def currents():
    dac = 15e-6 + DAC_STEP * np.arange(64)
    return model.Currents(dac=dac, supply=np.full(64, 40e-6), control=np.array([0.8, 0.9]), vi=np.array([0.0, 0.0]),
                          summed=np.array([1e-6, 1e-3]), master=np.array([1e-6, 1e-3]))


def environment(monkeypatch, folder, supply="1.2"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", "header")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist")
    monkeypatch.setenv("SIGNOFF_VDD", supply)
    monkeypatch.setattr(model, "block_currents", lambda *arguments: currents())


def transistors(pushing_by_code, asked):
    """Points on the ring curve, scaled with supply by a share that each code may set."""

    def frequency(self, code, level=None, control=model.CENTRE):
        level = self.supply if level is None else level
        asked.append((code, round(level, 2)))
        share = pushing_by_code.get(code, 0.05)
        return float(RING(currents().total(code, control))) * (1 + share * (level - 1.20) / 0.24)

    return frequency


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_supply_runs_three_codes_at_three_supplies(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)
    asked = []
    monkeypatch.setattr(codes_bench.Points, "frequency", transistors({}, asked))
    assert supply_bench.main() == 0
    figures = printed(capsys.readouterr().out)

    # the fit codes at the corner's supply first, then each supply from the highest code down
    fit = [(code, 1.2) for code in sorted(model.FIT_CODES, reverse=True)]
    assert asked[:4] == fit
    picked = int(figures["picked_code"])
    assert picked in (21, 22)
    expected = [(code, level) for level in post.SUPPLIES for code in sorted({0, picked, 63}, reverse=True)]
    assert asked[4:] == expected

    # 5 % of the 1.20 V frequency at every code
    for label in ("code0", "picked", "code63"):
        assert figures[f"pushing_{label}_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures["pushing_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures["f_code0_1p20_mhz"] == pytest.approx(float(RING(15e-6)), rel=1e-5)


def test_supply_prints_the_worst_code(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, supply="1.08")
    asked = []
    monkeypatch.setattr(codes_bench.Points, "frequency", transistors({0: 0.12, 63: 0.30}, asked))
    assert supply_bench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["pushing_code0_pct"] == pytest.approx(12.0, rel=1e-6)
    assert figures["pushing_code63_pct"] == pytest.approx(30.0, rel=1e-6)
    assert figures["pushing_pct"] == pytest.approx(30.0, rel=1e-6)

    # the model was fitted at the corner's own supply
    assert asked[:4] == [(code, 1.08) for code in sorted(model.FIT_CODES, reverse=True)]


def test_supply_fails_when_the_procedure_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)

    # every code far above 400 MHz, so codes 0 and 63 do not bracket the target
    def fast(self, code, level=None, control=model.CENTRE):
        return 900.0 + code

    monkeypatch.setattr(codes_bench.Points, "frequency", fast)
    assert supply_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "bracket" in captured.err


def test_supply_fails_on_an_unsettled_point(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)
    asked = []
    settled = transistors({}, asked)

    def unsettled_at_132(self, code, level=None, control=model.CENTRE):
        if level == 1.32:
            raise measure.MeasureError(f"code {code} at 1.32 V: not settled")
        return settled(self, code, level, control)

    monkeypatch.setattr(codes_bench.Points, "frequency", unsettled_at_132)
    assert supply_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not settled" in captured.err


def test_supply_fails_without_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert supply_bench.main() == 2
