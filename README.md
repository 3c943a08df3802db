# Aarband

Aarband is a trimmable sixth-order bandpass filter for the low-IF path of a Bluetooth receiver on SKY130. It selects the 1 MHz channel at 3 MHz behind the image-reject mixer, is driven through 1 kΩ differential and drives 2 pF from each output. Three unity-gain Sallen-Key sections are cascaded, each around one fully differential class-AB buffer, of twice the current in the highpass, where its noise gain is highest. Every signal-path resistor is a unit cell `rtune`, a res_high_po in parallel with a triode nfet_01v8 whose gate is fed from vtune through a long res_high_po and coupled to both of the unit's terminals by two MIM halves, so that over the signal swing the gate follows the channel and the unit stays linear. A servo sets vtune so that a replica unit has the conductance ratio that a 32-tap res_high_po string selects, and a small temperature-proportional current in the bridge cancels the resistor's temperature coefficient, so one AC measurement at code 16, 27 °C and 1.8 V sets the 5-bit trim code that the part keeps from -40 to 85 °C and from 1.62 to 1.98 V. The lowpass_high_q section is drawn in Magic and the filter is judged with it extracted.

```
            1 kΩ diff                                                           2 pF each
 inp,inn ──────────▶ highpass ──────▶ lowpass_low_q ──────▶ lowpass_high_q ──────▶ outp,outn
                     3.17 MHz, Q 2.2  2.50 MHz, Q 0.5       3.27 MHz, Q 1.4
                         │                 │                     │
 trim[4:0] ─▶ tuning ──── vtune ───────────┴─────────────────────┘
              (bridge, tuneservo, string)
 ibias ─────▶ bias ────── vcm = 0.18·VDD, one current for each amplifier
```

![Trimmed response at the five corners](doc/plots/response_corners.png)

The plot is the trimmed response at the five corners, with lowpass_high_q from its schematic and extracted, written by `make plots` from the ac bench run at each corner outside signoff. The datasheet (`doc/datasheet.md`) gives every figure with its source and run, the trim table, the error allocation, the noise budget and the area.

## Results

The figures below come from `signoff run signoff/aarband.toml` by `.ci/run` on a clean clone with an empty HOME (CI of commit ba2c961: the noise placement, the low-offset servo, the reference 1.18 times steeper and the shared bias net of each section; 28 min 52 s on 8 cores), with lowpass_high_q drawn and extracted, and the leaf cells' transistor netlists with the SPICE above them for the rest (the networks, tap string and trim table generated). Every figure carries the 4.2% of wiring capacitance that Magic's extraction puts between the plates of each MIM of the drawn section (design note "Wiring capacitance over a MIM unit"). tt is 1.8 V and 27 °C, and the worst value is taken over the five locked corners (ss at 1.62 V with high passives and ff at 1.98 V with low passives, each at -40 and 85 °C). Every trimmed row uses the code that one AC run at code 16, 27 °C and 1.8 V gives for the corner's own process and passives. The datasheet (`doc/datasheet.md`) gives the least, typical and greatest value of every row with its source.

