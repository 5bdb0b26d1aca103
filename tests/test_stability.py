import importlib
import pytest

import khn


@pytest.fixture
def stability():
    return importlib.import_module("stability")


NETLIST = """.subckt zload z vref ibias vdd vss
XM1 d1 vref tail vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 z z tail vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM3 d1 d1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
XM4 z d1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends
"""


def test_open_copy_moves_the_pair_gate(stability):
    text = stability.open_copy(NETLIST, "zload")
    assert text.startswith(".subckt zload_open zgate z vref ibias vdd vss")
    assert "XM2 z zgate tail vss" in text
    assert "XM1 d1 vref tail vss" in text


def test_open_copy_needs_exactly_one_gate(stability):
    with pytest.raises(khn.BenchError):
        stability.open_copy(NETLIST.replace("XM1 d1 vref", "XM1 d1 z"), "zload")
    with pytest.raises(khn.BenchError):
        stability.open_copy(NETLIST.replace("XM2 z z", "XM2 z vref"), "zload")
    with pytest.raises(khn.BenchError):
        stability.open_copy(NETLIST, "zload_q")


def test_probed_top_splits_the_reference(tmp_path):
    import startup

    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "scabiquad.spice").write_text(".subckt scabiquad a b\nxbias iref idac vdd vss bias\nxtree iref x bias_tree\n.ends scabiquad\n")
    text = startup.probed_top(str(tmp_path))
    assert "xbias iref_core idac vdd vss bias\nvsense_iref iref_core iref 0" in text
    assert text.startswith(".subckt scabiquad_probed a b") and text.rstrip().endswith(".ends scabiquad_probed")
    (tmp_path / "spice" / "scabiquad.spice").write_text(".subckt scabiquad a b\n.ends scabiquad\n")
    with pytest.raises(khn.BenchError):
        startup.probed_top(str(tmp_path))
