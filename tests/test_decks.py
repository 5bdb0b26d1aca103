import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")


def run_deck(tmp_path, name, **params):
    """A bench deck on the stand-in cells of tests/cases, as signoff would run it at tt: its figures and any error lines."""
    with open(os.path.join(ROOT, "benches", name)) as handle:
        title, body = handle.read().split("\n", 1)
    header = [
        title,
        f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
        ".temp 27",
        ".param vdd=1.2",
        f".include {ROOT}/tests/cases/filter_standin.spice",
    ] + [f".param {key}={value}" for key, value in params.items()]
    # the shared includes as they are, with the stand-ins in place of the top level
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "scabiquad.spice").write_text("")
    for include in os.listdir(os.path.join(ROOT, "benches")):
        if include.endswith(".inc"):
            shutil.copy(os.path.join(ROOT, "benches", include), tmp_path / "benches")
    (tmp_path / "run.sp").write_text("\n".join(header) + "\n" + body.replace("$ROOT", str(tmp_path)))
    shutil.copy(os.path.join(MODELS, ".spiceinit"), tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300, env=environment)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    errors = re.findall(r"^Error: (.*)$", output, re.M)
    return figures, errors


def test_codes_reads_f0_of_every_code(tmp_path):
    figures, errors = run_deck(tmp_path, "codes.sp")
    assert errors == []
    assert figures["f0_code_min_mhz"] == pytest.approx(0.6, rel=0.003)
    assert figures["f0_code_max_mhz"] == pytest.approx(1.35, rel=0.003)
    assert figures["f0_untrimmed_mhz"] == pytest.approx(0.6 + 54 * 0.75 / 127, rel=0.003)
    # the largest step is the first, 0.75/127 MHz over 0.6 MHz
    assert figures["step_max_pct"] == pytest.approx(100 * 0.75 / 127 / 0.6, abs=0.05)


def test_codes_without_a_lowpass_prints_no_figure(tmp_path):
    figures, errors = run_deck(tmp_path, "codes.sp", standin_lp_from_b=0)
    assert errors and "f0_code_min_mhz" not in figures and "step_max_pct" not in figures


def test_supply_averages_after_the_start(tmp_path):
    figures, errors = run_deck(tmp_path, "supply.sp")
    assert errors == []
    # 0.6 mA of the stand-in top and 2.4 uA of its bias output
    assert figures["idd_ma"] == pytest.approx(0.6024, rel=0.001)


def test_supply_into_the_source_fails(tmp_path):
    figures, errors = run_deck(tmp_path, "supply.sp", standin_supply=-1)
    assert errors and "idd_ma" not in figures


def test_startup_reads_the_step_after_the_ramp(tmp_path):
    figures, errors = run_deck(tmp_path, "startup.sp")
    assert errors == []
    # the current doubles at 5 us, 4 us after the end of the 1 us ramp, and follows the 1 ms ramp to its end
    assert figures["settle_us"] == pytest.approx(4.0, abs=0.02)
    assert figures["iref_ua"] == pytest.approx(2.4, rel=0.005)


def test_startup_still_moving_fails(tmp_path):
    figures, errors = run_deck(tmp_path, "startup.sp", standin_drift=0.5)
    assert errors and "settle_us" not in figures
