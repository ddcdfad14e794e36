"""Extracted ring ceiling tests"""

import pytest

from talrin import ceiling_bench, spice

NETLIST = """* cells
.subckt talrin_buffer vdd vss in out
X1 out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends talrin_buffer
.subckt talrin_core vdd vss vctrl iref trim0 trim1 trim2
+ trim3 trim4 trim5 ring_out
X0 xring_n2 xring_n1 xring_x1_ns vss sg13_lv_nmos w=1u l=0.13u
X1 xring_x1_ns vbn vss vss sg13_lv_nmos w=2u l=0.5u
X2 xring_x1_ps vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
Cw1 xring_n1 vss 1f
.ends talrin_core
"""


def test_open_core_puts_the_body_at_the_top():
    text = ceiling_bench.open_core(NETLIST)
    assert ".subckt talrin_core" not in text.lower()
    assert "+ trim3" not in text
    assert "X1 xring_x1_ns vbn vss vss" in text
    assert "Cw1 xring_n1 vss 1f" in text

    # the other cells stay whole
    assert ".subckt talrin_buffer" in text and ".ends talrin_buffer" in text
    assert text.lower().count(".ends") == 1


def test_open_core_refuses_a_netlist_without_the_core():
    with pytest.raises(spice.SimulationError, match="no talrin_core"):
        ceiling_bench.open_core(NETLIST.replace("talrin_core", "other_core"))


def test_open_core_refuses_a_core_without_bias_lines():
    with pytest.raises(spice.SimulationError, match="vbn and vbp"):
        ceiling_bench.open_core(NETLIST.replace("vbp", "bias_p"))


def test_main_fails_without_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert ceiling_bench.main() == 2
