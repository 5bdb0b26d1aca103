import os
import re

import khn
import measure

RAMPS = (("1u", 1e-6, "60u", "10n"), ("1m", 1e-3, "1.06m", "100n"))
TOLERANCE = 0.01


def probed_top(root):
    """The top level with a 0 V sense source between the bias core and the bias tree's reference input."""
    with open(os.path.join(root, "spice", "scabiquad.spice")) as handle:
        top = handle.read()
    pattern = r"^xbias iref (.*) bias$"
    if len(re.findall(pattern, top, re.M)) != 1:
        raise khn.BenchError("no single xbias driving iref in the top level")
    top = re.sub(pattern, r"xbias iref_core \1 bias\nvsense_iref iref_core iref 0", top, flags=re.M)
    return top.replace(".subckt scabiquad ", ".subckt scabiquad_probed ", 1).replace(".ends scabiquad", ".ends scabiquad_probed")


def body(corner):
    path = os.path.join(corner.directory, "scabiquad_probed.spice")
    with open(path, "w") as handle:
        handle.write(probed_top(corner.root))
    settle = []
    currents = []
    for name, ramp, stop, step in RAMPS:
        bench = [
            line.replace(f"{corner.root}/spice/scabiquad.spice", path).replace(" scabiquad", " scabiquad_probed")
            if line.startswith((".include", "xdut"))
            else line
            for line in khn.filter_bench(corner, khn.RESET_CODE)
        ]
        bench = [f"vsupply vdd 0 pwl(0 0 {name} {{vdd}})" if line.startswith("vsupply") else line for line in bench]
        data = os.path.join(corner.directory, f"ramp_{name}.txt")
        control = [f"tran {step} {stop} 0 {step}", "set wr_singlescale", f"wrdata {data} i(v.xdut.vsense_iref)"]
        khn.run(corner, f"ramp_{name}", khn.deck("scabiquad start-up", corner, bench, control, options=khn.TRAN_OPTIONS))
        time, vectors = measure.read_tran(data, ["iref"])
        settle.append(measure.settle_time(time, vectors["iref"], ramp, TOLERANCE))
        currents.append(abs(vectors["iref"][-1]))
    khn.figures({"settle_us": max(settle) * 1e6, "iref_ua": min(currents) * 1e6})


if __name__ == "__main__":
    khn.main(body)