| row | limit | unit | tt | worst of the five corners | status |
|---|---|---|---|---|---|
| centre_frequency | -3 to 3 | % | +0.04 | -2.16 (ss_hot) | met |
| untrimmed_centre_frequency | none | % | -2.03 | -22.4 to +28.4 | printed |
| centre_frequency_mismatch | -3 to 3 | % | -0.98 to +1.06 over 30 samples | -2.70 (ss_hot) and +2.69 (ff_cold) over 150 samples, none outside | met at every corner |
| bandwidth | 0.8 to 1.3 | MHz | 1.17 | 1.18 (ss_cold) | met |
| centre_gain | -2 to 1 | dB | +0.73 | +0.80 (ss_cold) | met |
| attenuation_1mhz | ≥ 12 | dB | 21.8 | 21.4 (ss_hot) | met |
| attenuation_5mhz | ≥ 12 | dB | 15.8 | 15.4 (ff_cold) | met |
| attenuation_1mhz_stretch | ≥ 18 | dB | 21.8 | 21.4 (ss_hot) | stretch, met |
| attenuation_5mhz_stretch | ≥ 18 | dB | 15.8 | 15.4 (ff_cold) | stretch, missed at every corner |
| input_noise | ≤ 100 | nV/√Hz | 71.9 | 83.5 (ff_hot) | met |
| input_noise_stretch | ≤ 70 | nV/√Hz | 71.9 | 83.5 (ff_hot) | stretch, met at ss_cold and ff_cold only |
| hd3 | ≤ -50 | dBc | -61.5 | -53.0 (ff_cold) | met |
| phase_margin_highpass | ≥ 45 | ° | 87.1 | 83.7 (ff_cold) | met |
| phase_margin_lowpass_low_q | ≥ 45 | ° | 74.1 | 68.3 (ss_cold) | met |
| phase_margin_lowpass_high_q | ≥ 45 | ° | 57.9 | 53.7 (ff_cold) | met |
| phase_margin_tuning_loop | ≥ 45 | ° | 75.3 | 57.1 (ff_cold) | met |
| phase_margin_highpass_cm | ≥ 45 | ° | 71.1 | 67.9 (ff_cold) | met |
| phase_margin_lowpass_low_q_cm | ≥ 45 | ° | 81.9 | 79.0 (ss_cold) | met |
| phase_margin_lowpass_high_q_cm | ≥ 45 | ° | 65.6 | 61.7 (ff_cold) | met |
| supply_current | ≤ 2.4 | mA | 1.96 | tt only | met |
| channel_gain | -2 to 1 | dB | +0.70 | tt only | met |
| channel_rejection | ≥ 12 | dB | 15.7 | 15.2 (ff_cold) | met |
| model_agreement | ≤ 2 | % | 0.66 | 0.99 (ff_cold) | met, model against the transistors at all 32 codes |
| tuning_unit_hd3 (project) | ≤ -60 | dBc | -68.8 | -62.3 (ss_cold) | met |
| tuning_headroom (project) | ≥ 0.05 | V | 0.47 | 0.10 (ss_hot) | met |
| bridge_balance (project) | -0.1 to 0.1 | mV | -0.018 | +0.074 (ss_hot) | met |
| output_common_mode (project) | -5 to 5 | mV | +2.3 | +3.2 (ff_hot) | met |
| output_common_mode_mismatch (project) | -5 to 5 | mV | -12.0 to +13.0 over 30 samples (σ 5.3) | -13.8 (ss_cold) and +13.5 (ff_hot); 169 of 450 section values outside | missed at every corner |
| common_mode_drift (project) | -1 to 1 | mV | 0 | -1.6 (ss_cold) | missed at ss_cold |
| common_mode_drift_mismatch (project) | -1 to 1 | mV | 0 (tt is at 27 °C) | -2.94 (ss_cold), +1.91 (ss_hot); 89 of 390 values outside | missed at ss_cold and ss_hot |
| trim_prediction (project) | -0.5 to 0.5 | % | -0.00 | -0.58 (ff_cold) | missed at ff_cold and ss_hot |
| phase_margin_bridge_middle (project) | ≥ 45 | ° | 82.3 | 74.0 (ff_hot) | met |
| stability_measured (project) | 0 | loops | 0 | 0 at every corner | met |

Each phase margin is taken at the code in use and at codes 0 and 31 (the tuning loops at code 16 and at the code in use), and the worst is shown. The rows marked project are the project's own: the bootstrapped unit's linearity from its block testbench, vtune's distance from VDD, the bridge balance at code 16 and at the code in use, each section's output common mode and its drift from 27 °C, the trim's prediction of the step, and the second servo of the tuning bridge.

The drawn lowpass_high_q passes DRC (KLayout and Magic) and LVS in `signoff run signoff/lowpass_high_q.toml`, its planted layout fault is caught, and its own configuration meets both of its loops extracted (53.3° differential and 61.6° common mode at ff_cold, the worst corner, in the same CI run). Its area is 0.378 mm² against the plan's 0.12 mm², and the datasheet estimates the whole filter at 0.61 mm². The filter's configuration runs the section extracted in every bench (design note "Layout of the high-Q lowpass section").

Rows that are not met yet, and the parts of the specification that are not built yet, are listed in `signoff/pending` with their reasons. Design failures and their fixes are in `doc/notes/`, and the review findings in `doc/design_review.rst`.

## Use

The project needs ngspice, xschem and Magic with the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, runs the buffer, unit and tuning decks, generates the networks, the tap string and the trim table, runs the error and noise model's blocks at tt for the centre curve, runs the whole filter trimmed at typical and writes `build/plots/response.png` |
| `make layout` | draws lowpass_high_q and its leaves in Magic and writes their GDS and the section's schematic under `build/layout/` |
| `make check` | runs the unit tests and `signoff run` on every configuration in `signoff/`, the configurations side by side, each to its log in `build/check/`, and prints each log and the time that each configuration took |
| `make placement` | walks the synthesis over the grid of section placements, units and buffer cells with the noise in its objective and writes the ranked table to `doc/notes/placement.txt`, outside CI |
| `make crossings` | runs the ac, unit and stability benches at the seven crossings of process, passives, temperature and supply, outside CI |
| `make sweep` | runs the error and noise model over the passives across several trim steps at tt, ss and ff, trims every point at 27 °C and 1.8 V, judges it at both ends of temperature and supply, confirms the worst point of each process on transistors and writes `doc/notes/step-sweep.txt`, outside CI |
| `make supply-terms` | runs the error and noise model at 1.62, 1.8 and 1.98 V at tt, ss and ff, 27 °C, and prints the supply term of the trimmed centre by cause (design note "Supply term of the trimmed centre"), outside CI |
| `make layout-plot` | writes the layout picture |
| `make mim-unit` | extracts one 21.82 µm cap_mim_m3_1 unit in Magic and writes its wiring capacitance between the plates beside the model value to `build/layout/mim_unit.txt` |
| `make plots` | runs the ac bench at the five corners with lowpass_high_q from its schematic and extracted, and the hd3 bench at its worst corner, and writes their pictures to `doc/plots/` |
| `python3 doc/datasheet.py --run TEXT` | types the datasheet's tables and model plots from the reports of `make check` and the runs of `make plots` |

