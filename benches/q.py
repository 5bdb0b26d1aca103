import khn
import measure

Q_LOW = 0.6363
Q_HIGH = 0.7777


def body(corner):
    code = khn.trim(corner, temp=27, vdd=1.2, ratio=khn.TRIM_RATIO)
    q_values = []
    bandwidth_q_values = []
    bandpass_q_values = []
    f0_errors = []
    stopband = []
    for temp in sorted({-40.0, corner.temp, 125.0}):
        name = f"q_{temp:g}c".replace("-", "m")
        frequency, response = khn.ac_response(corner, code, name, temp, corner.vdd)
        f0, q, bandwidth_q = khn.f0_and_q(frequency, response)
        q_values.append(q)
        bandwidth_q_values.append(bandwidth_q)
        bandpass_q_values.append(measure.bandpass_peak(frequency, response["bp"])[1])
        f0_errors.append((f0 / 1e6 - 1.0) * 100.0)
        stopband.append(khn.lp_stopband_db(frequency, response))
    khn.figures(
        {
            "code": code,
            "q": measure.worst(q_values, Q_LOW, Q_HIGH),
            "q_bandwidth": measure.worst(bandwidth_q_values, Q_LOW, Q_HIGH),
            "bp_q": measure.worst(bandpass_q_values, Q_LOW, Q_HIGH),
            "f0_error_pct": measure.worst(f0_errors, -5.0, 5.0),
            "lp_stopband_db": max(stopband),
        }
    )


if __name__ == "__main__":
    khn.main(body)
