"""Trimmed AC response of the whole filter: the centre-frequency, passband and selectivity rows."""

import filter
from filter import SECTIONS, figure, rest, trim

TARGET_MHZ = 3.0


def common_modes(log):
    return {section: rest(log, f"cm_{section}_mv") for section in SECTIONS}


def main():
    code, reading = filter.trimmed()
    (freq, gain, log16), (freq_trimmed, gain_trimmed, log) = filter.responses([("ac_code16", 16), ("ac_trimmed", code)])
    untrimmed = filter.figures(freq, gain)
    trimmed = filter.figures(freq_trimmed, gain_trimmed)

    figure("code", code)
    figure("trim_reading_mhz", reading["fc_mhz"])
    figure("fc_untrimmed_err_pct", 100 * (untrimmed["fc_mhz"] / TARGET_MHZ - 1))
    figure("fc_mhz", trimmed["fc_mhz"])
    figure("fc_err_pct", 100 * (trimmed["fc_mhz"] / TARGET_MHZ - 1))
    predicted = trim.predicted_mhz(untrimmed["fc_mhz"], code, curve=trim.model_curve())
    figure("trim_prediction_err_pct", 100 * (trimmed["fc_mhz"] / predicted - 1))
    figure("bw_mhz", trimmed["bw_mhz"])
    figure("gain_db", trimmed["gain_db"])
    figure("atten_1m_db", trimmed["atten_1m_db"])
    figure("atten_5m_db", trimmed["atten_5m_db"])

    # the code that a trim at the corner's own temperature and supply would give, a diagnostic only
    figure("own_corner_code", trim.code_for(untrimmed["fc_mhz"], curve=trim.model_curve()))

    # the servo must balance at the reading's code and at the code in use
    figure("vtune_code16_v", rest(log16, "vtune_rest"))
    figure("vtune_v", rest(log, "vtune_rest"))
    for run in (log16, log):
        figure("vtune_headroom_v", filter.supply() - rest(run, "vtune_rest"))
    bridge16, bridge = rest(log16, "bridge_rest_mv"), rest(log, "bridge_rest_mv")
    figure("bridge_error_mv", bridge16)
    figure("bridge_error_mv", bridge)
    print(f"trim: code {code}, bridge error {bridge16:+.4f} mV at code 16 and {bridge:+.4f} mV at the code in use")

    # each section's output common mode against vcm, and its move from 27 C at the corner's own supply
    here = common_modes(log)
    room = common_modes(filter.operating_point("op_room", code, filter.ROOM_C))
    for section in SECTIONS:
        figure("cm_offset_mv", here[section])
    for section in SECTIONS:
        figure(f"cm_{section}_mv", here[section])
        figure("cm_drift_mv", here[section] - room[section])


if __name__ == "__main__":
    main()
