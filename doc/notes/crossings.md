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

Schematic, `make crossings` at commit 1b349bf. All 21 bench runs completed. The worst value of each row is given, and a missed row is in bold. Stretch rows gate nothing.

| row | limit | ff_hot_low_supply | ff_hot_low_supply_high_passives | ss_cold_high_supply | ss_low_passives_cold | ss_low_passives_hot | ff_high_passives_cold | ff_high_passives_hot |
|---|---|---|---|---|---|---|---|---|
| centre_frequency (%) | -3 to 3 | **-5.11** | -2.63 | **+5.16** | **+3.12** | **-5.36** | **+5.52** | -2.00 |
| untrimmed_centre_frequency (%) | none | +24.25 | -25.39 | -18.99 | +38.56 | +26.51 | -20.55 | -25.29 |
| bandwidth (MHz) | 0.8 to 1.3 | 1.065 | 1.078 | 1.143 | 1.164 | 1.054 | 1.154 | 1.079 |
| centre_gain (dB) | -2 to 1 | -1.00 | -0.80 | -0.34 | -0.71 | -0.92 | -0.41 | -0.67 |
| attenuation_1mhz (dB) | at least 12 | 20.05 | 20.70 | 22.16 | 21.40 | 20.07 | 22.15 | 20.87 |
| attenuation_5mhz (dB) | at least 12 | 19.50 | 18.96 | 15.52 | 15.70 | 19.73 | 15.28 | 18.68 |
| attenuation_1mhz_stretch (dB) | at least 18 | 20.05 | 20.70 | 22.16 | 21.40 | 20.07 | 22.15 | 20.87 |
| attenuation_5mhz_stretch (dB) | at least 18 | 19.50 | 18.96 | **15.52** | **15.70** | 19.73 | **15.28** | 18.68 |
| phase_margin_highpass (°) | at least 45 | 86.4 | 88.1 | 81.0 | 84.9 | 85.7 | 82.0 | 87.0 |
| phase_margin_lowpass_low_q (°) | at least 45 | 77.3 | 79.5 | 56.7 | 73.3 | 76.2 | 55.8 | 76.0 |
| phase_margin_lowpass_high_q (°) | at least 45 | 61.8 | 64.5 | 54.5 | 57.6 | 60.8 | 55.4 | 62.9 |
| phase_margin_tuning_loop (°) | at least 45 | 66.4 | 65.8 | 54.5 | 58.0 | 67.3 | 53.9 | 62.6 |
| phase_margin_highpass_cm (°) | at least 45 | 76.0 | 75.3 | 69.2 | 66.0 | 77.2 | 68.5 | 74.2 |
| phase_margin_lowpass_low_q_cm (°) | at least 45 | 72.4 | 72.6 | 66.2 | 64.8 | 72.9 | 65.9 | 71.3 |
| phase_margin_lowpass_high_q_cm (°) | at least 45 | 62.4 | 64.6 | 58.6 | 55.1 | 62.8 | 58.3 | 63.3 |
| phase_margin_bridge_middle (°) | at least 45 | 99.1 | 108.4 | 111.7 | 100.8 | 97.1 | 114.7 | 109.4 |
| tuning_unit_hd3 (dBc) | at most -60 | -67.1 | -64.3 | -62.8 | -64.6 | -69.8 | -63.9 | -64.5 |
| tuning_headroom (V) | at least 0.05 | 0.248 | 0.195 | 0.597 | 0.335 | 0.182 | 0.638 | 0.472 |
| bridge_balance (mV) | -0.1 to 0.1 | 0.050 | 0.055 | 0.062 | 0.060 | 0.069 | 0.049 | 0.050 |
| output_common_mode (mV) | -5 to 5 | -0.60 | -1.93 | +1.87 | **-6.95** | +0.91 | +0.83 | +0.64 |
| common_mode_drift (mV) | -1 to 1 | +0.57 | +0.32 | -0.26 | **-6.48** | **+1.38** | +0.14 | -0.05 |
| trim_prediction (%) | -0.5 to 0.5 | **-1.77** | **+0.56** | **+2.21** | **-2.68** | **-1.92** | **+2.45** | **+1.08** |

Every buffer, common-mode and tuning loop keeps at least 53.9° at every crossing, the bootstrapped unit holds its HD3 row, and the servo stays balanced with at least 0.18 V of vtune headroom.

## Failures

### Centre frequency and trim prediction

