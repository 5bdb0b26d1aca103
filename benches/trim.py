import os

import khn
import measure

TONE = "dc 0 sin(0 5u 1meg)"
STOP = "20u"


def final_code(time, vectors, vdd):
    """The code and done read from the pins at the end of the run, each bit judged at half the supply."""
    levels = {name: values[-1] for name, values in vectors.items()}
    for name, level in levels.items():
        if 0.2 * vdd < level < 0.8 * vdd:
            raise measure.MeasureError(f"{name} undecided at {level:.3f} V")
    if levels["done"] < 0.5 * vdd:
        raise measure.MeasureError("done never rose")
    return sum(1 << bit for bit in range(khn.BITS) if levels[f"code{bit}"] > 0.5 * vdd)


def body(corner):
    # ngspice lowercases the d_cosim path, so the logic is linked into the run folder under a lowercase name
    logic = os.path.join(corner.directory, "sar.vvp")
    if os.path.lexists(logic):
        os.remove(logic)
    os.symlink(os.path.join(corner.root, "build", "sar", "sar.vvp"), logic)
    with open(os.path.join(corner.root, "benches", "sar_cosim.inc")) as handle:
        cosim = handle.read()
    if "$ROOT/build/sar/sar.vvp" not in cosim:
        raise khn.BenchError("sar_cosim.inc does not name $ROOT/build/sar/sar.vvp")
    cosim = cosim.replace("$ROOT/build/sar/sar.vvp", logic.lower() if logic.lower() == logic else "sar.vvp")
    with open(os.path.join(corner.root, "benches", "test_program.inc")) as handle:
        tester = handle.read()
    tester = tester.replace(".param trim_ratio=1.0", f".param trim_ratio={khn.TRIM_RATIO:g}")
    extra = [cosim, tester, f".include {os.path.join(corner.root, 'benches', 'bp_load.inc')}"]
    bench = khn.filter_bench(corner, None, tone=TONE, loads=None, extra=extra, code_pins=False)
    data = os.path.join(corner.directory, "trim_tran.txt")
    pins = [f"v(code{bit})" for bit in range(khn.BITS)]
    control = [
        f"tran 5n {STOP} 0 5n",
        "set wr_singlescale",
        f"wrdata {data} {' '.join(pins)} v(sar_done)",
        "quit",
    ]
    khn.run(corner, "trim_tran", khn.deck("scabiquad trim", corner, bench, control, options=khn.TRAN_OPTIONS))
    time, vectors = measure.read_tran(data, [f"code{bit}" for bit in range(khn.BITS)] + ["done"])
    code = final_code(time, vectors, corner.vdd)
    frequency, response = khn.ac_response(corner, code, "trim_ac")
    f0, q, _ = khn.f0_and_q(frequency, response)
    khn.figures({"code": code, "f0_mhz": f0 / 1e6, "f0_error_pct": (f0 / 1e6 - 1.0) * 100.0, "q": q})


if __name__ == "__main__":
    khn.main(body)
