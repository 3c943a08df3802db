# Aarband

Aarband is a trimmable sixth-order bandpass filter for the low-IF path of a Bluetooth receiver on SKY130. It selects the 1 MHz channel at 3 MHz behind the image-reject mixer, is driven through 1 kΩ differential and drives 2 pF from each output. Three unity-gain Sallen-Key sections are cascaded, each around one fully differential class-AB buffer. Every signal-path resistor is a unit cell `rtune`, a res_high_po in parallel with a triode nfet_01v8 whose gate is vtune. A servo sets vtune so that a replica unit has exactly the conductance ratio that a 32-tap res_high_po string selects, so every branch conductance is the resistor's conductance times a ratio of resistor geometry. One AC measurement at code 16 then sets the 5-bit trim code at any process corner, supply and temperature.

```
            1 kΩ diff                                                           2 pF each
 inp,inn ──────────▶ highpass ──────▶ lowpass_low_q ──────▶ lowpass_high_q ──────▶ outp,outn
                     3.3 MHz, Q 2.0   2.0 MHz, Q 0.5        3.1 MHz, Q 2.0
                         │                 │                     │
 trim[4:0] ─▶ tuning ──── vtune ───────────┴─────────────────────┘
 ibias ─────▶ bias ────── vcm = 0.18·VDD, one 10 µA current for each amplifier
```

![Trimmed response at typical](doc/plots/response.png)

The plot is the trimmed response at tt from the schematic, written by `make` (the ac bench at code 17).

## Results

The figures below come from the schematic (transistor netlists of the leaf cells with the SPICE above them, hand-written except the generated networks and tap string), from the run `signoff run signoff/aarband.toml` on this commit: tt is 1.8 V and 27 °C, and the worst value is taken over the five locked corners (ss at 1.62 V with high passives and ff at 1.98 V with low passives, each at -40 and 85 °C). Nothing is drawn or extracted yet.

| row | limit | unit | tt | worst of the five corners | status |
|---|---|---|---|---|---|
| centre_frequency | -3 to 3 | % | 0.94 | -19.0 (ss_hot) | missed at ss_hot |
| untrimmed_centre_frequency | none | % | -1.0 | -23.3 to +32.3 over the corners | printed |
| centre_frequency_mismatch | -3 to 3 | % | -0.86 to 0.96 over 30 samples | | met |
| bandwidth | 0.8 to 1.3 | MHz | 1.04 | 0.85 (ss_hot) | met |
| centre_gain | -2 to 1 | dB | 0.30 | 0.70 (ff_cold) | met |
| attenuation_1mhz | ≥ 12 | dB | 21.9 | 18.0 (ss_hot) | met |
| attenuation_5mhz | ≥ 12 | dB | 18.8 | 18.8 (tt) | met |
| attenuation_1mhz_stretch | ≥ 18 | dB | 21.9 | 18.0 (ss_hot) | stretch, missed at ss_hot |
| attenuation_5mhz_stretch | ≥ 18 | dB | 18.8 | 18.8 (tt) | stretch, met |
| input_noise | ≤ 100 | nV/√Hz | 111 | 180 (ss_hot) | missed at tt, ss_hot, ff_hot |
| input_noise_stretch | ≤ 70 | nV/√Hz | 111 | 180 (ss_hot) | stretch, missed |
| hd3 | ≤ -50 | dBc | -54.2 | -42.6 (ff_cold) | missed at ss_cold, ff_cold |
| phase_margin_highpass | ≥ 45 | ° | 99.5 | 96.4 (ff_cold) | met |
| phase_margin_lowpass_low_q | ≥ 45 | ° | 91.7 | 85.4 (ss_cold) | met |
| phase_margin_lowpass_high_q | ≥ 45 | ° | 69.3 | 64.0 (ss_cold) | met |
| phase_margin_tuning_loop | ≥ 45 | ° | 87.2 | 85.3 (ff_cold) | met |
| phase_margin_highpass_cm | ≥ 45 | ° | 76.3 | 72.0 (ff_cold) | met |
| phase_margin_lowpass_low_q_cm | ≥ 45 | ° | 74.3 | 68.2 (ff_cold) | met |
| phase_margin_lowpass_high_q_cm | ≥ 45 | ° | 61.5 | 54.6 (ff_cold) | met |
| supply_current | ≤ 2.4 | mA | 1.55 | tt only | met |
| channel_gain | -2 to 1 | dB | 0.23 | tt only | met |
| channel_rejection | ≥ 12 | dB | 18.8 | 18.8 (tt) | met |
| model_agreement | ≤ 2 | % | | | model not built |
| centre_frequency_room_trim (project) | -3 to 3 | % | 0.94 | -19.0 (ss_hot) | missed at ss_cold, ss_hot, ff_hot |
| tuning_overdrive (project) | ≥ 0.15 | V | 0.45 | 0.13 (ff_cold) | missed at ff_cold |
| trim_prediction (project) | -0.5 to 0.5 | % | -0.01 | -19.0 (ss_hot) | missed at ss_hot, ff_cold |
| phase_margin_bridge_middle (project) | ≥ 45 | ° | 94.4 | 90.1 (ff_hot) | met |

