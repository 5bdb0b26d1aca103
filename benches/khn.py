import os
import re
import subprocess
import sys

import measure

BITS = 7
RESET_CODE = 54
SIGN_FREQUENCY = 1e6
SOURCE_RESISTANCE = "100k"
LOAD_RESISTANCE = "5k"
BENCH_LEVEL = 0.3
SWEEP = "ac dec 50 10k 100meg"
F0_SWEEP = "ac dec 20 30k 3meg"
TRAN_OPTIONS = (".options method=gear reltol=1e-4",)
# the filter's operating point comes from a pseudo-transient from rest with the supplies on: source
# stepping lands on an unstable equilibrium at ss, -40 C, 1.08 V (integrator 2's p input below its
# booster's threshold, its common gate a closed switch), which a transient leaves within 5 us; a deck
# that the transient cannot settle is run again with the homotopies of OP_OPTIONS and each OP_RETRIES
TRANSIENT_OP = "optran 0 0 0 200n 40u 0"
# the pseudo-transient can stop on "timestep too small" with one step and settle with another (ss, -40 C,
# 1.32 V with 200 ns), so other steps are tried before the homotopies
TRANSIENT_OP_RETRIES = ("optran 0 0 0 100n 40u 0", "optran 0 0 0 400n 40u 0")
OP_OPTIONS = (".options noopiter gminsteps=0",)
OP_RETRIES = (".options noopiter gminsteps=0 itl6=100", ".options itl1=500")
OP_FAILED = ("operating point could not be simulated", "transient op failed")
# the search keeps a bit while |HP| > TRIM_RATIO |LP|, so it stops on the last code whose f0 lies below
# 1 MHz (1 + (1 - TRIM_RATIO)/2); one code step of f0 is about e/(54 + code) for f0 following the
# tail current as I^e, and the threshold was set with e = 0.6 (codes at tt gives about 0.68), so
# 1 - 0.6/108 centres the final code on 1 MHz at the reset code's step for that exponent
GM_EXPONENT = 0.6
DAC_OFFSET = 54
TRIM_RATIO = 1.0 - GM_EXPONENT / (DAC_OFFSET + RESET_CODE)


class BenchError(Exception):
    pass


