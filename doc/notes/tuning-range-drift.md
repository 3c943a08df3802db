# Tuning range, drift and start-up

The tuning cell of this note is the one of the design note "Tuning reference" (2000/5 µm servo pair, stacked mirror, 16 pF Miller capacitor, four-unit replica, codes 4, 17 and 27 at the nominal corners). This note records the attempts made on its start-up, its range at ss, 85 °C and 1.62 V, the filter's drift after the one trim and the trim prediction. Only the reference slope of section "Reference slope" is kept. Every other change below missed a row that the committed design meets, and the reasons are given with each. All figures are schematic unless the filter is named, where lowpass_high_q is extracted.

`python3 benches/blocks/tuning_blocks.py DECK --tag NAME` runs one block deck of the tuning cell (`tuning_startup.sp`, `tuning_loop.sp`, `tuning_overdrive.sp` or `tuning_codes.sp`) at the five locked corners with the corner lines of `benches/corner.py`, at the codes given with `--code`, two ngspice at a time. `--servo` and `--rtune` take other netlists of those leaves, and `--ramp` and `--stop` set the start-up deck's supply ramp and stop time. Its runs are folders under `build/work-reference/blocks`.

## Start-up

`tuning_startup.sp` with the function testbench's 2 µs supply ramp and a 60 µs stop (run `base`). Settled is the time after which vtune stays within 5 mV of its final value and the string middle within 2 mV of vcm.

| corner | code 0 | code 4 | code 16 | code 27 | code 31 |
|---|---|---|---|---|---|
| tt | 30.2 µs | 31.0 µs | 31.3 µs | 43.3 µs | 50.5 µs |
| ss_cold | 32.5 µs | 32.4 µs | 30.2 µs | 34.2 µs | 35.8 µs |
| ss_hot | 35.7 µs | 35.7 µs | 39.0 µs | 54.9 µs (0.58 mV left) | 55.2 µs (1.42 mV left) |
| ff_cold | 28.7 µs | 25.5 µs | 28.0 µs | 31.6 µs | 31.0 µs |
| ff_hot | 23.4 µs | 26.7 µs | 49.3 µs (0.11 mV left) | 57.3 µs | 58.1 µs |

The function testbench starts its tones at 36 µs, so most cases settle inside its window only by a few microseconds, and the hot corners at high codes do not settle at all.

### Cause

The waveforms of the runs at tt, code 17 and ss_cold, code 27 show two phases. For the first 12 to 14 µs the servo's tail node climbs on the 4 µA of M2 into the gate capacitance of the 2000/5 µm pair (1.37 V is reached at about 12 µs at ss_cold). The climbing tail drives a current through the pair's gate capacitance into the string tap, whose source impedance is tens of kilohms, and holds the tap some 50 mV above its string position. The servo therefore sees a bridge error of -50 to -100 mV of the wrong sign, and once the pair conducts it drives vtune down to about 0.8 V before it turns. The second phase is the loop's own small-signal approach, whose time constant is 1/(2π·fc) with the crossovers of 5.6 to 56 kHz given in "Tuning reference". At ss_hot, code 27 (vtune 0.10 V below VDD) the output load M8 leaves saturation, the loop gain falls to 21 dB and the error decays with a time constant of about 20 µs.

### Attempts

