# Bench run time

CI runs `make check`, and most of its time goes to the filter's configuration. There every command bench runs at the five locked corners, the mismatch row runs the ac bench for 30 samples at each of them, and the planted faults rerun the model bench (two faults) and the stability bench at every corner. That is about 155 runs of the ac bench, 15 of the model bench and 10 of the stability bench, and the function bench is the longest single run. With the mismatch row at every corner CI took about 25 minutes on 8 idle cores, against the plan's 30.

## Changes

The benches were made shorter without dropping a row, a corner or a sample:

| bench | before | after |
|---|---|---|
| ac, and the trim reading of every trimmed bench | 0.1 to 100 MHz at 200 points a decade, figures by linear interpolation | 0.5 to 12 MHz at 40 points a decade, figures from a cubic spline through the points |
| ac | code 16 and the trimmed code in two ngspice runs | both codes in one run (`alterparam` and `reset`), because loading the filter takes longer than its sweep |
| function | 10 µs supply ramp, tones from 40 µs, stop at 60 µs | 2 µs ramp, tones from 36 µs, stop at 46 µs |
| model | every code from 0.7 to 12 MHz at 60 points a decade | 1.2 to 8 MHz at code 16, scaled for every other code by its tap ratio, at 30 points a decade |

The band of the ac bench holds both -3 dB edges over the whole untrimmed spread and the 1 and 5 MHz attenuation points. The model's band holds the edges of code 16 at every corner with room for the planted faults' shift (their edges reached 1.81 and 6.03 MHz). A reading outside a band fails, because `measure.passband` needs both edges and `measure.bandpass` both attenuation points.

In the function bench vtune overshoots to the rail at power-up and settles with a time constant of about 4.5 µs at ss_hot. The tones start 34 µs after the ramp and are measured over the last 4 µs.

## Results

Each bench was run alone with `signoff sim signoff/aarband.toml BENCH --corner tt --samples 0`, before on a copy of commit d23f878 and after on this change, with the same build and lowpass_high_q extracted. The time is that of the bench's own command, from its start to its log, and leaves out the 19 to 22 s that `signoff sim` spends before it. The machine was shared with other runs (load 11 to 19 on 8 cores), so a bench that did not change moved by up to 20% between the two runs (stability 140 and 160 s, supply 30 and 38 s).

| bench | before (s) | after (s) | figures at tt, before and after |
|---|---|---|---|
| ac | 28.3 | 21.5 | fc 3.0072 and 3.0073 MHz (fc_err_pct 0.2416 and 0.2436), untrimmed -3.9177 and -3.9154%, trim_prediction -0.0029 and -0.0033%, bw 1.1717 and 1.1720 MHz, gain 0.7253 and 0.7279 dB, attenuation 21.844 and 21.846 dB at 1 MHz, 15.742 and 15.745 dB at 5 MHz; code 18, vtune, bridge and common-mode figures equal |
| noise | 13.8 | 13.1 | 71.94 nV/√Hz in both |
| hd3 | 178 | 157 | -62.262 and -62.268 dBc at 398 mVpp |
| stability | 140 | 160 | every figure equal |
| unit | 12.7 | 11.6 | every figure equal |
| supply | 30 | 38 | 1.9602 mA in both |
| function | 322 | 224 | gain 0.69575 and 0.69582 dB, rejection 15.714 dB in both |
| model | 149 | 141 | fc_err_max_pct 0.6899 and 0.6890, fc_err_code16_pct 0.4667 and 0.4668 |

