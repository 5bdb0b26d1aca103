import os

import khn
import measure


def stepping(data, codes, vdd):
    """Control lines that step the code pins' sources with alter, so that each operating point starts from the last."""
    lines = ["set wr_singlescale", "set appendwrite"]
    previous = None
    for code in codes:
        bits = khn.code_bits(code)
        for bit, level in zip(range(khn.BITS - 1, -1, -1), bits):
            if previous is None or previous[khn.BITS - 1 - bit] != level:
                lines.append(f"alter vcode{bit} dc={vdd * level:g}")
        lines += [khn.F0_SWEEP, f"wrdata {data} i(vsense_in) i(vsense_lp)", "destroy all"]
        previous = bits
    return lines


def body(corner):
    data = os.path.join(corner.directory, "codes.txt")
    control = stepping(data, range(2 ** khn.BITS), corner.vdd)
    if os.path.exists(data):
        os.remove(data)
    khn.run(corner, "codes", khn.deck("scabiquad codes", corner, khn.filter_bench(corner, 0), control))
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
