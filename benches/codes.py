import os

import khn
import measure


def body(corner):
    data = os.path.join(corner.directory, "codes.txt")
    control = [
        "set wr_singlescale",
        "set appendwrite",
        "let code = 0",
        "while code < 128",
        "  alterparam code = $&code",
        "  reset",
        f"  {khn.F0_SWEEP}",
        f"  wrdata {data} i(vsense_in) i(vsense_lp)",
        "  setplot const",
        "  let code = code + 1",
        "end",
    ]
    if os.path.exists(data):
        os.remove(data)
    khn.run(corner, "codes", khn.deck("scabiquad codes", corner, khn.filter_bench(corner, None), control))
    sweeps = measure.split_sweeps(data, ["iin", "lp"])
    if len(sweeps) != 128:
        raise measure.MeasureError(f"{len(sweeps)} sweeps in {data}, expected 128")
    f0_values = [measure.f0_from_lowpass(frequency, vectors["lp"] / vectors["iin"]) for frequency, vectors in sweeps]
    khn.figures(
        {
            "f0_code_min_mhz": f0_values[0] / 1e6,
            "f0_code_max_mhz": f0_values[-1] / 1e6,
            "step_max_pct": measure.max_step_pct(f0_values),
            "f0_untrimmed_mhz": f0_values[khn.RESET_CODE] / 1e6,
        }
    )


if __name__ == "__main__":
    khn.main(body)
