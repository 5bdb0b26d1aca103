import importlib
import subprocess

import numpy
import pytest

import khn
import measure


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


def test_open_copy_keeps_capacitors_and_refuses_an_inner_node(stability):
    netlist = """.subckt bias_tree itrim vcp vcd vdd vss
XMPS vcd itrim vdd vdd sg13_lv_pmos w=1u l=1u
XMPD vcd vcg vss vss sg13_lv_nmos w=1u l=1u
XMPF vdd vcd vcg vss sg13_lv_nmos w=1u l=1u
XCVCD vss vcd vss vss sg13_lv_nmos w=1u l=1u
XMP0 vcp vcg vss vss sg13_lv_nmos w=1u l=1u
.ends
"""
    text = stability.open_copy(netlist, "bias_tree", "vcd", "vcg")
    assert text.startswith(".subckt bias_tree_open_vcd vcdgate itrim vcp vcd vdd vss")
    assert "XMPF vdd vcdgate vcg vss" in text and "XCVCD vss vcd vss vss" in text
    assert "XMPS vcd itrim" in text and "XMPD vcd vcg" in text
    with pytest.raises(khn.BenchError):
        stability.open_copy(netlist, "bias_tree", "vcg", "vcp")


TOP = """.subckt scabiquad iin lp vdd vss
xsummer iin sum_n z1 vdd vss cdta
xtree itrim vcp vdd vss bias_tree
.ends scabiquad
"""


def test_open_top_breaks_a_port_net(stability):
    text = stability.open_top(TOP, "xsummer", "cdta", "n", ["p", "n", "z", "vdd", "vss"])
    assert "xsummer break_gate iin sum_n z1 vdd vss cdta_open_n" in text
    assert "vinject break_gate sum_n dc 0 ac 1\niinject 0 sum_n dc 0 ac 0\n.ends scabiquad" in text
    assert "xtree itrim vcp vdd vss bias_tree" in text


def test_open_top_refuses_an_inner_node(stability):
    with pytest.raises(khn.BenchError):
        stability.open_top(TOP, "xtree", "bias_tree", "vcd", ["itrim", "vcp", "vdd", "vss"])


def test_open_top_refuses_a_wrong_instance(stability):
    with pytest.raises(khn.BenchError):
        stability.open_top(TOP, "xint2", "cdta", "p", ["p", "n", "z", "vdd", "vss"])
    with pytest.raises(khn.BenchError):
        stability.open_top(TOP, "xsummer", "cdta", "p", ["p", "n", "z", "vss"])
    with pytest.raises(khn.BenchError):
        stability.open_top(TOP, "xsummer", "zload", "p", ["p", "n", "z", "vdd", "vss"])
    with pytest.raises(khn.BenchError):
        stability.open_top(TOP.replace(".ends scabiquad", ".ends"), "xsummer", "cdta", "p", ["p", "n", "z", "vdd", "vss"])


KNOWN_LOOP = """known loop
* two transconductors, inverting then not, from the gate side x through m to the node side y
.subckt loop x y
g1 m 0 x 0 {gm1}
rm m 0 {rm}
cm m 0 {cm}
g2 y 0 m 0 -{gm2}
r1 y 0 {r1}
c1 y 0 {c1}
r2 x 0 {r2}
c2 x 0 {c2}
.ends
xloop break_gate node loop
vinject break_gate node dc 0 ac 1
iinject 0 node dc 0 ac 0
.control
ac dec 20 1k 10g
set wr_singlescale
wrdata voltage.txt v(break_gate)
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 20 1k 10g
wrdata current.txt i(vinject)
.endc
.end
"""


def test_injections_recover_a_known_loop_in_ngspice(stability, tmp_path):
    """A signal with a known answer: T = gm1 Zm gm2 (Z1 || Z2), with the gate side's Z2 of the same order as Z1."""
    values = {"gm1": 1e-3, "rm": 1e5, "cm": 1e-12, "gm2": 1e-4, "r1": 1e5, "c1": 2e-12, "r2": 1e4, "c2": 0.5e-12}
    deck = KNOWN_LOOP
    for name, value in values.items():
        deck = deck.replace("{" + name + "}", f"{value:g}")
    (tmp_path / "known.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    frequency, gate = measure.read_ac(str(tmp_path / "voltage.txt"), ["gate"])
    _, current = measure.read_ac(str(tmp_path / "current.txt"), ["current"])
    s = 2j * numpy.pi * frequency
    impedance = {name: 1 / (1 / values["r" + name] + s * values["c" + name]) for name in ("m", "1", "2")}
    known = values["gm1"] * impedance["m"] * values["gm2"] / (1 / impedance["1"] + 1 / impedance["2"])
    assert abs(known[0]) == pytest.approx(90.9, rel=1e-3)
    assert numpy.allclose(stability.loop_gain(gate["gate"], current["current"]), known, rtol=1e-3)
    assert not numpy.allclose(stability.loop_gain(gate["gate"], -current["current"]), known, rtol=0.1)
    assert not numpy.allclose(-(gate["gate"] - 1) / gate["gate"], known, rtol=0.1)
