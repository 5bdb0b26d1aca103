import importlib
import pytest

import khn


@pytest.fixture
def stability():
    return importlib.import_module("stability")


NETLIST = """.subckt zload z vref vcp ibias vdd vss
XM1 d1 z tail vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 d2 vref tail vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XN1O z g1 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XP2A z d2 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends
"""


def test_open_copy_moves_the_pair_gate(stability):
    text = stability.open_copy(NETLIST, "zload", "z", "d1")
    assert text.startswith(".subckt zload_open_z zgate z vref vcp ibias vdd vss")
    assert "XM1 d1 zgate tail vss" in text
    assert "XM2 d2 vref tail vss" in text
    assert text.rstrip().endswith(".ends zload_open_z")


def test_open_copy_moves_the_booster_gate(stability):
    netlist = ".subckt cdta p n z vss\nXMRP gp p vss vss sg13_lv_nmos w=1u l=1u\nXMRN gn n vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"
    text = stability.open_copy(netlist, "cdta", "n", "gn")
    assert "XMRN gn ngate vss vss" in text and "XMRP gp p vss vss" in text
    assert text.startswith(".subckt cdta_open_n ngate p n z vss")


def test_open_copy_refuses_other_sensing_gates(stability):
    with pytest.raises(khn.BenchError):
        stability.open_copy(NETLIST.replace("XM2 d2 vref", "XM2 d2 z"), "zload", "z", "d1")
    with pytest.raises(khn.BenchError):
        stability.open_copy(NETLIST.replace("XM1 d1 z", "XM1 d1 vref"), "zload", "z", "d1")
    with pytest.raises(khn.BenchError):
        stability.open_copy(NETLIST, "zload_q", "z", "d1")
    with pytest.raises(khn.BenchError):
        stability.open_copy(NETLIST, "zload", "tail", "d1")
    with pytest.raises(khn.BenchError):
        stability.open_copy(NETLIST, "zload", "z", "d2")


def test_open_copy_moves_every_finger_line_and_keeps_dummies(stability):
    netlist = """.subckt cdta p n z gp vss
X131 vss p gp vss sg13_lv_nmos w=1u l=4u
X132 gp p vss vss sg13_lv_nmos w=1u l=4u m=2
X197 p p p qo sg13_lv_pmos w=4u l=0.5u
X208 n n n vss sg13_lv_nmos w=3.5u l=4u
.ends
"""
    text = stability.open_copy(netlist, "cdta", "p", "gp")
    assert "X131 vss pgate gp vss" in text and "X132 gp pgate vss vss" in text
    assert "X197 p p p qo" in text and "X208 n n n vss" in text
