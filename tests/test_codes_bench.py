"""Code sweep command tests"""

import pytest

from talrin import codes_bench, post, spice

DECK = """* Talrin frequency over a run of codes
.param first_code=0 last_code=15
.csparam first_code={first_code}
.include $ROOT/benches/fixture.spice
VDD vdd 0 {vdd}
.control
let code = first_code
.endc
.end
"""


def test_body_sets_the_run_of_codes():
    text = codes_bench.body(16, 31, DECK)
    assert ".param first_code=16 last_code=31" in text
    assert "first_code=0" not in text


def test_body_drops_title_include_and_end():
    text = codes_bench.body(0, 15, DECK)
    assert "Talrin frequency" not in text
    assert ".include" not in text
    assert ".end\n" not in text.replace(".endc", "")
    assert "VDD vdd 0 {vdd}" in text


def test_body_refuses_a_deck_without_its_range_line():
    with pytest.raises(spice.SimulationError, match="first_code=N last_code=M"):
        codes_bench.body(0, 15, DECK.replace(".param first_code=0 last_code=15\n", ""))


def test_body_refuses_a_deck_with_two_range_lines():
    with pytest.raises(spice.SimulationError, match="needs one"):
        codes_bench.body(0, 15, DECK.replace(".csparam", ".param first_code=1 last_code=2\n.csparam"))


def test_committed_deck_has_its_range_line():
    text = codes_bench.body(48, 63)
    assert ".param first_code=48 last_code=63" in text
    assert "while code <= last_code" in text


def test_runs_cover_every_code_once():
    runs = codes_bench.runs()
    covered = [code for first, last in runs for code in range(first, last + 1)]
    assert covered == list(range(post.CODE_COUNT))
    assert len(runs) == 4


def test_main_fails_without_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert codes_bench.main() == 2
