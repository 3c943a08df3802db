# Tuning start-up from the supply ramp

## Failure

From the function testbench's supply ramp (VDD and the 10 µA bench current from zero to full in 10 µs) the bridge never reached its operating point at tt. The string middle swung between 0.04 V and 0.94 V, top between 0.03 V and 1.64 V, with a period of 6 to 8 µs up to the end of the run, and vtune crept above 1.65 V. The filter passed the interferer: gain_db was -7.0 dB and reject_db -1.1 dB at code 16.

## Cause

The loop that holds the string middle at vcm was unstable. Opened at the pfet gate by double injection, it crossed unity at 5 MHz with -62° of phase margin at tt. The pfet source added a gain of about 4 from its gate to the middle, which put the crossover near the right-half-plane zero of tuneamp's 5 pF Miller capacitor and 2.8 µA second stage (near 2 MHz). The vtune loop itself had 82° at 54 kHz. The swing then drove the bridge nodes beyond the input range of the pfet pairs, which only deepened each excursion.

A second, smaller problem showed at ss, 85 °C and 1.62 V, where vtune sits 0.13 V below VDD. The servo's output load (W/L = 1 at 2.8 µA) left the saturation region there, and the vtune loop gain fell to 29 dB.

## Fix

| part | change |
|---|---|
| bridge source | nfet follower (W = 20 µm, L = 0.5 µm) from VDD to top instead of the pfet, so the gain from the middle servo to the middle is about 0.5 and top is a low-impedance node. The middle servo's inputs are crossed (inp on vcm) because the follower does not invert. |
| tuneamp compensation | 1.25 pF Miller capacitor with a 60 kΩ res_high_po nulling resistor, well above 1/gm of the second stage (9 kΩ) |
| tuneamp currents | 2 µA bias diode, 2 µA tail, 4 µA second stage, all mirrors at W/L = 20 or 40 in weak inversion so that they saturate near 0.1 V |
| tuneamp input pair | W = 160 µm, L = 1 µm, body on the tail (160 µm² each as before). At ss, -40 °C and 1.62 V the amplifier holds its offset within 0.1 mV for inputs up to 0.55 V, and the bridge nodes sit at 0.38 V. |
| bias | ib_tune sinks 4 µA (foot W = 2 µm, L = 10 µm), 2 µA into each tuneamp diode |
| vtune filter | 2 pF instead of 5 pF beside the 6.5 pF of rtune gates |

With everything at 0 V the middle servo sees vcm above the middle and turns the follower on, and no second stable state was found from any corner's ramp.

## Results

Block testbenches at code 16, with 7 pF on vtune for the filter's gates: `benches/blocks/tuning_loop.sp` (vtune loop opened between tuning_servo and tuning_bridge) and `benches/blocks/tuning_startup.sp` (settled when vtune stays within 5 mV of its final value and the middle within 2 mV of vcm). The current is the tuning cell's VDD current, including the 4.1 µA of ib_tune. Before the change the cell drew 70.6 µA at tt, 10 µA of it ib_tune, so the bridge and the two amplifiers now take 61.3 µA against 60.6 µA and the bias block's share falls by 5.8 µA.

| corner | vtune | phase margin | crossover | settled | vtune peak | current |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 1.408 V | 81.8° | 160 kHz | 14.8 µs | 1.68 V | 65.4 µA |
| ss, 1.62 V, -40 °C | 1.314 V | 79.8° | 237 kHz | 14.8 µs | 1.61 V | 62.1 µA |
| ss, 1.62 V, 85 °C | 1.489 V | 84.3° | 95 kHz | 18.1 µs | 1.61 V | 59.0 µA |
| ff, 1.98 V, -40 °C | 1.342 V | 77.7° | 313 kHz | 12.7 µs | 1.64 V | 71.8 µA |
| ff, 1.98 V, 85 °C | 1.498 V | 82.3° | 132 kHz | 14.5 µs | 1.67 V | 68.2 µA |

The middle loop, opened at the follower gate in a copy of the bridge, crosses at 1.1 to 1.4 MHz with 92° to 97° of phase margin and at least 15.8 dB of gain margin at the same corners. At codes 0 and 31 the vtune loop keeps 73.6° to 86.7° wherever the bridge balances.

In the whole filter from the ramp at code 16 the tuning settles in 11.5 to 15.2 µs at the five corners. At tt the function testbench gives gain_db -1.44 dB and reject_db 17.3 dB (code 17), the stability testbench gives tuning_deg 86.0° at 162 kHz, and the trimmed response is unchanged (3.024 MHz, -1.39 dB).

Note that at ss, 85 °C and 1.62 V with typical passives the bridge balances only up to code 20 (vtune 1.57 V). From code 24 up vtune sits at VDD and the bridge error grows to several millivolts. That is the rtune range limit of `corner-tuning-range.md`, not the servo.
