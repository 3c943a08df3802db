# Supply term of the trimmed centre

A part is trimmed at 27 °C and 1.8 V and keeps its code from 1.62 to 1.98 V. The tuning servo holds every unit at the replica's conductance, and vcm, the units and the replica all move with the supply (vcm is 0.18·VDD), so the tuned conductance itself barely moves. The centre still moves by about ±0.3% between the supply ends, against the ±0.2% that the trim budget gives supply. The cause is the buffers' unity-gain frequency, which rises with the supply because the tail current sources of fdbuf and fdbuf_double sit on a drain-source voltage that follows 0.82 of the supply.

## Filter on transistors

The ac bench at tt and 27 °C, trimmed at 1.8 V and run at each supply (`signoff sim signoff/aarband.toml ac --corner tt --at vdd=1.62,1.8,1.98 --samples 0`, on this change, mismatch samples left out).

| view | code | 1.62 V | 1.8 V | 1.98 V | move from 1.8 V | output common mode, mV |
|---|---|---|---|---|---|---|
| lowpass_high_q extracted | 18 | +0.054% | +0.244% | +0.487% | -0.19 / +0.24% | +1.1 to +1.3, +2.2 to +2.3, +2.7 to +2.8 |
| schematic (`--schematic`) | 16 | -1.120% | -0.967% | -0.753% | -0.15 / +0.21% | +1.3, +2.3, +2.8 |

The sections' output common mode rises 1.6 mV from 1.62 to 1.98 V, which lowers the units' conductance at the high end and works against the rest of the term, so the transistors read a little less than the model below.

## Allocation by cause

`make supply-terms` runs the error and noise model with its block runs at 27 °C and at 1.62, 1.8 and 1.98 V, and moves one effect at a time from its 1.8 V blocks to those of the supply end, in the order of the model bench's allocation. Each process takes its own passive corner and the code that its trim uses (tt 18, ss 26, ff 8). The tt rows at -40 and 85 °C come from `benches/supply_terms.py --process tt --temp -40 --temp 85`. Figures in % of the centre against 1.8 V.

| process, temperature | supply | total | resistor (tuned unit) | buffer gain | parasitics | buffer unity gain |
|---|---|---|---|---|---|---|
| tt, 27 °C | 1.62 V | -0.315 | -0.026 | -0.268 | -0.021 | -3.6% |
| tt, 27 °C | 1.98 V | +0.298 | +0.047 | +0.235 | +0.016 | +3.3% |
| ss, 27 °C | 1.62 V | -0.316 | -0.032 | -0.265 | -0.019 | -3.5% |
| ss, 27 °C | 1.98 V | +0.294 | +0.049 | +0.231 | +0.014 | +3.2% |
| ff, 27 °C | 1.62 V | -0.309 | -0.016 | -0.270 | -0.023 | -3.7% |
| ff, 27 °C | 1.98 V | +0.300 | +0.044 | +0.238 | +0.018 | +3.5% |
| tt, -40 °C | 1.62 V | -0.291 | -0.025 | -0.240 | -0.026 | -4.4% |
| tt, -40 °C | 1.98 V | +0.266 | +0.043 | +0.206 | +0.017 | +4.0% |
| tt, 85 °C | 1.62 V | -0.358 | -0.031 | -0.306 | -0.021 | -3.2% |
| tt, 85 °C | 1.98 V | +0.334 | +0.049 | +0.267 | +0.017 | +3.0% |

The capacitor term is zero, because cap_mim_m3_1 has no voltage coefficient in the PDK. The buffer term is almost all unity-gain frequency: with the fitted DC gain and output impedance moved alone it is -0.015/+0.011% and -0.025/+0.029% at tt, 27 °C. Each section's buffer gives its share, lowpass_high_q the most (-0.150/+0.132%), then the highpass (-0.101/+0.087%). The centre moves by about 0.074% per 1% of unity-gain frequency at every process.

## Tuned conductance

An operating point of the tuning cell at code 18, tt and 27 °C, with the supply stepped (the tuning deck of the trim table with a unit at rest, run outside `make`), shows the servo doing its job.

| | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| unit at rest, µS | 261.393 | 261.469 | 261.603 |
| bridge span, V | 0.2681 | 0.2713 | 0.2737 |
| ptat voltage in the bridge, mV | 1.951 | 1.978 | 2.002 |
| bridge error, µV | -10.2 | -9.8 | -9.1 |
| string middle against vcm, µV | -52.7 | -52.6 | -52.6 |

