import math

import numpy
import pytest

import measure


def biquad(frequency, f0, q, kind):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    denominator = s * s + s * w0 / q + w0 * w0
    numerator = {"lp": w0 * w0, "bp": s * w0 / q, "hp": s * s}[kind]
    return -numerator / denominator


FREQUENCY = numpy.logspace(4, 8, 201)


@pytest.mark.parametrize("f0", [0.7e6, 1.0e6, 2.0e6])
def test_f0_from_inverted_lowpass(f0):
    assert measure.f0_from_lowpass(FREQUENCY, biquad(FREQUENCY, f0, 0.707, "lp")) == pytest.approx(f0, rel=2e-3)


def test_f0_with_excess_pole_reads_low():
    response = biquad(FREQUENCY, 1e6, 0.707, "lp") / (1 + 1j * FREQUENCY / 50e6)
    assert measure.f0_from_lowpass(FREQUENCY, response) < 0.99e6


def test_f0_needs_the_whole_phase():
    with pytest.raises(measure.MeasureError):
        measure.f0_from_lowpass(FREQUENCY[:50], biquad(FREQUENCY[:50], 1e6, 0.707, "lp"))


@pytest.mark.parametrize("q", [0.5, 0.707, 1.4])
def test_q_from_lowpass(q):
    response = biquad(FREQUENCY, 1e6, q, "lp")
    f0 = measure.f0_from_lowpass(FREQUENCY, response)
    assert measure.q_from_lowpass(FREQUENCY, response, f0) == pytest.approx(q, rel=5e-3)


@pytest.mark.parametrize("q", [0.5, 0.707, 1.4])
def test_q_from_bandpass(q):
    response = biquad(FREQUENCY, 1e6, q, "bp")
    assert measure.q_from_bandpass(FREQUENCY, response, 1e6) == pytest.approx(q, rel=5e-3)


def test_bandpass_peak_at_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.q_from_bandpass(FREQUENCY, biquad(FREQUENCY, 1e6, 0.707, "lp"), 1e6)


@pytest.mark.parametrize("f0, q", [(0.8e6, 0.5), (1.0e6, 0.707), (1.3e6, 1.4), (1.34e6, 0.61)])
def test_bandpass_peak_of_known_biquad(f0, q):
    frequency = numpy.logspace(4, 8, 201)
    peak, bandwidth_q = measure.bandpass_peak(frequency, biquad(frequency, f0, q, "bp"))
    assert peak == pytest.approx(f0, rel=3e-3)
    assert bandwidth_q == pytest.approx(q, rel=5e-3)


def test_bandpass_peak_between_sweep_points():
    frequency = numpy.logspace(4, 8, 41)
    peak, bandwidth_q = measure.bandpass_peak(frequency, biquad(frequency, 1.12e6, 0.707, "bp"))
    assert peak == pytest.approx(1.12e6, rel=0.01)
    assert bandwidth_q == pytest.approx(0.707, rel=0.03)


def test_bandpass_peak_rejects_a_lowpass_and_a_notch():
    frequency = numpy.logspace(4, 8, 201)
    with pytest.raises(measure.MeasureError):
        measure.bandpass_peak(frequency, biquad(frequency, 1e6, 0.707, "lp"))
    notch = 1.0 + biquad(frequency, 1e6, 0.707, "bp")
    with pytest.raises(measure.MeasureError):
        measure.bandpass_peak(frequency, notch)


def test_step_either_sign_and_order():
    assert measure.max_step_pct([1.0, 1.01, 1.03]) == pytest.approx(100 * (1.03 / 1.01 - 1), rel=1e-9)
    assert measure.max_step_pct([1.03, 1.01, 1.0]) == pytest.approx(100 * (1 - 1.01 / 1.03), rel=1e-9)
    assert measure.max_step_pct([1.0, 1.05, 1.06]) == pytest.approx(5.0, rel=1e-9)
    assert measure.max_step_pct([1.06, 1.05, 1.0]) == pytest.approx(100 * (1 - 1.0 / 1.05), rel=1e-9)


def test_step_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.max_step_pct([1.0])
    with pytest.raises(measure.MeasureError):
        measure.max_step_pct([1.0, -1.0])


def test_worst_in_both_orders():
    assert measure.worst([0.97, 1.04], 0.95, 1.05) == 1.04
    assert measure.worst([1.04, 0.97], 0.95, 1.05) == 1.04
    assert measure.worst([1.02, 0.96], 0.95, 1.05) == 0.96
    assert measure.worst([0.96, 1.02], 0.95, 1.05) == 0.96


