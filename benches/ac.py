"""Trimmed AC response of the whole filter: the centre-frequency, passband and selectivity rows."""

import os
import re

import filter
from filter import figure, measure, trim

TARGET_MHZ = 3.0
OUTPUT_VPP = 0.4
ROOM_C = 27.0


def rest(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise RuntimeError(f"the ac run printed no {name}")
    return float(found[-1])


def main():
    code, untrimmed = filter.trimmed()
    freq, gain, log = filter.response("ac_trimmed", code)
    trimmed = measure.bandpass(freq, gain)

    figure("code", code)
    figure("fc_untrimmed_err_pct", 100 * (untrimmed["fc_mhz"] / TARGET_MHZ - 1))
    figure("fc_mhz", trimmed["fc_mhz"])
    figure("fc_err_pct", 100 * (trimmed["fc_mhz"] / TARGET_MHZ - 1))
    predicted = trim.predicted_mhz(untrimmed["fc_mhz"], code, curve=trim.model_curve())
    figure("trim_prediction_err_pct", 100 * (trimmed["fc_mhz"] / predicted - 1))
    figure("bw_mhz", trimmed["bw_mhz"])
    figure("gain_db", trimmed["gain_db"])
    figure("atten_1m_db", trimmed["atten_1m_db"])
    figure("atten_5m_db", trimmed["atten_5m_db"])
    figure("vtune_v", rest(log, "vtune_rest"))
    figure("vov_min_v", filter.overdrive(code, trimmed["fc_mhz"], OUTPUT_VPP))

    # production trims once at room temperature, so the part is held to the row with that code
    temp = float(os.environ.get("SIGNOFF_TEMP", ROOM_C))
    if abs(temp - ROOM_C) > 0.5:
        room_code, room = filter.trimmed(temp=ROOM_C)
        figure("room_fc_untrimmed_mhz", room["fc_mhz"])
        freq, gain, _ = filter.response("ac_room_code", room_code)
        held = measure.bandpass(freq, gain)
    else:
        room_code, held = code, trimmed
    figure("room_code", room_code)
    figure("fc_room_trim_err_pct", 100 * (held["fc_mhz"] / TARGET_MHZ - 1))


if __name__ == "__main__":
    main()
