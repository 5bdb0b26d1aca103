import os

import numpy

import khn
import measure

MID_CODE = 64


def body(corner):
    data = os.path.join(corner.directory, "supply.txt")
    control = ["tran 10n 10u 0 10n", "set wr_singlescale", f"wrdata {data} i(vsupply)"]
    khn.run(corner, "supply", khn.deck("scabiquad supply", corner, khn.filter_bench(corner, MID_CODE), control, options=khn.TRAN_OPTIONS))
    time, vectors = measure.read_tran(data, ["supply"])
    window = time >= 5e-6
    if numpy.count_nonzero(window) < 10:
        raise measure.MeasureError("too few points in the averaging window")
    current = -numpy.trapezoid(vectors["supply"][window], time[window]) / (time[window][-1] - time[window][0])
    if current <= 0:
        raise measure.MeasureError("supply current not positive")
    khn.figures({"idd_ma": current * 1e3})


if __name__ == "__main__":
    khn.main(body)