The function bench was also run at ss_hot, where vtune settles slowest after power-up: it took 302 s before and 199 s after, with gain 0.53892 and 0.53827 dB and rejection 17.329 and 17.311 dB (0.3% of the rejection's margin to 12 dB). The ac bench was run once more at ff_cold with two mismatch samples (`--samples 2`), before and after, to show that a sample keeps its draw when both codes share one run. The samples' vtune, bridge and common-mode figures are equal, and their centre errors read 0.1653 and 3.9975% before and 0.1663 and 4.0001% after. At tt the largest change against a margin is the centre gain, 0.0026 dB of its 0.27 dB margin to the 1 dB limit (1%), and the centre moved by 0.002% of its 2.76% margin.

The model bench hardly gained, because its time goes to the 32 operating points that follow each `reset`, not to the sweeps. Each of them starts with a failed direct Newton solution and converges by gmin stepping. With `.option noopiter` the same deck took 90 s against 103 s under the same load, and the centre frequencies agreed within 2e-7%, but that option was not adopted.

## CI time

Counting each run of a bench in CI at its tt time above, and an unchanged bench at its before time in both columns, the benches sum to about 10800 s before and 9030 s after, 16% less. The bench sum sets most of CI, so about 25 minutes on 8 idle cores becomes about 21. This is an estimate: no CI run was made with this change.

## Failure: the model's allocation outside its band

The first CI with the shorter model bench (on commit b9a97d6) missed the planted fault `model_gates_to_vdd`: at ff_cold and ff_hot the model bench stopped with "a -3 dB edge lies outside the sweep" and gave no figure, so signoff could not count the fault as caught, though it read 14 to 16% of model error at the other three corners. The faulted part reads 4.35 MHz at code 16 and trims to code 0, whose transistor run spans 0.84 to 5.29 MHz. The error allocation took that run's grid for the model's centres at code 16 with the corner's passives, whose upper edge lies above it. The allocation now takes its own grid, the ac bench's 0.5 to 12 MHz at 40 points a decade, which the model evaluates without a transistor run. With the fault applied to a copy, `signoff sim signoff/aarband.toml model --corner ff_cold --samples 0 -j 1` then read model_agreement 11.7% at code 0, missed as the fault intends. The nominal parts' allocation moves only by the resampling of its grid.

## CI time with the mismatch run at every corner

The CI of commit b9a97d6 took about 34 minutes on 8 otherwise idle cores, against 30: `make netlists` and the layout about 4 minutes, the filter's configuration 27 min 02 s (spec 1037 s, planted faults 585 s) and the section's 3 min 36 s, one after the other. The spec stage's benches sum to 7413 s of ngspice (ac 3821 s over 155 runs, function 989, model 856, hd3 824, stability 786), 927 s on 8 cores; the model runs came last and were its tail. In the fault stage the three faults ran side by side, two runs each at a time, so about six cores were busy: the two model faults took three waves of the model bench each (about 480 s), and the compensation fault first rebuilt with `make netlists layout`, whose generated files the filter does not read (about 160 s), then three waves of the stability bench (about 560 s in all).

Three changes, none of which drops a row, a corner or a sample:

| change | what it saves |
|---|---|
| the model bench runs its corner and 27 °C block sets and the trim reading two at a time, and the 32 codes in two decks of 16 side by side | the model bench at tt took 92 s under `signoff sim` on an idle machine (about 70 s of its own) against 165 s in CI; every figure the same to the printed digit, the allocation within 0.03% (its own grid) |
| the compensation fault builds with `make leaves layout`: the leaves' netlists and the layout, which are what the filter reads | about 150 s of the fault stage (3 s against about 160 s) |
| `make check` runs the two configurations side by side, each to its log, and prints them in turn | the section's 3.6 minutes run on the cores that the fault stage leaves idle |

The CI of commit ba2c961, on the same idle machine, took 28 min 52 s from `.ci/run`'s start to its end: the filter's configuration 26 min 27 s (spec 1103 s, faults 482 s) and the section's 6 min 37 s beside it. The spec stage took 66 s longer than before, since the section's runs shared its cores, and the fault stage 103 s less. Every figure of the filter's rows was the same as in the CI of commit b9a97d6. The margin to 30 minutes is about a minute, so a bench added to CI must pay for itself.
