import math
import re

import khn
import measure

PEAK = 5e-6
LOW = "1k"
HIGH = "10meg"


def body(corner):
    code = khn.trim(corner, temp=27, vdd=1.2, ratio=khn.TRIM_RATIO)
    control = [
        f"noise v(lp_load, vbench) itone dec 20 {LOW} {HIGH}",
        "setplot noise2",
        "print onoise_total",
    ]
    output = khn.run(corner, "noise", khn.deck("scabiquad noise", corner, khn.filter_bench(corner, code, loads="resistor"), control))
    found = re.findall(r"^onoise_total\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise measure.MeasureError("no onoise_total in the noise run")
    current_rms = float(found[0]) / measure.parse_value(khn.LOAD_RESISTANCE)
    if not current_rms > 0:
        raise measure.MeasureError("integrated noise not positive")
    khn.figures(
        {
            "code": code,
            "noise_rms_na": current_rms * 1e9,
            "dynamic_range_db": 20 * math.log10(PEAK / math.sqrt(2) / current_rms),
        }
    )


if __name__ == "__main__":
    khn.main(body)