The trimmed centre misses at five crossings. It can be split into the move of the code-16 centre from the trim reading at 27 °C and 1.8 V to the crossing, taken from `fc_untrimmed_err_pct` and `trim_reading_mhz`, and the error of the step from code 16 to the code in use, which is `trim_prediction_err_pct`. What is left over is the trim's own residual at 27 °C, within 0.8%.

| crossing | code | code-16 move | step error | trimmed error |
|---|---|---|---|---|
| ff_hot_low_supply | 3 | -3.98% | -1.77% | -5.11% |
| ff_hot_low_supply_high_passives | 29 | -3.30% | +0.56% | -2.63% |
| ss_cold_high_supply | 28 | +3.04% | +2.21% | +5.16% |
| ss_low_passives_cold | 2 | +5.15% | -2.68% | +3.12% |
| ss_low_passives_hot | 2 | -4.00% | -1.92% | -5.36% |
| ff_high_passives_cold | 29 | +2.98% | +2.45% | +5.52% |
| ff_high_passives_hot | 29 | -3.17% | +1.08% | -2.00% |

The code-16 centre moves by +3.0 to +5.2% at -40 °C and by -3.2 to -4.0% at 85 °C. This is the res_high_po temperature coefficient that the bridge does not yet cancel, because the temperature reference and the span that does not follow VDD (architecture, "Tuning and trim") are not in place. The design note "Tuning loop with the bootstrapped unit and the bridge reference", section "Temperature reference", records both as open.

The step error grows with the distance from 27 °C and 1.8 V and is largest at the end codes. Codes 28 and 29 step further up than the trim's curve expects (+0.56% at 85 °C and 1.62 V, +2.45% at -40 °C and 1.98 V), and codes 2 and 3 step further down (-1.77 to -2.68% at 1.62 V). The tuning cell's drift testbench accounts for less than 1% of this, since codes 2 and 29 drift 0.2 to 0.6% apart from code 16 over temperature and code 2 up to 0.8% over supply. Most of the step error therefore arises outside the tuning cell, in the part of the centre that does not scale with the conductance (buffers, source and load) or in the units' rest point against the replica's.

At the crossings, low passives (codes 2 and 3) meet 85 °C and high passives (codes 28 and 29) meet -40 °C, so the step error and the code-16 move have the same sign and add. At the locked ss_hot and ff_cold corners they have opposite signs. The 5 MHz stretch rows are missed at the three crossings whose centre sits 3 to 5.5% high, for the same reason.

The code-16 move is mended by the bridge reference that carries the opposite temperature coefficient (+514 ppm/K of conductance) and by a span set by a current rather than by vcm. That alone leaves up to 2.7% of step error, against its own row of 0.5%, so the part of the step that does not scale with the conductance must also be found at the crossings and either held in the trim's curve or removed from the circuit. The crossings must then be run again.

### Output common mode at ss, -40 °C and 1.62 V

At ss_low_passives_cold all three section outputs sit 6.8 to 6.95 mV below vcm, against -0.47 mV with the same part at 27 °C. The three sections move together, so the cause lies in the cmfb and fdbuf cells that they share rather than in one network. An operating point of the same deck (`build/crossings/ss_low_passives_cold/diagnosis/`) puts the cmfb tail of the highpass section at 1.505 V, 0.115 V below VDD, with the sense pair's gates at 0.288 V. With 0.115 V across it the tail source is at or past the edge of saturation, which leaves the loop too little gain to hold the offset. The same operating point with high passives (`diagnosis_high/`, still at code 2) gives -7.9 mV, so the locked ss_cold corner must be checked for the same miss. At 1.98 V the tail sits 0.39 V below VDD and the offset is +1.87 mV.

The mend is headroom for the cmfb tail at slow and cold transistors and the low supply, for example a shorter or wider sense pair or a lower tail overdrive, followed by the common-mode and stability rows at every corner.

### Common-mode drift at ss_low_passives_hot

The outputs move +1.38 mV from their 27 °C value at ss, 85 °C and 1.62 V, against a limit of 1 mV. The offset itself is +0.91 mV and meets its row. The latest ss_hot run under signoff shows 1.18 mV with high passives, so the passives are not the cause. The figures do not show the cause further, and it is not mended here.

## Not run

The noise, hd3, supply and function benches were not run at the crossings, nor the fixed-seed mismatch run. The figures are from the schematic netlists, and no extracted netlist was simulated.
