import math
import re

import numpy


class MeasureError(Exception):
    pass


def read_columns(path, columns):
    try:
        rows = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns and two rows or more, got {rows.shape}")
    if not numpy.all(numpy.isfinite(rows)):
        raise MeasureError(f"{path}: value not finite")
    return rows


def read_ac(path, names):
    """wrdata with wr_singlescale: frequency, then real and imaginary part of each vector."""
    rows = read_columns(path, 1 + 2 * len(names))
    frequency = rows[:, 0]
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency not rising")
    vectors = {name: rows[:, 1 + 2 * k] + 1j * rows[:, 2 + 2 * k] for k, name in enumerate(names)}
    return frequency, vectors


def read_tran(path, names):
    rows = read_columns(path, 1 + len(names))
    time = rows[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{path}: time not rising")
    return time, {name: rows[:, 1 + k] for k, name in enumerate(names)}


def crossing(x, y, level, log_x=True):
    """First x where y passes level, interpolated (in log x by default)."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    above = y >= level
    for k in range(1, len(y)):
        if above[k] != above[k - 1]:
            fraction = (level - y[k - 1]) / (y[k] - y[k - 1])
            if log_x:
                return math.exp(math.log(x[k - 1]) + fraction * (math.log(x[k]) - math.log(x[k - 1])))
            return x[k - 1] + fraction * (x[k] - x[k - 1])
    raise MeasureError(f"no crossing of {level}")


def relative_phase_deg(response):
    """Unwrapped phase in degrees, relative to the DC phase (0 or 180) nearest the lowest point."""
    phase = numpy.degrees(numpy.unwrap(numpy.angle(response)))
    if abs(phase[0] - 180.0 * round(phase[0] / 180.0)) > 20.0:
        raise MeasureError("lowest point too far from DC")
    return phase - 180.0 * round(phase[0] / 180.0)


def f0_from_lowpass(frequency, lowpass):
    """f0: the low-pass output lags 90 degrees more than at the lowest frequency."""
    phase = relative_phase_deg(lowpass)
    if phase[-1] > -90:
        raise MeasureError("low-pass phase never lags 90 degrees")
    return crossing(frequency, phase, -90.0)


def q_from_lowpass(frequency, lowpass, f0):
    """Q as the low-pass gain at f0 over its gain at the lowest frequency."""
    magnitude = numpy.abs(lowpass)
    if not frequency[0] < f0 < frequency[-1]:
        raise MeasureError("f0 outside the sweep")
    at_f0 = numpy.exp(numpy.interp(math.log(f0), numpy.log(frequency), numpy.log(magnitude)))
    if frequency[0] > f0 / 20:
        raise MeasureError("sweep starts too close to f0 for a DC gain")
    return float(at_f0 / magnitude[0])


def q_from_bandpass(frequency, bandpass, f0):
    """Q as f0 over the -3 dB bandwidth of the band-pass output."""
    magnitude = numpy.abs(bandpass)
    peak = int(numpy.argmax(magnitude))
    if peak == 0 or peak == len(magnitude) - 1:
        raise MeasureError("band-pass peak at the sweep's edge")
    level = magnitude[peak] / math.sqrt(2)
    lower = crossing(frequency[: peak + 1], magnitude[: peak + 1], level)
    upper = crossing(frequency[peak:], magnitude[peak:], level)
    return f0 / (upper - lower)


def bandpass_peak(frequency, bandpass):
    """Peak frequency of the band-pass output and that frequency over its -3 dB bandwidth.

    The peak is the vertex of a parabola through the largest point and its neighbours in log
    frequency and log magnitude, so that it falls between the points of the sweep."""
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.abs(bandpass)
    peak = int(numpy.argmax(magnitude))
    if peak == 0 or peak == len(magnitude) - 1:
        raise MeasureError("band-pass peak at the sweep's edge")
    x = numpy.log(frequency[peak - 1:peak + 2])
    y = numpy.log(magnitude[peak - 1:peak + 2])
    curvature, slope, constant = numpy.polyfit(x - x[1], y, 2)
    if curvature >= 0:
        raise MeasureError("band-pass magnitude not curved down at its peak")
    offset = -slope / (2.0 * curvature)
    peak_frequency = math.exp(x[1] + offset)
    level = math.exp(constant + slope * offset + curvature * offset * offset) / math.sqrt(2)
    lower = crossing(frequency[: peak + 1], magnitude[: peak + 1], level)
    upper = crossing(frequency[peak:], magnitude[peak:], level)
    return peak_frequency, peak_frequency / (upper - lower)


def magnitude_at(frequency, response, at):
    """|response| at one frequency, interpolated in log frequency and log magnitude inside the sweep."""
    frequency = numpy.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz outside the sweep")
    return float(numpy.exp(numpy.interp(math.log(at), numpy.log(frequency), numpy.log(numpy.abs(response)))))


def band_peak_db(frequency, response, low, high):
    """Largest |response| between low and high, in dB relative to |response| at the lowest frequency."""
    frequency = numpy.asarray(frequency, dtype=float)
    band = (frequency >= low) & (frequency <= high)
    if frequency[0] > low / 100 or frequency[-1] < high or numpy.count_nonzero(band) < 2:
        raise MeasureError("sweep does not cover the band and a low-frequency reference")
    magnitude = numpy.abs(response)
    return float(20.0 * math.log10(numpy.max(magnitude[band]) / magnitude[0]))


def max_step_pct(values):
    """Largest change between neighbours, either sign, in percent of the lower code's value."""
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2 or numpy.any(values <= 0):
        raise MeasureError("need two or more positive values")
    return float(numpy.max(numpy.abs(values[1:] / values[:-1] - 1.0)) * 100.0)


def worst(values, low, high):
    """The value furthest outside, or nearest the edge of, the band low..high."""
    if not values:
        raise MeasureError("no values")
    centre = 0.5 * (low + high)
    half = 0.5 * (high - low)
    return max(values, key=lambda value: abs(value - centre) / half)


def thd_pct(time, signal, frequency, periods, harmonics=9):
    """THD of the last whole periods, resampled uniformly, from the DFT at the harmonics."""
    period = 1.0 / frequency
    end = time[-1]
    start = end - periods * period
    if start < time[0]:
        raise MeasureError("record shorter than the periods asked")
    points = 64 * periods * harmonics
    uniform = numpy.linspace(start, end, points, endpoint=False)
    samples = numpy.interp(uniform, time, signal)
    samples = samples - numpy.mean(samples)
    spectrum = numpy.fft.rfft(samples) / points
    bins = [periods * h for h in range(1, harmonics + 1)]
    if bins[-1] >= len(spectrum):
        raise MeasureError("too few points for the harmonics")
    amplitudes = numpy.abs(spectrum[bins])
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return float(math.sqrt(numpy.sum(amplitudes[1:] ** 2)) / amplitudes[0] * 100.0)


def settle_time(time, signal, start, tolerance, tail=0.1):
    """Time after start from which the signal stays within tolerance (relative) of its last value.

    A signal that settles only in the record's last tail (a share of its length) has not settled."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    final = signal[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    outside = numpy.abs(signal - final) > tolerance * abs(final)
    last_outside = numpy.nonzero(outside)[0]
    if len(last_outside) == 0:
        return 0.0
    index = last_outside[-1]
    if time[index + 1] > time[-1] - tail * (time[-1] - time[0]):
        raise MeasureError("not settled within the record")
    return max(0.0, float(time[index + 1] - start))


def read_single(path, count):
    """wrdata of one frequency point: the frequency, then real and imaginary part of each vector."""
    try:
        rows = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if rows.shape != (1, 1 + 2 * count) or not numpy.all(numpy.isfinite(rows)):
        raise MeasureError(f"{path}: expected one finite row of {1 + 2 * count} columns, got {rows.shape}")
    return [complex(rows[0, 1 + 2 * k], rows[0, 2 + 2 * k]) for k in range(count)]


def split_sweeps(path, names):
    """Several appended wrdata sweeps, split where the frequency starts again."""
    rows = read_columns(path, 1 + 2 * len(names))
    starts = [0] + [k for k in range(1, len(rows)) if rows[k, 0] <= rows[k - 1, 0]] + [len(rows)]
    sweeps = []
    for begin, end in zip(starts[:-1], starts[1:]):
        block = rows[begin:end]
        if len(block) < 2:
            raise MeasureError(f"{path}: sweep of one point")
        vectors = {name: block[:, 1 + 2 * k] + 1j * block[:, 2 + 2 * k] for k, name in enumerate(names)}
        sweeps.append((block[:, 0], vectors))
    return sweeps


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def middlebrook_loop_gain(voltage_ratio, current_ratio):
    """Loop gain T from Middlebrook's voltage and current injection ratios at one break,
    T = (Tv Ti - 1) / (Tv + Ti + 2), which holds whatever the impedances on either side of the break."""
    voltage_ratio = numpy.asarray(voltage_ratio, dtype=complex)
    current_ratio = numpy.asarray(current_ratio, dtype=complex)
    if voltage_ratio.shape != current_ratio.shape or voltage_ratio.size == 0:
        raise MeasureError("injection ratios of unequal length or empty")
    denominator = voltage_ratio + current_ratio + 2.0
    if not numpy.all(numpy.isfinite(voltage_ratio) & numpy.isfinite(current_ratio)) or numpy.any(numpy.abs(denominator) == 0.0):
        raise MeasureError("injection ratios not finite")
    return (voltage_ratio * current_ratio - 1.0) / denominator


def phase_margin_deg(frequency, loop_gain):
    """Phase margin at the highest unity crossing of a negative feedback loop gain T.

    A local loop inside a larger one can have a small gain at low frequencies, so the gain is only
    required above one below its last crossing, and T must lie within 90 degrees of positive where
    its magnitude peaks, which a loop of the wrong sign fails."""
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.abs(loop_gain)
    above = numpy.nonzero(magnitude > 1.0)[0]
    if len(above) == 0:
        raise MeasureError("loop gain never above one")
    last = above[-1]
    if last == len(magnitude) - 1:
        raise MeasureError("loop gain still above one at the highest frequency")
    crossover = crossing(frequency[last:last + 2], numpy.log(magnitude[last:last + 2]), 0.0)
    index = int(numpy.argmax(magnitude[: last + 1]))
    if index == 0 and magnitude[1] < magnitude[0] and frequency[0] > crossover / 100.0:
        raise MeasureError("sweep starts too close to the crossover")
    if abs(numpy.angle(loop_gain[index], deg=True)) > 90.0:
        raise MeasureError("loop gain not positive where it peaks: wrong sign or break")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop_gain[index:])))
    phase_at = numpy.interp(math.log(crossover), numpy.log(frequency[index:]), phase)
    return float(180.0 + phase_at), crossover
