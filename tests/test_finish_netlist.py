# ==============================================================================
# test_finish_netlist.py   naming, dummies and rppd bodies of the extraction
# ==============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("finish_netlist", ROOT / "layout" / "finish_netlist.py")
finish_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(finish_netlist)

PARENT = """\
.subckt front_end A B OUT VDD VSS
XCORE A B OUT VDD VSS core
XR1 VDD OUT VSS rppd w=2u l=10u
.ends front_end
"""
CORE = """\
.subckt core IN1 IN2 Y VDD VSS
XM1 Y IN1 MID VSS sg13_lv_nmos w=8u l=0.5u ng=4
XM2 MID IN2 VSS VSS sg13_lv_nmos w=8u l=1u ng=4
.ends core
"""
EXTRACTED = """\
* test
.subckt front_end OUT A B VDD VSS
X0 MID A OUT VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u M=4
X1 VSS B MID VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=1u M=4
X2 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=1u M=2
X3 VDD VDD VSS rppd l=10u w=2u
X4 VDD OUT VSS rppd l=10u w=2u
C0 a_1_2# VSS 2f $ **FLOATING
C1 a_1_2# OUT 1f
C2 OUT VSS 3f
.ends
"""
EXT = 'device rsubckt rppd 1 2 3 4 w=400 l=2000 "VSS" "a_1_2#" 0 0 "VDD" 400 1,1 "OUT" 400 1,1\n'


@pytest.fixture
def case(tmp_path):
    (tmp_path / "top.sp").write_text(PARENT)
    (tmp_path / "core.sp").write_text(CORE)
    (tmp_path / "magic.spice").write_text(EXTRACTED)
    (tmp_path / "top.ext").write_text(EXT)
    return tmp_path


def run(case):
    out = case / "out.spice"
    result = finish_netlist.finish(case / "magic.spice", case / "top.ext",
                                   [case / "top.sp", case / "core.sp"], out)
    return result, out.read_text().splitlines()


def capacitance(lines, a, b):
    total = 0.0
    for line in lines:
        if line.startswith("C") and {line.split()[1], line.split()[2]} == {a, b}:
            total += float(line.split()[3].rstrip("f"))
    return total


def test_devices_take_schematic_names(case):
    (devices, dropped, _), lines = run(case)
    names = sorted(line.split()[0] for line in lines if line.startswith("X"))
    assert names == ["XCORE_XM1", "XCORE_XM2", "XR1"]
    assert devices == 3
    assert dropped == 2


def test_ports_follow_the_schematic_order(case):
    _, lines = run(case)
    assert lines[1] == ".subckt front_end A B OUT VDD VSS"


def test_body_capacitance_is_split_between_the_ends(case):
    _, lines = run(case)
    assert capacitance(lines, "OUT", "VSS") == pytest.approx(3.0 + 1.0)
    assert capacitance(lines, "VDD", "VSS") == pytest.approx(1.0)
    assert capacitance(lines, "OUT", "VDD") == pytest.approx(0.5)
    assert not any("a_1_2#" in line for line in lines)


def test_unmatched_device_keeps_its_name(case, capsys):
    path = case / "magic.spice"
    path.write_text(path.read_text().replace("X1 VSS B MID", "X1 VSS A MID"))
    _, lines = run(case)
    assert any(line.startswith("X1 VSS A MID") for line in lines)
    assert "no device for XCORE_XM2" in capsys.readouterr().out


def test_wrong_ports_fail(case):
    path = case / "magic.spice"
    path.write_text(path.read_text().replace("OUT A B VDD VSS", "OUT A B VDD GND"))
    with pytest.raises(SystemExit):
        run(case)


def test_garbled_capacitor_fails(case):
    path = case / "magic.spice"
    path.write_text(path.read_text().replace("C2 OUT VSS 3f", "C2 OUT VSS three"))
    with pytest.raises(ValueError):
        run(case)


def test_fingers_merge_with_their_areas_summed():
    lines = ["X0 D G S B sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u",
             "X1 S G D B sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.5u",
             "X2 D G S B sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=0.5u"]
    merged = finish_netlist.merge_fingers(lines)
    assert len(merged) == 2
    words = dict(word.split("=") for word in merged[0].split() if "=" in word)
    assert merged[0].split()[1:5] == ["D", "G", "S", "B"]
    assert words["m"] == "2"
    assert finish_netlist.number(words["ad"]) * 2 == pytest.approx(6e-12)
    assert finish_netlist.number(words["as"]) * 2 == pytest.approx(5e-12)
    assert finish_netlist.number(words["pd"]) * 2 == pytest.approx(14e-6)
    assert finish_netlist.number(words["ps"]) * 2 == pytest.approx(14e-6)
