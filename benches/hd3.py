"""Third harmonic of a 3 MHz tone at 400 mVpp differential output, from a transient of the trimmed filter."""

import numpy as np

import filter
from filter import figure, measure

TONE_HZ = 3e6
OUTPUT_VPP = 0.4
PERIODS = 24
SETTLE_S = 4e-6

BODY = """vsig sig 0 dc 0 sin(0 {amplitude} {tone} 0 0 0)
.option method=gear
.control
tran 1n {stop} 0 1n
let out = v(outp) - v(outn)
linearize out
wrdata {data} out
.endc
"""


def main():
    code, _ = filter.trimmed()
    freq, gain, _ = filter.response("ac_trimmed", code)
    amplitude = OUTPUT_VPP / 2 / 10 ** (np.interp(TONE_HZ, freq, gain) / 20)
    data = filter.folder() / "hd3.data"
    stop = SETTLE_S + PERIODS / TONE_HZ
    body = BODY.format(amplitude=amplitude, tone=TONE_HZ, stop=stop, data=data)
    filter.simulate("hd3", filter.deck(f"aarband hd3 at code {code}", body, code))
    time, out = measure.read_columns(data, 2)
    figure("code", code)
    figure("input_vpp", 2 * amplitude)
    figure("output_vpp", out[time > SETTLE_S].max() - out[time > SETTLE_S].min())
    figure("hd3_dbc", measure.harmonic_dbc(time, out, TONE_HZ, 3, PERIODS - 4))


if __name__ == "__main__":
    main()
