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

The model already predicts the loss of the refitted low-impedance network (peak -0.24 dB, bandwidth 1.11 MHz), because the 60 units of the section put their end capacitance on its inner nodes and the fit can no longer reach the target response. The best figure is 98.6 nV/√Hz at tt with a centre gain outside its row at the fast corners. Meeting both needs a lower buffer noise in the high-Q section (more current in its input devices) rather than a lower impedance alone. The row was then put in `signoff/pending` with the three attempts above as out of reach. That was wrong: the three attempts turned one knob, the high-Q section's impedance, and left the buffers' current, the section placement and the units' parasitics untried. The next section records the attempts of other means, which meet the row.

## Attempts of other means

The later figures are from the extracted transistors: every bench of the filter runs lowpass_high_q extracted from its drawing, with the 4.2% of wiring capacitance that Magic puts between the plates of each MIM (design note "Wiring capacitance over a MIM unit"), and the other cells from their schematics. On that basis the filter read 125 nV/√Hz at tt and 101 to 148 over the corners (CI of commit 20fb9ea). The noise follows kT/C, and ff at 85 °C with low capacitance reads about 1.18 times tt, so the target was at most 95 at the worst corner, about 80 at tt, and about 76 in the synthesis, which reads a few percent under `.noise`.

| attempt | means | model tt, ff 85 °C (nV/√Hz) | transistors tt, worst corner (nV/√Hz) | run |
|---|---|---|---|---|
| 4 | the synthesis chooses the section placement, Q, the high-Q section's resistor ratio (r = 3 from parallel counts) and the units with the noise at tt and at ff, 85 °C in its objective, every section on fdbuf | 75.4, 88.1 | 76.6 (section from its schematic), 92.2 at ff_hot (extracted) | `signoff sim` of the noise bench on commit 33fc2a9 |
| 5 | the rtune unit's parasitics: bootstrap halves of 5 to 10 µm and FET lengths of 1 to 2 µm (design note "Parasitic capacitance of the rtune unit") | 110 to 122 on the networks of the time, against 121.7 | none run: no size that holds the unit's HD3 at -61 dBc lowers the model's noise beyond its ±1.5 nV/√Hz scatter, and the cell is unchanged | `benches/blocks/rtune_unit.py`, `benches/blocks/rtune_ac.sp` |
| 6 | a buffer with its input and output stage doubled (fdbuf_double, 5.45 against 7.71 nV/√Hz in its block deck) in the highpass, first on the old networks | 125.1 | 123.4 at tt | `signoff sim` on commit f8e8a8d (design note "Doubled highpass buffer") |
| 7 | the same buffer held in the synthesis (its 132 fF of input capacitance in the fit, 0.88 mA in the supply) and the placement search run again; highpass 3.168 MHz Q 2.2, lowpass_low_q 2.503 MHz Q 0.5, lowpass_high_q 3.270 MHz Q 1.4 with R1 six units in parallel and R2 two | 68.6, 79.9 | 71.9 at tt, 83.9 at ff_hot (extracted) | `signoff sim signoff/aarband.toml noise --corner tt` and `--corner ff_hot` on commit dda7e50 |

Attempt 6 gained only 2 nV/√Hz: the doubled input devices raise the buffer's input capacitance from 73 to 132 fF, the highpass loses about 0.41 dB of centre gain per 100 fF there, and every other contributor, referred through the lower gain, rose by 3%. With the capacitance in the fit (attempt 7), the gain comes back and the highpass buffer's part falls from 47.7 to 35.4 nV/√Hz in the model at tt. The search ranks every placement of its grid by the noise with the ideal stages' allowances, fits the quietest forty and keeps the quietest that holds the bandwidth, the centre gain, 14 dB at 1 and 5 MHz over ±3% of trim error, the internal swing at 1.62 V, the MIM area and 2.2 mA of supply (`make placement`, table in `doc/notes/placement.txt`). The five quieter placements (62 to 64 nV/√Hz in the model) miss the bandwidth and 5 MHz over the trim error. A doubled buffer in the high-Q section as well would pass 2.2 mA.

The model's budget at ff_hot (model bench, `signoff sim signoff/aarband.toml model --corner ff_hot`, 84.9 against 83.9 from `.noise`): highpass buffer 45.0, lowpass_high_q buffer 38.7, highpass FETs 34.7, lowpass_high_q FETs 29.6, highpass resistors 26.0, lowpass_high_q resistors 22.3, lowpass_low_q buffer 17.3.

The placement holds the centre gain at +0.73 to +0.79 dB at the corners (ac bench at tt, ss_cold and ff_cold, same commit), 0.2 dB inside its row, because its passband peaks by about 1 dB in the model. A lower bound on the peak in the search (0.9 or 0.7 dB in place of 1.2) leaves no fitted placement that holds the bandwidth and 5 MHz over the trim error within the area. The filter draws 1.96 mA at tt (supply bench).

The figure at every corner is in the README and the datasheet, from the CI run named there.
