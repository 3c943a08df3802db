"""The channel through the whole filter from power-up: a 3 MHz tone and an equal 5 MHz interferer after a supply ramp."""

import filter
from filter import figure, measure

# vtune overshoots to the rail at start-up and settles with a time constant of about 4.5 us at ss_hot,
# which sets the stop time. The tones start late, because ngspice steps more slowly with them on.
RAMP_S = 2e-6
TONES_S = 36e-6
WINDOW_S = 4e-6
STOP_S = 46e-6
CHANNEL_HZ = 3e6
INTERFERER_HZ = 5e6
AMPLITUDE = 0.05

# the supply and the bench current start from zero, so the bias, the common-mode loops and the tuning loop start up here
BODY = """.param ramp={ramp} tones={tones}
.control
tran 2n {stop} 0 2n
let out = v(outp) - v(outn)
let sigin = v(sig, jam)
linearize out sigin
wrdata {data} out sigin
.endc
"""

SUPPLY = """vdd vdd 0 pwl(0 0 {ramp} {{vdd}})
ibench vdd ibias pwl(0 0 {ramp} 10u)
vsig sig jam dc 0 sin(0 {amplitude} {channel} {tones} 0 0)
vjam jam 0 dc 0 sin(0 {amplitude} {interferer} {tones} 0 0)"""


def main():
    code, _ = filter.trimmed()
    data = filter.folder() / "function.data"
    body = BODY.format(ramp=RAMP_S, tones=TONES_S, stop=STOP_S, data=data)
    supply = SUPPLY.format(ramp=RAMP_S, amplitude=AMPLITUDE, channel=CHANNEL_HZ, interferer=INTERFERER_HZ, tones=TONES_S)
    text = filter.deck(f"aarband function at code {code}", body, code, supply=supply)
    filter.simulate("function", text, minutes=40)
    time, out, _, source = measure.read_columns(data, 4)
    channel = measure.tone_level_db(time, out, CHANNEL_HZ, WINDOW_S)
    figure("code", code)
    figure("gain_db", channel - measure.tone_level_db(time, source, CHANNEL_HZ, WINDOW_S))
    figure("reject_db", channel - measure.tone_level_db(time, out, INTERFERER_HZ, WINDOW_S))


if __name__ == "__main__":
    main()
