# Tuning range at the slow and fast corners

## Failure

The trimmed centre misses at ss_hot, and at ff_cold the tuning FETs keep too little overdrive over the swing. Three FET widths were run through `signoff run` (or `signoff sim` of the ac and hd3 benches) on the schematic, with L = 2 µm:

| rtune FET W | ss_hot centre | ff_cold centre | ff_cold least overdrive | tt HD3 |
|---|---|---|---|---|
| 3.2 µm | -6.3% | -3.7% | 0.07 V | -49.3 dBc |
| 2.8 µm | -14.7% | -2.0% | 0.11 V | -52.4 dBc |
| 2.6 µm (kept) | -19.0% | -1.5% | 0.13 V | -54.2 dBc |

## Cause

At ss_hot the passives are slow, so the trim asks for code 29, and the FET must carry about 78% of a unit whose res_high_po is itself high, with low mobility and 1.62 V. The servo output reaches the rail and the bridge no longer balances. At ff_cold the trim asks for a low code with fast, cold FETs, so the FET sits near threshold, its distortion rises and the replica, which has about 0.2 V across it, no longer matches the signal FETs at rest. The two ends pull the FET width in opposite directions: the conductance that the FET must supply spans about 1.7:1 over the corners and its mobility about 2:1, so the overdrive spans more than 3:1 between ss_hot and ff_cold, while vtune may rise only to 0.1 V below VDD.

## Fix

The 2.6 µm width was kept, because it meets the centre, HD3 at tt and the channel at four of the five corners. The range at ss_hot is open. It needs a wider span of vtune (a tuning voltage above VDD is not available), a smaller conductance span (a narrower code range or a bridge reference that tracks the FET's temperature), or a different split between resistor and FET, chosen together with the overdrive at ff_cold. The rows stand in `signoff/pending` until the corners are closed.
