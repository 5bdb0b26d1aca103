import khn
import measure
import operating

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40, 27, 125)
PEAK_LOW = 0.95
PEAK_HIGH = 1.05


def body(corner):
    code = khn.trim(corner, temp=27, vdd=1.2, ratio=khn.TRIM_RATIO)
    f0_values = []
    peaks = []
    margins = []
    summer = None
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            name = f"pvt_{vdd:g}v_{temp:g}c".replace("-", "m")
            frequency, response, devices = operating.ac_with_devices(corner, code, name, temp, vdd)
            f0 = measure.f0_from_lowpass(frequency, response["lp"])
            f0_values.append(f0)
            peaks.append(measure.bandpass_peak(frequency, response["bp"])[0] / 1e6)
            margins.append(operating.worst_margin(devices))
            if vdd == 1.2 and temp == 27:
                summer = khn.summer_gain(frequency, response, f0)
    khn.figures(
        {
            "code": code,
            "f0_min_mhz": min(f0_values) / 1e6,
            "f0_max_mhz": max(f0_values) / 1e6,
            "bp_peak_mhz": measure.worst(peaks, PEAK_LOW, PEAK_HIGH),
            "bp_peak_min_mhz": min(peaks),
            "bp_peak_max_mhz": max(peaks),
            "vds_margin_min_mv": min(margins) * 1e3,
            "summer_gain": summer,
        }
    )


if __name__ == "__main__":
    khn.main(body)
