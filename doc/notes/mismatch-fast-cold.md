# Trim under mismatch at the fast cold corner

## Failure

`signoff sim signoff/aarband.toml ac --corner ff_cold` also ran the 30 fixed-seed mismatch samples at that corner (the specification's mismatch row holds them at tt only, where they land within -1.10 and +1.23%). At ff_cold the trimmed centre frequency spread from -1.90 to +3.87%, and 5 of the 30 samples fell outside ±3% (schematic). The codes in use spread from 0 to 6, and the tuning bridge error at the trimmed code from -2.38 to +0.93 mV.

## Cause

The servo's input offset was the first suspect, since it stops cancelling in the trim between code 16 at 27 °C and the low codes at -40 °C. With the servo's offset brought to 0.36 mV at 3σ (design note "Tuning reference", section "Servo offset"), the same run (`signoff sim signoff/aarband.toml ac --corner ff_cold -j 2`, lowpass_high_q extracted, run `build/signoff/mm_ff_cold`) gives:

| figure over the 30 samples | before | after |
|---|---|---|
| codes in use | 0 to 6 | 2 to 5 |
| bridge error at the code in use | -2.38 to +0.93 mV | -0.22 to +0.13 mV (σ 0.087) |
| trimmed centre | -1.90 to +3.87% (5 outside ±3%) | -1.34 to +4.45% (6 outside ±3%) |
| trim_prediction_err_pct | | -1.34 to +0.95% (σ 0.59) |

The bridge error no longer explains the spread: the trimmed centre correlates with it by 0.07, and with the mean of the three sections' output common-mode offsets by -0.76. Those offsets spread over -34 to +23 mV in these samples, against the 5 mV of the common-mode budget, and a common mode that moves the signal units off vcm moves their conductance by a share that grows as the overdrive falls at the cold, fast corner. The samples with the largest negative common mode (samples 1, 4, 8, 25) land at +3.5 to +4.5%.

## Fix

The servo's share is done. The common mode's share was cut by a shared bias net for each section's buffer and cmfb (design note "Output common mode of the sections", section "Shared bias net"). The same ac run at ff_cold then reads -0.49 to +2.69% over the 30 samples (σ 0.77%), none outside ±3%, and at ss_hot -2.70 to -0.26%, with the output common mode spread over -11.7 to +13.4 mV (σ 5.3 mV), still beyond its 5 mV budget.
