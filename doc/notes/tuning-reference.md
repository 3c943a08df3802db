# Tuning loop with the bootstrapped unit and the bridge reference

## Loop compensation

The vtune servo is a two-stage Miller amplifier (`tuneamp`) whose output drives vtune, the replica's feed and the 46 bootstrapped units of the filter. With the bootstrapped cell the loop holds two extra lags. The replica's gate follows vtune through its own 0.78 MΩ feed and two 0.21 pF halves, a pole near 470 kHz inside the loop. The 46 units load vtune with about 19 pF of coupling behind 17 kΩ of feeds in parallel, which lowers the servo's output pole. Both are fixed by the cell, so the loop crossover was moved down instead.

| part | before | now | reason |
|---|---|---|---|
| tuneamp Miller capacitor C1 | cap_mim_m3_1 25 × 25 µm (1.25 pF) | 35 × 35 µm (2.45 pF) | crossover below about 200 kHz at ff, -40 °C, code 2, where the loop gain is highest |
| nulling resistor R1 | 60 kΩ | unchanged | the zero moves to about 1.3 MHz and still adds phase at the crossover |
| vtune filter XCF | 2 pF | unchanged | a larger XCF lowers the output pole further (with the old Miller capacitor, 7 pF and 20 pF of XCF cost 4° and 12° at ff, -40 °C, code 2) |

Both amplifiers of the cell share the leaf, so the middle servo's crossover also falls (to 0.52 to 0.81 MHz), with more phase margin than before.

## Testbenches

`benches/blocks/tuning_loop.sp` opens the vtune loop between tuning_servo and tuning_bridge by double injection, as the stability testbench does. `benches/blocks/tuning_startup.sp` ramps VDD and the bench current from zero in 10 µs and runs to 60 µs. In both, vtune carries 46 instances of the `rtune` cell with their terminals on a copy of vcm, and 200 fF of wire, which is the filter's load on vtune. The start-up figure is the time after which vtune stays within 5 mV of its final value and the string middle within 2 mV of vcm.

`benches/blocks/tuning_drift.sp` holds the whole `tuning` cell with the bias cell and sweeps code (2, 16, 29), supply (1.62, 1.8, 1.98 V) and temperature (-40, 0, 27, 60, 85 °C) in one run. It prints the small-signal conductance of a copy of the unit whose terminals sit 1 mV apart about vcm (as the filter's units sit at rest) and the chord conductance of a second copy held at the replica's own terminal voltages, both on the servo's vtune. It also prints the bridge span, the bridge error, the middle error, the headroom of vtune below VDD and the bridge sensitivity S, which is the change of the replica arm's tap voltage for 1% of replica conductance at fixed span, from the operating point. `python3 benches/blocks/tuning_drift.py` runs it at tt, at ss with high passives and at ff with low passives, and prints each conductance against its own value at 27 °C and 1.8 V.

## Results

Loop margins, whole filter, schematic, `signoff sim signoff/aarband.toml stability --samples 0` at each corner (runs `build/work-tuning/stab1_*`). The code in use is the one that the testbench finds at 27 °C and 1.8 V.

| corner | code in use | phase margin at code 16 | crossover at code 16 | phase margin at the code in use | crossover at the code in use | middle loop | bridge error in use (mV) |
|---|---|---|---|---|---|---|---|
| tt | 15 | 64.1° | 94 kHz | 63.6° | 96 kHz | 104.5° | 0.052 |
| ss_cold | 27 | 58.6° | 127 kHz | 62.9° | 100 kHz | 110.4° | 0.061 |
| ss_hot | 29 | 67.1° | 63 kHz | 74.4° | 42 kHz | 105.8° | 0.079 |
| ff_cold | 3 | 58.2° | 163 kHz | 54.5° | 198 kHz | 104.0° | 0.044 |
| ff_hot | 3 | 69.1° | 77 kHz | 63.2° | 106 kHz | 99.8° | 0.039 |

The same runs give the bridge error at code 31 as 0.102 mV at ss_hot, and vtune at the code in use at most 1.495 V there (125 mV below VDD).

Block testbench, schematic, the loop opened at vtune with the filter's 46 units (run `build/work-tuning/final`) and the start-up from the supply ramp (run `build/work-tuning/st_final`):

| corner | code | phase margin | crossover | code 16 phase margin | settled | vtune peak | cell current |
|---|---|---|---|---|---|---|---|
| tt | 16 | 66.3° | 97 kHz | 66.3° | 22.0 µs | 1.60 V | 65.4 µA |
| ss, high, -40 °C, 1.62 V | 27 | 64.1° | 104 kHz | 59.0° | 24.9 µs | 1.60 V | 59.0 µA |
| ss, high, 85 °C, 1.62 V | 29 | 76.5° | 42 kHz | 69.4° | 34.3 µs | 1.62 V | 56.4 µA |
| ff, low, -40 °C, 1.98 V | 2 | 55.0° | 210 kHz | 59.9° | 17.0 µs | 1.50 V | 75.9 µA |
| ff, low, 85 °C, 1.98 V | 2 | 64.6° | 111 kHz | 71.1° | 18.9 µs | 1.50 V | 72.2 µA |

The function testbench passes from the supply ramp at tt (code 16, gain_db -0.57 dB, reject_db 18.0 dB) and at ss_hot (code 28, -0.65 dB, 19.3 dB), runs `build/work-tuning/func1_*`.

Drift with the resistor-ratio reference, schematic, `python3 benches/blocks/tuning_drift.py --tag baseline`. The conductance is that of the unit at rest, against 27 °C and 1.8 V at the same code. Supply drift is taken at each temperature against 1.8 V.

| process, passives | code | -40 to 85 °C at 1.8 V | 1.62 to 1.98 V | S at 27 °C, 1.8 V |
|---|---|---|---|---|
| tt, typical | 2 | +1.71% to -2.53% | -0.57% to +0.52% | 0.513 mV/% |
| tt, typical | 16 | +2.33% to -2.75% | -0.03% to +0.04% | 0.489 mV/% |
| tt, typical | 29 | +2.67% to -2.98% | -0.25% to +0.12% | 0.451 mV/% |
| ss, high | 2 | +1.50% to -2.51% | -0.80% to +0.73% | 0.513 mV/% |
| ss, high | 16 | +2.24% to -2.69% | -0.07% to +0.08% | 0.489 mV/% |
| ss, high | 29 | +2.60% to -2.94% | -0.12% to +0.10% | 0.451 mV/% |
| ff, low | 2 | +1.92% to -2.57% | -0.34% to +0.31% | 0.513 mV/% |
| ff, low | 16 | +2.45% to -2.83% | -0.07% to +0.07% | 0.489 mV/% |

S depends on the code and not on the process, because it is set by the tap position and the arms, and it follows VDD (0.440 to 0.538 mV/% at code 16 from 1.62 to 1.98 V) because the span is 2 × (vcm - bottom). The unit at rest and the replica's chord differ by up to 5% at code 2, where the FET carries the least, and that difference moves with the replica's voltage, which is why code 2 drifts with supply while code 16 does not.

## Temperature reference

The bridge's reference must carry about +514 ppm/K of conductance, that is an offset at the servo input that rises by about 0.0514% × S per kelvin (25 µV/K at S = 0.49 mV/%) and is proportional to absolute temperature, plus a span that does not follow VDD. Neither is in place yet.

The kit's pfet_01v8 does not give a proportional offset from an area ratio. Two diode-connected pfets, 5 and 6 fingers of 32/1 µm, each at 1 µA (the tuneamp input pair's current), differ by 8.71, 9.77 and 10.03 mV at -40, 27 and 85 °C, where a proportional offset would scale as 0.777 : 1 : 1.193. At L = 4 µm the same cells give 8.34, 10.48 and 11.63 mV, and at 0.1 µA the offset is flatter still. The nfets do follow absolute temperature under the same conditions:

