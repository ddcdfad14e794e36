"""Layout rule script tests"""

import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cases import rules_cases as cases

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
RULE_VALUES = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

# Tolerance on measured distances: one dbu of bisection plus the circle's chord
TOLERANCE_UM = 0.01


def load_rules():
    spec = importlib.util.spec_from_file_location("rules", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules["rules"] = module
    spec.loader.exec_module(module)
    return module


rules = load_rules()


@pytest.fixture(scope="module")
def layers():
    return rules.read_layer_map()


def write(layout, tmp_path, name="case.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def reread(layout, tmp_path):
    return rules.load_layout(write(layout, tmp_path))


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env, timeout=300)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


# Kit tables

def test_layer_numbers_come_from_kit(layers):
    assert layers["Activ"] == cases.ACTIV
    assert layers["pSD"] == cases.PSD
    assert layers["NWell"] == cases.NWELL
    assert layers["IND"] == cases.IND
    assert layers["nSD.block"] == (7, 21)
    assert layers["PWell.block"] == (46, 21)
    assert layers["DigiSub"] == (60, 0)
    for name, numbers in cases.METAL.items():
        assert layers[name] == numbers


def test_rule_values_match_kit_deck():
    values = json.loads((Path(os.environ["PDK_ROOT"]) / RULE_VALUES).read_text())["drc_rules"]
    assert rules.LUB_LIMIT_UM == values["LU_b"]
    table = {rule.name: rule for rule in rules.WIDE_RULES}
    for name, key in (("M1.e", "M1_e"), ("M1.f", "M1_f"), ("M3.e", "Mn_e"), ("M5.f", "Mn_f"), ("TM2.bR", "TM2_bR")):
        rule = table[name]
        assert (rule.space_um, rule.width_um, rule.run_um) == (values[key], values[f"{key}_w"], values[f"{key}_cr"])


# LU.b

def test_lub_passes_at_19um(tmp_path, layers):
    result = rules.check_lub(reread(cases.lub_tie_19um(), tmp_path), layers=layers)
    assert (result.nplus_areas, result.ties, len(result.violations)) == (1, 1, 0)
    assert result.worst_um == pytest.approx(19.0, abs=TOLERANCE_UM)


def test_lub_fails_at_21um(tmp_path, layers):
    result = rules.check_lub(reread(cases.lub_tie_21um(), tmp_path), layers=layers)
    assert len(result.violations) == 1
    assert result.worst_um == pytest.approx(21.0, abs=TOLERANCE_UM)
    violation = result.violations[0]
    assert violation.worst_um == pytest.approx(21.0, abs=TOLERANCE_UM)
    assert violation.area_um == (19.5, 0.0, 21.0, 1.0)
    assert violation.far_parts_um == [(20.0, 0.0, 21.0, 1.0)]


def test_lub_checks_whole_strip(tmp_path, layers):
    result = rules.check_lub(reread(cases.lub_long_strip(), tmp_path), layers=layers)
    assert len(result.violations) == 1
    assert result.violations[0].worst_um == pytest.approx(30.0, abs=TOLERANCE_UM)
    assert result.violations[0].far_parts_um == [(20.0, 0.0, 30.0, 1.0)]


def test_lub_ignores_nplus_in_nwell(tmp_path, layers):
    result = rules.check_lub(reread(cases.lub_nwell_ignored(), tmp_path), layers=layers)
    assert (result.nplus_areas, len(result.violations)) == (1, 0)
    assert result.worst_um == pytest.approx(19.0, abs=TOLERANCE_UM)


def test_lub_pplus_in_nwell_is_no_tie(tmp_path, layers):
    result = rules.check_lub(reread(cases.lub_tie_in_nwell(), tmp_path), layers=layers)
    assert (result.nplus_areas, result.ties, len(result.violations)) == (1, 1, 1)
    assert result.worst_um == pytest.approx(25.0, abs=TOLERANCE_UM)


def test_lub_measures_diagonal_distance(tmp_path, layers):
    result = rules.check_lub(reread(cases.lub_diagonal(), tmp_path), layers=layers)
    assert len(result.violations) == 1
    assert result.worst_um == pytest.approx(math.hypot(13, 17), abs=TOLERANCE_UM)


def test_lub_reads_placed_cells(tmp_path, layers):
    result = rules.check_lub(reread(cases.lub_placed_strip(), tmp_path), top="lub_placed_strip", layers=layers)
    assert (result.nplus_areas, result.ties, len(result.violations)) == (2, 2, 2)
    assert sorted(violation.area_um for violation in result.violations) == [(5.0, 0.0, 30.0, 1.0), (105.0, 0.0, 130.0, 1.0)]
    for violation in result.violations:
        assert violation.worst_um == pytest.approx(30.0, abs=TOLERANCE_UM)


def test_lub_without_tie_fails_every_area(tmp_path, layers):
    result = rules.check_lub(reread(cases.lub_no_tie(), tmp_path), layers=layers)
    assert (result.ties, len(result.violations)) == (0, 1)
    assert math.isinf(result.worst_um)


# Wide-metal spacing

def wide_check(layout, tmp_path, layers):
    return rules.check_wide_spacing(reread(layout, tmp_path), layers=layers)


@pytest.mark.parametrize("space, violations", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_line_space(tmp_path, layers, space, violations):
    result = wide_check(cases.metal1_wide_space(space), tmp_path, layers)
    assert result.count("M1.e") == violations
    assert len(result.violations) == violations
    if violations:
        violation = result.violations[0]
        assert (violation.layer, violation.limit_um) == ("Metal1", 0.22)
        assert violation.space_um == pytest.approx(space, abs=0.001)
        assert violation.location_um == (1.0, 0.0, 1.21, 5.0)


def test_metal1_narrow_line_not_flagged(tmp_path, layers):
    assert wide_check(cases.metal1_narrow_space(), tmp_path, layers).violations == []


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_metal1_run_length(tmp_path, layers, run, violations):
    result = wide_check(cases.metal1_short_run(run), tmp_path, layers)
    assert result.count("M1.e") == violations
    assert len(result.violations) == violations


def test_metal1_run_counts_along_wide_part_only(tmp_path, layers):
    assert wide_check(cases.metal1_short_wide_part(), tmp_path, layers).violations == []


def test_metal1_runs_of_separate_tabs_do_not_add(tmp_path, layers):
    assert wide_check(cases.metal1_wide_tabs(), tmp_path, layers).violations == []


def test_metal1_two_wide_lines_count_once(tmp_path, layers):
    result = wide_check(cases.metal1_both_wide(), tmp_path, layers)
    assert [(violation.rule, round(violation.space_um, 3)) for violation in result.violations] == [("M1.e", 0.21)]


def test_metal1_notch_of_wide_line(tmp_path, layers):
    result = wide_check(cases.metal1_notch(), tmp_path, layers)
    assert [(violation.rule, round(violation.space_um, 3)) for violation in result.violations] == [("M1.e", 0.21)]


@pytest.mark.parametrize("level", [2, 3, 4, 5])
def test_metaln_wide_line_space(tmp_path, layers, level):
    result = wide_check(cases.metaln_wide_space(f"Metal{level}"), tmp_path, layers)
    assert len(result.violations) == 1
    violation = result.violations[0]
    assert (violation.rule, violation.layer, violation.limit_um) == (f"M{level}.e", f"Metal{level}", 0.24)
    assert violation.space_um == pytest.approx(0.23, abs=0.001)
    assert violation.location_um == (-0.23, 0.0, 0.0, 5.0)


def test_metaln_narrow_line_not_flagged(tmp_path, layers):
    assert wide_check(cases.metaln_narrow_space("Metal2"), tmp_path, layers).violations == []


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal3", "M3.f")])
@pytest.mark.parametrize("space, run, violations", [(0.59, 20, 1), (0.61, 20, 0), (0.59, 9, 0)])
def test_ten_um_line_space(tmp_path, layers, layer, rule, space, run, violations):
    result = wide_check(cases.ten_um_space(layer, space, run), tmp_path, layers)
    assert result.count(rule) == violations
    assert len(result.violations) == violations
    if violations:
        assert result.violations[0].space_um == pytest.approx(space, abs=0.001)


@pytest.mark.parametrize("space, run, violations", [(4.9, 60, 1), (5.1, 60, 0), (4.9, 40, 0)])
def test_topmetal2_space(tmp_path, layers, space, run, violations):
    result = wide_check(cases.topmetal2_space(space, run), tmp_path, layers)
    assert result.count("TM2.bR") == violations
    assert len(result.violations) == violations
    if violations:
        assert result.violations[0].space_um == pytest.approx(space, abs=0.001)
        assert result.violations[0].location_um == (6.0, 0.0, 10.9, 60.0)


def test_topmetal2_inside_inductor_not_flagged(tmp_path, layers):
    assert wide_check(cases.topmetal2_inductor(), tmp_path, layers).violations == []


# Command line

def test_script_passes_clean_layout(tmp_path):
    result = run_script(write(cases.lub_tie_19um(), tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lub_violations"] == 0 and values["wide_space_violations"] == 0
    assert values["lub_worst_um"] == pytest.approx(19.0, abs=TOLERANCE_UM)
    assert "rules: top cell lub_tie_19um" in result.stderr


def test_script_fails_on_violations(tmp_path):
    lub = run_script(write(cases.lub_long_strip(), tmp_path, "strip.gds"))
    assert lub.returncode == 1, lub.stderr
    assert figures(lub.stdout)["lub_violations"] == 1
    assert figures(lub.stdout)["lub_worst_um"] == pytest.approx(30.0, abs=TOLERANCE_UM)
    assert "LU.b N+ area (5.000, 0.000; 30.000, 1.000)" in lub.stdout

    wide = run_script(write(cases.topmetal2_space(4.9, 60), tmp_path, "topmetal2.gds"))
    assert wide.returncode == 1, wide.stderr
    assert figures(wide.stdout)["wide_space_tm2_br_violations"] == 1
    assert "TM2.bR TopMetal2 (6.000, 0.000; 10.900, 60.000): space 4.900 um" in wide.stdout


def test_script_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "no such file" in result.stderr


@pytest.mark.parametrize("content", [b"this is not a layout\n" * 20, bytes(range(256)) * 8, b""])
def test_script_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(rules.RulesError):
        rules.load_layout(path)
    result = run_script(path)
    assert result.returncode == 2
    assert result.stdout == ""


def test_script_truncated_file(tmp_path):
    path = write(cases.lub_tie_19um(), tmp_path)
    path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    result = run_script(path)
    assert result.returncode == 2
    assert result.stdout == ""


def test_script_layout_without_cell(tmp_path):
    path = tmp_path / "empty.gds"
    rules.db.Layout().write(str(path))
    result = run_script(path)
    assert result.returncode == 2
    assert "no cell" in result.stderr


def test_script_layout_on_foreign_layers(tmp_path):
    result = run_script(write(cases.foreign_layers(), tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert "no shape on any rule layer" in result.stderr


def test_script_top_cell_choice(tmp_path):
    layout = cases.lub_tie_19um()
    layout.create_cell("second_top")
    path = write(layout, tmp_path)
    several = run_script(path)
    assert several.returncode == 2 and "choose one with --top" in several.stderr
    absent = run_script(path, "--top", "absent")
    assert absent.returncode == 2 and "no cell named absent" in absent.stderr
    chosen = run_script(path, "--top", "lub_tie_19um")
    assert chosen.returncode == 0, chosen.stderr


def test_script_without_kit(tmp_path):
    path = write(cases.lub_tie_19um(), tmp_path)
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    wrong = run_script(path, env=environment)
    assert wrong.returncode == 2 and "kit layer table not found" in wrong.stderr
    del environment["PDK_ROOT"]
    unset = run_script(path, env=environment)
    assert unset.returncode == 2 and "PDK_ROOT is not set" in unset.stderr


def test_script_layer_table_errors(tmp_path):
    path = write(cases.lub_tie_19um(), tmp_path)
    partial = tmp_path / "partial.lyp"
    partial.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source>"
                       "</properties></layer-properties>\n")
    missing = run_script(path, "--layers", partial)
    assert missing.returncode == 2 and "no layer pSD.drawing" in missing.stderr
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties>")
    unreadable = run_script(path, "--layers", garbled)
    assert unreadable.returncode == 2 and "unreadable layer table" in unreadable.stderr
    assert missing.stdout == "" and unreadable.stdout == ""
