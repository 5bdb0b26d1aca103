import os
import re

import numpy

import pytest

import khn
import measure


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


def test_summer_gain_of_an_ideal_filter():
    frequency = numpy.logspace(4, 8, 201)
    s = 2j * numpy.pi * frequency
    w0 = 2 * numpy.pi * 1.02e6
    denominator = s**2 + s * w0 / 0.707 + w0**2
    response = {"lp": -(w0**2) / denominator, "hp": -(s**2) / denominator, "bp": -s * w0 / denominator}
    f0 = measure.f0_from_lowpass(frequency, response["lp"])
    assert khn.summer_gain(frequency, response, f0) == pytest.approx(1.0, abs=0.002)
    # an hp path 4% high reads 1.04, a 4% low one 0.96
    for scale in (1.04, 0.96):
        scaled = dict(response, hp=scale * response["hp"])
        assert khn.summer_gain(frequency, scaled, f0) == pytest.approx(scale, abs=0.003)


def test_trim_ratio_centres_the_half_step():
    step = khn.GM_EXPONENT / (54 + khn.RESET_CODE)
    assert khn.TRIM_RATIO == pytest.approx(1.0 - step)
    assert 0.99 < khn.TRIM_RATIO < 1.0


def test_dac_offset_is_the_drawn_fixed_part():
    sheet = open(os.path.join(os.path.dirname(__file__), "..", "xschem", "dac.sch")).read()
    fixed = re.search(r"name=MBF [^}]*\bng=(\d+)", sheet)
    assert fixed and int(fixed.group(1)) == khn.DAC_OFFSET


def deck_with_transient_op():
    return "title\n" + khn.OP_OPTIONS[0] + "\n.control\n" + khn.TRANSIENT_OP + "\nac lin 1 1meg 1meg\n.endc\n.end\n"


def test_stepping_first_takes_a_clean_source_stepping_point(monkeypatch):
    decks = []
    monkeypatch.setattr(khn, "_run_once", lambda corner, name, text: decks.append(text) or "Source stepping completed")
    khn.run(None, "sign", deck_with_transient_op(), stepping_first=True)
    assert len(decks) == 1 and khn.TRANSIENT_OP not in decks[0]


def test_stepping_first_falls_back_to_the_pseudo_transient(monkeypatch):
    decks = []
    outputs = iter(["Warning: source stepping failed\nNote: Transient op started", "Note: Transient op finished successfully"])
    monkeypatch.setattr(khn, "_run_once", lambda corner, name, text: decks.append(text) or next(outputs))
    khn.run(None, "sign", deck_with_transient_op(), stepping_first=True)
    assert len(decks) == 2 and khn.TRANSIENT_OP not in decks[0] and khn.TRANSIENT_OP in decks[1]


def test_plain_run_starts_with_the_pseudo_transient(monkeypatch):
    decks = []
    monkeypatch.setattr(khn, "_run_once", lambda corner, name, text: decks.append(text) or "Note: Transient op finished successfully")
    khn.run(None, "sign", deck_with_transient_op())
    assert len(decks) == 1 and khn.TRANSIENT_OP in decks[0]


def test_failed_pseudo_transient_retries_other_steps_before_stepping(monkeypatch):
    decks = []
    outputs = iter(["Error: Transient op failed, timestep too small", "Note: Transient op finished successfully"])
    monkeypatch.setattr(khn, "_run_once", lambda corner, name, text: decks.append(text) or next(outputs))
    khn.run(None, "sign", deck_with_transient_op())
    assert len(decks) == 2 and khn.TRANSIENT_OP in decks[0] and khn.TRANSIENT_OP_RETRIES[0] in decks[1]


def test_every_pseudo_transient_failing_ends_in_source_stepping(monkeypatch):
    decks = []
    failed = "Error: Transient op failed, timestep too small"
    outputs = iter([failed] * (1 + len(khn.TRANSIENT_OP_RETRIES)) + ["Source stepping completed"])
    monkeypatch.setattr(khn, "_run_once", lambda corner, name, text: decks.append(text) or next(outputs))
    khn.run(None, "sign", deck_with_transient_op())
    assert len(decks) == 2 + len(khn.TRANSIENT_OP_RETRIES)
    assert "optran" not in decks[-1]


def test_next_stage_prefix_names_a_second_chain():
    text = "\n".join(khn.next_stage(("xp1", "xn1"), prefix="next2"))
    assert "xnext2_xp1 xp1_load " in text and "vnext2_supply next2_vdd 0 {vdd}" in text
    assert "next_" not in text


def test_next_stage_refuses_more_than_three_outputs():
    with pytest.raises(khn.BenchError):
        khn.next_stage(("a", "b", "c", "d"))
    with pytest.raises(khn.BenchError):
        khn.next_stage(())


def include_lines(name):
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", name)) as handle:
        text = handle.read().replace("\n+", "")
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_next_stage_include_is_the_generated_stage():
    assert include_lines("next_stage.inc") == khn.next_stage(("lp", "bp", "hp"))


def test_code_pins_include_is_the_generated_pins():
    assert include_lines("code_pins.inc") == khn.code_sources(None)[1:]


def test_filter_bench_includes_the_shared_parts(tmp_path):
    corner = khn.Corner(corner_environment(tmp_path, "* ok\n.temp 27\n.param vdd=1.2\n"))
    lines = khn.filter_bench(corner, 64)
    benches = os.path.join(corner.root, "benches")
    assert lines[:3] == [f".include {tmp_path / 'cells.spice'}", f".include {benches}/filter.inc", "itone vbench nin dc 0 ac 1"]
    assert f".include {benches}/next_stage.inc" in lines
    assert lines[-2:] == [".param code=64", f".include {benches}/code_pins.inc"]
    assert f".include {benches}/resistor_loads.inc" in khn.filter_bench(corner, 64, loads="resistor")
    assert ".param code=54" in khn.filter_bench(corner, None)
    assert not any("code" in line for line in khn.filter_bench(corner, None, code_pins=False))
    with pytest.raises(khn.BenchError):
        khn.filter_bench(corner, 128)
    with pytest.raises(khn.BenchError):
        khn.filter_bench(corner, 64, loads="open")
