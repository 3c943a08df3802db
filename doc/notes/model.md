# Error and noise model

The model (`model/cascade.py`) solves both halves of the filter together from the netlists, with every unit, capacitor and buffer taken from block runs at the same corner (`benches/model_bench.py`). Four faults were found on the way to agreement with the transistors. The figures are from plain ngspice runs of the model bench at tt, schematic, unless another run is named.

## Buffers sharing one bias line

The first buffer deck placed an open-loop copy and a follower copy of each fdbuf on the same bias output. Each copy then took half the current, and the fitted open loop came out with half the gain-bandwidth (103 MHz against 205 MHz) and 1.0 kΩ of output impedance instead of 0.6 kΩ. The model's centre fell 5 to 10% below the transistors. Each copy now has a bias cell of its own, and the model agreed within 0.8%.

## Charge partition of the unit at zero drain-source voltage

The unit's capacitances against vtune jumped between two sets of values (about 98 and 105 fF across, 31 and 18 fF at each end) at scattered points of the sweep. At exactly 0 V across the channel the sign of the drain-source voltage, and with it the charge partition of the FET, is decided by rounding. The model's centre then jumped by 0.7% at codes 6, 7 and 14. The deck now holds two copies with 1 mV across them in opposite directions and averages their admittances.

## Unit as a lumped pi at one frequency

With a lossless pi model taken at 3 MHz, the model had 0.6 to 1.6 dB more peaking and 2 to 6% less bandwidth than the transistors. The unit is an RC line: its gate network makes a small conductance to ground at each end (about 0.6 µS) and its capacitances change by a factor of two between 1 and 10 MHz. The model now takes the full two-port of the unit (conductance and capacitance across, and to ground at each end) on a grid of vtune and frequency from 0.5 to 20 MHz. The peaking then agrees within 0.2 dB and the centre within 0.3 to 0.6% at tt.

## Noise plots of a swept run

A swept `.noise` run leaves its integrated plot current, so the density read after it was missing and the run failed at ff_hot (signoff sim of the model bench). The sweep now runs first and its spectrum plot is picked by name, and the single-point run at 3 MHz follows it.

## Planted faults

A network whose vtune pin is tied to vdd keeps the blocks unchanged, so the model must part from the filter. With the low-Q section's network on vdd the error was 1.44% at tt (plain run), 2.69% at ss_cold, 1.86% at ff_cold and 1.09% at ss_hot (signoff sim), so `model_agreement` catches it at ss_cold only, because that section sets neither edge of the passband. With the highpass network on vdd the error reaches 12.7% at tt (plain run). Both are faults of `signoff/aarband.toml`.

Once the filter ran the section extracted, the low-Q variant stopped being caught: its error fell to 0.77 to 1.95% (faults run of CI on commit 4027536), because the model's own offset with the extracted section partly cancels the shift. It stays in as a listed miss in `signoff/pending`, and the highpass variant is caught at 6.7 to 10.0% in the same run. The same run found that the Miller-capacitor fault had stopped reaching phase_margin_lowpass_high_q (48.2 to 78.5 deg), because its patch changed the schematic only and the section now runs from its layout. The patch now types the slip in the drawn section's size line too, and that row then reads 19.4 deg at tt (`signoff sim` of the stability bench on a patched copy).

## The drawn section in the filter

With lowpass_high_q extracted in the filter, the model adds the wiring capacitance that the extraction gives the section's network nodes (between two of them, or to any other net as AC ground) and keeps the schematic blocks for its buffer and units. It then lies 1.2 to 1.4% above the transistors at tt and 1.4 to 1.9% above at ff_cold (`signoff sim signoff/aarband.toml model`, 1.43% and 1.85% at worst). What it misses is inside the section's own cells: the extracted fdbuf and the units' gate wiring. With fdbuf, cmfb and rtune also given their layouts in the filter's configuration, so that the block runs use the same extracted cells, the model came within 0.24% at tt, but the 32 runs of the whole filter took 5 minutes instead of 20 seconds and every other bench slowed alike, which the CI time cannot carry. The configuration therefore extracts the section alone.

## The low-Q fault with the noise placement

With the networks of the noise placement the low-Q variant is caught again (faults run of `signoff run signoff/aarband.toml --only faults` on commit 9fb8dec), and its row has left `signoff/pending`. The model now lies 0.10 to 1.02% from the transistors over the corners (CI of commit d23f878).

## A centre curve from the networks before

`make generated` writes the new networks to `build/generated` but computes the trim's centre curve from the committed networks under `spice/`. After the placement changed, the networks were copied but the curve was not recomputed, so the committed curve belonged to the old networks and sat 0.6% away, and CI's rebuilt check failed on it. The generated files are now copied and `make generated` is run once more before they are committed, and the rebuilt check compares the result.
