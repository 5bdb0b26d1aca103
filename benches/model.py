import math
import os
import re
import subprocess

import numpy

import khn
import measure

# dac codes at which the blocks are characterised; the model interpolates between them
CHARACTERISED = (0, 27, 54, 90, 127)
COMPARED = (0, 54, 127)
LOW = 10e3
CHARACTERISATION = 1e6
FIT_LOW = 0.3e6
FIT_HIGH = 3e6
# tones at multiples of the base frequency, read over one base period after the settling time
BASE = 50e3
SETTLE_NS = 10000
TONES = (1, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 28, 30, 32, 34, 36, 38, 40, 42, 44, 46, 48, 50)
SOURCES = ("model/khn_bench.sv", "model/khn_model.sv", "model/khn_tester.sv", "rtl/sar.sv")
TABLE = ("gm_xp", "gm_xn", "tau_xp", "tau_xn", "gain_p", "gain_n", "tau_p", "tau_n", "gz", "cz",
         "gload", "cload", "tau_load", "gload_q", "cload_q", "tau_load_q")


def split_deck(text):
    """A plain deck as its title, its circuit and its control lines."""
    lines = text.splitlines()
    try:
        start = lines.index(".control")
        end = lines.index(".endc")
    except ValueError as error:
        raise khn.BenchError("deck has no .control ... .endc section") from error
    if not lines or not lines[0].strip() or start > end:
        raise khn.BenchError("deck has no title line or a misplaced control section")
    return lines[0], lines[1:start], lines[start + 1:end]


CAPACITORS = ("xc1", "xc2", "xlead1", "xlead2", "xlead3")


def capacitor_lines(text):
    """The integrating and phase-lead capacitors' instance lines of the top level, each on its own bench node."""
    lines = []
    for name in CAPACITORS:
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(cap_cmim\b.*)$", text, re.M | re.I)
        if not match:
            raise khn.BenchError(f"no {name} cap_cmim line in the top level")
        lines.append(f"{name} {name[1:]}_top 0 {match.group(1).strip()}")
    return lines


def node_capacitances(capacitance):
    """Each integrator's z node holds its grounded capacitor and the phase-lead capacitors that leave it;
    these capacitors end on common-gate inputs, which hold still."""
    return {
        "c1": capacitance["c1"] + capacitance["lead1"] + capacitance["lead3"],
        "c2": capacitance["c2"] + capacitance["lead2"],
        "lead1": capacitance["lead1"],
        "lead2": capacitance["lead2"],
        "lead3": capacitance["lead3"],
    }


