"""Draws the datasheet's plots from the run folders that `make plots` fills (signoff sim at each corner)."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure

CORNERS = ("tt", "slow", "fast")
WIDTH = 6.4
HEIGHT = 3.6


def folder(runs, bench, corner):
    """The folder in which signoff sim --out RUNS/BENCH_CORNER ran the bench (CORNER_temp_27 for a row at 27 C)."""
    base = os.path.join(runs, f"{bench}_{corner}", "spec", bench)
    found = [name for name in (corner, f"{corner}_temp_27") if os.path.isdir(os.path.join(base, name))]
    if len(found) != 1:
        raise measure.MeasureError(f"{base}: no single run folder for {corner}")
    return os.path.join(base, found[0])


def save(figure, path, source):
    figure.text(0.01, 0.01, source, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def response(runs, path):
    frequency, vectors = measure.read_ac(os.path.join(folder(runs, "trim", "tt"), "trim_ac.txt"), ["iin", "lp", "bp", "hp"])
    code = figure_value(os.path.join(runs, "trim_tt.log"), "code")
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    for name in ("lp", "bp", "hp"):
        gain = numpy.abs(vectors[name] / vectors["iin"])
        axis.semilogx(frequency, 20 * numpy.log10(gain), label=name.upper())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output over input current (dB)")
    axis.set_ylim(-60, 10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    axis.set_title(f"Outputs at the trimmed code {code:.0f}, tt, 27 C, 1.2 V")
    save(figure, path, "signoff sim trim --corner tt (trim_ac), CDTAs extracted, other cells schematic")


def code_sweep(runs, path):
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner in CORNERS:
        codes, f0 = printed_vector(os.path.join(folder(runs, "codes", corner), "f0_code.txt"), 128)
        axis.plot(codes, f0 / 1e6, label=corner)
    axis.axhspan(0.95, 1.05, color="0.9")
    axis.axvline(54, color="0.5", linewidth=0.5)
    axis.set_xlabel("code")
    axis.set_ylabel("f0 (MHz)")
    axis.set_xlim(0, 127)
    axis.grid(True, linewidth=0.3)
    axis.legend()
    axis.set_title("f0 against code at 27 C and each corner's supply")
    save(figure, path, "signoff sim codes --corner tt, slow, fast; CDTAs extracted, other cells schematic")


def printed_vector(path, length):
    """A vector that ngspice's print wrote: rows of index and value under its table head."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0].isdigit():
                rows.append((int(fields[0]), float(fields[1])))
    if [row[0] for row in rows] != list(range(length)):
        raise measure.MeasureError(f"{path}: expected indices 0 to {length - 1}")
    return numpy.array([row[0] for row in rows]), numpy.array([row[1] for row in rows])


PVT = re.compile(r"pvt_([0-9.]+)v_(m?[0-9]+)c\.txt$")


def temperature(runs, path):
    figure, (f0_axis, q_axis) = plt.subplots(1, 2, figsize=(WIDTH * 1.4, HEIGHT))
    for corner in CORNERS:
        pvt = folder(runs, "trim_pvt", corner)
        points = {}
        for name in sorted(os.listdir(pvt)):
            match = PVT.match(name)
            if not match:
                continue
            supply = float(match.group(1))
            temp = float(match.group(2).replace("m", "-"))
            frequency, vectors = measure.read_ac(os.path.join(pvt, name), ["iin", "lp", "bp", "hp"])
            lowpass = vectors["lp"] / vectors["iin"]
            f0 = measure.f0_from_lowpass(frequency, lowpass)
            points.setdefault(supply, []).append((temp, f0, measure.q_from_lowpass(frequency, lowpass, f0)))
        if len(points) != 3 or any(len(values) != 3 for values in points.values()):
            raise measure.MeasureError(f"{pvt}: expected three supplies at three temperatures")
        code = figure_value(os.path.join(runs, f"trim_pvt_{corner}.log"), "code")
        for supply, values in sorted(points.items()):
            values.sort()
            temps = [value[0] for value in values]
            style = {1.08: ":", 1.2: "-", 1.32: "--"}[supply]
            color = {"tt": "C0", "slow": "C1", "fast": "C2"}[corner]
            label = f"{corner} (code {code:.0f}), {supply:g} V"
            f0_axis.plot(temps, [value[1] / 1e6 for value in values], style, color=color, marker="o", markersize=3, label=label)
            q_axis.plot(temps, [value[2] for value in values], style, color=color, marker="o", markersize=3)
    f0_axis.axhspan(0.95, 1.05, color="0.92")
    q_axis.axhspan(0.6363, 0.7777, color="0.92")
    f0_axis.set_ylabel("f0 (MHz)")
    q_axis.set_ylabel("Q")
    for axis in (f0_axis, q_axis):
        axis.set_xlabel("temperature (C)")
        axis.grid(True, linewidth=0.3)
    f0_axis.legend(fontsize=6, ncol=1)
    figure.suptitle("f0 and Q after the trim at 27 C and 1.2 V")
    save(figure, path, "signoff sim trim_pvt --corner tt, slow, fast; CDTAs extracted, other cells schematic")


def trim_sequence(runs, path):
    names = [f"code{bit}" for bit in range(7)] + ["done"]
    time, vectors = measure.read_tran(os.path.join(folder(runs, "trim", "tt"), "trim_tran.txt"), names)
    supply = 1.2
    code = sum((vectors[f"code{bit}"] > supply / 2) * (1 << bit) for bit in range(7))

    # samples taken while a bit is still between levels hold the code before them
    settled = numpy.all([numpy.abs(vectors[f"code{bit}"] - supply / 2) > 0.4 * supply for bit in range(7)], axis=0)
    for index in range(1, len(code)):
        if not settled[index]:
            code[index] = code[index - 1]
    figure, (code_axis, done_axis) = plt.subplots(2, 1, figsize=(WIDTH, HEIGHT * 1.2), sharex=True, height_ratios=(3, 1))
    code_axis.step(time * 1e6, code, where="post")
    code_axis.set_ylabel("code on the pins")
    code_axis.set_ylim(0, 127)
    code_axis.grid(True, linewidth=0.3)
    done_axis.plot(time * 1e6, vectors["done"])
    done_axis.set_ylabel("done (V)")
    done_axis.set_xlabel("time (us)")
    done_axis.grid(True, linewidth=0.3)
    code_axis.set_title("Trim sequence, tt, 27 C, 1.2 V, SAR in Icarus through d_cosim")
    save(figure, path, "signoff sim trim --corner tt (trim_tran), CDTAs extracted, other cells schematic")


def figure_value(log, name):
    """A figure from the first line that signoff sim prints: BENCH CORNER: name=value, ..."""
    with open(log) as handle:
        first = handle.readline()
    found = re.findall(rf"(?:: |, ){name}=([-+0-9.eE]+)", first)
    if len(found) != 1:
        raise measure.MeasureError(f"{log}: no single figure {name}")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs")
    parser.add_argument("out")
    arguments = parser.parse_args()
    response(arguments.runs, os.path.join(arguments.out, "response.png"))
    code_sweep(arguments.runs, os.path.join(arguments.out, "f0_code.png"))
    temperature(arguments.runs, os.path.join(arguments.out, "temperature.png"))
    trim_sequence(arguments.runs, os.path.join(arguments.out, "trim_sequence.png"))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
