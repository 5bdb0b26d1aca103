import pytest

import measure
import model_records


def record(corner, scale):
    codes = [{"code": code, "f0": scale * (0.6e6 + code * 6e3), "q": 0.7} for code in range(128)]
    grid = [{"vdd": vdd, "temp": temp, "f0": 1.0e6, "q": 0.7} for vdd in model_records.SUPPLIES for temp in model_records.TEMPERATURES]
    grid[0] = {"vdd": grid[0]["vdd"], "temp": grid[0]["temp"], "failure": "no operating point"}
    return {"corner": corner, "trimmed_code": 67, "codes": codes, "step_max_pct": 1.0, "grid": grid}


def test_grid_codes_stay_inside_the_dac():
    assert model_records.grid_codes(0) == (0, 20)
    assert model_records.grid_codes(54) == (44, 64)
    assert model_records.grid_codes(127) == (117, 127)


def test_document_lists_corners_and_failures(tmp_path):
    paths = []
    for corner, scale in (("slow", 0.8), ("tt", 1.0)):
        path = tmp_path / f"{corner}.json"
        path.write_text(__import__("json").dumps(record(corner, scale)))
        paths.append(str(path))
    target = tmp_path / "records.rst"
    model_records.write_document(str(target), paths, "a test run")
    text = target.read_text()
    assert "gave no record" in text and "fast" in text
    assert text.index("   * - tt") < text.index("   * - slow")
    assert "no figure: no operating point" in text
    assert "0.924 MHz (met)" in text


def test_document_without_records_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_records.write_document(str(tmp_path / "records.rst"), [], "a test run")
