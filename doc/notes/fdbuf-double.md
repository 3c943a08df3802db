# Doubled highpass buffer

## Design

The highpass section's buffer brings its noise to the filter input with a gain near 7, so it gets its own cell, fdbuf_double. It has the ports and topology of fdbuf. Its input stage runs at twice the current with the same current density, so every input device keeps its gate-source voltage and weak-inversion operation while its transconductance doubles, and the buffer's noise falls by 1/√2. The bias diode M1 is unchanged, so the ibias line of the bias cell gives twice the tail current. The first-stage loads and their degeneration, the output stage and the compensation are scaled with it, so that each node keeps its time constant.

| device | fdbuf | fdbuf_double | reason |
|---|---|---|---|
| M1 (reference diode) | 8/0.35 | 8/0.35 | same ibias line |
| M4, M5 (tails) | 104/0.35 | 208/0.35 | 240 µA each, 26 times the reference |
| M6 to M9 (input devices) | 500/0.3 | 1000/0.3 | 120 µA each at the same density |
| M10, M11 (fixed load share) | 66/0.5 | 132/0.5 | twice the share |
| M12, M13 (cmc load share) | 16/0.5 | 32/0.5 | twice the share |
| R5, R6 | 1.41/11.1 | 2.85/11.18 | half the resistance, heads included, for the same drop |
| R8, R9 | 1.41/42.5 | 2.85/42.93 | half the resistance, heads included, for the same drop |
| M14, M15 (sinks) | 40/0.3 | 80/0.3 | same density, linear down to 0.13 V |
| M16, M17 (sources) | 72/0.35 | 144/0.35 | 194 µA quiescent a side |
| C1, C2 (source gate coupling) | 32×32 | two of 32×32 | twice the gate to drive |
| C3, C4 (Miller) | 19×19 | two of 19×19 | twice the input transconductance |
| R3, R4 (nulling) | 1.41/6 | 2.85/6 | half, for twice the sink transconductance |
| R1, R2, R7, C5 | | unchanged | bias and filter corners that do not scale |

The halves of the coupling and Miller capacitors are separate instances (C6 to C9), so that the cell uses the same capacitor squares as fdbuf.

## Block figures

The figures below are from the schematic, run with plain ngspice on `benches/blocks/fdbuf_double_open.sp` and `benches/blocks/fdbuf_double_loop.sp` (commit e6252eb). The other corners were run from copies of the decks with the `.lib` section, `.temp` and `vdd` edited, with the kit's ss and ff sections, which hold typical passives. The fdbuf columns come from the same decks with the cell swapped. The open-loop deck loads each output with the highpass network at code 16 (4 kΩ units with their parasitics, the 500 Ω source and the lowpass_low_q input), and the loop deck holds the same network around the buffer as its highpass stand-in.

| figure | fdbuf tt | fdbuf_double tt | fdbuf ss, -40 °C, 1.62 V | fdbuf_double ss, -40 °C, 1.62 V | fdbuf ff, -40 °C, 1.98 V | fdbuf_double ff, -40 °C, 1.98 V |
|---|---|---|---|---|---|---|
| noise at 3 MHz, `noise_3meg_nv` (nV/√Hz) | 7.71 | 5.45 | 6.33 | 4.47 | 6.06 | 4.29 |
| buffer current (µA) | 443 | 877 | 411 | 812 | 438 | 866 |
| input capacitance as a follower into the highpass load (fF) | 66.8 | 126.1 | 64.8 | 123.3 | 66.5 | 126.5 |
| closed-loop input capacitance, loop deck (fF) | 73.3 | 132.5 | 70.2 | 128.5 | 72.0 | 132.0 |
| DC gain into the highpass load (dB) | 55.5 | 55.8 | 57.3 | 57.6 | 57.0 | 57.3 |
| GBW from the gain at 3 MHz, highpass load (MHz) | 114 | 146 | 135 | 170 | 143 | 180 |
| output impedance at 3 MHz (Ω) | 1359 | 656 | 1184 | 569 | 1215 | 587 |
| loop gain crossover in the highpass stand-in (MHz) | 64.4 | 85.2 | 78.3 | 102.4 | 88.4 | 114.5 |
| phase margin in the highpass stand-in (°) | 96.0 | 94.7 | 94.6 | 93.9 | 95.7 | 95.0 |
| CM phase margin in the highpass stand-in (°) | 85.7 | 68.7 | 82.0 | 64.3 | 82.8 | 65.8 |
| phase margin as a plain follower into the highpass load (°) | 89.9 | 86.2 | 87.0 | 68.2 | 83.9 | 49.2 |
| phase margin, stand-in s (1 kΩ and 100 pF) (°) | 62.6 | 58.4 | 58.1 | 50.7 | 57.0 | 47.6 |
| follower error with one output at 0.13 V (mV) | -0.56 | -0.53 | -0.28 | -0.32 | -0.41 | -0.32 |
| tail headroom at that point (V) | 0.42 | 0.42 | 0.14 | 0.14 | 0.42 | 0.42 |
| first-stage node with both outputs held at ground (V) | 0.29 | 0.29 | 0.25 | 0.25 | 0.28 | 0.28 |

The noise is 0.707 of fdbuf's at every corner. The tail headroom at ss, -40 °C and 1.62 V, with one output at 0.13 V and the other pair 160 mV above vcm, is that of fdbuf, because the input devices run at the same density.

