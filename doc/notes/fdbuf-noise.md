# Buffer noise, input capacitance and distortion

## Design

Each fdbuf spends 240 µA of its 450 µA in the input stage, two tails of 120 µA that give each of the four input devices 60 µA. The input devices are 500/0.3 µm and run near weak inversion. The first-stage load of each side carries the full 120 µA and has two parts, both degenerated so that their noise current is close to that of their resistors alone:

- a fixed share of 70 µA (M10, M11), copied at 15.5:1 from a 5 µA nbias diode with 0.4 V across R5, R6 and R7,
- a cmc share of 50 µA (M12, M13), copied at 4:1 from the degenerated diode in the cmfb, with 0.27 V across R8, R9 and the cmfb's R3.

The class-AB output stage keeps 97 µA a side. The Miller capacitors are 0.72 pF with 1.4 kΩ nulling resistors. In the cmfb the tail is three times the reference (27 µA), the sensing pair 12/0.3 µm, and both diodes are degenerated like the share they drive.

At tt the four input devices give 74% of the buffer's noise power, the cmc share 18% and the fixed share 10%. The cmfb, the tails and the output stage add almost nothing, because their noise is common mode or is divided by the first-stage gain.

## Results

Block figures come from `benches/blocks/fdbuf_loop.sp`, and stand-in s is the buffer alone with 1 kΩ and 100 pF per output. The last two columns are the check corners.

| figure | previous, tt | tt | ss, -40 °C, 1.62 V | ff, 85 °C, 1.98 V |
|---|---|---|---|---|
| en_nv (nV/√Hz at 3 MHz) | 10.8 | 7.41 | 6.06 | 8.41 |
| fdbuf current (µA) | 452 | 449 | 417 | 476 |
| cmfb current (µA) | 28.3 | 36.9 | 33.9 | 39.1 |
| output CM error (mV) | -14.1 | 0.0 | +3.2 | -4.2 |
| DC loop gain, s / highpass / high-Q lowpass (dB) | 55.4 / 41.0 / 55.4 | 55.4 / 39.0 / 55.4 | 57.4 / 41.3 / 57.4 | 53.6 / 37.1 / 53.6 |
| GBW, s / highpass / high-Q lowpass (MHz) | 114 / 85 / 112 | 125 / 90 / 119 | 150 / 110 / 143 | 114 / 82 / 109 |
| DM phase margin, same order (°) | 60 / 90 / 66 | 62 / 99 / 69 | 58 / 97 / 64 | 64 / 99 / 71 |
| CM phase margin, same order (°) | 72 / 72 / 68 | 67 / 71 / 65 | 63 / 67 / 61 | 74 / 77 / 71 |
| closed-loop input capacitance (fF) | 29 | 73 | 70 | 78 |
| follower error with one output at 0.13 V (mV) | -1.9 | -0.7 | +0.6 | -1.5 |
| tail headroom at that point (V) | 0.41 | 0.43 | 0.14 | 0.70 |
| HD3 of the high-Q lowpass stand-in at 375 mVpp (dBc) | -82 | -82 | -88 | -78 |

The previous buffer loses its tails at ss, -40 °C and 1.62 V when one output is at 0.13 V and the other pair sits 160 mV above vcm (follower error 224 mV, tail headroom 0.05 V). The wider input devices need less gate drive, which leaves 0.14 V there.

The whole filter was run at tt with `benches/noise.py`, `benches/ac.py` and `benches/hd3.py`, and the stability deck `benches/stability.sp` was run by hand with the same header as the other benches.

| figure | previous buffer | this buffer |
|---|---|---|
| irn_nv (nV/√Hz) | 133.3 | 111.1 |
| trimmed code | 17 | 18 |
| fc_err_pct | +0.80 | 0.00 |
| fc_untrimmed_err_pct | -1.18 | -3.95 |
| gain_db | -1.39 | -1.71 |
| hd3_dbc | -49.1 | -49.7 |
| phase margin, highpass / lowpass_low_q / lowpass_high_q (°) | 90 / 83 / 65 | 98 / 92 / 68 |
| CM phase margin, same order (°) | 76 / 78 / 67 | 74 / 74 / 61 |

