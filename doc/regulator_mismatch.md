# Regulator under mismatch

Written by `make regulator-mismatch` (measure/samples.py) at commit 7e8a4aa: the power-up and load phases (regulate) and the static climb and slow fall (static) with mismatch drawn in every block, 5 fixed-seed samples at ss_hot and at ff_hot, on the netlists that signoff/alnsmc.toml names. signoff sim exited 0.

## Power-up and load phases

| Corner | Sample | error_mv | Note |
|---|---|---|---|
| ff_hot | 1 | 14.46 |  |
| ff_hot | 2 | 14.64 |  |
| ff_hot | 3 | 15.08 |  |
| ff_hot | 4 | 14.81 |  |
| ff_hot | 5 | 14.89 |  |
| ss_hot | 1 | 14.31 |  |
| ss_hot | 2 | 18.14 |  |
| ss_hot | 3 | 17.58 |  |
| ss_hot | 4 | 19.14 |  |
| ss_hot | 5 | 18.41 |  |

| Corner | Runs | error_mv over 25 | Worst error_mv | Runs that failed |
|---|---|---|---|---|
| ff_hot | 5 | 0 | 15.08 | 0 |
| ss_hot | 5 | 0 | 19.14 | 0 |

## Static climb and slow fall

| Corner | Sample | error_mv | moves | descent_extra | Note |
|---|---|---|---|---|---|
| ff_hot | 1 | 26.48 | 0 | 0 |  |
| ff_hot | 2 | 22.4 | 0 | 0 |  |
| ff_hot | 3 | 22.18 | 0 | 0 |  |
| ff_hot | 4 | 23.11 | 0 | 0 |  |
| ff_hot | 5 | 20.5 | 0 | 0 |  |
| ss_hot | 1 | 24.12 | 0 | 0 |  |
| ss_hot | 2 | 22.8 | 0 | 0 |  |
| ss_hot | 3 | 24 | 0 | 0 |  |
| ss_hot | 4 | 25.62 | 0 | 0 |  |
| ss_hot | 5 | 17 | 0 | 0 |  |

| Corner | Runs | error_mv over 30 | Worst error_mv | Runs that failed |
|---|---|---|---|---|
| ff_hot | 5 | 0 | 26.48 | 0 |
| ss_hot | 5 | 0 | 25.62 | 0 |
