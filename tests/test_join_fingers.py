import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

import join_fingers  # noqa: E402

EXTRACTED = """* cdta, extracted by Magic
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u pre_layout=0
X4 d g s vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=4u pre_layout=0
Cw0 d s 1e-15
.ends cell
"""


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_equal_fingers_become_one_line_with_m():
    joined = devices(join_fingers.join(EXTRACTED.splitlines()))
    assert joined[0].startswith("X0 d g s vss") and joined[0].endswith(" m=2")
    assert joined[1].startswith("X2 d g s vss") and joined[1].endswith(" m=2")
    assert joined[2].startswith("X4 ") and " m=" not in joined[2]
    assert len(joined) == 3


def test_other_lines_are_kept_in_place():
    joined = join_fingers.join(EXTRACTED.splitlines())
    assert joined[:2] == EXTRACTED.splitlines()[:2]
    assert "Cw0 d s 1e-15" in joined and joined[-1] == ".ends cell"


def test_swapped_junctions_are_another_finger():
    lines = EXTRACTED.replace("X1 s g d vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p",
                              "X1 s g d vss sg13_lv_nmos ad=0.19p pd=2.68u as=0.34p").splitlines()
    assert len(devices(join_fingers.join(lines))) == 4


@pytest.mark.parametrize("line", [
    "X9 d g s vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p w=1u l=4u",
    "X9 d g s vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=4u ng=2",
    "X9 d g s vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=one l=4u",
    "X9 d g s sg13_lv_nmos w=1u",
])
def test_garbled_device_fails(line):
    with pytest.raises(join_fingers.JoinError):
        join_fingers.join([line])


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(OSError):
        join_fingers.main(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(join_fingers.JoinError):
        join_fingers.main(str(tmp_path / "empty.spice"), str(tmp_path / "out.spice"))
