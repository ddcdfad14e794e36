"""Datasheet plot script tests"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from talrin.measure import MeasureError

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots.py"
VDD = 1.2
STEP = 10e-12


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules["plots"] = module
    spec.loader.exec_module(module)
    return module


plots = load_plots()


# Synthetic records

def write_clock(path, megahertz, vdd=VDD, periods=12, current=False):
    # clipped sine on the rails, starting at a different frequency so that the skip matters
    hertz = megahertz * 1e6
    time = np.arange(0, 3e-9 + periods / hertz, STEP)
    angle = np.where(time < 3e-9, 2 * np.pi * 1.7 * hertz * time,
                     2 * np.pi * (1.7 * hertz * 3e-9 + hertz * (time - 3e-9))) + 0.3
    columns = {"time": time, "v(clk)": vdd / 2 + vdd / 2 * np.clip(1.5 * np.sin(angle), -1, 1)}
    if current:
        columns["i(vdd)"] = np.full(time.size, -120e-6)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt=" %.10e", header=" ".join(columns), comments=" ")


def code_megahertz(code, offset=0.0):
    return 300.0 + 2.5 * code + 0.01 * code ** 2 + offset


def control_megahertz(control, offset=0.0):
    return 400.0 + 900.0 * (control - 0.85) + offset


def write_codes(folder, offset=0.0, transistors=(0, 1, 2, 3, 7, 8, 15, 16, 31, 32, 47, 48, 60, 61, 62, 63)):
    folder.mkdir(parents=True)
    lines = ["code current_ua model_mhz transistors_mhz"]
    for code in range(64):
        measured = f"{code_megahertz(code, offset) + 0.2:.4f}" if code in transistors else "-"
        lines.append(f"{code} {8 + 0.2 * code:.5f} {code_megahertz(code, offset):.4f} {measured}")
    (folder / "codes_record.txt").write_text("\n".join(lines) + "\n")


def write_trim(folder, code, vdd=VDD, offset=0.0):
    folder.mkdir(parents=True)
    log = [f"trim: code {code:2d}, control 0.85 V: 400.00 MHz, 150.0 uW", f"code = {code}", "f_picked_mhz = 400.000"]
    (folder / "command.log").write_text("\n".join(log) + "\n")
    for control in plots.trim_bench.SWEEP:
        write_clock(folder / f"code{code:02d}_{round(control * 1000)}mv.txt", control_megahertz(control, offset), vdd,
                    periods=30, current=True)


def write_run(run, corners):
    for number, (corner, vdd) in enumerate(corners.items()):
        write_codes(run / "spec" / "codes" / corner, offset=10.0 * number)
        write_trim(run / "spec" / "trim" / corner, 8 + number, vdd, offset=2.0 * number)


# Code sweep

def test_code_frequencies_known(tmp_path):
    write_codes(tmp_path / "codes")
    record = plots.code_frequencies(tmp_path / "codes")
    assert record.model == pytest.approx([code_megahertz(code) for code in range(64)], abs=1e-4)
    assert sorted(record.transistors) == [0, 1, 2, 3, 7, 8, 15, 16, 31, 32, 47, 48, 60, 61, 62, 63]
    assert record.transistors[8] == pytest.approx(code_megahertz(8) + 0.2, abs=1e-4)


def test_code_frequencies_missing_code(tmp_path):
    write_codes(tmp_path / "codes")
    path = tmp_path / "codes" / "codes_record.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:18] + lines[19:]) + "\n")
    with pytest.raises(plots.PlotError, match="holds code 18, code 17 was expected"):
        plots.code_frequencies(tmp_path / "codes")


def test_code_frequencies_garbled(tmp_path):
    write_codes(tmp_path / "codes")
    path = tmp_path / "codes" / "codes_record.txt"
    lines = path.read_text().splitlines()
    lines[6] = "5 9.0 fast -"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="line 7 cannot be read"):
        plots.code_frequencies(tmp_path / "codes")


def test_code_frequencies_short_record(tmp_path):
    write_codes(tmp_path / "codes")
    path = tmp_path / "codes" / "codes_record.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:40]) + "\n")
    with pytest.raises(plots.PlotError, match="39 codes, 64 are needed"):
        plots.code_frequencies(tmp_path / "codes")


def test_code_frequencies_no_folder(tmp_path):
    with pytest.raises(plots.PlotError, match="no codes records"):
        plots.code_frequencies(tmp_path / "absent")


# Picked code

@pytest.mark.parametrize("text, code", [
    ("trim: code  8, control 0.85 V: 400.65 MHz, 154.3 uW\ncode = 8\nfreq_err_pct = 0.162\n", 8),
    ("trim: code 40, control 0.85 V: 400.38 MHz, 118.0 uW\ncode = 40\n", 40),
])
def test_picked_code(tmp_path, text, code):
    (tmp_path / "command.log").write_text(text)
    assert plots.picked_code(tmp_path / "command.log") == code


@pytest.mark.parametrize("text, message", [
    ("trim: code  8, control 0.85 V: 400.65 MHz, 154.3 uW\n", "0 'code = N' lines"),
    ("code = 8\ncode = 9\n", "2 'code = N' lines"),
    ("code = 64\n", "outside 0 to 63"),
    ("code = eight\n", "0 'code = N' lines"),
])
def test_picked_code_refused(tmp_path, text, message):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.picked_code(tmp_path / "command.log")


def test_picked_code_no_log(tmp_path):
    with pytest.raises(plots.PlotError, match="trim log not found"):
        plots.picked_code(tmp_path / "command.log")


# Control sweep

def test_control_frequencies_known(tmp_path):
    write_trim(tmp_path / "trim", 9)
    sweep = plots.control_frequencies(tmp_path / "trim", VDD)
    assert sweep.code == 9
    assert sweep.controls == pytest.approx(plots.trim_bench.SWEEP)
    assert sweep.frequencies == pytest.approx([control_megahertz(control) for control in sweep.controls], rel=2e-4)


def test_control_frequencies_missing_point(tmp_path):
    write_trim(tmp_path / "trim", 9)
    (tmp_path / "trim" / "code09_870mv.txt").unlink()
    with pytest.raises(MeasureError, match="code09_870mv.txt"):
        plots.control_frequencies(tmp_path / "trim", VDD)


def test_control_frequencies_other_code(tmp_path):
    # records of code 9 under a log that picked code 10
    write_trim(tmp_path / "trim", 9)
    (tmp_path / "trim" / "command.log").write_text("code = 10\n")
    with pytest.raises(MeasureError, match="code10_800mv.txt"):
        plots.control_frequencies(tmp_path / "trim", VDD)


def test_control_frequencies_short_record(tmp_path):
    write_trim(tmp_path / "trim", 9)
    path = tmp_path / "trim" / "code09_900mv.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:400]) + "\n")
    with pytest.raises(MeasureError, match="rising crossings"):
        plots.control_frequencies(tmp_path / "trim", VDD)


# Whole run

CORNERS = {"tt_1p20V_27C": 1.20, "ss_1p08V_0C": 1.08}


def test_collect_orders_corners(tmp_path):
    write_run(tmp_path, CORNERS)
    codes, sweeps = plots.collect(tmp_path, CORNERS)
    assert list(codes) == list(CORNERS)
    assert codes["ss_1p08V_0C"].model[0] == pytest.approx(code_megahertz(0, 10.0), rel=2e-4)
    assert sweeps["tt_1p20V_27C"].code == 8
    assert sweeps["ss_1p08V_0C"].code == 9
    assert sweeps["ss_1p08V_0C"].frequencies[-1] == pytest.approx(control_megahertz(0.90, 2.0), rel=2e-4)


def test_collect_missing_corner(tmp_path):
    write_run(tmp_path, {"tt_1p20V_27C": 1.20})
    with pytest.raises(plots.PlotError, match="ss_1p08V_0C: no codes records"):
        plots.collect(tmp_path, CORNERS)


def test_read_limits():
    limits = plots.read_limits()
    assert limits.corners == {"tt_1p20V_27C": 1.20, "ss_1p08V_0C": 1.08, "ss_1p08V_100C": 1.08, "ff_1p08V_100C": 1.08,
                              "ff_1p32V_0C": 1.32}
    assert (limits.code0_max, limits.code63_min, limits.trim_pct, limits.target) == (360, 440, 4, 400)


def test_read_limits_garbled(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt_1p20V_27C"\nvdd = 1.20\n[[spec]]\nname = "range_low"\n')
    with pytest.raises(plots.PlotError, match="row range_low has no numeric max"):
        plots.read_limits(path)


def test_run_name(tmp_path):
    assert plots.run_name(tmp_path, "CI run of commit 4562718") == "CI run of commit 4562718"
    assert plots.run_name(tmp_path) == f"run in {tmp_path}"
    (tmp_path / "report.json").write_text('{"commit": "4562718f0000"}')
    assert plots.run_name(tmp_path) == "run of commit 4562718"


def test_main_missing_corner_writes_nothing(tmp_path, capsys):
    write_run(tmp_path / "run", {"tt_1p20V_27C": 1.20})
    status = plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_main_writes_both_figures(tmp_path):
    from PIL import Image

    write_run(tmp_path / "run", plots.read_limits().corners)
    status = plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "out"), "--run-name", "test run"])
    assert status == 0
    for name in (plots.CONTROL_PNG, plots.CODE_PNG):
        path = tmp_path / "out" / name
        assert 0 < path.stat().st_size < 60_000
        description = Image.open(path).text["Description"]
        assert "Generated by doc/plots.py from the test run" in description
        assert "Extracted core" in description


def test_point_record_takes_the_longest_rerun(tmp_path):
    for name in ("code08_850mv.txt", "code08_850mv_96ns.txt", "code08_850mv_154ns.txt", "code08_860mv_96ns.txt",
                 "code08_850mv_100c.txt", "code08_850mv_100c_246ns.txt"):
        (tmp_path / name).write_text("")
    assert plots.point_record(tmp_path, "code08_850mv").name == "code08_850mv_154ns.txt"
    assert plots.point_record(tmp_path, "code08_800mv").name == "code08_800mv.txt"


def test_unsettled_trim_record_is_refused(tmp_path):
    write_clock(tmp_path / "code08_850mv.txt", 400.0, periods=12, current=True)
    with pytest.raises(MeasureError, match="windows"):
        plots.point_frequency(tmp_path / "code08_850mv.txt", VDD)
