import os

import khn
import measure

FREQUENCY = 100e3
PEAK = "5u"
PERIODS = 2
STOP = "40u"


def body(corner):
    code = khn.trim(corner, temp=27, vdd=1.2, ratio=khn.TRIM_RATIO)
    values = []
    for temp in sorted({-40.0, corner.temp, 125.0}):
        name = f"thd_{temp:g}c".replace("-", "m")
        data = os.path.join(corner.directory, name + ".txt")
        bench = khn.filter_bench(corner, code, tone=f"dc 0 sin(0 {PEAK} {FREQUENCY:g})")
        control = [f"tran 10n {STOP} 0 10n", "set wr_singlescale", f"wrdata {data} i(vsense_lp)"]
        khn.run(corner, name, khn.deck(f"scabiquad thd {name}", corner, bench, control, temp, corner.vdd, khn.TRAN_OPTIONS))
        time, vectors = measure.read_tran(data, ["lp"])
        values.append(measure.thd_pct(time, vectors["lp"], FREQUENCY, PERIODS))
    khn.figures({"code": code, "lp_thd_pct": max(values)})


if __name__ == "__main__":
    khn.main(body)
