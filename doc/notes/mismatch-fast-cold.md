# Trim under mismatch at the fast cold corner

## Failure

`signoff sim signoff/aarband.toml ac --corner ff_cold` also ran the 30 fixed-seed mismatch samples at that corner (the specification's mismatch row holds them at tt only, where they land within -1.10 and +1.23%). At ff_cold the trimmed centre frequency spread from -1.90 to +3.87%, and 5 of the 30 samples fell outside ±3% (schematic). The codes in use spread from 0 to 6, and the tuning bridge error at the trimmed code from -2.38 to +0.93 mV.

## Cause

Not analysed yet. The spread of the bridge error points at the servo's input offset, which the design review (case 25) expects to stop cancelling in the trim between code 16 at 27 °C and code 2 at -40 °C, and codes 0 to 6 lie where it also finds the trim step and the drift adding up (case 24). That case asked for a mismatch run at ff_cold, and this is the first one.

## Fix

None yet. No locked row covers mismatch outside tt, so the case is not in `signoff/pending`; it is kept here and in the datasheet's list of open items.
