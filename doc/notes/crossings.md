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

Schematic, with the lowpass_high_q section from its schematic, `make crossings` after the temperature reference, the trim table from the units at rest and the common-mode repair. All 21 bench runs completed. The worst value of each row is given, and a missed row is marked. Stretch rows gate nothing.

| row | limit | ff_hot_low_supply | ff_hot_low_supply_high_passives | ss_cold_high_supply | ss_low_passives_cold | ss_low_passives_hot | ff_high_passives_cold | ff_high_passives_hot |
|---|---|---|---|---|---|---|---|---|
| centre_frequency | at least -3, at most 3 % | -1.349 | -0.5348 | 0.5248 | 2.33 | -0.4794 | 1.613 | 0.1279 |
| untrimmed_centre_frequency | no limit % | 28.52 | -21.5 | -19.59 | 34.62 | 29.61 | -20.56 | -21.19 |
| bandwidth | at least 0.8, at most 1.3 MHz | 1.073 | 1.063 | 1.049 | 1.098 | 1.072 | 1.067 | 1.065 |
| centre_gain | at least -2, at most 1 dB | -0.4827 | -0.2471 | 0.3643 | -0.1145 | -0.3863 | 0.2893 | -0.106 |
| attenuation_1mhz | at least 12 dB | 21.13 | 21.55 | 22 | 21.87 | 21.36 | 22.11 | 21.72 |
| attenuation_5mhz | at least 12 dB | 18.39 | 18.65 | 18.23 | 16.81 | 18.14 | 17.67 | 18.36 |
| attenuation_1mhz_stretch | at least 18 dB | 21.13 | 21.55 | 22 | 21.87 | 21.36 | 22.11 | 21.72 |
| attenuation_5mhz_stretch | at least 18 dB | 18.39 | 18.65 | 18.23 | **16.81** missed | 18.14 | **17.67** missed | 18.36 |
| phase_margin_highpass | at least 45 deg | 87.49 | 89.38 | 81.44 | 83.22 | 86.51 | 82.8 | 88.69 |
| phase_margin_lowpass_low_q | at least 45 deg | 77.88 | 80.87 | 57.02 | 72.26 | 76.6 | 56.54 | 77.91 |
| phase_margin_lowpass_high_q | at least 45 deg | 63.89 | 66.52 | 55.39 | 57.81 | 62.65 | 56.43 | 64.94 |
| phase_margin_tuning_loop | at least 45 deg | 72.92 | 73.96 | 58.17 | 58.13 | 72.96 | 58.06 | 73.49 |
| phase_margin_highpass_cm | at least 45 deg | 92.56 | 90.2 | 83.36 | 84.08 | 93.19 | 83.21 | 89.19 |
| phase_margin_lowpass_low_q_cm | at least 45 deg | 86.82 | 85.06 | 78.99 | 78.08 | 87.16 | 79.17 | 84.43 |
| phase_margin_lowpass_high_q_cm | at least 45 deg | 77.96 | 78.64 | 73.31 | 70.77 | 77.79 | 73.76 | 77.9 |
| tuning_unit_hd3 | at most -60 dBc | -71.63 | -63.88 | -63.86 | -65.71 | -79.08 | -64.92 | -64.08 |
| tuning_headroom | at least 0.05 V | 0.2221 | 0.1799 | 0.6182 | 0.3454 | 0.1638 | 0.6554 | 0.4587 |
| bridge_balance | at least -0.1, at most 0.1 mV | -0.009963 | -0.007607 | -0.01247 | -0.01672 | -0.005837 | -0.01606 | -0.006954 |
| output_common_mode | at least -5, at most 5 mV | 1.299 | 0.2352 | 2.856 | 0.6874 | 2.898 | 1.94 | 1.653 |
| common_mode_drift | at least -1, at most 1 mV | 0.1427 | 0.03199 | -0.1306 | **-1.657** missed | 0.5545 | 0.208 | -0.07903 |
| trim_prediction | at least -0.5, at most 0.5 % | **0.8013** missed | -0.2191 | **0.6829** missed | -0.3124 | **0.8113** missed | **0.7522** missed | 0.04806 |
| phase_margin_bridge_middle | at least 45 deg | 97.23 | 110.2 | 114 | 98.92 | 93.96 | 115.8 | 113.6 |

## First run

The first run, before the bridge's temperature reference, the trim table from the units at rest and the last common-mode repair, missed the centre at five crossings (-5.4% at ss with low passives and 85 °C, +5.5% at ff with high passives and -40 °C), trim_prediction at all seven (up to 2.7%) and the output common mode at ss with low passives and -40 °C (-6.95 mV). At the crossings low passives meet 85 °C and high passives meet -40 °C, so the resistor's temperature coefficient, which the bridge did not yet cancel, and the step error of the trim added instead of cancelling. The output common mode came from the cmfb tail at the edge of triode at slow, cold transistors and 1.62 V (design note "Output common mode of the sections").

## Failures

### Trim prediction

The step from code 16 lands 0.68 to 0.81% off the trim's prediction at four crossings: ff at 85 °C and 1.62 V with low passives (code 3), ss at 85 °C with low passives (code 2), ss at -40 °C and 1.98 V and ff at -40 °C with high passives (codes 28 and 29). The trim's table is the conductance of a unit at rest at every code at tt. At the end codes the units part from the servo's replica by an amount that moves with process and temperature, and the table at tt leaves that part. The trimmed centre still lands within -1.35% and +2.33% at every crossing. A table per reading (the code-16 reading tells the passives, not the transistors) or a smaller voltage across the replica would reduce it, at the cost of the bridge's sensitivity against the servo's offset.

### Common-mode drift at ss with low passives and -40 °C

The outputs move -1.66 mV from their value at 27 °C with the same part and supply, against the project's 1 mV row, as at the locked ss_cold corner (-1.6 mV). The offset itself is +0.69 mV.

## Not run

The noise, hd3, supply and function benches were not run at the crossings, nor the fixed-seed mismatch run. The figures are from the schematic netlists, and no extracted netlist was simulated at the crossings.
