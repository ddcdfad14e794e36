"""Gain and drift budget tests"""

import subprocess

import pytest

from talrin import budget

OUTPUT = """dc ss_1p08V_0C temp=27.0: vi_0p80_ua=11.0, vi_0p85_ua=13.0, vi_0p90_ua=15.5, vi_gm_low_ua_per_v=40, vi_gm_high_ua_per_v=50, dac_0_ua=9.5, dac_63_ua=25.25, dac_unit_ua=0.25, dac_carry_units=0.99
spread ss_1p08V_0C temp=27.0: first=6.7e-09..8.8e-09, last=2.2e-08..2.9e-08, i400_ua=17.128, mhz_per_ua=23.354, slope_mhz_per_ua=12.884, elasticity=0.55167, pushing_fixed_pct=
dc ss_1p08V_0C: vi_0p80_ua=12.0, vi_0p85_ua=14.0, vi_0p90_ua=16.0, vi_gm_low_ua_per_v=40, vi_gm_high_ua_per_v=40, dac_0_ua=9.0, dac_63_ua=24.75, dac_unit_ua=0.25
Not a sign-off. Schematic of talrin_vi, talrin_dac, talrin_divide; runs in /tmp/x/spec
"""


def dc(low, centre, high, dac_0=8.0, unit=0.25):
    return {"vi_0p80_ua": low, "vi_0p85_ua": centre, "vi_0p90_ua": high,
            "vi_gm_low_ua_per_v": (centre - low) / 0.05, "vi_gm_high_ua_per_v": (high - centre) / 0.05,
            "dac_0_ua": dac_0, "dac_63_ua": dac_0 + 63 * unit, "dac_unit_ua": unit}


def spread(i400, slope=20.0):
    return {"i400_ua": i400, "slope_mhz_per_ua": slope, "elasticity": slope / (400 / i400)}


# Parser

def test_parse_keys_each_line_by_bench_corner_and_temperature():
    figures, failures = budget.parse(OUTPUT)
    assert figures[("dc", "ss_1p08V_0C", "temp=27.0")]["vi_0p85_ua"] == "13.0"
    assert figures[("dc", "ss_1p08V_0C", "")]["vi_0p85_ua"] == "14.0"

    # an empty figure is dropped, never read as zero
    assert "pushing_fixed_pct" not in figures[("spread", "ss_1p08V_0C", "temp=27.0")]
    assert failures == {}


def test_pick_reads_the_asked_temperature_only():
    assert budget.pick(OUTPUT, "dc", "ss_1p08V_0C", 27)["vi_0p85_ua"] == 13.0
    assert budget.pick(OUTPUT, "dc", "ss_1p08V_0C", None)["vi_0p85_ua"] == 14.0
    assert budget.pick(OUTPUT, "spread", "ss_1p08V_0C", 27)["i400_ua"] == pytest.approx(17.128)
    with pytest.raises(ValueError, match="no figure line"):
        budget.pick(OUTPUT, "dc", "ss_1p08V_0C", 100)
    with pytest.raises(ValueError, match="no figure line"):
        budget.pick(OUTPUT, "spread", "ss_1p08V_0C", None)


def test_pick_fails_on_a_missing_figure_or_a_failed_bench():
    text = ("dc tt_1p20V_27C: vi_0p80_ua=1, vi_0p85_ua=2, vi_0p90_ua=3, vi_gm_low_ua_per_v=20, "
            "vi_gm_high_ua_per_v=20, dac_0_ua=9, dac_63_ua=\n")
    with pytest.raises(ValueError, match="dac_63_ua, dac_unit_ua"):
        budget.pick(text, "dc", "tt_1p20V_27C", None)
    text = "spread tt_1p20V_27C: the measure last found nothing; see run.log\n"
    with pytest.raises(ValueError, match="measure last found nothing"):
        budget.pick(text, "spread", "tt_1p20V_27C", None)
    with pytest.raises(ValueError):
        budget.pick("Segmentation fault\n", "spread", "tt_1p20V_27C", None)


# Runs

def test_points_use_a_corner_at_its_own_temperature_where_there_is_one():
    chosen = budget.points()
    assert len(chosen) == 4 * len(budget.TEMPERATURES)
    assert chosen[("ss_1p08V", 100)].corner == "ss_1p08V_100C"
    assert chosen[("ss_1p08V", 100)].override is None
    assert chosen[("ss_1p08V", 27)].override == 27
    assert chosen[("tt_1p20V", 27)].override is None
    assert chosen[("ff_1p32V", 100)].name == "ff_1p32V_0C_temp100"
    line = budget.command(chosen[("ff_1p32V", 100)], ["dc"], "folder")
    assert line[-2:] == ["--at", "temp=100"] and line[line.index("-j") + 1] == "1"


