# Trim across a step

A part is trimmed once, from its reading at code 16, 27 °C and 1.8 V, and keeps that code at both ends of temperature and supply. Each locked corner holds one reading, which falls wherever it falls within its step. A reading at a step's edge leaves half a step at 27 °C, and the drift to -40 or 85 °C and to 1.62 or 1.98 V adds to it. `make sweep` runs the error and noise model with the passives moved continuously across several steps at each process, and confirms the worst point of each process on transistors. Its output is committed as `doc/notes/step-sweep.txt`, which names its generator.

## Sweep

The PDK's corner files give every passive parameter as its nominal value plus corner_factor times a spread, in one file for the high side and one for the low side. A factor between -1 and 1 takes the high file's spread for a positive value and the low file's for a negative one, scaled by its magnitude. Resistance and capacitance have their own factors, so they move together or apart. The res/cap wiring files stay at the process's own passive corner.

| process | window of both factors | passive corner at |
|---|---|---|
| tt | 0 to 0.5 | 0 (typical) |
| ss | 0.5 to 1 | 1 (high) |
| ff | -1 to -0.5 | -1 (low) |

Block runs (the rtune unit, the tuning cell at every code, the MIM and each section's buffer, as in the model bench) are made on a 3 by 3 grid of the two factors at 27 °C and 1.8 V and at the four ends (-40 and 85 °C, 1.62 and 1.98 V), 135 sets in all. The model's log centre at each code is interpolated quadratically between the nodes, so that the sweep is continuous. Three lines are swept across each window (both factors together, resistance alone and capacitance alone, the other at the corner), and 41 rows of resistance at evenly spaced capacitance cover the window. Every line has 401 points, and each step edge is found by bisection to 1e-6 of the window, with a point kept on both sides of it. Each point is read at code 16, 27 °C and 1.8 V, trimmed by `trim.code_for` with the committed centre curve, and judged at the four ends with that code. The model carries lowpass_high_q's extracted wiring capacitance, as in the model bench under signoff. Block runs made directly at two points between the nodes (ff at resistance -1 and capacitance -0.637, tt at 0.225 and 0.37, each at 27 °C and 1.8 V and at -40 °C and 1.98 V) gave the model's centre within 0.002% of the interpolation, in a single check that is not part of `make sweep`.

At the worst point of each process, the whole filter is run on transistors with lowpass_high_q extracted and the other cells from their schematics: code 16 and the model's code in one run at 27 °C and 1.8 V, and the model's code at the worst end. The error on transistors is split into three terms that add up to it. Quantisation is the step that the trim predicts at that code from the transistors' own reading. Prediction is the miss of that prediction at 27 °C and 1.8 V. Drift is the move from 27 °C and 1.8 V to the end.

## Results

Model and schematic leaves with lowpass_high_q extracted, `make sweep` on this change (the summary lines of `doc/notes/step-sweep.txt`). Every window crosses at least two steps on every line.

| process | codes crossed (together) | error at 27 °C, 1.8 V | worst end, model | worst point | transistors at that point | quantisation | prediction | drift |
|---|---|---|---|---|---|---|---|---|
| tt | 18 to 23 | -1.12 to +1.09% | +2.62% at -40 °C, 1.98 V | res 0.023, cap 0.5, code 21 | +2.18% | +0.67% | -0.09% | +1.60% |
| ss | 23 to 28 | -1.22 to +1.16% | -2.75% at 85 °C, 1.62 V | res 0.505, cap 1.0, code 25 | -3.20% | -1.51% | -0.14% | -1.55% |
| ff | 5 to 12 | -0.97 to +1.40% | +2.84% at -40 °C, 1.98 V | res -1.0, cap -0.637, code 8 | +2.37% | +0.67% | +0.32% | +1.38% |

The model reads about 0.4% above the transistors at code 16, so its step edges lie at slightly other passives than the transistors'. At the tt and ff points the transistors' own reading trims to the model's code, for which the trim predicts +0.67% at 27 °C. At the ss point it trims to code 26, one above the model's, so the -3.20% at code 25 is a part that the trim would not make. A part whose transistor reading sits at that step's edge lands about -1.2% at 27 °C, and with the -1.55% of drift near -2.9%.

## Failure

The sweep misses the plan's trim budget at all three processes. Without mismatch the budget allows 2.15% (quantisation 1.05%, drift 0.5%, supply 0.2%, prediction 0.3%, bridge balance 0.1%), and the model reaches 2.62 to 2.84%. With the 0.6% mismatch share the worst part would reach about 3.4% against the 3% row.

Quantisation and prediction are near their shares. The steps are 2.2 to 2.4% wide where the sweep crosses them, so a reading at an edge leaves ±1.1 to 1.2% at 27 °C, and ff's range is offset by +0.2% because the trim's centre curve is taken at tt. The transistors miss the trim's prediction by -0.14 to +0.32%.

The cause is drift. After the trim at 27 °C and 1.8 V the centre moves by +1.60% (tt) and +1.38% (ff) at -40 °C and 1.98 V, and by -1.55% (ss) at 85 °C and 1.62 V, on transistors at the worst points, against the 0.7% that the budget gives temperature and supply together. Supply alone moves it by 0.6 to 0.7% between 1.62 and 1.98 V (tt at the worst point in the model: +2.02 and +2.62% at -40 °C, -0.50 and +0.23% at 85 °C), against ±0.2%. The worst points are those where the step left at 27 °C and the drift have the same sign.

## Fix

Not made. The drift must come down to about ±0.7% over temperature and supply at every process. The plan gives the temperature part to the bridge reference, whose slope must be set for the filter's centre rather than the unit's conductance. Where the supply term comes from was not traced. Finer steps would buy only what they take from the trim range. The sweep is rerun with `make sweep` after a change to the tuning cell or the buffers.
