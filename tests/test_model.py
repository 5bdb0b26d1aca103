import math
import os
import re
import subprocess

import numpy
import pytest

import khn
import measure
import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.params")


def compile_bench(directory, top, sources):
    target = os.path.join(directory, top + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", target] + [os.path.join(ROOT, source) for source in sources],
                   check=True, capture_output=True)
    return target


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(str(tmp_path_factory.mktemp("model")), "khn_bench", model.SOURCES)


def run_bench(bench, parameters, *arguments):
    return subprocess.run(["vvp", "-n", bench, f"+khn_params={parameters}"] + list(arguments), capture_output=True, text=True)


def test_ideal_biquad_against_its_analytic_f0_and_q(bench, tmp_path):
    data = str(tmp_path / "ideal.txt")
    tones = "1,10,15,20,22,24,25,26,28,30,35,40,50"
    result = run_bench(bench, IDEAL, "+mode=response", "+code=54", "+base=40000", "+settle=10000", f"+tones={tones}", f"+out={data}")
    assert result.returncode == 0, result.stdout
    frequency, vectors = measure.read_ac(data, ["iin", "lp", "bp", "hp"])
    response = {key: vectors[key] / vectors["iin"] for key in ("lp", "bp", "hp")}
    f0, q, _ = khn.f0_and_q(frequency, response)
    # g = 125 uS into 20 pF and the 10 fF z-node capacitance, damping 0.7
    assert f0 == pytest.approx(125e-6 / (2 * math.pi * 20.01e-12), rel=1e-3)
    assert q == pytest.approx(0.7, rel=3e-3)
    assert numpy.abs(response["lp"][0]) == pytest.approx(1.0, rel=1e-3)


def ideal_with(tmp_path, **changes):
    text = open(IDEAL).read()
    for name, value in changes.items():
        text, count = re.subn(rf"^{name} .*$", f"{name} {value}", text, flags=re.M)
        assert count == 1
    path = tmp_path / "lead.params"
    path.write_text(text)
    return str(path)


def ideal_f0_and_q(bench, parameters, data):
    tones = "1,10,15,20,22,24,25,26,28,30,35,40,50"
    result = run_bench(bench, parameters, "+mode=response", "+code=54", "+base=40000", "+settle=10000", f"+tones={tones}", f"+out={data}")
    assert result.returncode == 0, result.stdout
    frequency, vectors = measure.read_ac(data, ["iin", "lp", "bp", "hp"])
    lowpass = vectors["lp"] / vectors["iin"]
    f0 = measure.f0_from_lowpass(frequency, lowpass)
    return f0, measure.q_from_lowpass(frequency, lowpass, f0)


def test_damping_lead_lowers_f0_and_raises_q(bench, tmp_path):
    # lead3 = C/10 adds C/10 times the summer's output to its own input: f0 by 1/sqrt(1.1), Q by sqrt(1.1)
    f0, q = ideal_f0_and_q(bench, ideal_with(tmp_path, lead3="2.001e-12"), str(tmp_path / "lead3.txt"))
    assert f0 == pytest.approx(125e-6 / (2 * math.pi * 20.01e-12) / math.sqrt(1.1), rel=2e-3)
    assert q == pytest.approx(0.7 * math.sqrt(1.1), rel=5e-3)


def test_integrator_lead_adds_damping(bench, tmp_path):
    # lead2 = C/10 from X4.z into the summer's n input: 1/Q rises by 0.1 and f0 stays
    f0, q = ideal_f0_and_q(bench, ideal_with(tmp_path, lead2="2.001e-12"), str(tmp_path / "lead2.txt"))
    assert f0 == pytest.approx(125e-6 / (2 * math.pi * 20.01e-12), rel=2e-3)
    assert q == pytest.approx(1.0 / (1.0 / 0.7 + 0.1), rel=5e-3)


def test_ideal_trim_runs_to_the_top_code(bench):
    # the ideal set does not follow the code and its f0 lies below 1 MHz, so every bit is kept
    result = run_bench(bench, IDEAL, "+mode=trim")
    assert result.returncode == 0, result.stdout
    assert "code = 127" in result.stdout


