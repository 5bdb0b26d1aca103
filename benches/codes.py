import os

import khn
import measure


def stepping(data, codes, vdd):
    """Control lines that step the code pins' sources with alter, so that each operating point starts from the last."""
    lines = ["set wr_singlescale"]
    previous = None
    for code in codes:
        bits = khn.code_bits(code)
        for bit, level in zip(range(khn.BITS - 1, -1, -1), bits):
            if previous is None or previous[khn.BITS - 1 - bit] != level:
                lines.append(f"alter vcode{bit} dc={vdd * level:g}")
        lines += [khn.F0_SWEEP, f"wrdata {data} i(vsense_in) i(vsense_lp)", "destroy all"]
        # the first write starts the file afresh, so a retried run does not keep an earlier attempt's sweeps
        if previous is None:
            lines.append("set appendwrite")
        previous = bits
    return lines


BLOCK = 32


def body(corner):
    sweeps = []
    # blocks of codes, so that an operating point that needs the retry options reruns its own block only
    for start in range(0, 2 ** khn.BITS, BLOCK):
        name = f"codes_{start:03d}"
        data = os.path.join(corner.directory, name + ".txt")
        control = stepping(data, range(start, start + BLOCK), corner.vdd)
        # 128 operating points at 27 C and 1.2 V, where source stepping has found the filter's own point at
        # every corner; the pseudo-transient would double the run, and a wrong point shows as a step
        deck = khn.deck(f"scabiquad codes {name}", corner, khn.filter_bench(corner, start), control, transient_op=False)
        khn.run(corner, name, deck, transient_op=False)
        block = measure.split_sweeps(data, ["iin", "lp"])
        if len(block) != BLOCK:
            raise measure.MeasureError(f"{len(block)} sweeps in {data}, expected {BLOCK}")
        sweeps += block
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
