"""Flow bench report reader tests"""

from pathlib import Path

import pytest

from talrin import flow_bench

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_reads_good_timing_log():
    text = case("timing_slow.log")
    assert flow_bench.read_clock_periods(text) == {"clk_vco": 1.0, "ref_clk": 40.0, "clk_div": 2.0}
    assert flow_bench.read_worst_slack(text, "max") == pytest.approx(0.1675)
    assert flow_bench.read_worst_slack(text, "min") == pytest.approx(0.2873)
    assert flow_bench.read_setup_warnings(text) == []


def test_check_setup_findings_are_listed_without_pins():
    findings = flow_bench.read_setup_warnings(case("timing_unclocked.log"))
    assert findings == ["Warning: There are 2 unclocked register/latch pins.",
                        "Warning: There are 2 unconstrained endpoints."]


def test_missing_clock_section_fails():
    text = case("timing_no_clocks.log")
    with pytest.raises(flow_bench.FlowError, match="no section"):
        flow_bench.read_clock_periods(text)
    assert flow_bench.read_worst_slack(text, "max") == pytest.approx(0.1675)


def test_missing_check_section_fails():
    text = case("timing_slow.log").replace("timing: end of checks\n", "")
    with pytest.raises(flow_bench.FlowError, match="no section"):
        flow_bench.read_setup_warnings(text)


def test_garbled_numbers_fail():
    text = case("timing_garbled.log")
    with pytest.raises(flow_bench.FlowError, match="not a number"):
        flow_bench.read_worst_slack(text, "max")
    with pytest.raises(flow_bench.FlowError, match="ref_clk"):
        flow_bench.read_clock_periods(text)
    assert flow_bench.read_worst_slack(text, "min") == pytest.approx(0.2873)


def test_two_corners_in_one_log_fail():
    # one corner is loaded at a time, so a second slack line means a mixed log
    with pytest.raises(flow_bench.FlowError, match="found 2"):
        flow_bench.read_worst_slack(case("timing_two_corners.log"), "max")


def test_missing_slack_fails():
    text = case("timing_slow.log").replace("worst slack min 0.2873\n", "")
    with pytest.raises(flow_bench.FlowError, match="found 0"):
        flow_bench.read_worst_slack(text, "min")


def test_reads_uniform_derate():
    assert flow_bench.read_derate_pct(case("applied.sdc")) == pytest.approx(5.0)


def test_least_derate_wins_in_both_orders():
    text = case("applied_split.sdc")
    reversed_text = "\n".join(reversed(text.splitlines()))
    # net delay on clocks is derated late by 3 %; checks and single cells set no global figure
    assert flow_bench.read_derate_pct(text) == pytest.approx(3.0)
    assert flow_bench.read_derate_pct(reversed_text) == pytest.approx(3.0)


def test_early_side_can_be_the_least():
    text = case("applied.sdc").replace("-early 0.9500", "-early 0.9800")
    assert flow_bench.read_derate_pct(text) == pytest.approx(2.0)


def test_partial_derate_fails():
    with pytest.raises(flow_bench.FlowError, match="-net_delay"):
        flow_bench.read_derate_pct(case("applied_cell_only.sdc"))


def test_missing_late_derate_fails():
    text = case("applied.sdc").replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(flow_bench.FlowError, match="no late derate"):
        flow_bench.read_derate_pct(text)


def test_garbled_derate_fails():
    with pytest.raises(flow_bench.FlowError, match="no factor"):
        flow_bench.read_derate_pct(case("applied_garbled.sdc"))


def test_unknown_derate_flag_fails():
    text = case("applied.sdc").replace("-late 1.0500", "-late -dynamic 1.0500")
    with pytest.raises(flow_bench.FlowError, match="-dynamic"):
        flow_bench.read_derate_pct(text)


def test_route_count_is_the_last_in_both_orders():
    assert flow_bench.read_route_violations(case("route.log")) == 0
    assert flow_bench.read_route_violations(case("route_reversed.log")) == 3


def test_route_log_without_count_fails():
    text = case("route.log").replace("DRT-0199", "DRT-0198")
    with pytest.raises(flow_bench.FlowError, match="DRT-0199"):
        flow_bench.read_route_violations(text)


def test_garbled_route_count_fails():
    text = case("route.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(flow_bench.FlowError, match="not a count"):
        flow_bench.read_route_violations(text)


def test_counts_drc_report_entries():
    assert flow_bench.count_drc_report(case("route_drc.rpt")) == 2
    assert flow_bench.count_drc_report("") == 0


def test_failing_command_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError, match="exited 3"):
        flow_bench.run_logged(["sh", "-c", "echo broken; exit 3"], tmp_path / "run.log", flow_bench.Deadline(60))
    assert "broken" in (tmp_path / "run.log").read_text()


def test_spent_limit_fails():
    with pytest.raises(flow_bench.FlowError, match="overall limit"):
        flow_bench.Deadline(0).left()


def test_missing_tool_fails_before_the_flow(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert flow_bench.main() == 1
    assert "make is not on PATH" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


def test_missing_flow_home_fails_before_the_flow(tmp_path, monkeypatch, capsys):
    # stand-in tools, so that only FLOW_HOME is missing
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("make", "yosys", "openroad", "klayout"):
        (tools / name).write_text("#!/bin/sh\nexit 1\n")
        (tools / name).chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow_bench.main() == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()
