# ==============================================================================
# test_split.py    mismatch switch of the offset split
# ==============================================================================

import pytest

from waktrim.split import GROUPS, REST, in_group, switch_off
from waktrim.tables import MeasurementError

CELL = """\
.subckt preamp_latch VIP VIM OUTP OUTM AVDD VSS
* input pair
XMAI    DACP  VIP   SA    VSS  sg13_lv_nmos w=50u   l=0.5u  ng=5
XMXP    OUTP  OUTM  SX    VSS  sg13_lv_nmos w=32u   l=0.3u
+       ng=8
XRLP    AVDD  OUTP  VSS   rppd  w=2u   l=10.36u b=0  ; load
XSUB    OUTP  OUTM  VSS   other_cell
.ends preamp_latch
XMAI    a b c d sg13_lv_nmos w=1u l=1u
"""


def lines_of(text):
    return [line for line in text.splitlines() if line.strip()]


def test_pairs_keep_only_their_device():
    text, kept = switch_off(CELL, "pairs")
    lines = lines_of(text)
    assert kept == [("preamp_latch", "XMAI")]
    assert not lines[2].endswith("mm_ok=0")
    # the switch goes on the last line of a continued statement
    assert lines[3].endswith("l=0.3u")
    assert lines[4].endswith("ng=8 mm_ok=0")
    assert lines[5] == "XRLP    AVDD  OUTP  VSS   rppd  w=2u   l=10.36u b=0 mm_ok=0 ; load"
    assert "mm_ok" not in lines[6]
    # the same name outside the cell is another device
    assert lines[8].endswith("mm_ok=0")


def test_rest_is_the_complement():
    _, kept = switch_off(CELL, REST)
    assert kept == [("", "XMAI")]
    assert not in_group(REST, "preamp_latch", "XMAI")
    assert in_group(REST, "preamp_latch", "XMDQ")
    assert sum(in_group(group, "preamp_latch", "XMTA") for group in GROUPS) == 1
    assert in_group("cross", "preamp_latch", "XMXM")
    assert not in_group("cross", "regen_latch", "XMXP")
    assert in_group("dac", "trim_dac", "XMU3")


def test_unknown_group_fails():
    with pytest.raises(MeasurementError, match="unknown device group"):
        switch_off(CELL, "nogroup")


def test_switch_already_set_fails():
    with pytest.raises(MeasurementError, match="already sets mm_ok"):
        switch_off(CELL.replace("ng=5", "ng=5 mm_ok=1"), "loads")


def test_instance_without_cell_fails():
    with pytest.raises(MeasurementError, match="names no subcircuit"):
        switch_off("X1 w=1u\n", "pairs")
