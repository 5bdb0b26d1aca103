import numpy
import pytest

import measure
import trim


def pins(code, done, vdd=1.2):
    time = numpy.array([0.0, 1e-6])
    vectors = {f"code{bit}": numpy.array([0.0, vdd if (code >> bit) & 1 else 0.0]) for bit in range(7)}
    vectors["done"] = numpy.array([0.0, vdd if done else 0.0])
    return time, vectors


@pytest.mark.parametrize("code", [0, 1, 54, 64, 127, 0b1010101])
def test_final_code_reads_every_bit(code):
    time, vectors = pins(code, True)
    assert trim.final_code(time, vectors, 1.2) == code


def test_final_code_needs_done():
    time, vectors = pins(54, False)
    with pytest.raises(measure.MeasureError):
        trim.final_code(time, vectors, 1.2)


def test_final_code_rejects_an_undecided_pin():
    time, vectors = pins(54, True)
    vectors["code3"][-1] = 0.6
    with pytest.raises(measure.MeasureError):
        trim.final_code(time, vectors, 1.2)