@pytest.mark.parametrize("text", ["dac_offset 54\nbroken line here\n", "# no parameters\n", "dac_offset fifty\n"])
def test_parameter_file_faults_stop_the_model(bench, tmp_path, text):
    path = tmp_path / "bad.params"
    path.write_text(text)
    result = run_bench(bench, str(path), "+mode=trim")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_model(bench, tmp_path):
    result = run_bench(bench, str(tmp_path / "none.params"), "+mode=trim")
    assert result.returncode != 0


def test_tester_threshold(tmp_path):
    target = compile_bench(str(tmp_path), "khn_tester_tb", ["tests/model/khn_tester_tb.sv", "model/khn_tester.sv"])
    result = subprocess.run(["vvp", "-n", target], capture_output=True, text=True)
    assert "failures = 0" in result.stdout, result.stdout


def first_order(frequency, gain, tau):
    return gain / (1 + 2j * math.pi * frequency * tau)


def test_gain_and_lag_known_answer():
    frequency = numpy.geomspace(1e4, 1e7, 31)
    gain, tau = model.gain_and_lag(frequency, first_order(frequency, 0.98, 3e-9))
    assert gain == pytest.approx(0.98, rel=1e-3)
    assert tau == pytest.approx(3e-9, rel=2e-2)


def test_gain_and_lag_reads_the_band_past_a_slow_doublet():
    frequency = numpy.geomspace(1e4, 1e7, 31)
    doublet = (1 + 2j * math.pi * frequency * 1e-6 * 0.98) / (1 + 2j * math.pi * frequency * 1e-6)
    gain, _ = model.gain_and_lag(frequency, first_order(frequency, 1.0, 12e-9) * doublet)
    assert gain == pytest.approx(0.98, rel=3e-3)


def test_gain_and_lag_refuses_an_inverted_or_missing_point():
    frequency = numpy.geomspace(1e4, 1e7, 31)
    with pytest.raises(measure.MeasureError):
        model.gain_and_lag(frequency, -first_order(frequency, 0.98, 3e-9))
    with pytest.raises(measure.MeasureError):
        model.gain_and_lag(frequency[1:], first_order(frequency[1:], 0.98, 3e-9))


def test_load_fit_known_answer():
    frequency = numpy.geomspace(1e4, 1e7, 31)
    admittance = first_order(frequency, 130e-6, 3e-9) + 2j * math.pi * frequency * 250e-15
    conductance, capacitance, tau = model.load_fit(frequency, admittance)
    assert conductance == pytest.approx(130e-6, rel=1e-3)
    assert capacitance == pytest.approx(250e-15, rel=2e-2)
    assert tau == pytest.approx(3e-9, rel=2e-2)


def test_load_fit_refuses_a_negative_conductance():
    frequency = numpy.geomspace(1e4, 1e7, 31)
    with pytest.raises(measure.MeasureError):
        model.load_fit(frequency, -first_order(frequency, 130e-6, 3e-9))


def test_dac_law_known_answer_and_order():
    offset, units = model.dac_law(54 / 106, 181 / 106)
    assert offset == pytest.approx(54)
    assert units == pytest.approx(106)
    with pytest.raises(measure.MeasureError):
        model.dac_law(181 / 106, 54 / 106)


def test_f0_errors_keep_the_sign_of_the_worst():
    errors, worst = model.f0_errors({0: 1.01e6, 54: 0.97e6}, {0: 1e6, 54: 1e6})
    assert errors[0] == pytest.approx(1.0)
    assert worst == pytest.approx(-3.0)
    _, worst = model.f0_errors({0: 1.03e6, 54: 0.99e6}, {0: 1e6, 54: 1e6})
    assert worst == pytest.approx(3.0)


def test_f0_errors_refuse_unmatched_codes():
    with pytest.raises(measure.MeasureError):
        model.f0_errors({0: 1e6}, {54: 1e6})
    with pytest.raises(measure.MeasureError):
        model.f0_errors({}, {})


