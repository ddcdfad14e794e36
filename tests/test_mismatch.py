"""Mismatch group run tests"""

import math

import pytest

from talrin import mismatch
from talrin.mismatch import NetlistError

NETLIST = """\
* two cells and a top level
.subckt pair vdd vss in out
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u
Cout out vss 1f
.ends pair
.subckt bias vdd vss isum vbn
XMNM isum vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=8 as={jfarea(0.5u,5)}
XRG isum vbn vss rppd w=0.5u l=19u
.ends bias
X1 vdd 0 a b pair
X2 vdd 0 isum vbn bias
.control
set wr_vecnames
xmn out in vss vss sg13_lv_nmos
.endc
"""

GROUPS = {
    "switch": ("switching pair", {"pair": mismatch.ALL}),
    "master": ("master and gate line", {"bias": {"xmnm", "xrg"}}),
}


# Devices and groups

def test_devices_lists_kit_devices_with_their_cells():
    found = mismatch.devices(NETLIST)
    assert [(device.cell, device.name, device.index) for device in found] == [
        ("pair", "xmp", 2), ("pair", "xmn", 3), ("bias", "xmnm", 7), ("bias", "xrg", 8)]


def test_switch_off_marks_every_device_outside_the_group():
    lines = mismatch.switch_off(NETLIST, (GROUPS["master"][1],)).splitlines()
    assert lines[2] == "XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u mm_ok=0"
    assert lines[3] == "XMN out in vss vss sg13_lv_nmos w=1u l=0.13u mm_ok=0"
    assert lines[7] == "XMNM isum vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=8 as={jfarea(0.5u,5)}"
    assert lines[8] == "XRG isum vbn vss rppd w=0.5u l=19u"
    changed = [number for number, line in enumerate(NETLIST.splitlines()) if line != lines[number]]
    assert changed == [2, 3]


def test_switch_off_by_device_name():
    kept = ({"bias": {"xrg"}},)
    lines = mismatch.switch_off(NETLIST, kept).splitlines()
    assert lines[7].endswith("as={jfarea(0.5u,5)} mm_ok=0")
    assert lines[8] == "XRG isum vbn vss rppd w=0.5u l=19u"


def test_switch_off_with_every_group_kept_changes_nothing():
    everything = tuple(members for label, members in GROUPS.values())
    assert mismatch.switch_off(NETLIST, everything) == NETLIST


def test_switch_off_with_nothing_kept_marks_all_four():
    text = mismatch.switch_off(NETLIST, ())
    assert text.count("mm_ok=0") == 4


@pytest.mark.parametrize("line, message", [
    ("XMN out in vss sg13_lv_nmos w=1u l=0.13u", "has 3 nodes"),
    ("XMN out in vss vss w=1u l=0.13u", "neither a kit device nor a subcircuit"),
    ("XMN out in vss vss sg13_lv_nmoss w=1u", "neither a kit device nor a subcircuit"),
    ("XMN w=1u l=0.13u", "calls no subcircuit"),
    ("MN out in vss vss sg13_lv_nmos w=1u", "needs a subcircuit call"),
    ("XMN out in vss vss sg13_lv_nmos w=1u mm_ok=1", "sets mm_ok already"),
    ("XRS a b rsil w = 0.5u l=450u", "neither a kit device nor a subcircuit"),
])
def test_garbled_device_line_raises(line, message):
    text = NETLIST.replace("XMN out in vss vss sg13_lv_nmos w=1u l=0.13u", line)
    with pytest.raises(NetlistError, match=message):
        mismatch.switch_off(text, ())


def test_continued_device_line_raises():
    text = NETLIST.replace("XRG isum vbn vss rppd w=0.5u l=19u", "XRG isum vbn vss rppd w=0.5u\n+ l=19u")
    with pytest.raises(NetlistError, match="goes on over several lines"):
        mismatch.devices(text)


def test_check_groups_accepts_a_partition():
    mismatch.check_groups(mismatch.devices(NETLIST), GROUPS)


def test_check_groups_finds_a_device_in_no_group():
    groups = {"switch": GROUPS["switch"], "master": ("master", {"bias": {"xmnm"}})}
    with pytest.raises(NetlistError, match="bias xrg belongs to no group"):
        mismatch.check_groups(mismatch.devices(NETLIST), groups)


def test_check_groups_finds_a_device_in_two_groups():
    groups = {**GROUPS, "gate": ("gate line", {"bias": {"xrg"}})}
    with pytest.raises(NetlistError, match="bias xrg belongs to master, gate"):
        mismatch.check_groups(mismatch.devices(NETLIST), groups)