class Corner:
    """The corner that signoff hands a command bench, read from its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.header_path = environment["SIGNOFF_HEADER"]
            self.netlist_path = environment["SIGNOFF_NETLIST"]
            self.directory = environment["SIGNOFF_DIR"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"signoff environment incomplete: {error}") from error
        self.name = environment.get("SIGNOFF_CORNER", "")
        self.root = os.path.abspath(environment.get("SCABIQUAD_ROOT", os.getcwd()))
        with open(self.header_path) as handle:
            self.header_text = handle.read()
        if not re.search(r"^\.temp\s", self.header_text, re.M) or not re.search(r"^\.param vdd=", self.header_text, re.M):
            raise BenchError("header has no .temp or .param vdd line")

    def header(self, temp=None, vdd=None):
        text = self.header_text
        if temp is not None:
            text = re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M)
        if vdd is not None:
            text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd:g}", text, flags=re.M)
        return text


def code_bits(code):
    if not 0 <= code < 2 ** BITS:
        raise BenchError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in range(BITS - 1, -1, -1)]


def code_sources(code):
    """Code pins driven from static levels through 1 kOhm, as from the SAR's bridges.

    code None takes each bit from the parameter code, so that alterparam can step it."""
    lines = []
    if code is None:
        lines.append(f".param code={RESET_CODE}")
        levels = [f"{{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}" for bit in range(BITS - 1, -1, -1)]
    else:
        levels = ["{vdd}" if level else "0" for level in code_bits(code)]
    for bit, value in zip(range(BITS - 1, -1, -1), levels):
        lines.append(f"vcode{bit} codesrc{bit} 0 {value}")
        lines.append(f"rcode{bit} codesrc{bit} code{bit} 1k")
    return lines


def next_stage(outputs, prefix="next"):
    """Each output into the p input of a CDTA with its own z load, bias chain and supply, as the next filter stage.

    One bias chain serves up to three outputs, whose z loads take ibz1, ibgm4 and ibz3; a bench with more
    outputs gives each group of three its own prefix."""
    if not 1 <= len(outputs) <= 3:
        raise BenchError(f"a next stage serves one to three outputs, not {len(outputs)}")
    lines = [
        "vnext_supply next_vdd 0 {vdd}",
        "xnext_bias next_iref next_idac next_vdd 0 bias",
        "xnext_dac next_idac next_itrim " + " ".join(f"next_code{bit}" for bit in range(BITS - 1, -1, -1)) + " next_vdd 0 dac",
        "xnext_tree next_iref next_itrim next_vlg next_vcp next_vzo next_vref1 next_vref3 next_vref24 next_ibcg1 next_ibcg2"
        " next_ibcg3 next_ibcg4 next_ibgm1 next_ibgm2 next_ibgm3 next_ibgm4 next_ibz1 next_ibz3 next_vcd next_vdd 0 bias_tree",
    ]
    for bit, level in zip(range(BITS - 1, -1, -1), code_bits(RESET_CODE)):
        lines.append(f"rnext_code{bit} next_code{bit} {'next_vdd' if level else '0'} 1k")
    z_bias = ["next_ibz1", "next_ibgm4", "next_ibz3"]
    vref = ["next_vref1", "next_vref24", "next_vref3"]
    for index, output in enumerate(outputs, start=1):
        load = "zload_q" if z_bias[index - 1] == "next_ibz3" else "zload"
        lines += [
            f"vsense_{output} {output} {output}_load 0",
            f"xnext_{output} {output}_load next_{output}_n next_{output}_z next_{output}_xp next_{output}_xn"
            f" next_vlg next_vcp next_vzo next_ibcg{index} next_ibgm{index} {vref[index - 1]} next_vdd 0 cdta",
            f"xnext_{output}_load next_{output}_z {vref[index - 1]} next_vcp {z_bias[index - 1]} next_vdd 0 {load}",
            f"rnext_{output}_xp next_{output}_xp vbench {LOAD_RESISTANCE}",
            f"rnext_{output}_xn next_{output}_xn vbench {LOAD_RESISTANCE}",
        ]
    lines.append("xnext_idle next_ibcg4 next_ibcg4 0 0 sg13_lv_nmos w=3.5u l=4u ng=1")
    lines.append("xnext_cvcd 0 next_vcd 0 0 sg13_lv_nmos w=40u l=10u ng=4")
    return [line.replace("next_", prefix + "_") for line in lines]


def filter_bench(corner, code, tone="dc 0 ac 1", loads="stage", extra=(), code_pins=True, filter_path=None):
    """The whole filter with its Norton input, its output loads and its code pins.

    filter_path takes another copy of filter.inc in place of the bench's own. loads "stage" puts each
    output into the next stage's common-gate input, "resistor" into a
    noiseless 5 kOhm to the bench level (for the noise estimate of the filter alone), None leaves
    the outputs to the caller. code None leaves the parameter code at the reset code for alterparam."""
    benches = os.path.join(corner.root, "benches")
    lines = [
        f".include {corner.netlist_path}",
        f".include {filter_path or os.path.join(benches, 'filter.inc')}",
        f"itone vbench nin {tone}",
    ]
    if loads == "stage":
        lines.append(f".include {benches}/next_stage.inc")
    elif loads == "resistor":
        lines.append(f".include {benches}/resistor_loads.inc")
    elif loads is not None:
        raise BenchError(f"unknown load {loads}")
    if code_pins:
        if code is not None:
            code_bits(code)
        lines += [f".param code={RESET_CODE if code is None else code}", f".include {benches}/code_pins.inc"]
    lines += list(extra)
    return lines


def deck(title, corner, body, control, temp=None, vdd=None, options=(), transient_op=True):
    return "\n".join(
        [title, corner.header(temp, vdd)]
        + list(OP_OPTIONS)
        + list(options)
        + list(body)
        + [".control", "set num_threads=1"]
        + ([TRANSIENT_OP] if transient_op else [])
        + list(control)
        + [".endc", ".end", ""]
    )


def run(corner, name, text, transient_op=True, stepping_first=False):
    """Run one deck in the corner's folder; any ngspice error or missing output fails.

    A deck whose operating point fails is run again with each of TRANSIENT_OP_RETRIES in place of
    TRANSIENT_OP, then without it and with OP_OPTIONS, then with each of OP_RETRIES in its place. A deck that takes source stepping alone says
    transient_op=False, and an operating point that needed ngspice's transient fallback fails it. stepping_first tries source stepping before TRANSIENT_OP,
    and takes its point only where ngspice needed no transient fallback."""
    failures = OP_FAILED if transient_op else OP_FAILED + ("transient op started",)
    homotopy = text.replace(TRANSIENT_OP + "\n", "", 1)
    attempts = [text]
    if homotopy != text:
        attempts += [text.replace(TRANSIENT_OP + "\n", retry + "\n", 1) for retry in TRANSIENT_OP_RETRIES] + [homotopy]
    if stepping_first and homotopy != text:
        attempts = [homotopy] + attempts
    attempts += [homotopy.replace(OP_OPTIONS[0], retry, 1) for retry in OP_RETRIES if OP_OPTIONS[0] in homotopy]
    for attempt, deck_text in enumerate(attempts):
        output = _run_once(corner, name, deck_text)
        strict = failures + (("transient op started",) if stepping_first and attempt == 0 else ())
        if not any(failure in output.lower() for failure in strict):
            break
        if attempt == len(attempts) - 1:
            raise BenchError(f"no operating point for {name} with any option set")
    return _check(corner, name, output)


def _run_once(corner, name, text):
    path = os.path.join(corner.directory, name + ".sp")
    log = os.path.join(corner.directory, name + ".log")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=corner.directory, capture_output=True, text=True, timeout=1800)
    with open(log, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0 and not any(failure in output.lower() for failure in OP_FAILED):
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode}), see {log}")
    return output


def _check(corner, name, output):
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise BenchError(f"ngspice: {line.strip()} in {os.path.join(corner.directory, name + '.sp')}")
    return output


def ac_response(corner, code, name, temp=None, vdd=None):
    """Pin currents of lp, bp, hp and iin over the sweep."""
    data = os.path.join(corner.directory, name + ".txt")
    control = [
        SWEEP,
        "set wr_singlescale",
        f"wrdata {data} i(vsense_in) i(vsense_lp) i(vsense_bp) i(vsense_hp)",
    ]
    run(corner, name, deck(f"scabiquad ac {name}", corner, filter_bench(corner, code), control, temp, vdd))
    frequency, vectors = measure.read_ac(data, ["iin", "lp", "bp", "hp"])
    return frequency, {key: vectors[key] / vectors["iin"] for key in ("lp", "bp", "hp")}


def summer_gain(frequency, response, f0):
    """|HP/LP| over (f/f0)^2 at the trim frequency, which is 1 when the trim point and f0 agree."""
    ratio = measure.magnitude_at(frequency, response["hp"], SIGN_FREQUENCY) / measure.magnitude_at(frequency, response["lp"], SIGN_FREQUENCY)
    return float(ratio / (SIGN_FREQUENCY / f0) ** 2)


def lp_stopband_db(frequency, response, low=10e6, high=100e6):
    """Largest LP gain from low to high, in dB under its gain at the lowest frequency (negative when it falls)."""
    return measure.band_peak_db(frequency, response["lp"], low, high)


def f0_and_q(frequency, response):
    f0 = measure.f0_from_lowpass(frequency, response["lp"])
    return f0, measure.q_from_lowpass(frequency, response["lp"], f0), measure.q_from_bandpass(frequency, response["bp"], f0)


def hp_gt_lp(corner, code, name, temp=None, vdd=None, ratio=1.0):
    """The tester's decision at 1 MHz: |HP| above |LP| times ratio means f0 is low."""
    data = os.path.join(corner.directory, name + ".txt")
    control = [
        f"ac lin 1 {SIGN_FREQUENCY:g} {SIGN_FREQUENCY:g}",
        "set wr_singlescale",
        f"wrdata {data} i(vsense_lp) i(vsense_hp)",
    ]
    # one operating point for each trial code at the trim's 27 C and 1.2 V, where source stepping finds
    # the filter's own point; the pseudo-transient, which doubles the run, is the fallback
    run(corner, name, deck(f"scabiquad sign {name}", corner, filter_bench(corner, code), control, temp, vdd), stepping_first=True)
    values = measure.read_single(data, 2)
    return abs(values[1]) > ratio * abs(values[0])


def successive_approximation(decide):
    """The SAR's search: keep each trial bit while decide(code) says f0 is low."""
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if decide(trial):
            code = trial
    return code


def trim(corner, temp=27, vdd=1.2, ratio=1.0, prefix="trim"):
    return successive_approximation(
        lambda trial: hp_gt_lp(corner, trial, f"{prefix}_{trial:03d}", temp, vdd, ratio)
    )


def figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(body):
    """Run a command bench; any failure exits non-zero with no figure printed after it."""
    try:
        body(Corner())
    except (BenchError, measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
