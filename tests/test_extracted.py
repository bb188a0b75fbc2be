# Extracted-netlist finger merge tests

import pytest

from ranpulse import extracted

NETLIST = """* cell, extracted
.subckt cell a b vdd vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.3p ps=1.4u w=1u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=1.4u as=0.2p ps=1.2u w=1u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.2p pd=1.2u as=0.3p ps=1.4u w=1u l=1u pre_layout=0
X3 a g vdd vdd sg13_lv_pmos ad=0.5p pd=2u as=0.5p ps=2u w=2u l=0.5u pre_layout=0
X4 a b vss rppd l=10u w=1u b=0
C0 a b 1f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_swapped_fingers_merge_with_their_junctions():
    merged = devices(extracted.merge(NETLIST))
    print(merged)
    assert len(merged) == 3
    first = dict(field.split("=") for field in merged[0][6:])
    assert merged[0][1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert first["w"] == "2u" and first["ng"] == "2" and first["l"] == "0.5u"
    # a carries 0.2p from X0 and 0.2p from X1, b carries 0.3p twice
    assert first["ad"] == "0.4p" and first["as"] == "0.6p"
    assert first["pd"] == "2.4u" and first["ps"] == "2.8u"


def test_other_length_and_model_stay_apart():
    merged = devices(extracted.merge(NETLIST))
    assert [fields[5] for fields in merged] == ["sg13_lv_nmos", "sg13_lv_nmos", "sg13_lv_pmos"]
    assert "l=1u" in merged[1]


def test_other_lines_are_kept():
    text = extracted.merge(NETLIST)
    assert "X4 a b vss rppd l=10u w=1u b=0" in text
    assert "C0 a b 1f" in text
    assert text.splitlines()[1] == ".subckt cell a b vdd vss"


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        extracted.merge(NETLIST.replace("w=2u", "w=two"))


def test_netlist_without_devices_fails():
    with pytest.raises(ValueError):
        extracted.merge("* empty\n.subckt cell a\n.ends cell\n")
