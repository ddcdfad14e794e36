"""Deck assembly tests"""

import pytest

from talrin import spice


def test_flatten_leaves_out_listed_cells(tmp_path):
    (tmp_path / "leaf.spice").write_text("* leaf\n.subckt leaf a b\nR1 a b 1k\n.ends leaf\n")
    (tmp_path / "rules.spice").write_text(".func wire(um) {um*0.1f}\n")
    (tmp_path / "top.spice").write_text(
        "* top\n.include rules.spice\n.include leaf.spice\n.subckt top a b\nX1 a b leaf\n.ends top\n")
    text = spice.flatten(tmp_path / "top.spice", {"leaf"})
    assert ".func wire" in text
    assert ".subckt top" in text
    assert ".subckt leaf" not in text

    # keep the leaf when the sign-off netlist lacks it
    assert ".subckt leaf" in spice.flatten(tmp_path / "top.spice", set())


def test_run_fails_on_ngspice_error(tmp_path):
    deck = "* broken deck\nR1 a 0 1k\nX1 a missing_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


RC_DECK = """* continued transient of a pulsed RC
V1 in 0 pulse(0 1 0 1n 1n 5n 12n)
R1 in out 1k
C1 out 0 1p
.control
set wr_singlescale
save v(out)
tran 10p 60n
wrdata record.txt v(out)
rusage time
.endc
.end
"""


def record_end(folder):
    rows = [line.split() for line in (folder / "record.txt").read_text().splitlines() if line.strip()]
    return float(rows[-1][0])


def test_transient_goes_on_from_where_it_stopped(tmp_path):
    with spice.Transient(RC_DECK, tmp_path, "rc", 60e-9) as run:
        assert run.advance(20e-9) == pytest.approx(20e-9)
        first = record_end(tmp_path)
        assert 20e-9 <= first <= 20.02e-9
        run.advance(35e-9)
        second = record_end(tmp_path)
        assert 35e-9 <= second <= 35.02e-9
        # past the deck's own stop time the run goes to its end
        assert run.advance(1e-6) == pytest.approx(60e-9)
        assert record_end(tmp_path) == pytest.approx(60e-9, rel=1e-6)
        with pytest.raises(spice.SimulationError, match="already reached its end"):
            run.advance(2e-6)
    log = (tmp_path / "rc.log").read_text()
    assert "Total analysis time" in log
    # one transient: ngspice started the analysis once and resumed it twice
    assert log.count("Initial Transient Solution") == 1


def test_transient_fails_on_ngspice_error(tmp_path):
    broken = RC_DECK.replace("C1 out 0 1p", "X1 out missing_subcircuit")
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        with spice.Transient(broken, tmp_path, "broken", 60e-9) as run:
            run.advance(20e-9)
    assert (tmp_path / "broken.log").is_file()


def test_transient_needs_one_tran_and_its_record(tmp_path):
    with pytest.raises(spice.SimulationError, match="one tran line"):
        spice.Transient(RC_DECK.replace("tran 10p 60n", "op"), tmp_path, "no_tran", 60e-9)
    with pytest.raises(spice.SimulationError, match="wrdata line"):
        spice.Transient(RC_DECK.replace("wrdata record.txt v(out)", ""), tmp_path, "no_record", 60e-9)
    with pytest.raises(spice.SimulationError, match=".control block"):
        spice.Transient(RC_DECK.replace(".control", "").replace(".endc", ""), tmp_path, "no_control", 60e-9)