def test_a_run_without_figures_fails_the_budget(tmp_path, monkeypatch):
    class Result:
        returncode = 1
        stdout = "dc tt_1p20V_27C temp=0.0: vi_0p80_ua=1\n"
        stderr = "SIGNOFF ERROR: bench spread failed\n"

    calls = []
    monkeypatch.setattr(subprocess, "run", lambda line, **options: calls.append(line) or Result())
    monkeypatch.setattr(budget, "sweep_wide", lambda point, out: pytest.fail("swept a point without figures"))
    assert budget.main([str(tmp_path)]) == 1
    assert len(calls) == len(budget.points())
    assert not (tmp_path / "budget.rst").exists()


def test_an_earlier_spread_is_read_and_never_run_again(tmp_path, monkeypatch):
    earlier = tmp_path / "earlier"
    earlier.mkdir()
    (earlier / "spread_tt_1p20V_27C.log").write_text("spread tt_1p20V_27C: i400_ua=10, slope_mhz_per_ua=25, elasticity=0.62\n")
    calls = []
    monkeypatch.setattr(budget, "run", lambda point, benches, out: calls.append((point.name, benches)))
    chosen, errors = budget.gather(tmp_path / "out", earlier)
    assert ("tt_1p20V_27C", ["dc"]) in calls
    assert ("tt_1p20V_27C_temp0", ["dc", "spread"]) in calls
    assert chosen[("tt_1p20V", 27)].figures["spread"]["i400_ua"] == 10.0

    # an earlier run not yet written is an error, not a rerun
    assert any("spread ff_1p32V_0C" in error for error in errors)


# Gain product

def test_gain_is_slope_times_gm_in_each_half():
    row = budget.gain_row(spread(10.0, slope=25.0), dc(11.0, 13.0, 15.5))
    assert row["gm_low_ua_per_v"] == pytest.approx(40.0)
    assert row["gm_high_ua_per_v"] == pytest.approx(50.0)
    assert row["gm_over_i_low"] == pytest.approx(4.0)
    assert row["gain_low_mhz_per_v"] == pytest.approx(1000.0)
    assert row["gain_high_mhz_per_v"] == pytest.approx(1250.0)

    # the gain is e times 400 MHz times gm/I
    assert row["gain_low_mhz_per_v"] == pytest.approx(row["elasticity"] * 400 * row["gm_over_i_low"])


def test_product_takes_the_extremes_over_corners_and_halves():
    rows = {
        "slow": budget.gain_row(spread(20.0, slope=10.0), dc(10.0, 12.0, 13.5)),
        "fast": budget.gain_row(spread(8.0, slope=40.0), dc(10.0, 11.0, 12.2)),
    }
    summary = budget.product(rows)

    # gains: slow 400 and 300, fast 800 and 960
    assert summary["product"] == pytest.approx(3.2)
    assert summary["highest"] == ("fast", "high")
    assert summary["lowest"] == ("slow", "high")
    assert summary["limit"] == pytest.approx(900 / 385)
    assert summary["halves"] == pytest.approx(40 / 30)
    assert summary["elasticity"] == pytest.approx((40 / 50) / (10 / 20))
    assert summary["gm_over_i"] == pytest.approx((24 / 8) / (30 / 20))


def test_a_spread_of_a_gain_that_is_not_positive_fails():
    with pytest.raises(ValueError):
        budget.ratio([300.0, -5.0])


# Drift after trim

def test_stage_interpolates_and_flags_extrapolation():
    stage = budget.Stage(dc(10.0, 12.0, 14.5))
    assert stage.current(0.825) == pytest.approx(11.0)
    assert stage.voltage(13.25) == (pytest.approx(0.875), False)
    volts, outside = stage.voltage(15.5)
    assert volts == pytest.approx(0.92) and outside
    volts, outside = stage.voltage(9.0)
    assert volts == pytest.approx(0.775) and outside


def test_stage_that_does_not_rise_is_refused():
    with pytest.raises(ValueError):
        budget.Stage(dc(12.0, 12.0, 14.0))


def figures_at(stage=None, ring=None, dac_ratio=1.0):
    stage = stage or {}
    ring = ring or {}
    return {
        temperature: {
            "dc": dc(*stage.get(temperature, (10.0, 12.0, 14.0)), dac_0=8.0 * (dac_ratio if temperature == 100 else 1.0),
                     unit=0.25 * (dac_ratio if temperature == 100 else 1.0)),
            "spread": spread(ring.get(temperature, 15.0)),
        }
        for temperature in budget.TEMPERATURES
    }


