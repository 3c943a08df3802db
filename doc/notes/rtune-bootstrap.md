# Gate bootstrapping of the rtune unit

## Design

The rtune unit is a res_high_po of 1.41/56.6 µm (Ru) in parallel with a triode nfet_01v8 of 4/2 µm whose body is vss. The FET gate is not tied to vtune. It is coupled to both unit terminals through two equal cap_mim_m3_1 squares and fed from vtune through a long res_high_po, so at DC the gate sits exactly at vtune and at 3 MHz it follows the mean of the two terminals. The gate-source drive then stays close to its rest value over the signal swing, and what is left is the body effect and the lag of the follower. The ports are unchanged (a b vtune vss), so the networks and the tuning replica use the same cell.

| device | size | value | reason |
|---|---|---|---|
| R1 (Ru) | res_high_po 1.41 × 56.6 µm | 13.3 kΩ at tt | unchanged |
| M1 | nfet_01v8 W = 4 µm, L = 2 µm | | range at ss, 85 °C, 1.62 V and high passives: vtune 1.49 V at code 29 |
| C1, C2 | cap_mim_m3_1 10 × 10 µm each | 0.21 pF each | equal halves put the gate on the terminals' mean, and 0.42 pF in all outweighs the gate node's 20 fF to substrate |
| R2 (feed) | res_high_po 0.35 × 800 µm | about 0.78 MΩ | 0.34 µs with the two halves, under the 0.6 µs ceiling, and the gate follows to 0.92 at 3 MHz |

The bottom plates (c1, met3) of both capacitors are placed on the gate and the top plates on a and b. Their substrate capacitance (about 2.9 fF for each 10 µm square) then lowers the follow ratio by about 1% and lands on no filter node. With the plates turned over, it would sit on every network node that a unit touches, including the buffer inputs of the highpass and lowpass_high_q R2 chains. The feed resistor's own capacitance to substrate (about 14 fF at its gate end) limits the follow ratio as its length grows, which is why a longer feed gains little beyond 800 µm.

A 10 µm square was preferred to a larger one because every unit carries it. The 47 units of the filter and the replica add about 9,400 µm² of MIM (20 pF), against 0.199 mm² for the section capacitors. The feed resistor can lie under the section capacitor arrays with the rest of the rtune rows. The cost of smaller squares is a shorter time constant, which the feed length makes up.

## Testbench

`benches/blocks/rtune_unit.sp` holds one bootstrapped unit (the netlisted cell) and one plain unit (the same resistor and FET with the gate on vtune) side by side. Its runner `benches/blocks/rtune_unit.py` writes the corner lines (FET process, resistor and capacitor corners, temperature, supply, trim code), adds the MIM bottom-plate capacitance to substrate (12.4 aF/µm² and 41 aF/µm) on whichever node the cell puts the bottom plate, runs at most two ngspice jobs on one thread each, and reads the harmonics. It exits non-zero when a run fails or prints no balance point.

The drive is that of a highpass R1 unit, which sits between the a node and the section output. The output terminal carries vcm + 159 mV sin(ωt) at 3 MHz and the a terminal carries the output times (1 - jx), with x = 1/(ωC2R2) = 0.27 for C2 = 12.19 pF and R2 = 16 kΩ, so the a terminal moves by 165 mV, 15° behind the output. Both terminals are driven by ideal sources, so the figures are those of the unit alone. vcm is 0.18 × VDD.

vtune is set where a replica unit, held at vcm ± v/2 with v = 0.38 V × 3/(3 + ratio), conducts ratio(code) times a lone Ru at the same voltage, which is the balance condition of the tuning bridge without the servo's offset. The codes are those that the trim finds at 27 °C: 16 with typical passives, 27 with high and 2 with low. This replica solve models the bridge as it was before its temperature reference (arms of Ru/6, a 0.38 V span), so the block testbench's figures belong to that bridge. The signoff bench `unit` runs the same deck at each corner with vtune taken from the whole filter's own servo at the code of the 27 °C trim. The follow ratio h is the gate voltage over the terminals' mean from an AC analysis at 3 MHz. The harmonics come from the current into the a terminal, read over ten whole periods after twenty periods of settling (coherent FFT, 512 points a period). HD2 of one unit is common mode in the balanced filter and does not reach the output directly, but it is printed because it mixes back into HD3 (see below).