The unit moves by -0.03 and +0.05%. The span and the ptat voltage rise together (2.1% and 2.6%), so their ratio, which sets the replica's conductance, moves by 0.5% of the 2 mV, about 0.03% of conductance. The servo's own error moves by 1 µV and the middle by 0.1 µV, both negligible. Neither the bootstrapped gates, the body effect nor the bridge is the cause.

## Buffer bias against the supply

An operating point of one fdbuf as a follower at vcm, with its cmfb and the bias cell (tt, 27 °C):

| | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| tail (XM4), µA | 115.6 | 119.7 | 123.6 |
| tail drain-source voltage, V | 0.47 | 0.61 | 0.76 |
| output source (XM16), µA | 94.5 | 97.0 | 99.4 |
| reference (XM1), µA | 9.97 | 9.98 | 10.00 |
| output common mode against vcm, mV | +1.3 | +2.3 | +2.8 |

The input pair's common source sits at vcm plus a source-gate voltage of about 0.86 V, so the tail's drain-source voltage follows 0.82 of the supply, while the diode XM1 sits at its own gate-source voltage. At L = 0.35 µm the tail's output conductance is 26 µS at 120 µA, so the tail moves ±3.4% and the input pair's transconductance with it.

## First fix attempt

The pfets on the ibias line (XM1, XM4, XM5, XM16 and XM17 of fdbuf and fdbuf_double) were lengthened from 0.35 to 0.7 µm at twice the width, so that the mirror still tracks over process. A pfet mirror at L = 0.7 µm moves by 2.0% between drain-source voltages of 0.47 and 0.76 V (6.4% at 0.35 µm, 3.6% at 0.5 µm, 1.3% at 1 µm). The attempt failed and is not kept.

| run | before | attempt |
|---|---|---|
| model, tt, 27 °C, code 18 (`make supply-terms`) | -0.315 / +0.298% | -0.211 / +0.192% |
| model, ss and ff, 27 °C | -0.316 / +0.294%, -0.309 / +0.300% | -0.219 / +0.192%, -0.202 / +0.190% |
| buffer unity gain, tt | -3.6 / +3.3% | -2.1 / +1.5% |
| filter, schematic, tt, code 16, centre at 1.62, 1.8, 1.98 V | -1.120, -0.967, -0.753% | +0.756, +0.269, -0.138% |
| output common mode, same runs, mV | +1.3, +2.3, +2.8 | -11.1, -6.4, -2.5 |

Three things went wrong. The tail rose to 126 µA and the output source fell to 91 µA at 1.8 V, because a mirror at L = 0.7 µm loses less current to the drain-source difference, and the shift in branch currents pulled the sections' output common mode 9 mV below its old value, past the ±5 mV row, which in turn raised the units' conductance and reversed the supply term. With the widths set back to the old currents (tails 197 µm, sources 154 µm in fdbuf) the common mode at 1.8 V returns (+1.5 mV), but it then moves -3.0 to +5.4 mV over the supply against +1.3 to +2.8 mV before, because the old common-mode balance relied on the tail and the source moving together with the cmfb's own L = 0.35 µm pfets. The unity-gain frequency still moves by -2.1/+1.5% with the tail held to ±1.2%, so a part of the term comes from elsewhere in the buffer (not traced). Lastly, the longer sources raise the buffer's output resistance (fitted 803 Ω against 616 Ω), and the synthesis then changes its capacitor units, which would change every network and the drawn section.

## Fix

Not made. The supply term stays at about ±0.3% in the model and -0.19/+0.24% on transistors at tt. To reach ±0.2% with the tuned unit's +0.05% and the parasitics' +0.02%, the buffers' unity-gain frequency must hold within about ±1.8% between 1.62 and 1.98 V at every process. A lengthened tail alone does not reach that, and it must be made together with the cmfb's pfet mirror and with the branch currents kept at their old values, so that the output common mode keeps its supply tracking within the 1 mV that the units allow. The other part of the unity-gain frequency's supply dependence must be traced first. The change lies in fdbuf, fdbuf_double and cmfb, and it moves the synthesis' networks and the drawn section.