def test_trim_sets_the_dac_from_the_ring_and_stage_at_27_c():
    result = budget.drift(figures_at(ring={27: 20.0}))
    assert result["dac_trim_ua"] == pytest.approx(20.0 - 12.0)
    assert result["code"] == pytest.approx(0.0)
    result = budget.drift(figures_at())
    assert result["dac_trim_ua"] == pytest.approx(3.0)
    assert result["temperatures"][100]["volts"] == pytest.approx(0.85)
    assert result["temperatures"][100]["shift_mv"] == pytest.approx(0.0)


def test_each_term_moves_the_lock_point_by_its_current_over_gm():
    # the ring needs 1 uA more at 100 C: 25 mV at 40 uA/V
    here = budget.drift(figures_at(ring={100: 16.0}))["temperatures"][100]
    assert here["shift_mv"] == pytest.approx(25.0)
    assert here["terms_mv"] == pytest.approx({"stage": 0.0, "dac": 0.0, "ring": 25.0})

    # the stage gives 2 uA less at 0 C
    here = budget.drift(figures_at(stage={0: (8.0, 10.0, 12.0)}))["temperatures"][0]
    assert here["shift_mv"] == pytest.approx(50.0)
    assert here["terms_mv"]["stage"] == pytest.approx(50.0)

    # the DAC, trimmed to 8 uA, grows 10 % at 100 C: 0.8 uA, so 20 mV down
    here = budget.drift(figures_at(ring={27: 20.0, 0: 20.0, 100: 20.0}, dac_ratio=1.1))["temperatures"][100]
    assert here["terms_mv"]["dac"] == pytest.approx(-20.0)


def test_terms_add_up_to_the_shift_across_both_halves():
    # needed 16.5 - 2.85 = 13.65 uA, in the upper half at 90 uA/V
    figures = figures_at(stage={100: (9.0, 10.5, 15.0)}, ring={100: 16.5}, dac_ratio=0.95)
    here = budget.drift(figures)["temperatures"][100]
    assert here["volts"] == pytest.approx(0.85 + 3.15 / 90)
    assert sum(here["terms_mv"].values()) == pytest.approx(here["shift_mv"])
    assert here["outside"] is False

    # stage 1.5, DAC 0.15 and ring 1.5 uA, each over 90 uA/V
    assert here["terms_mv"] == pytest.approx({"stage": 1500 / 90, "dac": 150 / 90, "ring": 1500 / 90})

    # above 13.5 uA the upper half's 60 uA/V is carried on, and flagged
    figures = figures_at(stage={100: (9.0, 10.5, 13.5)}, ring={100: 16.5}, dac_ratio=0.95)
    here = budget.drift(figures)["temperatures"][100]
    assert here["volts"] == pytest.approx(0.90 + 0.15 / 60)
    assert sum(here["terms_mv"].values()) == pytest.approx(here["shift_mv"])
    assert here["outside"] is True


def test_hold_is_negative_outside_the_window():
    assert budget.hold_mv(0.85) == pytest.approx(50.0)
    assert budget.hold_mv(0.81) == pytest.approx(10.0)
    assert budget.hold_mv(0.93) == pytest.approx(-30.0)
    assert budget.hold_mv(0.77) == pytest.approx(-30.0)


# Tables

def test_simple_table_aligns_columns_and_fills_empty_cells():
    text = budget.simple_table(["Corner", "value"], [["tt", "1.5"], ["", "22.25"]])
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1] == "======  =====" and lines[1] == "Corner  value"
    assert lines[4] == "..      22.25"


# Wide sweep

DECK = """* run at tt, 1.2 V, 100 C
.temp 100.0
VCTRL vctrl 0 0.85
.control
dc vctrl 0.80 0.90 0.05
echo vi_0p80_ua = $&vi_0p80_ua
.endc
.end
"""


def test_wide_deck_replaces_the_analysis_only():
    deck = budget.wide_deck(DECK)
    assert ".temp 100.0" in deck and "VCTRL vctrl 0 0.85" in deck
    assert "dc vctrl 0.6 1.1 0.005" in deck and "dc vctrl 0.80 0.90" not in deck
    assert deck.count(".control") == 1 and deck.count(".endc") == 1 and deck.rstrip().endswith(".end")
    with pytest.raises(ValueError):
        budget.wide_deck("* no control\n.end\n")


def wide_text(gm=40.0, points=101):
    return "".join(f" {0.60 + 0.005 * step:.4e}  {4.0 + gm * 0.005 * step:.6e} \n" for step in range(points))


def test_wide_sweep_is_read_back_by_interpolation():
    curve = budget.read_wide(wide_text())
    assert curve.voltage(12.0) == pytest.approx(0.80)
    assert curve.voltage(12.1) == pytest.approx(0.8025)
    with pytest.raises(ValueError, match="outside the wide sweep"):
        curve.voltage(30.0)

    # a short sweep or one that does not rise is refused
    with pytest.raises(ValueError, match="100 points"):
        budget.read_wide(wide_text(points=100))
    with pytest.raises(ValueError, match="does not rise"):
        budget.read_wide(wide_text(gm=0.0))


