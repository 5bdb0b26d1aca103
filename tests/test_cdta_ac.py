import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")


def run_deck(tmp_path, sign, pole="50meg"):
    """The cdta_ac deck on stand-in cells whose response is known, with the kit's models for its idle loads."""
    with open(os.path.join(ROOT, "benches", "cdta_ac.sp")) as handle:
        deck = handle.read()
    title, body = deck.split("\n", 1)
    header = "\n".join(
        [
            title,
            f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
            ".temp 27",
            ".param vdd=1.2",
            f".include {ROOT}/tests/cases/cdta_standin.spice",
            f".param standin_sign={sign} standin_pole={pole}",
        ]
    )
    # the deck includes the other cells' built netlists itself; here they are empty, the stand-ins come first
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    for cell in ("bias", "dac", "bias_tree", "zload", "zload_q"):
        (tmp_path / "build" / "xschem" / f"{cell}.spice").write_text("")
    (tmp_path / "run.sp").write_text(header + "\n" + body.replace("$ROOT", str(tmp_path)))
    init = os.path.join(MODELS, ".spiceinit")
    shutil.copy(init, tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_known_cdta(tmp_path):
    figures = run_deck(tmp_path, 1)
    assert figures["iz_ip_bw_mhz"] == pytest.approx(50, rel=0.02)
    assert figures["pole_mhz"] == pytest.approx(50, rel=0.03)
    assert figures["iz_ip_sign"] == 1
    assert figures["iz_ip_gain"] == pytest.approx(1.0, rel=0.01)
    assert figures["iz_in_gain"] == pytest.approx(0.9, rel=0.01)
    assert figures["gm_us"] == pytest.approx(125, rel=0.01)
    assert figures["gm_xn_us"] == pytest.approx(125, rel=0.01)
    assert figures["rz_mohm"] == pytest.approx(2.0, rel=0.02)


def test_inverted_cdta_reads_negative(tmp_path):
    figures = run_deck(tmp_path, -1)
    assert figures["iz_ip_sign"] == -1


def test_bandwidth_beyond_the_sweep_prints_no_figure(tmp_path):
    figures = run_deck(tmp_path, 1, pole="50g")
    assert "iz_ip_bw_mhz" not in figures
    assert figures["iz_ip_sign"] == 1
