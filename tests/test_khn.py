import pytest

import khn


def test_code_bits_msb_first():
    assert khn.code_bits(54) == [0, 1, 1, 0, 1, 1, 0]
    assert khn.code_bits(64) == [1, 0, 0, 0, 0, 0, 0]
    with pytest.raises(khn.BenchError):
        khn.code_bits(128)


@pytest.mark.parametrize("target", range(128))
def test_search_finds_every_code(target):
    assert khn.successive_approximation(lambda trial: trial <= target) == target


def test_search_with_swapped_sign_runs_to_the_end():
    assert khn.successive_approximation(lambda trial: trial > 54) == 127
    assert khn.successive_approximation(lambda trial: trial >= 54) == 127


def test_code_sources_drive_the_right_pins():
    lines = khn.code_sources(65)
    assert "vcode6 codesrc6 0 {vdd}" in lines
    assert "vcode0 codesrc0 0 {vdd}" in lines
    assert "vcode1 codesrc1 0 0" in lines
    assert "rcode3 codesrc3 code3 1k" in lines


def corner_environment(tmp_path, header):
    path = tmp_path / "header.spice"
    path.write_text(header)
    return {
        "SIGNOFF_HEADER": str(path),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_VDD": "1.08",
        "SIGNOFF_TEMP": "-40",
    }


def test_corner_header_override(tmp_path):
    corner = khn.Corner(corner_environment(tmp_path, "* slow\n.lib x mos_ss\n.temp -40\n.param vdd=1.08\n"))
    text = corner.header(temp=27, vdd=1.2)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text and "-40" not in text
    assert corner.header() == corner.header_text


def test_corner_rejects_missing_parts(tmp_path):
    environment = corner_environment(tmp_path, "* no temp\n.param vdd=1.08\n")
    with pytest.raises(khn.BenchError):
        khn.Corner(environment)
    environment = corner_environment(tmp_path, "* ok\n.temp 27\n.param vdd=1.2\n")
    del environment["SIGNOFF_DIR"]
    with pytest.raises(khn.BenchError):
        khn.Corner(environment)