The rows marked project are the project's own: the centre with the code found at 27 °C, the tuning FET's overdrive over the swing, the trim's prediction of the step, and the second servo of the tuning bridge. The synthesis model puts 0.199 mm² of cap_mim_m3_1 in the three networks.

Rows that are not met yet, and the parts of the specification that are not built yet, are listed in `signoff/pending` with their reasons. Design failures and their fixes are in `doc/notes/`, and the review findings in `doc/design_review.rst`.

## Use

The project needs ngspice, xschem with the SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, generates the networks, the tap string and the trim curve, runs the whole filter trimmed at typical and writes `build/plots/response.png` |
| `make check` | runs the unit tests and `signoff run` on every configuration in `signoff/` |

A production test measures the centre frequency at code 16 and runs `python3 -m aarband.trim --model FC_MHZ`, which prints the code.

## Views

| cell | schematic | netlist | bench |
|---|---|---|---|
| fdbuf | `xschem/fdbuf.sch` | `build/xschem/fdbuf.spice` | `benches/blocks/fdbuf_loop.sp`, `benches/stability.sp` |
| cmfb | `xschem/cmfb.sch` | `build/xschem/cmfb.spice` | `benches/blocks/fdbuf_loop.sp`, `benches/stability.sp` |
| bias | `xschem/bias.sch` | `build/xschem/bias.spice` | `benches/supply.sp` |
| rtune | `xschem/rtune.sch` | `build/xschem/rtune.spice` | `benches/ac.py` (vov_min_v) |
| tuneamp | `xschem/tuneamp.sch` | `build/xschem/tuneamp.spice` | `benches/blocks/tuning_loop.sp`, `benches/blocks/tuning_startup.sp` |
| tuning, tuning_bridge, tuning_servo | | `spice/tuning.spice` | `benches/stability.sp`, `benches/function.py` |
| tuning_string | | `spice/tuning_string.spice` (generated by `aarband/tapstring.py`) | `benches/ac.py` |
| hp_network, lpl_network, lph_network | | `spice/*_network.spice` (generated by `model/synthesis.py`) | `benches/stability.sp` |
| highpass, lowpass_low_q, lowpass_high_q | | `spice/highpass.spice`, `spice/lowpass_low_q.spice`, `spice/lowpass_high_q.spice` | `benches/ac.py` |
| aarband | | `spice/aarband.spice` | `benches/ac.py`, `noise.py`, `hd3.py`, `function.py`, `supply.sp` |

## Ports

| signal | direction | description |
|---|---|---|
| inp, inn | input | differential input from the mixer, AC-coupled by the highpass capacitors |
| outp, outn | output | differential output at vcm, for up to 2 pF each |
| trim4 … trim0 | input | static trim code at vdd and vss levels; code 16 is the reading that the production test trims from |
| ibias | input | 10 µA bench current pushed into the pin |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
