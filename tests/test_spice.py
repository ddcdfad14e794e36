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
