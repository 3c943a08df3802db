# Tuning range at the slow and fast corners

## Failure

The ac runs at the locked corners (schematic, `signoff run`, rtune with a 3.2/2 µm FET) give:

| corner | untrimmed centre | trimmed centre | least overdrive |
|---|---|---|---|
| ss_hot | -23.3% | -6.3% | 0.60 V, with vtune at VDD |
| ff_cold | +30.6% | -3.7% | 0.07 V |

## Cause

At ss_hot the passives are slow, so the trim asks for a high code, and the FET must carry about 78% of a unit whose res_high_po is itself high, with low mobility and 1.62 V. The servo output reaches the rail and the bridge no longer balances. At ff_cold the trim asks for a low code with fast, cold FETs, so the FET sits near threshold and the replica, which has about 0.2 V across it, no longer matches the signal FETs at rest. The two ends pull the FET size in opposite directions.

## Fix

Not made yet. The FET's share of a unit and its length must be chosen together with the code range so that vtune stays 0.1 V below VDD at ss_hot and the overdrive stays above 0.15 V over the swing at ff_cold. The rows stand in `signoff/pending` until the corners are closed.