def test_capacitor_lines_from_the_top_level():
    text = ("xc1 z2 vss cap_cmim w=115.47u l=115.47u\nxc2 z4 vss cap_cmim w=100u l=100u\n"
            "xlead1 z2 int2_p cap_cmim w=40u l=40u\nxlead2 z4 sum_n cap_cmim w=41u l=41u\nxlead3 z2 sum_n cap_cmim w=34u l=34u\n")
    assert model.capacitor_lines(text) == ["xc1 c1_top 0 cap_cmim w=115.47u l=115.47u", "xc2 c2_top 0 cap_cmim w=100u l=100u",
                                           "xlead1 lead1_top 0 cap_cmim w=40u l=40u", "xlead2 lead2_top 0 cap_cmim w=41u l=41u",
                                           "xlead3 lead3_top 0 cap_cmim w=34u l=34u"]
    with pytest.raises(khn.BenchError):
        model.capacitor_lines("xc1 z2 vss cap_cmim w=1u l=1u\nxc2 z4 vss cap_cmim w=1u l=1u\n")


def test_node_capacitances_add_the_leads_that_leave_each_node():
    values = model.node_capacitances({"c1": 16e-12, "c2": 17e-12, "lead1": 2e-12, "lead2": 3e-12, "lead3": 1e-12})
    assert values["c1"] == pytest.approx(19e-12)
    assert values["c2"] == pytest.approx(20e-12)
    assert (values["lead1"], values["lead2"], values["lead3"]) == (2e-12, 3e-12, 1e-12)


def test_echoed_values():
    output = "noise\ndac_input 4.03E-06\ntail_feed 4.2e-6\n"
    assert model.echoed(output, ("dac_input", "tail_feed")) == {"dac_input": 4.03e-6, "tail_feed": 4.2e-6}
    with pytest.raises(measure.MeasureError):
        model.echoed(output, ("dac_input", "dac_output"))
    with pytest.raises(measure.MeasureError):
        model.echoed("dac_input nan-ish\n", ("dac_input",))


def test_split_deck():
    title, circuit, control = model.split_deck("title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert (title, circuit, control) == ("title", ["r1 a 0 1k"], ["op"])
    with pytest.raises(khn.BenchError):
        model.split_deck("title\nr1 a 0 1k\n.end\n")


def synthetic_block(frequency, gm=126e-6, lag=12e-9):
    s = 2j * math.pi * frequency
    own = 0.6e-6 + s * 420e-15
    load = 134e-6 / (1 + s * 3e-9) + s * 240e-15
    load_q = 73e-6 / (1 + s * 3e-9) + s * 120e-15
    from_p = 0.999 / (1 + s * 0.3e-9)
    from_n = 0.991 / (1 + s * 2.9e-9)
    transconductance = gm / (1 + s * lag)
    one = numpy.ones_like(s)
    vz = from_p / (own + load)
    p_run = {"ip": one, "iz": load * vz, "vz": vz, "ixp": transconductance * vz, "ixn": -transconductance * vz,
             "iq": load_q * 1000.0, "vq": 1000.0 * one}
    vz = -from_n / (own + load)
    n_run = {"in": one, "iz": load * vz, "vz": vz}
    vz = one / (own + load)
    z_run = {"iz": load * vz, "vz": vz}
    return (frequency, p_run), (frequency, n_run), (frequency, z_run)


def test_block_parameters_known_answer():
    frequency = numpy.geomspace(1e4, 1e7, 31)
    values = model.block_parameters(*synthetic_block(frequency))
    expected = {"gz": 0.6e-6, "cz": 420e-15, "gain_p": 0.999, "tau_p": 0.3e-9, "gain_n": 0.991, "tau_n": 2.9e-9,
                "gm_xp": 126e-6, "tau_xp": 12e-9, "gm_xn": 126e-6, "tau_xn": 12e-9, "gload": 134e-6,
                "cload": 240e-15, "tau_load": 3e-9, "gload_q": 73e-6, "cload_q": 120e-15, "tau_load_q": 3e-9}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=3e-2, abs=2e-11), name


def test_block_parameters_refuse_an_inverted_output():
    frequency = numpy.geomspace(1e4, 1e7, 31)
    p_run, n_run, z_run = synthetic_block(frequency, gm=-126e-6)
    with pytest.raises(measure.MeasureError):
        model.block_parameters(p_run, n_run, z_run)