def test_check_groups_finds_a_missing_name():
    groups = {**GROUPS, "master": ("master", {"bias": {"xmnm", "xrg", "xmnc"}})}
    with pytest.raises(NetlistError, match="group master: bias holds no xmnc"):
        mismatch.check_groups(mismatch.devices(NETLIST), groups)


def test_check_groups_finds_an_empty_cell():
    groups = {**GROUPS, "spare": ("spare cell", {"spare": mismatch.ALL})}
    with pytest.raises(NetlistError, match="group spare: spare holds no device"):
        mismatch.check_groups(mismatch.devices(NETLIST), groups)


# Netlist values

@pytest.mark.parametrize("field, value", [("4u", 4e-6), ("0.5u", 0.5e-6), ("420.00n", 420e-9), ("19u", 19e-6),
                                          ("1e-6", 1e-6), ("10meg", 1e7), ("3m", 3e-3), ("2", 2.0)])
def test_spice_number(field, value):
    assert mismatch.spice_number(field) == pytest.approx(value)


def test_spice_number_rejects_an_expression():
    with pytest.raises(NetlistError):
        mismatch.spice_number("{jarea(1u)}")


def test_device_size_reads_width_and_length():
    assert mismatch.device_size(NETLIST, "bias", "xmnm") == pytest.approx((4e-6, 0.5e-6))


def test_device_size_of_a_missing_device_raises():
    with pytest.raises(NetlistError, match="bias holds no xmnc"):
        mismatch.device_size(NETLIST, "bias", "xmnc")


def test_flop_netlist_takes_one_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"
                    ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\nXN11 a b VSS VSS sg13_lv_nmos w=420.00n "
                    "l=130.00n\n.ends sg13g2_dfrbp_1\n* next cell\n")
    assert mismatch.flop_netlist(path) == (".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n"
                                           "XN11 a b VSS VSS sg13_lv_nmos w=420.00n l=130.00n\n"
                                           ".ends sg13g2_dfrbp_1\n")


TYPICAL = mismatch.Corner("tt_1p20V_27C", "tt", 1.2, 27)
FAST_COLD = mismatch.Corner("ff_1p32V_0C", "ff", 1.32, 0, "bcs", "bcs", "bcs")


def test_header_uses_the_mismatch_libraries_and_seed():
    text = mismatch.header(7, "method=gear reltol=1e-3", TYPICAL)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt" in text
    assert ".option seed=7 method=gear reltol=1e-3" in text.splitlines()
    assert ".temp 27" in text.splitlines()
    assert ".param vdd=1.2" in text.splitlines()


def test_header_takes_the_corner():
    text = mismatch.header(3, "", FAST_COLD)
    lines = text.splitlines()
    assert any(line.endswith("cornerMOSlv.lib mos_ff_mismatch") for line in lines)
    assert any(line.endswith("cornerRES.lib res_bcs_mismatch") for line in lines)
    assert any(line.endswith("cornerCAP.lib cap_bcs_mismatch") for line in lines)
    assert any(line.endswith("cornerDIO.lib dio_ff") for line in lines)
    assert ".temp 0" in lines
    assert ".param vdd=1.32" in lines
    assert "tt" not in text.replace("ff_1p32V_0C", "")


def test_corners_reads_the_locked_corners():
    found = mismatch.corners()
    assert list(found) == ["tt_1p20V_27C", "ss_1p08V_0C", "ss_1p08V_100C", "ff_1p08V_100C", "ff_1p32V_0C"]
    assert found["tt_1p20V_27C"] == TYPICAL
    assert found["ff_1p32V_0C"] == FAST_COLD
    assert found["ss_1p08V_100C"].res == "wcs"


