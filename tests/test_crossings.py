"""Crossings table tests"""

from talrin import crossings

OUTPUT = """dc ff_1p08V_100C: vi_0p85_ua=15.4, track_ua=9.1
mirror ff_1p08V_100C: mirror_err_pct=60.7
row mirror, missed on the schematic: 60.6626 % (at most 10) at ff_1p08V_100C
ceiling ff_1p08V_100C: first=3.27e-09, last=1.79e-08, ceiling_mhz=1090.2
row ceiling, met on the schematic: 1090.21 MHz (at least 700) at ff_1p08V_100C
tune ff_1p08V_100C: f_0p85_mhz=, tuning_mhz=88.1
Not a sign-off. Schematic of talrin_bias; runs in /tmp/x
"""


def test_parse_reads_figures_and_rows():
    figures, failures, rows = crossings.parse(OUTPUT)
    assert figures["dc"] == {"vi_0p85_ua": "15.4", "track_ua": "9.1"}
    assert figures["ceiling"]["ceiling_mhz"] == "1090.2"

    # an empty figure is dropped, never read as zero
    assert figures["tune"] == {"tuning_mhz": "88.1"}
    assert rows == [("mirror", "missed", "60.6626 % (at most 10) at ff_1p08V_100C"),
                    ("ceiling", "met", "1090.21 MHz (at least 700) at ff_1p08V_100C")]


def test_parse_reads_a_run_with_overrides():
    text = "ceiling ff_1p08V_100C temp=0.0 vdd=1.32: first=2.7e-09, ceiling_mhz=1370.5\n"
    figures, failures, rows = crossings.parse(text)
    assert figures == {"ceiling": {"first": "2.7e-09", "ceiling_mhz": "1370.5"}}


def test_parse_of_garbled_output_finds_nothing():
    figures, failures, rows = crossings.parse("Segmentation fault\nngspice: no such file\n")
    assert figures == {} and failures == {} and rows == []


def test_parse_keeps_a_bench_failure():
    text = "ceiling ss_1p08V_0C: the measure last found nothing, and other figures rest on it; see run.log\n"
    figures, failures, rows = crossings.parse(text)
    assert figures == {}
    assert failures == {"ceiling": "the measure last found nothing, and other figures rest on it; see run.log"}


def test_main_fails_when_a_run_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 1
        stdout = "mirror tt: mirror_err_pct=3\n"
        stderr = "SIGNOFF ERROR: bench dc failed\n"

    monkeypatch.setattr(crossings, "run", lambda crossing, out: (crossing[0], Result()))
    assert crossings.main([str(tmp_path)]) == 1
    table = (tmp_path / "table.md").read_text()
    assert "no figures" in table
