"""Logic bench tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from talrin import logic_bench

ROOT = Path(__file__).resolve().parent.parent

GOOD_LOG = """freqcount_tb: reset
freqcount_tb: 290 MHz at 8 phases
freqcount_tb: all cases run, 256 checks
failures = 0
reset_unknowns = 0
benches/freqcount_tb.sv:372: $finish called at 76440000000 (1fs)
"""

FAILED_LOG = """freqcount_tb: reset
UNKNOWN 1 ns into reset: 9 unknown bits (count xxxxxxxxx, done 0)
FAIL in reset: count xxxxxxxxx, done 0
freqcount_tb: 400 MHz at 8 phases
FAIL 400 MHz, phase 0: count 136, expected 128 or 128
freqcount_tb: all cases run, 256 checks
failures = 2
reset_unknowns = 9
"""

# a testbench that stops before its results
UNFINISHED_TB = """module freqcount_tb;
  initial begin
    $display("freqcount_tb: reset");
    $finish;
  end
endmodule
"""


def progress(text):
    print(f"test_logic_bench: {text}", file=sys.stderr, flush=True)


def test_reads_a_passing_log():
    assert logic_bench.read_results(GOOD_LOG) == {"failures": 0, "reset_unknowns": 0}


def test_reads_each_figure_under_its_own_name():
    assert logic_bench.read_results(FAILED_LOG) == {"failures": 2, "reset_unknowns": 9}


@pytest.mark.parametrize("name", ["failures", "reset_unknowns"])
def test_refuses_a_missing_figure(name):
    text = "\n".join(line for line in GOOD_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(logic_bench.LogicBenchError, match=f"no {name} line"):
        logic_bench.read_results(text)


@pytest.mark.parametrize("value", ["1x", "-1", "", "0.5", "nan", "x"])
def test_refuses_a_garbled_count(value):
    text = GOOD_LOG.replace("reset_unknowns = 0", f"reset_unknowns = {value}")
    with pytest.raises(logic_bench.LogicBenchError, match="reset_unknowns is not a count"):
        logic_bench.read_results(text)


def test_refuses_a_log_without_its_end():
    text = GOOD_LOG.replace("freqcount_tb: all cases run, 256 checks\n", "")
    with pytest.raises(logic_bench.LogicBenchError, match="did not reach its end"):
        logic_bench.read_results(text)


def test_refuses_a_log_cut_after_its_end():
    text = GOOD_LOG.split("failures = 0")[0]
    with pytest.raises(logic_bench.LogicBenchError, match="no failures or reset_unknowns line"):
        logic_bench.read_results(text)


def test_refuses_a_figure_printed_before_the_end():
    text = "failures = 0\n" + GOOD_LOG.replace("failures = 0\n", "")
    with pytest.raises(logic_bench.LogicBenchError, match="failures printed before the end"):
        logic_bench.read_results(text)


def test_refuses_a_figure_printed_twice():
    text = GOOD_LOG.replace("reset_unknowns = 0", "reset_unknowns = 0\nfailures = 0")
    with pytest.raises(logic_bench.LogicBenchError, match="failures printed more than once"):
        logic_bench.read_results(text)


def test_refuses_a_run_without_checks():
    text = GOOD_LOG.replace("256 checks", "0 checks")
    with pytest.raises(logic_bench.LogicBenchError, match="no checks"):
        logic_bench.read_results(text)


@pytest.mark.parametrize("failures", [0, 1, 3])
def test_refuses_failures_that_do_not_match_their_lines(failures):
    text = FAILED_LOG.replace("failures = 2", f"failures = {failures}")
    with pytest.raises(logic_bench.LogicBenchError, match="2 FAIL lines"):
        logic_bench.read_results(text)


def test_fails_without_iverilog(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main() == 1
    captured = capsys.readouterr()
    assert "iverilog is not on the PATH" in captured.err
    assert "failures" not in captured.out


def test_fails_on_a_compile_error(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a;\nendmodule\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "SOURCES", logic_bench.SOURCES + [str(broken)])
    assert logic_bench.main() == 1
    captured = capsys.readouterr()
    assert "iverilog failed" in captured.err
    assert captured.out == ""


def test_fails_when_the_testbench_stops_early(tmp_path, monkeypatch, capsys):
    testbench = tmp_path / "unfinished_tb.sv"
    testbench.write_text(UNFINISHED_TB)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "SOURCES", [str(testbench)])
    assert logic_bench.main() == 1
    captured = capsys.readouterr()
    assert "did not reach its end" in captured.err
    assert captured.out == ""


def run_bench(root, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "talrin.logic_bench"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=600)


def figures_of(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


def test_committed_rtl_passes(tmp_path):
    progress("running the logic bench on the committed RTL")
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout) == {"failures": "0", "reset_unknowns": "0"}
    assert "all cases run" in (tmp_path / "freqcount_tb.log").read_text()


def test_window_of_17_periods_fails(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on the PATH")
    copy = tmp_path / "project"
    for folder in ("benches", "rtl", "talrin", "tests"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    progress("applying tests/faults/window_17.patch to a copy")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "window_17.patch")], cwd=copy,
                   check=True, capture_output=True)
    assert "WINDOW = 17" in (copy / "rtl" / "talrin_counter.sv").read_text()

    progress("running the logic bench on the copy")
    result = run_bench(copy, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert int(figures["failures"]) > 0
    assert figures["reset_unknowns"] == "0"
    assert "count 136, expected 128 or 128" in result.stderr
