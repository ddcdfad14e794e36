"""Carries bench tests"""

import numpy as np
import pytest

from talrin import carries_bench, codes_bench, measure, model, post

TRUTH = model.RingCurve(f_max=1150.0, offset=-0.2e-6, knee=19.7e-6)


SCHEMATIC = ".subckt talrin_vi a b\n.ends\n.subckt talrin_stage a b\n.ends\n"
EXTRACTED = ".subckt talrin_core a b\n.ends\n"


def environment(monkeypatch, folder, cells=SCHEMATIC):
    (folder / "netlist.spice").write_text(cells)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", "header")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


def test_main_refuses_an_extracted_core(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, EXTRACTED + SCHEMATIC)
    assert carries_bench.main() == 1
    assert "extracted core" in capsys.readouterr().err


def dac_currents(short_units=0.0, unit=0.19e-6):
    """DAC current of every code; bit 3 may carry fewer units than its eight."""
    weights = [1, 2, 4, 8 - short_units, 16, 32]
    return np.array([8e-6 + unit * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
                     for code in range(model.CODES)])


def block_currents(dac, calls):
    def run(folder, header, netlist, supply, codes, controls):
        calls.append((list(codes), list(controls)))
        kept = np.full(model.CODES, np.nan)
        kept[list(codes)] = dac[list(codes)]
        # the divider takes 1 uA of the summed current at every code that was run
        summed = np.unique(dac[list(codes)] + 5e-6)
        return model.Currents(dac=kept, supply=np.full(model.CODES, 4e-5), control=np.array(controls, float),
                              vi=np.full(len(controls), 5e-6), summed=summed, master=summed - 1e-6)
    return run


def run_main(monkeypatch, tmp_path, capsys, dac, transistors=None):
    environment(monkeypatch, tmp_path)
    calls, starts = [], {}
    monkeypatch.setattr(model, "block_currents", block_currents(dac, calls))

    def frequency(self, code, level=None, control=model.CENTRE, start=None):
        starts[code] = start
        if transistors is not None:
            return transistors(code)
        return float(TRUTH(dac[code] + 5e-6 - 1e-6))

    monkeypatch.setattr(codes_bench.Points, "frequency", frequency)
    status = carries_bench.main()
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}, captured.err, calls, starts


def test_main_takes_the_steps_through_the_fitted_curve(monkeypatch, tmp_path, capsys):
    dac = dac_currents()
    status, printed, _, calls, starts = run_main(monkeypatch, tmp_path, capsys, dac)
    assert status == 0

    # an exact fit of the true law gives the true steps
    for low, high in post.CARRIES:
        expected = TRUTH(dac[high] + 4e-6) - TRUTH(dac[low] + 4e-6)
        assert printed[f"carry_{high:02d}_step_mhz"] == pytest.approx(expected, rel=1e-5)
    steps = [printed[f"carry_{high:02d}_step_mhz"] for _, high in post.CARRIES]
    assert printed["carry_min_step_mhz"] == min(steps)
    assert printed["carry_max_step_mhz"] == max(steps)
    assert printed["fit_residual_pct"] < carries_bench.EXACT_PCT

    # DC at the carry and fit codes only, at the centre control voltage
    assert calls == [([7, 8, 15, 16, 28, 31, 32, 47, 48], [model.CENTRE])]
    # the fitting codes, fastest first, each judged from the first check on
    assert list(starts) == [48, 28, 7]
    assert set(starts.values()) == {None}
    assert (tmp_path / "carries_record.txt").is_file()


def test_main_finds_a_falling_carry_from_the_dac_currents(monkeypatch, tmp_path, capsys):
    status, printed, _, _, _ = run_main(monkeypatch, tmp_path, capsys, dac_currents(short_units=4))
    assert status == 0
    assert printed["carry_08_step_mhz"] < 0
    assert printed["carry_min_step_mhz"] == printed["carry_08_step_mhz"]
    assert printed["carry_08_step_ua"] == pytest.approx(-3 * 0.19, rel=1e-6)


def test_main_fails_on_an_unsettled_point(monkeypatch, tmp_path, capsys):
    def unsettled(code):
        raise measure.MeasureError(f"code {code}: not settled")

    status, printed, error, _, _ = run_main(monkeypatch, tmp_path, capsys, dac_currents(), unsettled)
    assert status == 1
    assert printed == {}
    assert "not settled" in error


def test_main_fails_on_points_that_no_ring_law_holds(monkeypatch, tmp_path, capsys):
    # the middle point far under the chord bends the law the wrong way
    def bent(code):
        return {48: 548.0, 28: 380.0, 7: 370.0}[code]

    status, printed, error, _, _ = run_main(monkeypatch, tmp_path, capsys, dac_currents(), bent)
    assert status == 1
    assert printed == {}
    assert "misses a fitted point" in error


def test_main_fails_without_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert carries_bench.main() == 2
