"""Results table tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import results  # noqa: E402


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_margin_to_the_nearer_limit():
    row = {"name": "kvco_low", "min": 350, "max": 1000}
    assert results.margin(row, 990.5) == pytest.approx(9.5)
    assert results.margin(row, 340.0) == pytest.approx(-10.0)
    assert results.margin({"name": "step", "max": 8}, 9.5) == pytest.approx(-1.5)


def test_table_marks_a_miss(tmp_path):
    write_values(tmp_path, ["ceiling,ss_1p08V_100C,699.64,MHz,schematic", "ceiling,ss_1p08V_0C,711.4,MHz,schematic"])
    corners, rows = results.read_rows()
    text = results.table(corners, rows, results.read_values(tmp_path / "spec" / "values.csv"))
    line = next(line for line in text.splitlines() if line.startswith("| ceiling |"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[3 + corners.index("ss_1p08V_100C")] == "699.6 (-0.36), missed"
    assert cells[3 + corners.index("ss_1p08V_0C")] == "711.4 (11.4)"
    assert "range_low" not in text


def test_every_locked_corner_is_a_column():
    corners, _ = results.read_rows()
    assert corners == ["tt_1p20V_27C", "ss_1p08V_0C", "ss_1p08V_100C", "ff_1p08V_100C", "ff_1p32V_0C"]


def test_garbled_value_is_refused(tmp_path):
    write_values(tmp_path, ["ceiling,ss_1p08V_0C,fast,MHz,schematic"])
    with pytest.raises(results.ResultsError, match="line 2"):
        results.read_values(tmp_path / "spec" / "values.csv")


def test_value_at_an_unknown_place_is_refused(tmp_path):
    write_values(tmp_path, ["ceiling,zz_1p20V_27C,700,MHz,schematic"])
    corners, rows = results.read_rows()
    with pytest.raises(results.ResultsError, match="zz_1p20V_27C"):
        results.table(corners, rows, results.read_values(tmp_path / "spec" / "values.csv"))


def test_list_table_holds_the_same_cells(tmp_path):
    write_values(tmp_path, ["step,ff_1p32V_0C,9.61,MHz,schematic"])
    corners, rows = results.read_rows()
    text = results.list_table(corners, rows, results.read_values(tmp_path / "spec" / "values.csv"))
    lines = text.splitlines()
    assert lines[0] == ".. list-table::"
    start = lines.index("   * - Largest step between codes (MHz)")
    assert lines[start + 1] == "     - at most 8"
    assert lines[start + 2 + corners.index("ff_1p32V_0C")] == "     - 9.61 (-1.61), missed"
    assert lines[start + 2 + corners.index("tt_1p20V_27C")] == "     -"


def test_samples_give_their_worst_and_conditions_their_corner(tmp_path):
    write_values(tmp_path, ["carry_step,tt_1p20V_27C sample 1,5.9,MHz,schematic",
                            "carry_step,tt_1p20V_27C sample 2,6.4,MHz,schematic",
                            "carry_step,tt_1p20V_27C sample 3,3.1,MHz,schematic",
                            "ctrl_leak,ss_1p08V_0C temp=100 vdd=1.32,8.85e-06,pA,schematic",
                            'sigma,"tt_1p20V_27C, sigma/mean of 30 samples",0.0266,,schematic'])
    corners, rows = results.read_rows()
    text = results.table(corners, rows, results.read_values(tmp_path / "spec" / "values.csv"))
    cells = {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|").split("|")[3:]]
             for line in text.splitlines()[2:]}
    assert cells["carry_step"][corners.index("tt_1p20V_27C")] == "6.4 (1.6), worst of 3 seeds"
    assert cells["ctrl_leak"][corners.index("ss_1p08V_0C")] == "8.85e-06 (100.0)"
    assert cells["sigma"][corners.index("tt_1p20V_27C")] == "0.0266 (0.0034)"


def test_two_plain_values_at_one_corner_are_refused(tmp_path):
    write_values(tmp_path, ["step,ff_1p32V_0C,9.61,MHz,schematic", "step,ff_1p32V_0C temp=0,9.5,MHz,schematic"])
    corners, rows = results.read_rows()
    with pytest.raises(results.ResultsError, match="2 values at one corner"):
        results.table(corners, rows, results.read_values(tmp_path / "spec" / "values.csv"))
