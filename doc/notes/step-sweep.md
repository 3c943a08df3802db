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

Model and schematic leaves with lowpass_high_q extracted, `make sweep` on the circuit with the noise placement, the low-offset servo, the reference 1.18 times steeper and the shared bias net of each section (commit 9159cc2 with the start-up file of the transistor runs below; the summary lines of `doc/notes/step-sweep.txt`). Every window crosses at least two steps on every line.

| process | codes crossed (together) | error at 27 °C, 1.8 V | worst end, model | worst point | transistors at that point | quantisation | prediction | drift |
|---|---|---|---|---|---|---|---|---|
| tt | 17 to 22 | -1.10 to +1.07% | +2.37% at -40 °C, 1.98 V | res 0.0, cap 0.50, code 20 | +1.72% | +0.62% | -0.05% | +1.15% |
| ss | 22 to 27 | -1.24 to +1.05% | -2.50% at 85 °C, 1.62 V | res 0.508, cap 0.963, code 24 | -2.86% | -1.55% | -0.10% | -1.21% |
| ff | 4 to 11 | -1.00 to +1.24% | +2.55% at -40 °C, 1.98 V | res -0.967, cap -0.5, code 8 | +1.75% | +0.60% | +0.15% | +1.00% |

The model reads about 0.4% above the transistors at code 16, so its step edges lie at slightly other passives than the transistors'. At the tt and ff points the transistors' own reading trims to the model's code. At the ss point it trims to code 25, one above the model's, so the -2.86% at code 24 is a part that the trim would not make; a part whose transistor reading sits at that step's edge lands about -1.2% at 27 °C, and with the -1.21% of drift near -2.4%.

The first run of the sweep, on the circuit before the low-offset servo and the steeper reference, read +2.62% (tt), -2.75% (ss) and +2.84% (ff) in the model and +2.18%, -3.20% and +2.37% on transistors, with drifts of +1.60, -1.55 and +1.38% at the worst points. Between the two runs the drift at the worst points fell by about a quarter at each process; of the changes between them, the steeper reference is the one made for the drift.

The rerun first stopped in its transistor runs with "could not find a valid modelname" on the servo's 2000/5 µm pair: the runs took the caller's start-up file, and without the kit's HSPICE compatibility ngspice bins the ten-finger device by its whole width. Every transistor run of the sweep now gets its own start-up file with `ngbehavior=hsa` and one thread, as signoff's runs do, and the block runs were reused.

## Failure

The sweep still misses the plan's trim budget at all three processes. Without mismatch the budget allows 2.15% (quantisation 1.05%, drift 0.5%, supply 0.2%, prediction 0.3%, bridge balance 0.1%), and the model reaches 2.37 to 2.55%; the transistors read 1.72 to 2.86% at the model's worst points. With the 0.6% mismatch share the worst part would reach about 3.1% in the model against the 3% row, so the plan's margin is not held, though every point of the sweep lies within ±3% before mismatch.

Quantisation and prediction are near their shares. The steps are 2.1 to 2.4% wide where the sweep crosses them, so a reading at an edge leaves ±1.0 to 1.24% at 27 °C. The transistors miss the trim's prediction by -0.10 to +0.15%.

The cause is drift. After the trim at 27 °C and 1.8 V the centre moves by +1.15% (tt) and +1.00% (ff) at -40 °C and 1.98 V, and by -1.21% (ss) at 85 °C and 1.62 V, on transistors at the worst points, against the 0.7% that the budget gives temperature and supply together. Supply alone moves it by about 0.6 to 0.7% between 1.62 and 1.98 V (design note "Supply term of the trimmed centre"). The worst points are those where the step left at 27 °C and the drift have the same sign.

## Fix

In part. The reference is 1.18 times steeper (design note "Tuning range, drift and start-up", section "Reference slope"), and the drift at the worst points is about a quarter lower; a steeper one broke other rows and was withdrawn. The supply term comes from the buffers' tails (design note "Supply term of the trimmed centre") and is not mended. Finer steps would buy only what they take from the trim range. The sweep is rerun with `make sweep` after a change to the tuning cell or the buffers.
