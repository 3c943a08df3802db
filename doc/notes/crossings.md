# Crossings of process, passives, temperature and supply

The five locked corners pair slow transistors with high passives and fast transistors with low passives, each at one supply. The crossings pair them the other way and move the supply to the other end of its range, as the specification's section "Crossings" asks. Each block's shortest bench (ac, unit and stability) is run once at each crossing, outside CI, by `make crossings`.

## Testbench

`benches/crossings.py` writes one corner header for each crossing from the PDK's combined continuous parameter and model files for the transistor process, the res/cap corner files for the passives, `.option seed=1`, `.temp` and `.param vdd=`. This is the header that signoff writes for its corners. The cells file holds a copy of the five leaf netlists from `build/xschem/` rather than `.include` lines, because the unit bench reads the rtune subcircuit out of the text of `$SIGNOFF_NETLIST`. The benches are the project's own command benches, started with the environment that signoff gives them (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_TEMP`, `SIGNOFF_VDD`, `SIGNOFF_CORNER`, `SIGNOFF_PROCESS`, `SIGNOFF_SEED`). Every bench runs in its own folder, `build/crossings/CROSSING/BENCH/`, whose `.spiceinit` sets one ngspice thread, `ng_nomodcheck` and `ngbehavior=hsa`, and which is named in `SPICE_USERINIT_DIR`. Without hsa the PDK's parameters evaluate wrongly and the operating points are wrong. Two benches run at a time.

Every trimmed bench finds its code at 27 °C and 1.8 V with the crossing's process and passives and keeps that code at the crossing's temperature and supply, as a part does after its production trim.

Each printed figure is judged against the rows of the locked limits and the project rows that name it. A figure printed more than once must meet its row every time, and the value with the least margin is reported. A row without a figure, or with a figure that is not a number, is missed. A missed row is recorded and does not stop the run, but the command exits non-zero when a bench fails to run. The mismatch row of the centre frequency belongs to its own 30-sample run at tt and is not judged here. The records are `figures.csv`, `rows.csv` and `table.md` in `build/crossings/`.

| crossing | process | passives | temperature | supply | code |
|---|---|---|---|---|---|
| ff_hot_low_supply | ff | low | 85 °C | 1.62 V | 3 |
| ff_hot_low_supply_high_passives | ff | high | 85 °C | 1.62 V | 29 |
| ss_cold_high_supply | ss | high | -40 °C | 1.98 V | 28 |
| ss_low_passives_cold | ss | low | -40 °C | 1.62 V | 2 |
| ss_low_passives_hot | ss | low | 85 °C | 1.62 V | 2 |
| ff_high_passives_cold | ff | high | -40 °C | 1.98 V | 29 |
| ff_high_passives_hot | ff | high | 85 °C | 1.98 V | 29 |

## Results

Schematic, with the lowpass_high_q section from its schematic, `make crossings` on the circuit with the noise placement, the low-offset servo, the reference 1.18 times steeper, the diode-loaded cmfb and the shared bias net of each section (commit 48a03ce plus this note). All 21 bench runs completed. The codes in use were 3 (ff_hot_low_supply), 27 (ff_hot_low_supply_high_passives, ff_high_passives_cold, ff_high_passives_hot), 26 (ss_cold_high_supply) and 2 (ss_low_passives_cold, ss_low_passives_hot). The worst value of each row is given, and a missed row is marked. Stretch rows gate nothing.

| row | limit | ff_hot_low_supply | ff_hot_low_supply_high_passives | ss_cold_high_supply | ss_low_passives_cold | ss_low_passives_hot | ff_high_passives_cold | ff_high_passives_hot |
|---|---|---|---|---|---|---|---|---|
| centre_frequency | at least -3, at most 3 % | -0.2875 | 0.6246 | 0.556 | 0.6796 | -1.67 | 1.855 | 1.642 |
| untrimmed_centre_frequency | no limit % | 29.47 | -20.57 | -19.25 | 34.35 | 30.14 | -20.05 | -20.07 |
| bandwidth | at least 0.8, at most 1.3 MHz | 1.215 | 1.224 | 1.229 | 1.23 | 1.188 | 1.253 | 1.238 |
| centre_gain | at least -2, at most 1 dB | 0.7388 | 0.5269 | **1.027** missed | **1.09** missed | 0.8926 | 0.9096 | 0.6193 |
| attenuation_1mhz | at least 12 dB | 21.37 | 21.53 | 21.56 | 21.58 | 21.23 | 21.7 | 21.71 |
| attenuation_5mhz | at least 12 dB | 15.36 | 15.3 | 14.92 | 14.74 | 16.07 | 14.3 | 14.78 |
| attenuation_1mhz_stretch | at least 18 dB | 21.37 | 21.53 | 21.56 | 21.58 | 21.23 | 21.7 | 21.71 |
| attenuation_5mhz_stretch | at least 18 dB | **15.36** missed | **15.3** missed | **14.92** missed | **14.74** missed | **16.07** missed | **14.3** missed | **14.78** missed |
| phase_margin_highpass | at least 45 deg | 86.37 | 90.63 | 85.39 | 83.56 | 85.4 | 86.82 | 90.38 |
| phase_margin_lowpass_low_q | at least 45 deg | 83.27 | 87.2 | 69.24 | 78.37 | 82.16 | 69.22 | 85.85 |
| phase_margin_lowpass_high_q | at least 45 deg | 71.54 | 73.84 | 63.07 | 64.95 | 70.49 | 64.12 | 72.45 |
| phase_margin_tuning_loop | at least 45 deg | 76.15 | 80.16 | 62.1 | 54.08 | 74.29 | 64.12 | 80.06 |
| phase_margin_highpass_cm | at least 45 deg | 73.23 | 75.38 | 69.93 | 66.15 | 72.78 | 70.25 | 74.43 |
| phase_margin_lowpass_low_q_cm | at least 45 deg | 85.37 | 84.63 | 80.77 | 79.15 | 85.11 | 81.28 | 84.96 |
| phase_margin_lowpass_high_q_cm | at least 45 deg | 82.04 | 82.3 | 77.12 | 75.43 | 81.33 | 77.87 | 81.9 |
| stability_measured | at least 0, at most 0 loops | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tuning_unit_hd3 | at most -60 dBc | -76.14 | -63.39 | -63.43 | -65.57 | -79.23 | -64.32 | -63.5 |
| tuning_headroom | at least 0.05 V | 0.2032 | 0.1556 | 0.6116 | 0.3402 | 0.1483 | 0.6475 | 0.4305 |
| bridge_balance | at least -0.1, at most 0.1 mV | -0.02252 | 0.02276 | -0.02414 | -0.03071 | -0.03236 | -0.02051 | -0.01327 |
| output_common_mode | at least -5, at most 5 mV | 1.907 | 0.9773 | 2.856 | 0.6872 | 2.898 | 2.405 | 2.363 |
| common_mode_drift | at least -1, at most 1 mV | 0.2365 | 0.1778 | -0.1306 | **-1.657** missed | 0.5545 | 0.208 | -0.07895 |
| trim_prediction | at least -0.5, at most 0.5 % | 0.3819 | -0.07789 | 0.44 | -0.3897 | **0.523** missed | **0.5019** missed | 0.3183 |
| phase_margin_bridge_middle | at least 45 deg | 73.44 | 85.62 | 89.14 | 77.33 | 71.09 | 91.51 | 86.59 |

The previous run, before the noise placement (lowpass_high_q at Q 1.6, the highpass on fdbuf_double), the low-offset servo and the steeper reference, missed trim_prediction at four crossings (+0.68 to +0.81%) and common_mode_drift at ss_low_passives_cold (-1.66 mV), and met centre_gain everywhere (-0.48 to +0.36 dB); the noise placement lifted the centre gain at every corner by about 0.5 to 0.8 dB and cut the 5 MHz attenuation to 14 to 16 dB.

## First run

The first run, before the bridge's temperature reference, the trim table from the units at rest and the last common-mode repair, missed the centre at five crossings (-5.4% at ss with low passives and 85 °C, +5.5% at ff with high passives and -40 °C), trim_prediction at all seven (up to 2.7%) and the output common mode at ss with low passives and -40 °C (-6.95 mV). At the crossings low passives meet 85 °C and high passives meet -40 °C, so the resistor's temperature coefficient, which the bridge did not yet cancel, and the step error of the trim added instead of cancelling. The output common mode came from the cmfb tail at the edge of triode at slow, cold transistors and 1.62 V (design note "Output common mode of the sections").

## Failures

### Centre gain at slow, cold crossings

The centre gain reads +1.027 dB at ss_cold_high_supply (code 26) and +1.090 dB at ss_low_passives_cold (code 2), against the locked row's +1 dB; at the locked ss_cold corner the nominal part reads below it. The gain at the centre rises with the section Q, which the buffers' phase lag at 3 MHz lifts most where the transistors are slow and cold; the noise placement put lowpass_high_q at Q 1.6 with the centre gain within about 0.2 dB of the row at ss_cold. The section here is the schematic, without the extracted capacitance: at the locked corners the schematic section reads up to +1.06 dB (`make plots`) and the extracted one up to +0.79 dB (CI of commit 173958c, datasheet), so these two crossings would likely hold with the section extracted, which was not run. Not mended: a lower gain of the highpass section (its R2 to R1) or a lower Q of lowpass_high_q would restore the margin, and either moves the noise placement, so it stays listed in `signoff/pending`.

### Trim prediction

The step from code 16 lands +0.52% off the trim's prediction at ss_low_passives_hot (code 2) and +0.50% at ff_high_passives_cold (code 27), against ±0.5%; the other five crossings read -0.39 to +0.44%. The cause is the one at the locked corners (design note "Tuning range, drift and start-up"): the centre curve is taken at tt and 27 °C, and the buffers' bandwidth makes the centre rise by a different share per step of conductance at the corner. The trimmed centre lands within -1.67% and +1.86% at every crossing.

### Common-mode drift at ss with low passives and -40 °C

The outputs move -1.66 mV from their value at 27 °C with the same part and supply, against the project's 1 mV row, as at the locked ss_cold corner. The offset itself is +0.69 mV. The drift is the cmfb tail leaving saturation at slow, cold transistors and 1.62 V (design note "Output common mode of the sections").

## Not run

The noise, hd3, supply and function benches were not run at the crossings, nor the fixed-seed mismatch run. The figures are from the schematic netlists, and no extracted netlist was simulated at the crossings.
