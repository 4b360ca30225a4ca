# Load step under mismatch

Written by `make step-mismatch` (measure/samples.py) at commit 59356f7-dirty: the 0.1 to 10 mA step with mismatch drawn in every block, 30 fixed-seed samples at ss_hot and at ff_hot, on the netlists that signoff/alnsmc.toml names. signoff sim exited 1.

| Corner | Sample | recovery_ns | frozen_ns | droop_mv | max_units | final_units | moves | Note |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 1 | 79.8 | 80.99 | 49.82 | 5 | 4 | 20 |  |
| ff_hot | 2 | 14.59 | 14.98 | 47.49 | 4 | 4 | 4 |  |
| ff_hot | 3 | 394.2 | 397 | 47.95 | 5 | 5 | 85 | over the limit |
| ff_hot | 4 |  |  |  |  |  |  | failed: error: step: the signal ends at 0.8631, outside 0.8750 to 0.9250 |
| ff_hot | 5 | 396.3 | 399 | 43.64 | 5 | 5 | 101 | over the limit |
| ff_hot | 6 |  |  |  |  |  |  | failed: error: step: the signal ends at 0.9271, outside 0.8750 to 0.9250 |
| ff_hot | 7 | 396.6 | 399 | 46.3 | 5 | 5 | 101 | over the limit |
| ff_hot | 8 | 397.3 | 399 | 42.96 | 5 | 4 | 100 | over the limit |
| ff_hot | 9 | 396.2 | 399 | 43.92 | 5 | 5 | 101 | over the limit |
| ff_hot | 10 | 49.97 | 50.98 | 47.66 | 5 | 4 | 12 |  |
| ff_hot | 11 |  |  |  |  |  |  | failed: error: step: the signal ends at 0.9263, outside 0.8750 to 0.9250 |
| ff_hot | 12 | 50.03 | 50.98 | 48.31 | 5 | 4 | 12 |  |
| ff_hot | 13 | 47.53 | 48.98 | 47.98 | 5 | 4 | 12 |  |
| ff_hot | 14 | 45.91 | 46.98 | 47.6 | 5 | 4 | 12 |  |
| ff_hot | 15 | 399.1 | 399 | 52.62 | 5 | 4 | 100 | over the limit |
| ff_hot | 16 | 34.35 | 34.99 | 49.1 | 5 | 2 | 8 |  |
| ff_hot | 17 | 395.7 | 397 | 44.91 | 5 | 1 | 89 | over the limit |
| ff_hot | 18 | 14.77 | 14.99 | 49.8 | 4 | 4 | 4 |  |
| ff_hot | 19 | 395.1 | 397 | 53.04 | 5 | 5 | 85 | over the limit |
| ff_hot | 20 | 398.5 | 399 | 50.46 | 5 | 4 | 100 | over the limit |
| ff_hot | 21 | 394.9 | 397 | 49.37 | 5 | 1 | 89 | over the limit |
| ff_hot | 22 | 14.28 | 14.98 | 45.72 | 4 | 4 | 4 |  |
| ff_hot | 23 | 395.6 | 397 | 49.98 | 5 | 1 | 89 | over the limit |
| ff_hot | 24 | 395 | 397 | 51.35 | 5 | 1 | 89 | over the limit |
| ff_hot | 25 | 45.81 | 46.98 | 45.35 | 5 | 4 | 12 |  |
| ff_hot | 26 | 32.59 | 48.98 | 43.81 | 5 | 4 | 10 |  |
| ff_hot | 27 | 47.48 | 48.98 | 48.14 | 5 | 4 | 12 |  |
| ff_hot | 28 | 398.3 | 399 | 50.18 | 5 | 4 | 100 | over the limit |
| ff_hot | 29 | 394 | 397 | 47.7 | 5 | 5 | 85 | over the limit |
| ff_hot | 30 | 396.4 | 399 | 44.7 | 5 | 5 | 101 | over the limit |
| ss_hot | 1 | 61.25 | 62.98 | 89.74 | 15 | 8 | 22 |  |
| ss_hot | 2 | 61.26 | 62.98 | 88.82 | 15 | 8 | 22 |  |
| ss_hot | 3 | 63.61 | 62.98 | 89.81 | 15 | 9 | 21 |  |
| ss_hot | 4 | 85.6 | 86.98 | 90.33 | 15 | 11 | 27 |  |
| ss_hot | 5 | 59.73 | 84.98 | 79.16 | 15 | 11 | 25 |  |
| ss_hot | 6 | 59.18 | 82.99 | 81.34 | 15 | 10 | 24 |  |
| ss_hot | 7 | 61.45 | 62.98 | 90.68 | 15 | 8 | 22 |  |
| ss_hot | 8 | 61.19 | 62.98 | 85.34 | 15 | 8 | 22 |  |
| ss_hot | 9 | 84.17 | 86.99 | 89.36 | 16 | 12 | 30 |  |
| ss_hot | 10 | 63.67 | 64.98 | 88.54 | 15 | 8 | 22 |  |
| ss_hot | 11 | 61.86 | 86.99 | 81.21 | 15 | 11 | 25 |  |
| ss_hot | 12 | 63.61 | 64.99 | 88.66 | 15 | 8 | 22 |  |
| ss_hot | 13 | 61.1 | 62.99 | 87.63 | 15 | 8 | 22 |  |
| ss_hot | 14 | 60.93 | 62.99 | 88.24 | 15 | 8 | 22 |  |
| ss_hot | 15 | 84.56 | 86.99 | 92.45 | 16 | 12 | 30 |  |
| ss_hot | 16 | 63.51 | 64.99 | 89.77 | 15 | 8 | 22 |  |
| ss_hot | 17 | 61.42 | 62.98 | 86.24 | 15 | 8 | 22 |  |
| ss_hot | 18 | 61.27 | 62.98 | 89.19 | 15 | 8 | 22 |  |
| ss_hot | 19 | 87.03 | 88.98 | 92.88 | 16 | 12 | 30 |  |
| ss_hot | 20 | 60.78 | 62.98 | 89.92 | 15 | 8 | 22 |  |
| ss_hot | 21 | 63.63 | 64.98 | 89.68 | 15 | 8 | 22 |  |
| ss_hot | 22 | 61.5 | 62.99 | 86.43 | 15 | 8 | 22 |  |
| ss_hot | 23 | 63.75 | 64.99 | 90.17 | 15 | 8 | 22 |  |
| ss_hot | 24 | 63.75 | 64.98 | 91.67 | 15 | 8 | 22 |  |
| ss_hot | 25 | 57.93 | 60.98 | 87.15 | 15 | 8 | 22 |  |
| ss_hot | 26 | 59.43 | 84.98 | 78.7 | 15 | 10 | 24 |  |
| ss_hot | 27 | 60.68 | 62.98 | 88.04 | 15 | 8 | 22 |  |
| ss_hot | 28 | 61.22 | 62.98 | 90.27 | 15 | 8 | 22 |  |
| ss_hot | 29 | 63.75 | 64.99 | 88.51 | 15 | 8 | 22 |  |
| ss_hot | 30 | 84.56 | 86.98 | 89.53 | 16 | 12 | 30 |  |

| Corner | Runs | recovery_ns over 100 | Worst recovery_ns | Runs that failed |
|---|---|---|---|---|
| ff_hot | 30 | 15 | 399.1 | 3 |
| ss_hot | 30 | 0 | 87.03 | 0 |