At ss, -40 °C and 1.62 V the stability deck gives 97, 89 and 64° differential and 70, 69 and 56° common mode. With C3 and C4 at 6.01 µm a side the lowpass_high_q margin falls to 18°, so the planted fault still fails its row.

## Input width against filter gain

### Failure

With 800/0.3 µm input devices the buffer reached 6.55 nV/√Hz, but the trimmed filter fell to -2.20 dB of centre gain, outside the -2 to +1 dB row.

### Cause

The closed-loop input capacitance grows with the gate-drain overlap of the input devices, to 126 fF at 800 µm. The highpass section is the sensitive one, because its Q = 2 needs R2 = 16·R1 and any loss at its buffer input is multiplied by sqrt(R2/R1) in 1/Q. An ideal 100 fF capacitor added at each input of the previous buffer lowers the centre gain by 0.41 dB when placed at the highpass, and by 0.04 dB or less at either lowpass. The input-referred noise of the filter is the output noise over that gain, so a wider pair buys little. An ideal cascode on the input devices removes only 15% of the capacitance, because the overlap to a quiet drain remains.

### Fix

The width was set at 500 µm. These attempts used the tuning cells from before their latest update, with degenerated loads and a cmfb like the present ones and 0.88 pF Miller capacitors.

| input W (µm) | tail (µA) | source (µA) | en_nv | input capacitance (fF) | gain_db | irn_nv |
|---|---|---|---|---|---|---|
| 200 | 110 | 108 | 8.47 | 29 | -1.29 | 116.2 |
| 400 | 129 | 86 | 7.39 | 60 | -1.65 | 110.6 |
| 500 | 125 | 92 | 7.29 | 74 | -1.69 | 109.5 |
| 600 | 129 | 86 | 7.14 | 89 | -1.76 | 109.8 |
| 800 | 148 | 65 | 6.55 | 126 | -2.20 | 107.4 |

The buffer therefore stays above its 7 nV/√Hz target. `model/synthesis.py` now fits the capacitors with this input capacitance and the buffer's measured open loop, and the highpass R1 became one unit in six, which restores the centre gain (design note "Input noise above the row").

## Outputs held at ground

### Failure

With the cmc share degenerated by 0.38 V, the buffer settled with both outputs at ground at ss and ff at 85 °C.

### Cause

With the outputs at ground the feedback devices take the whole tail currents, the tail nodes drop, and the tails gain about 8% from channel-length modulation. The cmfb's own tail node falls with its sense input, so cmc cannot rise much above its rest value, and a strongly degenerated share then cannot sink the extra current. The first-stage nodes stay high and hold the sinks on.

### Fix

The share takes 0.27 V and about 40% of the load, which leaves it enough range. The block deck holds both outputs of a fourth buffer at ground and prints `held_xp_v`, which must stay well below the sink threshold. It reads 0.33 to 0.45 V over the five corners.

## Third harmonic

The filter stays at -49.7 dBc at tt, short of the -53 dBc aim, and the buffer cannot reach it. With the rtune FETs replaced by fixed resistors of about their conductance at rest, the filter with either buffer gives -79 dBc at code 18, so the distortion comes from the tuning FETs (as design note "Third harmonic at 400 mVpp" finds). The buffer changes it only through the section Q and the code that the trim picks. These diagnoses used the tuning cells from before their latest update. Behavioural one-pole followers of 100 and 400 MHz give -51.3 and -56.9 dBc at code 18, but after trim they land on codes 17 and 15 and read -49.9 and -50.7 dBc. A faster buffer lowers the Q, the trim then picks a lower code with less FET overdrive, and the two effects cancel.