def test_corners_refuses_an_entry_without_a_supply(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(NetlistError, match="vdd"):
        mismatch.corners(path)


def test_corners_refuses_a_file_without_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(NetlistError, match="no corners"):
        mismatch.corners(path)


def test_parts_split_the_same_devices_as_the_groups():
    def members(groups):
        return {(cell, name) for label, cells in groups.values() for cell, names in cells.items()
                for name in (names if names != mismatch.ALL else ["*"])}

    coarse = members(mismatch.GROUPS)
    fine = members(mismatch.PARTS)
    assert {"talrin_vi", "talrin_divide"} == {cell for cell, name in fine - coarse}
    assert {("talrin_vi", "*"), ("talrin_divide", "*")} == coarse - fine
    assert len(mismatch.PARTS) > len(mismatch.GROUPS)


def test_body_sets_code_32():
    text = mismatch.body()
    assert "VT5 trim5_source 0 {vdd}" in text.splitlines()
    assert all(f"VT{bit} trim{bit}_source 0 0" in text.splitlines() for bit in range(5))
    assert "VCTRL ctrl_source 0 0.85" in text.splitlines()


# Statistics and estimate

def test_spread_uses_the_sample_sigma():
    mean, ratio = mismatch.spread([99.0, 101.0])
    assert mean == 100.0
    assert ratio == pytest.approx(math.sqrt(2) / 100)


def test_spread_needs_two_samples():
    with pytest.raises(mismatch.MeasureError):
        mismatch.spread([100.0])


def test_sigma_interval_of_30_samples():
    low, high = mismatch.sigma_interval(0.01, 30)
    # chi-square quantiles of 29 degrees at 5 % and 95 % are 17.708 and 42.557
    assert low == pytest.approx(0.01 * math.sqrt(29 / 42.557), rel=2e-3)
    assert high == pytest.approx(0.01 * math.sqrt(29 / 17.708), rel=2e-3)


def test_sensitivity_of_a_square_root_law():
    assert mismatch.sensitivity(math.sqrt(0.98), math.sqrt(1.02)) == pytest.approx(0.5)


COEFFICIENTS = {
    "sg13g2_lv_nmos_delvto_mm": 0.0039, "sg13g2_lv_nmos_factuo_mm": 0.005,
    "sg13g2_lv_nmos_dw_mm": 4e-9, "sg13g2_lv_nmos_dl_mm": 2e-9,
    "sg13g2_lv_pmos_delvto_mm": 0.0022, "sg13g2_lv_pmos_factuo_mm": 0.0033,
    "sg13g2_lv_pmos_dw_mm": 4e-9, "sg13g2_lv_pmos_dl_mm": 2e-9,
}


def test_kit_coefficients_reads_param_lines(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text("* kit\n.param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_dl_mm = 2e-9\n")
    assert mismatch.kit_coefficients(path) == {"sg13g2_lv_nmos_delvto_mm": 0.0039, "sg13g2_lv_nmos_dl_mm": 2e-9}


def test_current_sigma_of_a_4_by_1_nmos():
    # 4 um2: 1.95 mV at 10 /V, 0.25 % mobility, 0.1 % width, 0.2 % length
    sigma = mismatch.current_sigma(10.0, 4e-6, 1e-6, "lv_nmos", COEFFICIENTS)
    assert sigma == pytest.approx(math.sqrt(0.0195 ** 2 + 0.0025 ** 2 + 0.001 ** 2 + 0.002 ** 2))


def test_estimates_split_shared_and_stage_devices():
    sizes = {role: (4e-6, 1e-6) for role in mismatch.ROLES}
    bias = {"nmos_gm": 10.0, "nmos_ids": 1.0, "pmos_gm": 10.0, "pmos_ids": 1.0}
    estimate, current = mismatch.estimates(sizes, bias, 0.6, 0.2, COEFFICIENTS, stages=4)
    nmos_device = mismatch.current_sigma(10.0, 4e-6, 1e-6, "lv_nmos", COEFFICIENTS)
    pmos_device = mismatch.current_sigma(10.0, 4e-6, 1e-6, "lv_pmos", COEFFICIENTS)
    assert current["master"] == pytest.approx(nmos_device)
    assert estimate["nmos"] == pytest.approx(math.hypot(0.6 * nmos_device, 0.4 * nmos_device / 2))
    assert estimate["pmos"] == pytest.approx(
        math.sqrt((0.2 * nmos_device) ** 2 + (0.2 * pmos_device) ** 2 + (0.2 * pmos_device / 2) ** 2))


@pytest.mark.parametrize("groups", [mismatch.GROUPS, mismatch.PARTS], ids=["groups", "parts"])
def test_groups_partition_the_committed_cells(groups):
    text = mismatch.spice.flatten(mismatch.ROOT / "cells" / "talrin.spice", set())
    text += mismatch.flop_netlist(mismatch.STANDARD_CELLS)
    mismatch.check_groups(mismatch.devices(text), groups)


def test_roles_name_devices_of_the_committed_cells():
    text = mismatch.spice.flatten(mismatch.ROOT / "cells" / "talrin.spice", set())
    sizes = {role: mismatch.device_size(text, cell, name) for role, (cell, name) in mismatch.ROLES.items()}
    assert sizes["master"] == pytest.approx((4e-6, 0.5e-6))
    assert sizes["starving_nmos"] == pytest.approx((12e-6, 0.5e-6))