def test_drift_reads_the_wide_sweep_at_the_same_current():
    figures = figures_at(ring={100: 16.0})
    curves = {temperature: budget.Curve([0.6, 1.1], [0.0, 30.0]) for temperature in budget.TEMPERATURES}
    here = budget.drift(figures, curves=curves)["temperatures"][100]

    # 16 - 8 + 5 = 13 uA on a line of 60 uA/V through zero at 0.6 V
    assert here["wide_volts"] == pytest.approx(0.6 + 13.0 / 60)
    assert here["volts"] == pytest.approx(0.875)


# Whole script on synthetic runs

def fake_output(line):
    corner = line[line.index("--corner") + 1]
    temperature = float(line[line.index("--at") + 1].split("=")[1]) if "--at" in line else dict(
        (name, own) for name, group, own in budget.CORNERS)[corner]
    where = corner + (f" temp={temperature}" if "--at" in line else "")
    slow = corner.startswith("ss")
    i400 = (26.0 if slow else 20.0) - 0.02 * temperature
    slope = {"tt": 25.0, "ss": 12.0, "ff_1p08V": 30.0, "ff_1p32V": 32.0}[corner[:8] if corner.startswith("ff") else corner[:2]]
    stage = 12.0 - 0.03 * temperature
    text = (f"dc {where}: vi_0p80_ua={stage - 2}, vi_0p85_ua={stage}, vi_0p90_ua={stage + 2.2}, "
            f"vi_gm_low_ua_per_v=40, vi_gm_high_ua_per_v=44, "
            "dac_0_ua=5, dac_63_ua=20.75, dac_unit_ua=0.25\n")
    if "spread" in line:
        text += f"spread {where}: i400_ua={i400}, slope_mhz_per_ua={slope}, elasticity={slope * i400 / 400}\n"
    return text


def test_main_prints_both_tables_from_synthetic_runs(tmp_path, monkeypatch, capsys):
    class Result:
        returncode = 0
        stderr = ""

        def __init__(self, line):
            self.stdout = fake_output(line)

    def sweep_wide(point, out):
        point.sources["wide"] = (out / "wide" / point.name, out / "wide" / point.name / "run.log")
        return budget.Curve([0.0, 2.0], [-100.0, 100.0])

    monkeypatch.setattr(subprocess, "run", lambda line, **options: Result(line))
    monkeypatch.setattr(budget, "sweep_wide", sweep_wide)
    assert budget.main([str(tmp_path)]) == 0
    text = (tmp_path / "budget.rst").read_text()
    assert text in capsys.readouterr().out

    # gains: ss 12 x 40 = 480 MHz/V at the least, ff_1p32V_0C 32 x 44 = 1408 MHz/V at the most
    assert "gain, every corner and half  2.933" in text
    assert "highest ff_1p32V_0C high" in text and "lowest ss_1p08V_0C low" in text
    assert "half-windows                 1.100" in text

    # trimmed to 19.46 - 11.19 = 8.27 uA of DAC, code 13.1; at 100 C the stage gives 2.19 uA less and the
    # ring takes 1.46 uA less, 0.73 uA over the upper half's 44 uA/V
    row = next(line for line in text.splitlines() if line.startswith("tt_1p20V_27C   13.1") and "  100  " in line)
    assert "0.8666" in row and "+16.6" in row and "+49.8" in row and "-33.2" in row


def test_a_failed_exit_fails_even_with_figures(tmp_path, monkeypatch, capsys):
    class Result:
        returncode = 1
        stderr = "SIGNOFF FAIL\n"

        def __init__(self, line):
            self.stdout = fake_output(line)

    monkeypatch.setattr(subprocess, "run", lambda line, **options: Result(line))
    monkeypatch.setattr(budget, "sweep_wide", lambda point, out: budget.Curve([0.0, 2.0], [-100.0, 100.0]))
    assert budget.main([str(tmp_path)]) == 1
    assert "signoff sim exited 1" in capsys.readouterr().out


def test_worst_drift_names_the_larger_shift_and_its_largest_term():
    results = {"tt": budget.drift(figures_at(stage={100: (8.5, 10.5, 12.5)}, ring={0: 15.2, 100: 14.0}))}
    line, = budget.worst_drift(results)

    # at 100 C: the stage's 1.5 uA down and the ring's 1 uA down, 12.5 mV over 40 uA/V
    assert line.startswith("tt +12.5 mV at 100 C to 0.8625 V, largest term stage +37.5 mV")
