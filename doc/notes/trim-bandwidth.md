# Trim step and buffer bandwidth

## Failure

With the code chosen from the string's ratio table alone, the trimmed centre frequency landed 1.6% above the value that the table predicted at ff_hot and 0.6% below it at ss_cold (schematic, ac bench through `signoff sim`). The budget for buffer and parasitic error after trim is ±0.5%.

## Cause

The buffers, the 1 kΩ source and the 2 pF loads do not scale with the tuned conductance. A finite buffer bandwidth lowers each section's f0 by a share that grows with f0, so a part with fast passives reads less high at code 16 than its conductance is, and a step by the ratio alone falls short. The synthesis model shows the same bend: scaling every conductance by 1.24 raises its centre by 1.4% less than 24%.

## Fix

`model/synthesis.py` writes the centre frequency of the drawn sections against a common conductance scale into `aarband/centre_curve.py`. `code_for` places the reading at code 16 on that curve and steps along it by the string's ratios, so the part that does not scale stays out of the step. The curve comes from the same model that sizes the capacitors, with the buffer's measured open loop and output impedance and the rtune parasitics. The ac bench prints the trimmed centre against the prediction (`trim_prediction_err_pct`), held to ±0.5% by the project's `trim_prediction` row. With the present cells it reads -0.01% at tt, +0.08% at ss_cold and +0.14% at ff_hot (`signoff run`). At ss_hot and ff_cold the bridge itself misses (design note "Tuning range at the slow and fast corners"), so the row stands in `signoff/pending` for those corners.