A production test measures the centre frequency at code 16, 27 °C and 1.8 V, with the filter driven through the 1 kΩ differential source (500 Ω in each leg) and loaded by 2 pF on each output, as in use, and runs `python3 -m aarband.trim --model FC_MHZ`, which prints the code. The 1 kΩ source is part of the highpass section's network, so a reading taken through a lower source impedance reads high and can give a code with which the part misses the centre_frequency row.

## Views

| cell | schematic or layout | netlist | bench |
|---|---|---|---|
| fdbuf | `xschem/fdbuf.sch`, drawn in `layout/` | `build/xschem/fdbuf.spice` | `benches/blocks/fdbuf_open.sp`, `benches/blocks/fdbuf_loop.sp`, `benches/stability.py` |
| fdbuf_double (highpass) | `xschem/fdbuf_double.sch` | `build/xschem/fdbuf_double.spice` | `benches/blocks/fdbuf_double_open.sp`, `benches/blocks/fdbuf_double_loop.sp`, `benches/stability.py` |
| cmfb | `xschem/cmfb.sch`, drawn in `layout/` | `build/xschem/cmfb.spice` | `benches/stability.py`, `benches/ac.py` (output common mode) |
| bias | `xschem/bias.sch` | `build/xschem/bias.spice` | `benches/supply.sp` |
| rtune | `xschem/rtune.sch`, drawn in `layout/` | `build/xschem/rtune.spice` | `benches/blocks/rtune_unit.sp`, `benches/blocks/rtune_ac.sp`, `benches/unit.py` |
| tuneamp, tuneservo | `xschem/tuneamp.sch`, `xschem/tuneservo.sch` | `build/xschem/*.spice` | `benches/blocks/tuning_loop.sp`, `tuning_startup.sp`, `tuning_drift.sp`, `tuning_codes.sp`, `tuning_overdrive.sp`, `reference_loop.py`, `servo_mismatch.py` |
| tuning, tuning_bridge, tuning_servo | | `spice/tuning.spice` | `benches/stability.py`, `benches/function.py` |
| tuning_string | | `spice/tuning_string.spice` (generated by `aarband/tapstring.py`) | `benches/blocks/tuning_codes.sp` |
| hp_network, lpl_network, lph_network | | `spice/*_network.spice` (generated by `model/synthesis.py`) | `benches/stability.py` |
| highpass, lowpass_low_q | | `spice/highpass.spice`, `spice/lowpass_low_q.spice` | `benches/stability.py` |
| lowpass_high_q | `layout/lowpass_high_q.tcl` (Magic) | `spice/lowpass_high_q.spice`, extracted by signoff | `benches/stability.py --section lowpass_high_q` |
| aarband, aarband_core | | `spice/aarband.spice` | `benches/ac.py`, `noise.py`, `hd3.py`, `unit.py`, `stability.py`, `function.py`, `supply.sp`, `model_bench.py` |

The trim's table (`aarband/rest_ratios.py`) is generated by `make` from the tuning deck at every code, and its centre curve (`aarband/centre_curve.py`) from the error and noise model with its block runs at tt.

The error and noise model (`model/cascade.py`) reads the networks, the source and the load from the netlists, and takes every unit, capacitor and buffer from block decks (`benches/model_decks.py`) that the model bench (`benches/model_bench.py`, bench `model`) runs at the corner and at 27 °C and 1.8 V: the rtune unit's two-port against vtune and frequency, the tuning cell at every code, the MIM per area and edge, and each section's own buffer cell open and closed with that section as load, with its noise. The bench runs the whole filter at all 32 codes, each over 1.2 to 8 MHz scaled by its tap ratio against code 16, and prints `fc_err_max_pct`, the worst error of the model's centre frequency against the transistors. It writes `model.json`, `trim_table.csv`, `allocation.csv` and `noise_budget.csv` into its run folder under `build/signoff/aarband/spec/model/`. The filter runs lowpass_high_q extracted, so the model adds the wiring capacitance that the extraction gives that section's network nodes and says so. It then lies within 0.72 to 1.85% of the transistors over the corners (CI on commit 4027536), where it lay within 0.08 to 0.93% with the section's schematic, because the section's own buffer and units stay schematic blocks in the model (design note "Error and noise model").

## Ports

| signal | direction | description |
|---|---|---|
| inp, inn | input | differential input from the mixer, AC-coupled by the highpass capacitors |
| outp, outn | output | differential output at vcm, for up to 2 pF each |
| trim4 … trim0 | input | static trim code at vdd and vss levels; code 16 is the reading that the production test trims from |
| ibias | input | 10 µA bench current pushed into the pin |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
