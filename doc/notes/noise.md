# Input noise above the row

## Failure

The first whole filter read 277 nV/√Hz input-referred at 3 MHz at tt (schematic, `benches/noise.py`), against a row of 100 nV/√Hz.

## Cause

A breakdown of the output noise by device (`.noise`, integrated over 2.95 to 3.05 MHz) put 68% of it in the nfet current-source loads of the buffers' first stage. They were short (L = 1 µm) and at low overdrive, so each had a larger transconductance than an input device, and their flicker noise was as large as their thermal noise at 3 MHz. The lowpass_high_q buffer alone gave half of the total, because a unity-gain Sallen-Key section with Q = 2 brings its buffer's noise to the output with a gain near 7 at f0.

## Fix

The loads were made long and split into a fixed share and a smaller cmc share, both degenerated, and the buffer was then reworked for noise (design note "Buffer noise, input capacitance and distortion"), which brought it to 7.4 nV/√Hz. The synthesis now fits the capacitors with the buffer's measured open loop and input capacitance and with the rtune parasitics, and the highpass R1 is one unit in six, so that the highpass keeps its Q and the centre gain. The filter now reads 111 nV/√Hz at tt and 92 to 128 nV/√Hz over the corners that trim (schematic, `signoff run`), with ss_cold and ff_cold under the row. At ss_hot it reads 180 nV/√Hz because the centre sits 19% low there (design note "Tuning range at the slow and fast corners"). The synthesis model gives 113 nV/√Hz at tt, with the lowpass_high_q R2 (74) and buffer (62) as the largest parts, both brought to the output by that section's Sallen-Key gain. The four input devices of the differential difference amplifier bound the buffer near 7 nV/√Hz within its current, so the row needs a lower noise gain in the high-Q section (a lower Q with a wider passband) or lower resistances with more capacitor area than the 0.12 mm² that the section's core may take. The row stands in `signoff/pending`.

## Attempts after the bootstrapped unit

With the bootstrapped rtune unit and the synthesis fitted to the measured buffer, the filter read 117 nV/√Hz at tt, 93 to 142 nV/√Hz over the corners (schematic, `signoff run`). The synthesis puts 69 nV/√Hz of it in the lowpass_high_q R2 and 58 in its buffer. Two lower impedance levels of that section were synthesised and run on the transistors at tt, ss_hot and ff_cold (schematic, `signoff sim` of the noise and ac benches in a copy of the tree):

| lowpass_high_q R1, R2 (units in series s, parallel p) | model noise | noise at tt | centre gain tt, ss_hot, ff_cold | bandwidth tt |
|---|---|---|---|---|
| 1s3p, 2s3p (kept) | 110.8 nV/√Hz | 117 nV/√Hz | -0.54, -0.62, -0.65 dB | 1.09 MHz |
| 1s6p, 4s6p (R2 four times R1) | 90.9 nV/√Hz | 95.7 nV/√Hz | -1.74, -1.62, -2.15 dB | 1.21 MHz |
| 1s5p, 2s5p | 97.8 nV/√Hz | 102.4 nV/√Hz | -1.38, -1.52, -1.42 dB | 1.15 MHz |

The lower impedance buys the noise, but on the transistors the section loses more Q than the synthesis predicted, so the centre gain falls past the row at ff_cold in the first case. The synthesis then modelled the rtune unit as it was before bootstrapping. It now takes the unit's admittance at 3 MHz from a block deck (98 fF across each unit and 32 fF at each end at tt), which brings the kept network's centre gain to 0.03 dB at tt. The refitted kept network reads 123 nV/√Hz at tt. A third attempt repeated the first network with the refitted synthesis:

| lowpass_high_q R1, R2 | model noise | noise at tt | centre gain tt, ff_cold, ff_hot | bandwidth tt |
|---|---|---|---|---|
| 1s3p, 2s3p (kept, refitted) | 121.7 nV/√Hz | 123 nV/√Hz | +0.03, -0.09, -0.36 dB | 1.06 MHz |
| 1s6p, 4s6p (refitted) | 96.3 nV/√Hz | 98.6 nV/√Hz | -1.66, -2.09, -2.36 dB | 1.21 MHz |

The model already predicts the loss of the refitted low-impedance network (peak -0.24 dB, bandwidth 1.11 MHz), because the 60 units of the section put their end capacitance on its inner nodes and the fit can no longer reach the target response. The best figure is 98.6 nV/√Hz at tt with a centre gain outside its row at the fast corners. Meeting both needs a lower buffer noise in the high-Q section (more current in its input devices) rather than a lower impedance alone. The row stays in `signoff/pending` with the three attempts above.