def echoed(output, names):
    values = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in names:
            try:
                values[fields[0]] = float(fields[1])
            except ValueError as error:
                raise measure.MeasureError(f"not a number: {line.strip()}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"not printed: {', '.join(missing)}")
    return values


def at(frequency, vector, wanted):
    index = int(numpy.argmin(numpy.abs(numpy.log(frequency / wanted))))
    if abs(frequency[index] / wanted - 1.0) > 1e-3:
        raise measure.MeasureError(f"no point at {wanted:g} Hz")
    return complex(vector[index])


def gain_and_lag(frequency, response, low=FIT_LOW, high=FIT_HIGH):
    """Gain and time constant of a first-order lag g/(1 + s tau), by least squares over low..high, where
    the filter's f0 lies; a slow doublet below the band is left out on purpose, since it would put the
    gain of the lowest point on every code's f0."""
    first = at(frequency, response, LOW)
    if first.real <= 0 or abs(first.imag) > 0.05 * first.real:
        raise measure.MeasureError(f"gain {first:.4g} at {LOW:g} Hz is not positive and real")
    conductance, capacitance, tau = _lag_fit(frequency, response, low, high, with_capacitance=False)
    return conductance, tau


def conductance_and_capacitance(frequency, admittance):
    """Conductance at the lowest point and capacitance from the susceptance at 1 MHz."""
    low = at(frequency, admittance, LOW)
    high = at(frequency, admittance, CHARACTERISATION)
    return low.real, high.imag / (2 * math.pi * CHARACTERISATION)


def _lag_fit(frequency, response, low, high, with_capacitance):
    frequency = numpy.asarray(frequency, dtype=float)
    band = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if numpy.count_nonzero(band) < 3:
        raise measure.MeasureError("fewer than three points for the fit")
    omega = 2 * math.pi * frequency[band]
    wanted = numpy.concatenate([response[band].real, response[band].imag])
    best = None
    for tau in [0.0] + list(numpy.geomspace(1e-11, 1e-7, 801)):
        lag = 1.0 / (1.0 + 1j * omega * tau)
        columns = [numpy.concatenate([lag.real, lag.imag])]
        if with_capacitance:
            columns.append(numpy.concatenate([numpy.zeros_like(omega), omega]))
        basis = numpy.column_stack(columns)
        solution, _, _, _ = numpy.linalg.lstsq(basis, wanted, rcond=None)
        residual = float(numpy.sum((basis @ solution - wanted) ** 2))
        if best is None or residual < best[0]:
            best = (residual, solution[0], solution[1] if with_capacitance else 0.0, tau)
    _, gain, capacitance, tau = best
    if gain <= 0 or capacitance < 0:
        raise measure.MeasureError(f"fit gave a gain of {gain:.4g} and a capacitance of {capacitance:.4g} F")
    return gain, capacitance, tau


def load_fit(frequency, admittance, low=FIT_LOW, high=FIT_HIGH):
    """g, C and tau of g/(1 + s tau) + s C, a transconductance load with its lag and its input capacitance,
    by least squares over low..high: linear in g and C for each tau of a logarithmic grid."""
    return _lag_fit(frequency, admittance, low, high, with_capacitance=True)


def block_parameters(p_run, n_run, z_run):
    """The CDTA, zload and zload_q figures at one code from the three AC runs of the block deck."""
    frequency, p = p_run
    frequency_n, n = n_run
    frequency_z, z = z_run
    if not (numpy.array_equal(frequency, frequency_n) and numpy.array_equal(frequency, frequency_z)):
        raise measure.MeasureError("block runs on different frequencies")
    own = (1.0 - z["iz"]) / z["vz"]
    gz, cz = conductance_and_capacitance(frequency, own)
    from_p = (p["iz"] + own * p["vz"]) / p["ip"]
    from_n = -(n["iz"] + own * n["vz"]) / n["in"]
    values = {"gz": gz, "cz": cz}
    values["gain_p"], values["tau_p"] = gain_and_lag(frequency, from_p)
    values["gain_n"], values["tau_n"] = gain_and_lag(frequency, from_n)
    values["gm_xp"], values["tau_xp"] = gain_and_lag(frequency, p["ixp"] / p["vz"])
    values["gm_xn"], values["tau_xn"] = gain_and_lag(frequency, -p["ixn"] / p["vz"])
    values["gload"], values["cload"], values["tau_load"] = load_fit(frequency, p["iz"] / p["vz"])
    values["gload_q"], values["cload_q"], values["tau_load_q"] = load_fit(frequency, p["iq"] / p["vq"])
    for name in ("gz", "gm_xp", "gm_xn", "gload", "gload_q"):
        if values[name] <= 0:
            raise measure.MeasureError(f"{name} {values[name]:.4g} is not positive")
    return values


def dac_law(ratio_low, ratio_high, low=0, high=127):
    """N and D of Iout/Iin = (N + code)/D from the ratios at two codes."""
    if ratio_high <= ratio_low:
        raise measure.MeasureError("dac ratio does not rise with the code")
    units = (high - low) / (ratio_high - ratio_low)
    return ratio_low * units - low, units


def characterise(corner, temp, vdd, prefix="model", codes=CHARACTERISED):
    """Block benches at one supply and temperature, as the model's parameter set."""
    with open(os.path.join(corner.root, "benches", "model_cdta.sp")) as handle:
        title, circuit, control = split_deck(handle.read())
    circuit = [f".include {corner.netlist_path}"] + circuit
    table = []
    currents = {}
    for code in codes:
        name = f"{prefix}_cdta_{code:03d}"
        body = [line if not line.startswith(".param code=") else f".param code={code}" for line in circuit]
        steps = [line.replace("model_cdta_", f"{name}_") for line in control]
        output = khn.run(corner, name, khn.deck(title, corner, body, steps, temp, vdd))
        currents[code] = echoed(output, ("dac_input", "dac_output", "tail_feed"))
        runs = {}
        for run, names in (("p", ["ip", "iz", "vz", "ixp", "ixn", "iq", "vq"]), ("n", ["in", "iz", "vz"]), ("z", ["iz", "vz"])):
            runs[run] = measure.read_ac(os.path.join(corner.directory, f"{name}_{run}.txt"), names)
        values = block_parameters(runs["p"], runs["n"], runs["z"])
        values["bias"] = currents[code]["tail_feed"]
        table.append(values)

    low, high = codes[0], codes[-1]
    offset, units = dac_law(currents[low]["dac_output"] / currents[low]["dac_input"],
                            currents[high]["dac_output"] / currents[high]["dac_input"], low, high)
    ratios = [currents[code]["tail_feed"] / currents[code]["dac_output"] for code in codes]

    with open(os.path.join(corner.root, "benches", "model_cap.sp")) as handle:
        title, circuit, control = split_deck(handle.read())
    with open(os.path.join(corner.root, "spice", "scabiquad.spice")) as handle:
        circuit += capacitor_lines(handle.read())
    name = f"{prefix}_cap"
    steps = [line.replace("model_cap", name) for line in control]
    khn.run(corner, name, khn.deck(title, corner, circuit, steps, temp, vdd, transient_op=False), transient_op=False)
    currents_cap = measure.read_single(os.path.join(corner.directory, name + ".txt"), len(CAPACITORS))
    capacitance = node_capacitances({key[1:]: abs(value.imag) / (2 * math.pi * CHARACTERISATION)
                                     for key, value in zip(CAPACITORS, currents_cap)})

    parameters = {
        "dac_offset": offset,
        "dac_units": units,
        "dac_input": float(numpy.mean([currents[code]["dac_input"] for code in codes])),
        "tree_gain": float(numpy.mean(ratios)),
        "c1": capacitance["c1"],
        "c2": capacitance["c2"],
        "lead1": capacitance["lead1"],
        "lead2": capacitance["lead2"],
        "lead3": capacitance["lead3"],
        "table_points": len(table),
    }
    for index, values in enumerate(table):
        parameters[f"bias_{index}"] = values["bias"]
        for key in TABLE:
            parameters[f"{key}_{index}"] = values[key]
    return parameters


def write_parameters(path, parameters, comment):
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")


def build(corner):
    """The model's bench with the SAR, compiled into the run folder."""
    target = os.path.join(corner.directory, "khn_bench.vvp")
    sources = [os.path.join(corner.root, source) for source in SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-s", "khn_bench", "-o", target] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise khn.BenchError(f"iverilog failed: {result.stderr.strip()}")
    return target


def simulate(corner, bench, parameters_path, arguments, name):
    command = ["vvp", "-n", bench, f"+khn_params={parameters_path}"] + arguments
    result = subprocess.run(command, cwd=corner.directory, capture_output=True, text=True, timeout=900)
    with open(os.path.join(corner.directory, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or "$finish called" not in result.stdout + result.stderr:
        raise khn.BenchError(f"model run {name} failed, see {name}.log")
    return result.stdout


def model_trim(corner, bench, parameters_path, name="model_trim"):
    output = simulate(corner, bench, parameters_path, ["+mode=trim"], name)
    match = re.search(r"^code = (\d+)$", output, re.M)
    if not match:
        raise measure.MeasureError("the model's trim printed no code")
    return int(match.group(1))


def model_response(corner, bench, parameters_path, code, name, base=BASE, tones=TONES):
    data = os.path.join(corner.directory, name + ".txt")
    arguments = ["+mode=response", f"+code={code}", f"+base={base:g}", f"+settle={SETTLE_NS}",
                 "+tones=" + ",".join(str(tone) for tone in tones), f"+out={data}"]
    simulate(corner, bench, parameters_path, arguments, name)
    frequency, vectors = measure.read_ac(data, ["iin", "lp", "bp", "hp"])
    return frequency, {key: vectors[key] / vectors["iin"] for key in ("lp", "bp", "hp")}


def f0_errors(model_f0, transistor_f0):
    """Per code, (model f0 / transistor f0 - 1) x 100, and the worst by magnitude with its sign."""
    if set(model_f0) != set(transistor_f0) or not model_f0:
        raise measure.MeasureError("model and transistor f0 for different codes")
    errors = {}
    for code in model_f0:
        if model_f0[code] <= 0 or transistor_f0[code] <= 0:
            raise measure.MeasureError(f"f0 not positive at code {code}")
        errors[code] = (model_f0[code] / transistor_f0[code] - 1.0) * 100.0
    return errors, max(errors.values(), key=abs)


def body(corner):
    parameters = characterise(corner, corner.temp, corner.vdd)
    parameters_path = os.path.join(corner.directory, "khn.params")
    write_parameters(parameters_path, parameters, f"generated by benches/model.py at corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C")
    bench = build(corner)
    trimmed = model_trim(corner, bench, parameters_path)

    model_f0 = {}
    transistor_f0 = {}
    for code in sorted({trimmed, *COMPARED}):
        frequency, response = model_response(corner, bench, parameters_path, code, f"model_ac_{code:03d}")
        model_f0[code] = measure.f0_from_lowpass(frequency, response["lp"])
        frequency, response = khn.ac_response(corner, code, f"model_filter_{code:03d}")
        transistor_f0[code], _, _ = khn.f0_and_q(frequency, response)
    errors, worst = f0_errors(model_f0, transistor_f0)

    figures = {"f0_error_pct": worst, "code": trimmed}
    for code in sorted(model_f0):
        label = "trimmed" if code == trimmed and code not in COMPARED else f"code{code}"
        figures[f"{label}_model_f0_mhz"] = model_f0[code] / 1e6
        figures[f"{label}_filter_f0_mhz"] = transistor_f0[code] / 1e6
        figures[f"{label}_error_pct"] = errors[code]
    khn.figures(figures)


if __name__ == "__main__":
    khn.main(body)
