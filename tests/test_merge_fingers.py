import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* fd_core, extracted by Magic
.subckt pair A B G VSS
X0 A G S VSS sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1.75u l=0.13u pre_layout=0
X1 S G A VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1.75u l=0.13u pre_layout=0
X2 B G S VSS sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1.75u l=0.13u pre_layout=0
X3 A VSS cap_cmim l=26u w=26u
.ends pair
Cw0 A B 1.5e-15
""".splitlines(True)


def devices(lines):
    return [line for line in lines if line.startswith("XM")]


def test_parallel_fingers_become_one_device():
    lines, fingers, merged = merge_fingers.merge_netlist(NETLIST)
    assert (fingers, merged) == (3, 2)
    first = devices(lines)[0].split()
    assert first[1:6] == ["A", "G", "S", "VSS", "sg13_lv_nmos"]
    assert "w=3.5000u" in first and "ng=2" in first


def test_a_flipped_finger_keeps_its_areas_on_the_right_net():
    lines, _, _ = merge_fingers.merge_netlist(NETLIST)
    first = devices(lines)[0].split()
    # both fingers have 0.3p on A and 0.5p on S, whichever way they were drawn
    assert "ad=0.6p" in first and "as=1p" in first
    assert "pd=4u" in first and "ps=6u" in first


def test_other_lines_stay_and_devices_sit_inside_the_subcircuit():
    lines, _, _ = merge_fingers.merge_netlist(NETLIST)
    assert "X3 A VSS cap_cmim l=26u w=26u" in lines and "Cw0 A B 1.5e-15" in lines
    assert lines.index(".ends pair") > max(lines.index(line) for line in devices(lines))


def test_a_different_length_is_not_merged():
    netlist = list(NETLIST)
    netlist[3] = netlist[3].replace("l=0.13u", "l=0.5u")
    _, _, merged = merge_fingers.merge_netlist(netlist)
    assert merged == 3


def test_garbled_or_empty_input_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge_netlist([".subckt x A\n", "X0 A G S VSS sg13_lv_nmos w=1.75u l=abc\n", ".ends\n"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge_netlist([".subckt x A\n", "X3 A VSS cap_cmim l=26u w=26u\n", ".ends\n"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge_netlist(["X0 A G S VSS sg13_lv_nmos w=1.75u l=0.13u\n"])
