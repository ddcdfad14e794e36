"""Transistor code search tests"""

import pytest

from talrin import spice, trim_bench


class FakeBench(trim_bench.Bench):
    """A bench whose frequency is a given function of code and control voltage."""

    def __init__(self, law):
        super().__init__("unused", "unused", "unused", 1.2)
        self.law = law
        self.calls = []

    def point(self, code, control):
        self.calls.append((code, control))
        return self.law(code, control), 70.0


@pytest.mark.parametrize("offset, expected", [(300.0, 31), (302.0, 31), (298.0, 32), (301.6, 31), (298.4, 32)])
def test_search_picks_code_nearest_target(offset, expected):
    bench = FakeBench(lambda code, control: offset + 3.2 * code)
    assert bench.search() == expected


def test_search_stops_at_top_code_when_too_slow():
    bench = FakeBench(lambda code, control: 200.0 + 2.0 * code)
    assert bench.search() == 63


def test_search_stops_at_bottom_code_when_too_fast():
    bench = FakeBench(lambda code, control: 450.0 + 2.0 * code)
    assert bench.search() == 0


def test_search_tries_six_bits_then_neighbour():
    bench = FakeBench(lambda code, control: 300.0 + 3.2 * code)
    bench.search()
    tried = [code for code, control in bench.calls]
    assert tried[:6] == [32, 16, 24, 28, 30, 31]
    assert all(control == trim_bench.CENTRE for code, control in bench.calls)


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