| device | fingers | current | -40 °C | 27 °C | 85 °C | ratio to 27 °C |
|---|---|---|---|---|---|---|
| pfet_01v8 | 32/1 µm, 5 and 6 | 1 µA | 8.71 mV | 9.77 mV | 10.03 mV | 0.892, 1.027 |
| pfet_01v8 | 32/4 µm, 5 and 6 | 1 µA | 8.34 mV | 10.48 mV | 11.63 mV | 0.796, 1.110 |
| nfet_01v8 | 32/1 µm, 5 and 6 | 1 µA | 5.69 mV | 7.15 mV | 8.47 mV | 0.796, 1.184 |
| nfet_01v8_lvt | 32/1 µm, 5 and 6 | 0.1 µA | 4.86 mV | 6.19 mV | 7.37 mV | 0.785, 1.190 |
| nfet_03v3_nvt | 20/0.9 µm, 5 and 6 | 0.5 µA | 4.47 mV | 5.63 mV | 6.66 mV | 0.794, 1.183 |

The bridge nodes sit near vcm + 0.06 V (0.35 V at 1.62 V), which leaves no room for an nfet_01v8 or lvt pair and its tail at -40 °C. The native nfet_03v3_nvt sits at -0.1 to -0.3 V of gate-source voltage, so its tail stays near 0.5 V and a native input pair fits the bridge's common mode.

A span that does not follow VDD needs a current, for example a sink at the foot mirrored from the tuning bias, in place of the five-unit foot resistor. tuning_bridge then needs the tuning bias as a port, and every testbench that instantiates tuning_bridge must pass it. The sink sits at vcm - V/2, so the span must come down to about 0.28 V (40 µA through the bridge) to keep 0.13 V across the sink at 1.62 V.

A proportional offset of the needed slope also raises the tuned conductance at 27 °C by 15 to 18% at every code, and the string's code-zero tap must move to keep the trim range.

## Failures

| failure | cause | fix |
|---|---|---|
| Phase margin of the vtune loop 38° at ff, -40 °C, code 2 in the block testbench with the 46 units (48° in the whole filter at tt) | the replica's gate pole near 470 kHz and the units' series RC on vtune lie near the old 320 kHz crossover | Miller capacitor 2.45 pF, crossover 210 kHz there |
| The block testbenches reported margins with 7 pF on vtune | the load was a plain capacitor from before bootstrapping, when one gate was about 40 fF at rest | 46 `rtune` instances on vtune in both testbenches |
| Start-up at ss, 85 °C, 1.62 V settles in 34 µs, against 18 µs at tt | vtune slews on the output stage's 4 µA into the units' 19 pF, overshoots to VDD, and recovers through the loop at its lowest crossover (42 kHz) | within the function testbench's 40 µs; a larger Miller capacitor (3.4 pF) gives 63° at ff, -40 °C but 37 µs here |
| A pfet input pair with a 1.22 area ratio gave a 10.6 mV offset that rose by only 15% from -40 to 85 °C, and the trimmed conductance still fell 3.1% at 85 °C (work copy, tt, code 16) | the kit's pfet_01v8 subthreshold slope falls with temperature, so its offset at fixed current ratio is nearly constant | open: a native nfet input pair, whose offset follows absolute temperature within about 2% |
