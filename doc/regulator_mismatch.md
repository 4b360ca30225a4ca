# Regulator under mismatch

Written by `make regulator-mismatch` (measure/samples.py) at commit 47becca: the power-up and load phases (regulate) and the static climb and slow fall (static) with mismatch drawn in every block, 5 fixed-seed samples at ss_hot and at ff_hot, on the netlists that signoff/alnsmc.toml names. signoff sim exited 1.

## Power-up and load phases

| Corner | Sample | error_mv | Note |
|---|---|---|---|
| ff_hot | 1 | 23.16 |  |
| ff_hot | 2 | 23.44 |  |
| ff_hot | 3 | 21.38 |  |
| ff_hot | 4 | 24.5 |  |
| ff_hot | 5 | 25.31 | over the limit |
| ss_hot | 1 | 21.11 |  |
| ss_hot | 2 | 20.55 |  |
| ss_hot | 3 | 22.48 |  |
| ss_hot | 4 | 20.57 |  |
| ss_hot | 5 | 21.39 |  |

| Corner | Runs | error_mv over 25 | Worst error_mv | Runs that failed |
|---|---|---|---|---|
| ff_hot | 5 | 1 | 25.31 | 0 |
| ss_hot | 5 | 0 | 22.48 | 0 |

## Static climb and slow fall

| Corner | Sample | error_mv | moves | descent_extra | Note |
|---|---|---|---|---|---|
| ff_hot | 1 | 24.66 | 0 | 0 |  |
| ff_hot | 2 | 23.54 | 0 | 0 |  |
| ff_hot | 3 | 21.45 | 0 | 0 |  |
| ff_hot | 4 | 24.65 | 0 | 0 |  |
| ff_hot | 5 | 25.49 | 0 | 0 |  |
| ss_hot | 1 | 22.42 | 0 | 0 |  |
| ss_hot | 2 | 20.58 | 0 | 0 |  |
| ss_hot | 3 | 21.78 | 0 | 0 |  |
| ss_hot | 4 | 23.98 | 0 | 0 |  |
| ss_hot | 5 | 21.4 | 0 | 0 |  |

| Corner | Runs | error_mv over 30 | Worst error_mv | Runs that failed |
|---|---|---|---|---|
| ff_hot | 5 | 0 | 25.49 | 0 |
| ss_hot | 5 | 0 | 23.98 | 0 |