The loop in the section closes through the network, whose positive feedback path lowers the loop gain at high frequency, so the phase margin there stays near 95°. As a plain follower the stronger output stage against the same load raises the crossover to 533 MHz at ff, -40 °C, where the margin falls to 49°. The cell must therefore not be used in a section whose network does not lower the loop gain in the same way. The lowpass_high_q stand-in of the loop deck reads 55° at ff, -40 °C, against 63° for fdbuf.

## Filter figures

The filter was run with `signoff sim signoff/aarband.toml BENCH --corner CORNER` on commit f8e8a8d, with lowpass_high_q extracted and every other cell from its schematic. The first column holds main's figures from CI as the Results section of the Aarband overview gives them. The second holds the same commands run on a copy of commit a2ba0c6, the base of this change, with the same build.

| figure | main, CI | base, same runs | highpass with fdbuf_double |
|---|---|---|---|
| irn_nv at tt (nV/√Hz) | 125 | 125.4 | 123.4 |
| gain_db at tt (dB) | -0.25 | | -0.50 |
| fc_err_pct at tt (%) | -0.58 | | -0.31 |
| bw_mhz at tt (MHz) | 1.00 | | 1.01 |
| atten_1m_db, atten_5m_db at tt (dB) | 22.1, 18.8 | | 22.0, 18.5 |
| trimmed code at tt | | 18 | 18 |
| highpass_deg at ff_cold, worst code (°) | 83.1 | 83.1 | 81.1 |
| highpass loop crossover at ff_cold, code 0 (MHz) | | 108 | 132 |
| highpass_cm_deg at ff_cold, worst code (°) | | 84.2 | 66.2 |
| lowpass_high_q_deg at ff_cold (°) | 48.0 | 48.0 | 48.0 |
| idd_ma at tt (mA) | 1.52 | | 1.96 |

Every row of these runs that was met on main is met. The centre_frequency_mismatch row at tt spreads over -1.15 to +1.35% in the 30 samples. The ac, noise and supply benches were run at tt only and the stability bench at ff_cold only. The model bench was run at tt (below), and the hd3, function and unit benches were not run. The stability bench of the lowpass_high_q configuration, which runs the whole filter with the drawn leaves extracted, still meets both of its rows at tt (51.7° and 58.9°).

## Filter noise against input capacitance

### Failure

The synthesis model puts 47.7 nV/√Hz of the filter's input noise in the highpass buffer (its printout in `make netlists`). With that part falling by 1/√2 the filter should read about 121 nV/√Hz at tt. It reads 123.4, a gain of only 2.0 nV/√Hz over the base.

### Cause

The input capacitance grows with the input width, from 73 to 132 fF, and the highpass section loses about 0.41 dB of centre gain per 100 fF at its buffer input. The centre gain falls by 0.25 dB, and the input-referred noise is the output noise over that gain. At the base's centre gain the same output noise would read about 120 nV/√Hz.

The model bench at tt (`signoff sim signoff/aarband.toml model --corner tt`, schematic blocks, the same two trees) shows the same trade in its noise budget. The highpass buffer's part falls by the expected ratio, and every other part rises by about 3%.

| contributor (nV/√Hz at the input) | base | highpass with fdbuf_double |
|---|---|---|
| lowpass_high_q buffer | 69.4 | 71.4 |
| lowpass_high_q FETs | 67.7 | 69.7 |
| highpass buffer | 51.8 | 37.4 |
| lowpass_high_q resistors | 42.7 | 44.0 |
| highpass FETs | 35.4 | 36.1 |
| highpass resistors | 22.3 | 22.7 |
| lowpass_low_q buffer | 20.8 | 21.3 |
| total, model | 127.2 | 125.1 |
| total, .noise | 125.4 | 123.4 |
| fc_err_max_pct (model_agreement row, at most 2%) | 1.43 | 1.48 |

### Fix

None in the cell, since the width is what buys the noise. The synthesis must then hold the 132 fF of this cell in its fit of the highpass capacitors, as it holds fdbuf's today, which restores the centre gain and with it the rest of the noise gain. The networks in this run are the ones synthesised for fdbuf. The synthesis now holds each section's own buffer cell (`BUFFER_CELLS` in `model/synthesis.py`: 5.2 nV/√Hz, 132 fF, 0.88 mA for this cell) and fits its open loop from this cell's deck, and the placement search put the cell in the highpass section. With the networks refitted the filter reads 71.9 nV/√Hz at tt and 83.9 at ff_hot (design note "Input noise above the row", attempt 7).

## Common-mode margin

With the refitted networks the highpass common-mode margin reads 67.8° at ff_cold, code 0 (stability bench, `signoff sim signoff/aarband.toml stability --corner ff_cold` on commit dda7e50), and the differential 83.1°.


### Failure

The highpass common-mode margin falls from 84.2° to 66.2° at ff_cold in the filter, and from 82 to 86° to 64 to 69° in the block stand-ins. It stays above the 55° design target and the 45° row.

### Cause

The common-mode loop crossover rises with the stronger output stage against the same load (20.7 to 23.2 MHz at ff_cold, code 0), while the unchanged cmfb now drives twice the gate area of M10 to M13 on its cmc node. The two effects were not separated.

### Fix

None yet. If the margin is needed back, the cmfb of the highpass section can be scaled with its buffer or cmc can be buffered, and that is left for a later pass.
