import khn
import measure
import operating

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40, 27, 125)


def body(corner):
    code = khn.trim(corner, temp=27, vdd=1.2, ratio=khn.TRIM_RATIO)
    f0_values = []
    margins = []
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            name = f"pvt_{vdd:g}v_{temp:g}c".replace("-", "m")
            frequency, response, devices = operating.ac_with_devices(corner, code, name, temp, vdd)
            f0_values.append(measure.f0_from_lowpass(frequency, response["lp"]))
            margins.append(operating.worst_margin(devices))
    khn.figures(
        {
            "code": code,
            "f0_min_mhz": min(f0_values) / 1e6,
            "f0_max_mhz": max(f0_values) / 1e6,
            "vds_margin_min_mv": min(margins) * 1e3,
        }
    )


if __name__ == "__main__":
    khn.main(body)