@pytest.mark.parametrize("harmonic, level", [(2, 0.02), (3, 0.01), (5, 0.005)])
def test_thd_of_known_harmonic(harmonic, level):
    time = numpy.linspace(0, 40e-6, 8001)
    signal = 3.0 + numpy.sin(2 * math.pi * 1e5 * time) + level * numpy.sin(2 * math.pi * harmonic * 1e5 * time + 0.3)
    assert measure.thd_pct(time, signal, 1e5, 2) == pytest.approx(100 * level, rel=0.02)


def test_thd_needs_enough_record():
    time = numpy.linspace(0, 15e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.thd_pct(time, numpy.sin(2 * math.pi * 1e5 * time), 1e5, 2)


def test_settle_time_of_exponential():
    time = numpy.linspace(0, 50e-6, 50001)
    signal = 10e-6 * (1 - numpy.exp(-time / 2e-6))
    assert measure.settle_time(time, signal, 0.0, 0.01) == pytest.approx(2e-6 * math.log(100), rel=0.01)
    assert measure.settle_time(time, signal, 5e-6, 0.01) == pytest.approx(2e-6 * math.log(100) - 5e-6, rel=0.02)


def test_settle_time_never_settled():
    time = numpy.linspace(0, 1, 101)
    signal = numpy.ones(101)
    signal[-1] = 2.0
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, signal, 0.0, 0.01)


def test_crossing_interpolates_and_fails_without_one():
    assert measure.crossing([1.0, 3.0], [0.0, 2.0], 1.0, log_x=False) == pytest.approx(2.0)
    assert measure.crossing([1.0, 100.0], [0.0, 2.0], 1.0) == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        measure.crossing([1.0, 2.0], [0.0, 0.5], 1.0)


