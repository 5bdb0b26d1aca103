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


def test_next_stage_has_its_own_supply_and_every_output():
    lines = khn.next_stage(("lp", "bp", "hp"))
    text = "\n".join(lines)
    for output in ("lp", "bp", "hp"):
        assert f"vsense_{output} {output} {output}_load 0" in lines
        assert f"xnext_{output} {output}_load " in text
    assert " vdd 0 " not in text.replace("next_vdd 0", "")
    assert "vnext_supply next_vdd 0 {vdd}" in lines


def test_code_stepping_alters_only_changed_bits():
    import codes

    lines = codes.stepping("out.txt", [0, 1, 2, 3], 1.2)
    alters = [line for line in lines if line.startswith("alter")]
    assert alters[:7] == [f"alter vcode{bit} dc=0" for bit in range(6, -1, -1)]
    assert alters[7:] == ["alter vcode0 dc=1.2", "alter vcode1 dc=1.2", "alter vcode0 dc=0", "alter vcode0 dc=1.2"]
    assert sum(1 for line in lines if line.startswith("wrdata")) == 4
