"""Run-time table tests"""

import pytest

from talrin import runtime


def write_log(folder, *seconds):
    folder.mkdir(parents=True)
    text = "".join(f"Doing analysis\nTotal analysis time (seconds) = {value}\n" for value in seconds)
    (folder / "run.log").write_text(text)
    (folder / "run.sp").write_text("* deck\n")


def test_sums_runs_and_folds_samples(tmp_path):
    write_log(tmp_path / "codes" / "tt_1p20V_27C", 10.5, 2.5)
    write_log(tmp_path / "osc" / "tt_1p20V_27C_sample_1", 4.0)
    write_log(tmp_path / "osc" / "tt_1p20V_27C_sample_2", 6.0)
    table, missing, longest, without = runtime.collect(tmp_path)
    assert missing == [] and without == []
    assert table["codes", "tt_1p20V_27C"] == [13.0, 1]
    assert table["osc", "tt_1p20V_27C (samples)"] == [10.0, 2]


def test_log_without_time_is_listed_missing(tmp_path):
    write_log(tmp_path / "codes" / "tt_1p20V_27C", 3.0)
    (tmp_path / "leak" / "ss_1p08V_0C").mkdir(parents=True)
    (tmp_path / "leak" / "ss_1p08V_0C" / "run.log").write_text("Error: no convergence\n")
    (tmp_path / "leak" / "ss_1p08V_0C" / "run.sp").write_text("* leak deck\n")
    table, missing, longest, without = runtime.collect(tmp_path)
    assert list(table) == [("codes", "tt_1p20V_27C")]
    assert len(missing) == 1 and "leak" in missing[0]
    assert runtime.main([str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    with pytest.raises(runtime.RunTimeMissing):
        runtime.collect(tmp_path)
    assert runtime.main([str(tmp_path / "absent")]) == 1


def test_reads_spec_folder_below_signoff_output(tmp_path):
    write_log(tmp_path / "spec" / "tune" / "ff_1p08V_100C", 7.0)
    table, missing, longest, without = runtime.collect(tmp_path)
    assert table == {("tune", "ff_1p08V_100C"): [7.0, 1]}


def test_longest_single_run_is_one_process(tmp_path):
    write_log(tmp_path / "codes" / "tt_1p20V_27C", 10.0, 5.0)
    folder = tmp_path / "trim" / "ss_1p08V_0C"
    folder.mkdir(parents=True)
    (folder / "code01.sp").write_text("* deck\n")
    (folder / "code01.log").write_text("Total analysis time (seconds) = 9\n")
    (folder / "code02.log").write_text("Total analysis time (seconds) = 8\n")
    seconds, label = runtime.collect(tmp_path)[2]
    assert seconds == 15.0
    assert label.startswith("codes tt_1p20V_27C")

    # a command bench's processes count one by one, so 17 s in two logs does not win
    write_log(tmp_path / "osc" / "tt_1p20V_27C", 16.0)
    assert runtime.collect(tmp_path)[2][0] == 16.0


def test_command_without_decks_is_listed_apart(tmp_path):
    write_log(tmp_path / "codes" / "tt_1p20V_27C", 3.0)
    folder = tmp_path / "logic" / "tt_1p20V_27C"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("failures = 0\n")
    table, missing, longest, without = runtime.collect(tmp_path)
    assert missing == [] and without == ["logic tt_1p20V_27C"]
    assert runtime.main([str(tmp_path)]) == 0