def test_read_ac_round_trip(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e3 1 2 3 4\n 1e4 5 6 7 8\n")
    frequency, vectors = measure.read_ac(str(path), ["a", "b"])
    assert list(frequency) == [1e3, 1e4]
    assert vectors["a"][1] == 5 + 6j
    assert vectors["b"][0] == 3 + 4j


@pytest.mark.parametrize(
    "text",
    ["", "1e3 1 2 3\n1e4 1 2 3\n", "1e3 1 2 3 4\n", "1e4 1 2 3 4\n1e3 1 2 3 4\n", "1e3 1 2 nan 4\n1e4 1 2 3 4\n", "a b c d e\n"],
)
def test_read_ac_rejects_garbled(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_ac(str(path), ["a", "b"])


def test_read_ac_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_ac(str(tmp_path / "none.txt"), ["a"])


def test_read_single(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 1e6 1 -2 3 4\n")
    assert measure.read_single(str(path), 2) == [1 - 2j, 3 + 4j]
    path.write_text(" 1e6 1 -2 3 4\n 2e6 1 2 3 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_single(str(path), 2)


def test_parse_value():
    assert measure.parse_value("5k") == 5e3
    assert measure.parse_value("100meg") == 1e8
    assert measure.parse_value("1p") == 1e-12
    assert measure.parse_value("2.5") == 2.5
    with pytest.raises(measure.MeasureError):
        measure.parse_value("5 kOhm")


def test_split_sweeps(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1 1 0\n2 2 0\n3 3 0\n1 4 0\n2 5 0\n3 6 0\n")
    sweeps = measure.split_sweeps(str(path), ["a"])
    assert len(sweeps) == 2
    assert list(sweeps[1][1]["a"]) == [4, 5, 6]
    path.write_text("1 1 0\n2 2 0\n1 4 0\n")
    with pytest.raises(measure.MeasureError):
        measure.split_sweeps(str(path), ["a"])


def two_pole_loop(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_phase_margin_of_two_pole_loop():
    frequency = numpy.logspace(3, 10, 701)
    margin, crossover = measure.phase_margin_deg(frequency, two_pole_loop(frequency, 1000, 1e5, 1e8))
    expected_crossover = 7.86e7
    assert crossover == pytest.approx(expected_crossover, rel=0.02)
    assert margin == pytest.approx(180 - math.degrees(math.atan(crossover / 1e5) + math.atan(crossover / 1e8)), abs=0.5)
    margin_far, _ = measure.phase_margin_deg(frequency, two_pole_loop(frequency, 1000, 1e5, 1e10))
    assert margin_far > 80 and margin < 60


def test_phase_margin_rejects_wrong_sign_and_low_gain():
    frequency = numpy.logspace(3, 10, 701)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(frequency, -two_pole_loop(frequency, 1000, 1e5, 1e8))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(frequency, two_pole_loop(frequency, 0.5, 1e5, 1e8))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(frequency[:400], two_pole_loop(frequency[:400], 1000, 1e5, 1e8))


def test_phase_margin_of_a_loop_held_down_at_low_frequency():
    frequency = numpy.logspace(3, 10, 701)
    outer = (1j * frequency / 1e6) / (1 + 1j * frequency / 1e6)
    margin, crossover = measure.phase_margin_deg(frequency, outer * two_pole_loop(frequency, 1000, 1e5, 1e8))
    _, plain_crossover = measure.phase_margin_deg(frequency, two_pole_loop(frequency, 1000, 1e5, 1e8))
    assert crossover == pytest.approx(plain_crossover, rel=0.01)
    assert 40 < margin < 55


def test_magnitude_at_interpolates_a_power_law():
    frequency = numpy.logspace(4, 8, 81)
    response = (frequency / 1e6) ** 2
    assert measure.magnitude_at(frequency, response, 1e6) == pytest.approx(1.0, rel=1e-9)
    assert measure.magnitude_at(frequency, response, 2.2e6) == pytest.approx(2.2**2, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.magnitude_at(frequency, response, 2e8)


def test_band_peak_of_a_two_pole_lowpass():
    frequency = numpy.logspace(3, 8, 251)
    s = 2j * numpy.pi * frequency
    w0 = 2 * numpy.pi * 1e6
    lowpass = w0**2 / (s**2 + s * w0 / 0.707 + w0**2)
    # at 10 MHz a second-order low-pass is 40 dB down, and it keeps falling
    assert measure.band_peak_db(frequency, lowpass, 10e6, 100e6) == pytest.approx(-40.0, abs=0.1)
    # a feedthrough that returns at high frequency is the peak, whichever end it sits at
    bump = lowpass + 0.05 * (frequency > 50e6)
    assert measure.band_peak_db(frequency, bump, 10e6, 100e6) == pytest.approx(20 * numpy.log10(0.05), abs=0.1)
    early = numpy.abs(lowpass) + 0.5 * (frequency < 12e6) * (frequency > 9e6)
    assert measure.band_peak_db(frequency, early, 10e6, 100e6) == pytest.approx(20 * numpy.log10(0.5), abs=0.2)


def test_band_peak_needs_the_band_and_a_reference():
    frequency = numpy.logspace(6, 8, 51)
    with pytest.raises(measure.MeasureError):
        measure.band_peak_db(frequency, numpy.ones(51), 10e6, 100e6)
    frequency = numpy.logspace(3, 7.5, 51)
    with pytest.raises(measure.MeasureError):
        measure.band_peak_db(frequency, numpy.ones(51), 10e6, 100e6)


def injection_ratios(loop, ratio):
    """Middlebrook's ratios for a loop gain T with Z1/Z2 = ratio across the break."""
    return loop * (1 + ratio) + ratio, loop * (1 + 1 / ratio) + 1 / ratio


@pytest.mark.parametrize("ratio", [0.01, 1.0, 100.0, 3 + 40j])
def test_middlebrook_recovers_a_two_pole_loop(ratio):
    frequency = numpy.logspace(3, 10, 701)
    loop = two_pole_loop(frequency, 1000, 1e5, 1e8)
    voltage_ratio, current_ratio = injection_ratios(loop, ratio * (1 + 1j * frequency / 1e7))
    recovered = measure.middlebrook_loop_gain(voltage_ratio, current_ratio)
    assert numpy.allclose(recovered, loop, rtol=1e-9)
    margin, _ = measure.phase_margin_deg(frequency, recovered)
    assert margin == pytest.approx(measure.phase_margin_deg(frequency, loop)[0], abs=1e-6)


def test_middlebrook_voltage_ratio_alone_reads_high_on_a_stiff_gate():
    frequency = numpy.logspace(3, 10, 701)
    loop = two_pole_loop(frequency, 1000, 1e5, 1e8)
    voltage_ratio, current_ratio = injection_ratios(loop, 2.0)
    assert abs(voltage_ratio[0]) > 2.5 * abs(loop[0])
    assert numpy.allclose(measure.middlebrook_loop_gain(current_ratio, voltage_ratio), loop, rtol=1e-9)


def test_middlebrook_rejects_garbled_ratios():
    with pytest.raises(measure.MeasureError):
        measure.middlebrook_loop_gain([1.0, 2.0], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.middlebrook_loop_gain([], [])
    with pytest.raises(measure.MeasureError):
        measure.middlebrook_loop_gain([1.0, float("nan")], [1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.middlebrook_loop_gain([-1.0], [-1.0])
