"""Third harmonic of a 3 MHz tone at 400 mVpp differential output, from a transient of the trimmed filter."""

import sys

import numpy as np

import filter
from filter import figure, measure

TONE_HZ = 3e6
OUTPUT_VPP = 0.4
PERIODS = 24
SETTLE_S = 4e-6

# the input is stepped from each run's output fundamental until it lands within AIM, and the
# bench fails if the last of RUNS transients is still more than TOLERANCE away from 400 mVpp
RUNS = 4
AIM = 0.01
TOLERANCE = 0.02

# a starting gain this far from the passband means a broken AC run, whose amplitude no transient should take
GUESS_LIMIT_DB = 10.0

BODY = """vsig sig 0 dc 0 sin(0 {amplitude} {tone} 0 0 0)
.option method=gear
.control
tran 1n {stop} 0 1n
let out = v(outp) - v(outn)
linearize out
wrdata {data} out
.endc
"""


def transient(code, amplitude, run):
    name = f"hd3_run{run}"
    data = filter.folder() / f"{name}.data"
    stop = SETTLE_S + PERIODS / TONE_HZ
    body = BODY.format(amplitude=amplitude, tone=TONE_HZ, stop=stop, data=data)
    filter.simulate(name, filter.deck(f"aarband hd3 at code {code}, run {run}", body, code))
    return measure.read_columns(data, 2)


def main():
    code, _ = filter.trimmed()
    freq, gain, _ = filter.response("ac_trimmed", code)
    tone_db = float(np.interp(TONE_HZ, *measure.resampled(freq, gain)))
    if abs(tone_db) > GUESS_LIMIT_DB:
        sys.exit(f"the trimmed AC gain at {TONE_HZ / 1e6:g} MHz is {tone_db:.1f} dB, so its operating point is not "
                 f"the filter's and gives no starting amplitude")
    amplitude = OUTPUT_VPP / 2 / 10 ** (tone_db / 20)

    # amplitude from the transient's own fundamental
    inputs, outputs = [], []
    for run in range(1, RUNS + 1):
        time, out = transient(code, amplitude, run)
        output_vpp = 2 * measure.fundamental_amplitude(time, out, TONE_HZ, PERIODS - 4)
        print(f"run {run}: input {2 * amplitude * 1e3:.2f} mVpp, output fundamental {output_vpp * 1e3:.2f} mVpp")
        if abs(output_vpp / OUTPUT_VPP - 1) <= AIM or run == RUNS:
            break
        inputs.append(amplitude)
        outputs.append(output_vpp / 2)
        amplitude = measure.next_input(inputs, outputs, OUTPUT_VPP / 2)

    figure("code", code)
    figure("runs", run)
    figure("input_vpp", 2 * amplitude)
    figure("output_vpp", output_vpp)
    error = output_vpp / OUTPUT_VPP - 1
    if abs(error) > TOLERANCE:
        sys.exit(f"output fundamental {output_vpp * 1e3:.1f} mVpp is {100 * error:+.1f}% from "
                 f"{OUTPUT_VPP * 1e3:.0f} mVpp after {run} runs")
    figure("hd3_dbc", measure.harmonic_dbc(time, out, TONE_HZ, 3, PERIODS - 4))


if __name__ == "__main__":
    main()
