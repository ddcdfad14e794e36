"""Tests of the merge of parallel fingers in the extracted core"""

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge_parallel", ROOT / "layout" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_parallel)

EXTRACTED = """* cell, extracted by Magic
.subckt cell vdd vss a b
X0 a g vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.14n ps=1.4m w=2u l=0.5u pre_layout=0
X4 vss b vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=10u pre_layout=0
X5 vss b vss vss sg13_lv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=10u pre_layout=0
X6 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.5u pre_layout=0
X7 b a vss rppd l=25u w=0.5u b=0
Cw0 a vss 2.8e-15
.ends cell
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return {key: value for key, _, value in (field.partition("=") for field in fields[6:])}


def test_parallel_fingers_become_one_instance_of_m():
    text, counts = merge_parallel.merge(EXTRACTED)
    merged = [fields for fields in instances(text) if fields[0] == "X0"]
    assert len(merged) == 1
    values = params(merged[0])
    assert values["m"] == "3"
    assert values["w"] == "2u" and values["l"] == "0.5u"
    # X1 lies the other way round, so its source area counts on X0's drain net
    assert float(values["ad"]) == pytest.approx((0.68 + 0.68 + 0.38) / 3 * 1e-12)
    assert float(values["as"]) == pytest.approx((0.38 + 0.38 + 0.38) / 3 * 1e-12)
    assert float(values["pd"]) == pytest.approx((4.68 + 4.68 + 2.38) / 3 * 1e-6)
    assert counts == {"transistors": 7, "instances": 4, "dummies": 1}


def test_other_widths_dummies_unsized_fingers_resistors_and_capacitors():
    text, _ = merge_parallel.merge(EXTRACTED)
    names = [fields[0] for fields in instances(text)]
    # a finger of another width stays apart, the dummy goes, the unsized gate capacitors stay as written
    assert "X6" in names
    assert "X3" not in names
    assert names.count("X4") == 1 and names.count("X5") == 1
    assert "X7 b a vss rppd l=25u w=0.5u b=0" in text
    assert "Cw0 a vss 2.8e-15" in text
    assert text.splitlines()[1] == ".subckt cell vdd vss a b"


def test_main_refuses_a_netlist_that_is_not_magics(tmp_path, capsys):
    (tmp_path / "own.spice").write_text(EXTRACTED.replace("extracted by Magic", "extracted by the project"))
    assert merge_parallel.main([str(tmp_path / "own.spice"), str(tmp_path / "out.spice")]) == 1
    assert "Magic's extraction" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_main_writes_the_merged_netlist_with_its_counts(tmp_path):
    (tmp_path / "cell.spice").write_text(EXTRACTED)
    assert merge_parallel.main([str(tmp_path / "cell.spice"), str(tmp_path / "out.spice")]) == 0
    first = (tmp_path / "out.spice").read_text().splitlines()[0]
    assert "7 transistors as 4 instances, 1 dummies left out" in first


def test_unreadable_parameter_fails():
    with pytest.raises(merge_parallel.MergeError):
        merge_parallel.merge(EXTRACTED.replace("w=1u", "w=one"))


KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def test_merged_fingers_draw_the_current_and_charge_of_the_fingers(tmp_path):
    # twelve fingers, three of them turned round, against their merged instance, in DC and at 1 GHz
    fingers = "\n".join(
        f"X{index} {'d1 g s' if index % 4 else 's g d1'} 0 sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u "
        f"w=2u l=0.5u pre_layout=0" for index in range(12))
    text, counts = merge_parallel.merge(f"* c, extracted by Magic\n.subckt c d1 g s\n{fingers}\n.ends c\n")
    assert counts["instances"] == 1
    merged = text.replace(".subckt c d1 g s", ".subckt m d1 g s").replace(".ends c", ".ends m")
    osdi = "\n".join(f"osdi {KIT / 'osdi' / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi",
                                                                  "mosvar.osdi"))
    (tmp_path / ".spiceinit").write_text(f"set ngbehavior=hsa\n{osdi}\n")
    deck = f"""* merged fingers
.lib {KIT / 'models' / 'cornerMOSlv.lib'} mos_tt
.subckt c d1 g s
{fingers}
.ends c
{merged}
VG g 0 0.5 ac 1
VD1 d1 0 0.6
VD2 d2 0 0.6
VS1 s1 0 0
VS2 s2 0 0
X1 d1 g s1 c
X2 d2 g s2 m
.control
op
print i(vd1) i(vd2)
ac lin 1 1e9 1e9
print imag(i(vs1)) imag(i(vs2))
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, number = line.partition(" = ")
        if number:
            values[name.strip()] = float(number.split()[0].split(",")[0])
    # twelve 2/0.5 um fingers at 0.5 V draw about 0.4 mA and hold about 0.1 pF of gate at 1 GHz
    assert abs(values["i(vd1)"]) > 1e-4
    assert abs(values["imag(i(vs1))"]) > 1e-5
    assert values["i(vd1)"] == pytest.approx(values["i(vd2)"], rel=1e-6)
    assert values["imag(i(vs1))"] == pytest.approx(values["imag(i(vs2))"], rel=1e-6)