## Results

Block testbench (schematic), final cell, `python3 benches/blocks/rtune_unit.py --wplain 4 --sweep`. The plain unit has the same 4/2 µm FET at the same vtune. These runs predate the runner's hsa mode, which raises h at tt from 0.922 to 0.950 and moves HD3 by up to 1.5 dB (design note "Parasitic capacitance of the rtune unit").

| case | process, passives, °C, V | code | vtune (V) | vtune below VDD (V) | rest overdrive (V) | conductance (µS) | h at 3 MHz | phase of h | \|1 - h\| | HD3 bootstrapped (dBc) | HD3 plain (dBc) | HD2 bootstrapped (dBc) | HD2 plain (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, typical, 27, 1.8 | 16 | 1.302 | 0.498 | 0.350 | 248 | 0.924 | 7.5° | 0.147 | -74.8 | -49.2 | -25.6 | -14.1 |
| ss_cold | ss, high, -40, 1.62 | 27 | 1.291 | 0.329 | 0.294 | 288 | 0.922 | 6.2° | 0.130 | -63.0 | -51.7 | -23.7 | -12.0 |
| ss_hot | ss, high, 85, 1.62 | 27 | 1.455 | 0.165 | 0.587 | 272 | 0.924 | 5.9° | 0.124 | -64.1 | -55.6 | -29.6 | -18.2 |
| ff_cold | ff, low, -40, 1.98 | 2 | 1.207 | 0.773 | 0.163 | 215 | 0.921 | 9.9° | 0.183 | -62.3 | -36.2 | -20.2 | -9.6 |
| ff_hot | ff, low, 85, 1.98 | 2 | 1.245 | 0.735 | 0.329 | 205 | 0.924 | 9.3° | 0.173 | -64.5 | -48.3 | -25.6 | -14.4 |
| crossing | ff, low, 85, 1.62 | 2 | 1.166 | 0.454 | 0.329 | 205 | 0.924 | 9.3° | 0.173 | -64.6 | -48.5 | -25.4 | -14.3 |
| crossing | ff, high, 85, 1.62 | 27 | 1.388 | 0.232 | 0.551 | 268 | 0.928 | 5.5° | 0.117 | -65.6 | -54.2 | -29.1 | -17.5 |
| crossing | ss, high, -40, 1.98 | 27 | 1.370 | 0.610 | 0.295 | 288 | 0.922 | 6.2° | 0.130 | -63.7 | -51.3 | -23.9 | -12.1 |
| crossing | ss, low, -40, 1.62 | 2 | 1.171 | 0.449 | 0.174 | 219 | 0.916 | 10.5° | 0.194 | -64.7 | -38.6 | -20.2 | -10.0 |
| crossing | ss, low, 85, 1.62 | 2 | 1.217 | 0.403 | 0.349 | 209 | 0.919 | 9.9° | 0.184 | -68.7 | -48.0 | -25.7 | -14.9 |
| crossing | ff, high, -40, 1.98 | 27 | 1.321 | 0.659 | 0.277 | 282 | 0.926 | 5.9° | 0.123 | -65.7 | -52.5 | -23.6 | -11.5 |
| crossing | ff, high, 85, 1.98 | 27 | 1.468 | 0.512 | 0.552 | 268 | 0.928 | 5.5° | 0.117 | -65.9 | -54.2 | -29.4 | -17.6 |

The unit's conductance at rest is 1.0 Gu below 0.8 V of vtune and between 3.95 Gu (ff, 85 °C) and 7.3 Gu (ss, -40 °C) at 1.6 V, and at code 29 the servo needs 4.4 Gu. The range at 85 °C and 1.62 V with high passives comes from the tuning block testbench `benches/blocks/tuning_loop.sp`, copied with the corner lines and the code set and run with the real servo:

| case | code | vtune (V) | vtune below VDD (V) | bridge error (mV) |
|---|---|---|---|---|
| ss, high, 85 °C, 1.62 V | 27 | 1.457 | 0.163 | 0.072 |
| ss, high, 85 °C, 1.62 V | 29 | 1.495 | 0.125 | 0.079 |
| ss, high, 85 °C, 1.62 V | 31 | 1.534 | 0.086 | 0.102 |
| ff, high, 85 °C, 1.62 V | 29 | 1.425 | 0.195 | 0.055 |
| tt | 16 | 1.305 | 0.495 | 0.052 |
| ff, low, -40 °C, 1.98 V | 2 | 1.209 | 0.771 | 0.044 |

The replica solve of the unit testbench agrees with the servo within 4 mV.

## HD3 margin at the cold corners

The cold corners with low passives have the least rest overdrive (0.16 to 0.17 V), less than the 0.19 V that the body effect takes over the swing, so the plain 4 µm FET pinches off in every cycle (-36 to -39 dBc of unit HD3). Bootstrapping holds the same unit at -62 to -65 dBc of HD3 and cuts HD2 by about 10 dB.

The whole filter was not run with this cell. With the 2.6 µm plain FET the filter's HD3 at 400 mVpp (design note "Third harmonic at 400 mVpp") tracks twice the unit's HD2 in this testbench less 16.4 dB, within 0.8 dB, at tt, ss_cold, ff_hot and ff_cold (-54.2, -49.4, -55.9 and -42.6 dBc against unit HD2 of -18.9, -16.8, -19.2 and -13.4 dBc). This points at HD2 of each half that mixes back into a differential third harmonic through the common mode, rather than at the unit's own HD3. On that relation the bootstrapped filter would read about -57 dBc at ff_cold and at ss, low passives, -40 °C (about 7 dB of margin to -50 dBc), and about -64 dBc at ss_cold. This is an estimate from four points and must be confirmed by the hd3 testbench at every corner and crossing.

## Failures and open items

| failure | cause | fix |
|---|---|---|
| The first sweep printed the same vtune at every corner | the runner removed the first `.param vdd` line after it had written the corner's own lines above the deck's, so every case ran at 1.8 V and code 16 | the deck's lines are now removed before the corner lines go in |
| The plain unit at 2.6 µm cannot balance at ss, 85 °C, 1.62 V and high passives (vtune 1.94 V at code 29) | the FET must supply 3.3 Gu with low mobility and 1.62 V | W = 4 µm, which bootstrapping allows at the cold corners |
| The tuning loop's phase margin falls with the bootstrapped cell | the replica's gate now lags vtune through its own feed (a pole near 470 kHz inside the loop), and the filter's 46 gates load vtune as 20 pF in series with 17 kΩ instead of 7 pF | open; the tuning loop needs new compensation (below) |

Tuning loop gain at vtune, copy of the tuning block testbench with the loop opened as in `benches/blocks/tuning_loop.sp`:

| cell and vtune load | case | crossover | phase margin |
|---|---|---|---|
| plain 4 µm replica, 7 pF | tt, code 16 | 206 kHz | 79.4° |
| bootstrapped replica, 7 pF | tt, code 16 | 186 kHz | 54.8° |
| bootstrapped replica, 46 bootstrapped units | tt, code 16 | 133 kHz | 36.6° |
| bootstrapped replica, 46 bootstrapped units | ss, high, 85 °C, 1.62 V, code 29 | 68 kHz | 48.1° |
| bootstrapped replica, 46 bootstrapped units | ff, low, -40 °C, 1.98 V, code 2 | 251 kHz | 30.2° |
| as above with a 400 µm feed | tt, code 16 | 140 kHz | 40.5° |

Halving the feed recovers only 4°, so the loop's crossover must move down rather than the feed shrink. The synthesis must also take the new unit parasitics (0.1 pF from a to b through the two halves, and no gate capacitance to AC ground), and the model's tuning-FET width must follow the 4 µm device.