| attempt | run | result | kept |
|---|---|---|---|
| a starved-pair detector (M4's mirror current sensed by a 2/20 nfet against 0.5 µA) switching 32 µA more into the tail | `b32` | the tail rises within 1 µs, but the step couples through the pair's gates into the tap and upper (-0.55 V of bridge error at 2 µs, bottom below ground at 5 µs); tt, code 27 settles in 48.8 µs against 43.3 µs | no |
| the same with 8 µA more | `b8` | tt, code 27 36.9 µs, ss_cold, code 27 32.4 µs, ss_hot, code 27 50.0 µs | no, too little |
| tail, output stage and output load doubled (M2 80/1, M8 160/1) | `x2` | 46.4° at ff_cold, code 4; at ss_hot the doubled mirror current leaves the pair no drain-source voltage at 1.62 V, and the loop reads 12.7 dB at code 4 and fails at code 27 | no |
| Miller capacitor 8.1 pF, nulling resistor 0.35 × 190 µm | `loop_c8` | 39.9° at ff_cold, code 4 | no |
| 10.4 pF, 0.35 × 150 µm | `loop_c10` | 49.5° at ff_cold, code 4 | no |
| 10.4 pF, 0.35 × 250 µm | `loop_c10r250` | 45.8° at ff_cold, code 0 | no |
| 16 pF, 0.35 × 150 µm | `loop_c16r150` | 68.4° at 85 kHz at ff_cold, code 0; 14.3 kHz at ss_hot, code 16 against 11.9 kHz | not tried for start-up |
| 12.8 pF, 0.35 × 200 µm | `loop_c12r200`, `st_c12` | 58.9° at 117 kHz at ff_cold, code 0 and 18.4 kHz at ss_hot, code 16, but start-up is not faster: ss_hot, code 27 51.5 µs, ff_hot, code 16 44.1 µs, tt, code 27 39.3 µs (with the 5 µm FET and the steeper reference below) | no |

The loop attempts above were run with the 5 µm FET and the steeper reference of the next section. A larger tail current is the direct means for both phases, but the pair has no drain-source voltage to spare at ss_hot, and a faster loop does not shorten the first phase, which is set by the tail's charge. The start-up stays open.

## Range and drift

`tuning_overdrive.sp` at every corner (runs `ov_46`, `ov_combo`, `ov_combo5`; the committed design's figures are those of "Tuning reference", section Trim range). The steeper reference has Rw of nine units (R12 to R20) and M16 of 460 µm, which makes Vx about 1.45 times as steep.

| rtune FET, reference | ss_hot, code 27: headroom, bridge error | ss_hot, code 31: headroom, bridge error | ff_cold, rest overdrive at code 4 | at code 0 |
|---|---|---|---|---|
| 4 µm, committed | 0.103 V, +0.072 mV | 0.032 V, +0.605 mV | 0.182 V | 0.157 V |
| 4.6 µm, committed | 0.195 V, -0.006 mV | 0.117 V, +0.049 mV | 0.156 V | 0.134 V |
| 4.6 µm, steeper | 0.146 V, +0.018 mV | 0.066 V, +0.246 mV | 0.163 V | 0.140 V |
| 5 µm, steeper | 0.199 V, -0.007 mV | 0.120 V, +0.047 mV | 0.148 V | 0.128 V |

Only the 5 µm FET with the steeper reference keeps code 31 at ss, 85 °C and 1.62 V 0.1 V below VDD with the bridge balanced. That design was carried through the flow: rtune, the layout's FET and tuneservo changed, `make netlists layout` refitted the highpass and lowpass_high_q networks (capacitor units of 22.36 to 22.37 µm and 23.36 µm changed), and the rest table and centre curve were copied and regenerated until `make netlists` reproduced them. The filter then read, with `signoff sim signoff/aarband.toml BENCH --corner C --samples 0`:

| bench, corner | result |
|---|---|
| ac, tt | code 15, centre +0.57%, untrimmed +2.72%, trim_prediction +0.03%, headroom 0.538 V, bridge -0.020 mV, common mode -2.6 mV |
| ac, ss_hot | code 25, centre +0.14% (-2.25% committed), trim_prediction -0.63%, headroom 0.234 V, bridge -0.037 to -0.017 mV, output common mode -9.4 mV and its drift from 27 °C -6.4 mV, both missed |
| unit, ss_cold | tuning_unit_hd3 -70.9 dBc |
| unit, ff_cold | code 3, tuning_unit_hd3 -57.7 dBc, missed against -60 |
| function, ss_hot | code 25, channel gain +0.49 dB, rejection 16.6 dB |

The steeper reference raises the replica's conductance at 27 °C by about 3.8% (266.3 against 256.4 µS at rest at code 16), so every part trims two codes lower, and the fast part reaches code 3, below the 4 to 27 that the plan asks. There the lower rest overdrive of the wider FET costs the unit's HD3 4.5 dB beyond its row. The centre at ss_hot shows what the steeper slope buys: the drift from 27 °C that left -2.25% there is nulled to +0.14%. The common-mode miss at ss_hot was not traced. The string would have to move its code-zero tap two units up to bring the codes back, and the FET's width would have to come down to about 4.6 µm to keep the unit's HD3 at ff_cold, where code 31 at ss_hot keeps only 0.066 V. The change was therefore withdrawn, and the other levers of the plan (a smaller share of res_high_po in the unit, a coarse static step) were not tried. ac at ff_cold, ss_cold and ff_hot, function at ss_cold, stability and model were not run with it.

## Reference slope

The reference now has Rw of eleven units (R12 to R22) and M16 of 378 µm, so M16 stays at one eleventh of the current density of M10 and Vx is 1.18 times as steep (2.354 mV against 1.996 mV at tt, 27 °C and code 16, from a copy of `tuning_overdrive.sp` that prints Vx). The string's code-zero tap moved from unit 294 to unit 295, so the nominal corners keep codes 4, 17 and 27. rtune keeps its 4 µm FET, so the section's layout and the networks are unchanged. `make netlists` rewrote the string, the rest table and the centre curve, and after they were copied it reproduced the string and the table at once and the curve on the second pass.

### Choice of the slope

With the 4 µm FET the ss part at 85 °C and 1.62 V already sits near the top of its range, so the slope was raised only as far as that part's headroom and bridge balance allow. The reference adds conductance at 27 °C as well as slope, and each code's conductance rises by part of a step (2.2 to 2.5%). `tuning_codes.sp` at tt gives that rise against the committed table, and `tuning_overdrive.sp` at ss_hot gives the headroom and bridge error near the ss part's code, both with the tap still at unit 294 (runs `codes_rw12`, `codes_rw11`, `codes_rw10`, `ovc_base`, `ovc_rw12`, `ovc_rw11`, `ovc_rw10`, with copies of `tuneservo`):

| Rw, M16 | slope | rise at codes 4, 16, 27 | ss_hot, code 25 | code 26 | code 27 | code 28 |
|---|---|---|---|---|---|---|
| 13 units, 320 µm (committed) | 1 | | | 0.124 V, +0.038 mV | 0.103 V, +0.072 mV | 0.083 V, +0.136 mV |
| 12 units, 347 µm | 1.08 | +0.73, +0.79, +0.90% | 0.134 V, +0.027 mV | 0.114 V, +0.052 mV | 0.094 V, +0.098 mV | 0.074 V, +0.182 mV |
| 11 units, 378 µm | 1.18 | +1.59, +1.73, +1.96% | 0.123 V, +0.039 mV | 0.103 V, +0.074 mV | 0.083 V, +0.139 mV | 0.064 V, +0.251 mV |
| 10 units, 416 µm | 1.30 | +2.64, +2.91, +3.28% | 0.109 V, +0.059 mV | 0.089 V, +0.113 mV | 0.070 V, +0.209 mV | 0.052 V, +0.355 mV |

With eleven units the rise is nearly one step, and with the tap one unit further each code conducts 0.47 to 0.65% less at 27 °C than the committed code of the same number. The ss part then keeps code 27 and reaches at 85 °C the vtune of the committed design (1.5175 V against 1.5167 V), because the lower start at 27 °C and the larger rise to 85 °C cancel. With ten units the rise exceeds a step, and a part that needs the committed code's conductance lands about 0.8% above it, where code 26 reads 0.089 V and +0.113 mV, beyond the bridge row. Eleven units is therefore the steepest whole count of Rw that keeps the bridge row at ss_hot with the 4 µm FET. A slope between 1.18 and 1.30 could be set by M16's width, and was not tried.

### Filter

`signoff sim signoff/aarband.toml BENCH --corner C --samples 0 -j 1` with lowpass_high_q extracted and every other cell from its schematic. The committed design was run the same way from an export of its commit (runs `build/signoff/rw11_*` and `build/base/build/signoff/base_*`, the committed ss_hot in `build/signoff/base_ac_ss_hot`).

| corner | code (committed) | centre | committed | trim_prediction | committed | vtune headroom | bridge error | output common mode |
|---|---|---|---|---|---|---|---|---|
| tt | 17 (16) | +0.69% | -0.87% | -0.02% | 0.00% | 0.469 to 0.480 V | -0.018 to -0.017 mV | -2.6 mV |
| ss_cold | 27 (27) | +0.26% | +1.18% | -0.13% | -0.08% | 0.323 to 0.409 V | -0.028 to -0.024 mV | -2.0 mV |
| ss_hot | 27 (27) | -1.42% | -1.50% | -0.98% | -1.03% | 0.102 to 0.296 V | -0.027 to +0.074 mV | -9.4 mV |
| ff_cold | 4 (4) | +1.27% | +2.28% | -0.24% | -0.27% | 0.665 to 0.753 V | -0.021 to -0.019 mV | -1.8 mV |
| ff_hot | 4 (4) | -0.41% | -0.27% | +0.48% | +0.53% | 0.480 to 0.671 V | -0.015 to -0.006 mV | -3.2 mV |

The headroom and the bridge error are those of the committed design within 4 mV and 2 µV, the common mode is the same to the printed digit, and every row that the committed design meets at these corners is met. The cold corners gain about 0.9 to 1.0% (ss_cold +1.18 to +0.26%, ff_cold +2.28 to +1.27%), and trim_prediction at ff_hot comes inside its ±0.5% (+0.53 to +0.48%). At the hot corners the nominal parts gain little or lose a little (ss_hot -1.50 to -1.42%, ff_hot -0.27 to -0.41%), because their codes conduct about half a percent less at 27 °C, which takes back most of the larger rise to 85 °C. That is a matter of where each reading falls in its step, which the mismatch samples spread. The tt part moves from -0.87 to +0.69% for the same reason.

The tuning drift testbench (`python3 benches/blocks/tuning_drift.py --corners tt,ss_high,ff_low --codes 16`, runs `drift/rw11` and, with the committed netlists, `drift/base11`) gives the tilt of the tuned conductance at code 16 and 1.8 V that the slope adds:

| process, passives | -40 °C | 85 °C | committed, -40 °C | committed, 85 °C | supply drift | committed |
|---|---|---|---|---|---|---|
| tt, typical | -0.35% | +0.31% | +0.10% | -0.22% | -0.10 to +0.12% | -0.09 to +0.10% |
| ss, high | -0.42% | +0.31% | +0.03% | -0.21% | -0.08 to +0.11% | -0.07 to +0.10% |
| ff, low | -0.25% | +0.27% | +0.20% | -0.27% | -0.14 to +0.13% | -0.13 to +0.12% |

The slope moves the conductance by about -0.45% at -40 °C and +0.5% at 85 °C, against the +1.2 to +1.8% and -0.8 to -1.5% of the centre's drift, so it removes about a third of that drift rather than half.

The 30 mismatch samples at ff_cold (`signoff sim signoff/aarband.toml ac --corner ff_cold -j 2`, run `build/signoff/rw11_mm_ff_cold`) now lie within +0.26 to +2.53% of centre (mean +1.37%, σ 0.49%) at codes 3 to 5, with bridge errors of -0.20 to +0.23 mV at code 16 and at the code in use, so centre_frequency_mismatch is met at that corner. Their output common mode spans -5.11 to +1.93 mV (2 of 90 section values beyond -5 mV) and its drift +0.42 to +0.74 mV, which belong to the CMFB. The committed design was not rerun with samples here.

| bench, corner | result | committed |
|---|---|---|
| unit, ff_cold | code 4, tuning_unit_hd3 -66.99 dBc | -67.77 dBc |
| unit, ss_cold | code 27, tuning_unit_hd3 -62.34 dBc | -62.16 dBc |
| stability, ff_cold | code 4, tuning loop 57.1 to 66.3°, middle loop 80.0 to 81.5°, lowpass_high_q 53.4° and its common-mode loop 51.9°, every phase-margin row met | tuning loop 57.3 to 66.6°, middle loop 79.7 to 81.2° (design note "Tuning reference", section Trim range) |
| function, ss_hot | code 27, channel gain +0.42 dB, rejection 18.39 dB | +0.49 dB, 18.31 dB in the design note "Tuning reference", from an earlier state of the filter and not rerun |

The noise, hd3, supply and model benches, stability at the other corners, function at the other corners and the crossings were not run with this change.

### Common mode at ss_hot

The ac bench at ss_hot reads an output common mode of -9.37 mV (highpass), -9.14 mV (lowpass_low_q) and -8.65 mV (lowpass_high_q) against vcm, and a drift from 27 °C of -6.40 to -5.73 mV, with the committed reference and with this one alike, to the last printed digit. The -9.4 mV that was seen with the 1.45 times steeper reference and the 5 µm FET is therefore the committed design's own figure at that corner, not an effect of the reference. Operating points of the filter at ss, high passives, 1.62 V and code 27, at 85 °C and at 27 °C, with both netlists, show where it comes from. vcm reads 0.294545 V with either reference at both temperatures, so the bridge takes no current from vcm (the middle servo's input is a gate), and the signal units carry no DC current while the sections sit at one common mode, so the sections' common mode does not depend on vtune. The shift is the CMFB's. In the highpass's CMFB the tail of the sense pair sits at 1.229 V at 27 °C and 1.116 V at 85 °C, because the pair's gate-source voltage falls with temperature, while cmc stays at 1.036 to 1.039 V, where the buffer needs it. The sense device M3 then keeps 77 mV of drain-source voltage against a saturation voltage of 74 mV (193 against 63 mV at 27 °C), and its partner M4 on the mirror diode keeps 327 mV. With M3 at the edge of saturation and the pair's drains 250 mV apart, the loop settles 9.4 mV low, against 3.0 mV low at 27 °C. The fix belongs to the CMFB (more drain-source voltage for the sense pair at 85 °C and 1.62 V) and was not made here.

## Trim prediction

The rest table is not the cause of the misses. `tuning_codes.sp` run at every corner (run `codes`) gives the units' conductance at rest against code 16 within these margins of the table at tt:

| corner | code 0 | code 4 | code 16 | code 27 | code 31 |
|---|---|---|---|---|---|
| ss_cold | -0.80% | -0.49% | 0 | +0.04% | -0.04% |
| ss_hot | -0.19% | -0.17% | 0 | -0.04% | -2.26% |
| ff_cold | +0.10% | +0.11% | 0 | -0.25% | -0.38% |
| ff_hot | +0.35% | +0.18% | 0 | +0.20% | -0.02% |

At the codes in use (ss_hot 27, ff_cold 4) the table is right within 0.11%, and at ff_cold its error has the opposite sign to the -0.61% miss. The model bench at ss_hot (`signoff sim signoff/aarband.toml model --corner ss_hot --samples 0`, committed design) shows the cause. Against the trim's prediction from code 16, the transistors' centre reads +1.14% at code 0, +0.54% at code 8, -0.59% at code 24, -1.02% at code 27 and -3.34% at code 31, and the model reads +0.36%, +0.17%, -0.25%, -0.56% and -2.75%. The centre's slope against the units' conductance is about 0.035 lower at ss_hot than the centre curve's 0.92 at tt, because the buffers are slower there, and the part of the centre that does not scale with the conductance is larger. The fast cold corner has the opposite slope change. The trim's curve is taken at tt and 27 °C and cannot know the corner's temperature, so the row measures how far the buffers' share changes with temperature and process. model_agreement read 1.74% at ss_hot on this run, with code 0 the worst.

The miss therefore belongs to the buffers' bandwidth (design note "Supply term of the trimmed centre" traces the same term against supply), or to a reference whose added conductance grows with the code at 85 °C. The steeper reference did not move it (-0.63% against -0.62%, table above). The row stays open.
