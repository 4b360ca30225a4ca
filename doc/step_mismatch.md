# Load step under mismatch

Written by `make step-mismatch` (measure/samples.py) at commit 89fa04c: the 0.1 to 10 mA step with mismatch drawn in every block, 30 fixed-seed samples at ss_hot and at ff_hot, on the netlists that signoff/alnsmc.toml names. signoff sim exited 1.

| Corner | Sample | recovery_ns | frozen_ns | droop_mv | max_units | final_units | moves | Note |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 1 | 45.78 | 46.98 | 49.83 | 5 | 4 | 12 |  |
| ff_hot | 2 | 14.59 | 14.98 | 47.5 | 4 | 4 | 4 |  |
| ff_hot | 3 |  |  |  |  |  |  | failed: error: step: the signal ends at 0.9253, outside 0.8750 to 0.9250 |
| ff_hot | 4 |  |  |  |  |  |  | failed: error: step: the signal ends at 0.8631, outside 0.8750 to 0.9250 |
| ff_hot | 5 | 396.3 | 399 | 43.67 | 5 | 5 | 101 | over the limit |
| ff_hot | 6 |  |  |  |  |  |  | failed: error: step: the signal ends at 0.9271, outside 0.8750 to 0.9250 |
| ff_hot | 7 | 396.6 | 399 | 46.28 | 5 | 5 | 101 | over the limit |
| ff_hot | 8 | 43.34 | 44.98 | 40.3 | 5 | 4 | 12 |  |
| ff_hot | 9 | 396.2 | 399 | 43.92 | 5 | 5 | 101 | over the limit |
| ff_hot | 10 | 14.69 | 14.98 | 47.68 | 4 | 4 | 4 |  |
| ff_hot | 11 | 44.76 | 46.98 | 45.55 | 5 | 4 | 10 |  |
| ff_hot | 12 | 14.63 | 14.98 | 48.32 | 4 | 4 | 4 |  |
| ff_hot | 13 | 47.53 | 48.98 | 47.99 | 5 | 4 | 12 |  |
| ff_hot | 14 | 45.91 | 46.98 | 47.62 | 5 | 4 | 12 |  |
| ff_hot | 15 |  |  |  |  |  |  | failed: error: step: the signal ends at 0.8626, outside 0.8750 to 0.9250 |
| ff_hot | 16 | 52.29 | 52.98 | 49.11 | 5 | 4 | 12 |  |
| ff_hot | 17 |  |  |  |  |  |  | failed: error: step: the signal ends at 0.9306, outside 0.8750 to 0.9250 |
| ff_hot | 18 | 14.77 | 14.98 | 49.81 | 4 | 4 | 4 |  |
| ff_hot | 19 | 395 | 397 | 48.64 | 5 | 1 | 89 | over the limit |
| ff_hot | 20 | 398.5 | 399 | 50.47 | 5 | 4 | 100 | over the limit |
| ff_hot | 21 | 50.05 | 50.98 | 49.38 | 5 | 4 | 12 |  |
| ff_hot | 22 | 14.29 | 14.98 | 45.74 | 4 | 4 | 4 |  |
| ff_hot | 23 | 50.47 | 50.98 | 49.99 | 5 | 4 | 12 |  |
| ff_hot | 24 | 50.79 | 50.99 | 51.36 | 5 | 4 | 12 |  |
| ff_hot | 25 | 43.54 | 44.98 | 45.36 | 5 | 4 | 12 |  |
| ff_hot | 26 | 395.3 | 397 | 43.81 | 5 | 1 | 89 | over the limit |
| ff_hot | 27 | 47.49 | 48.98 | 48.15 | 5 | 4 | 12 |  |
| ff_hot | 28 | 396.3 | 399 | 46.38 | 5 | 5 | 101 | over the limit |
| ff_hot | 29 | 392 | 395 | 44.3 | 5 | 5 | 85 | over the limit |
| ff_hot | 30 | 396.4 | 399 | 44.7 | 5 | 5 | 101 | over the limit |
| ss_hot | 1 | 61.25 | 62.98 | 89.75 | 15 | 8 | 22 |  |
| ss_hot | 2 | 61.27 | 62.99 | 88.82 | 15 | 8 | 22 |  |
| ss_hot | 3 | 66.34 | 66.98 | 89.81 | 15 | 8 | 22 |  |
| ss_hot | 4 | 58.11 | 60.98 | 90.34 | 15 | 8 | 22 |  |
| ss_hot | 5 | 59.74 | 82.98 | 79.16 | 15 | 11 | 25 |  |
| ss_hot | 6 | 59.18 | 84.98 | 81.34 | 15 | 11 | 25 |  |
| ss_hot | 7 | 59.67 | 60.98 | 81.73 | 15 | 8 | 22 |  |
| ss_hot | 8 | 56.41 | 58.98 | 76.53 | 15 | 8 | 22 |  |
| ss_hot | 9 | 58.91 | 80.99 | 80.38 | 15 | 9 | 23 |  |
| ss_hot | 10 | 63.67 | 64.99 | 88.54 | 15 | 8 | 22 |  |
| ss_hot | 11 | 61.86 | 84.98 | 81.21 | 15 | 11 | 25 |  |
| ss_hot | 12 | 63.62 | 64.98 | 88.66 | 15 | 8 | 22 |  |
| ss_hot | 13 | 61.1 | 62.99 | 87.63 | 15 | 8 | 22 |  |
| ss_hot | 14 | 60.93 | 62.99 | 88.25 | 15 | 8 | 22 |  |
| ss_hot | 15 | 60.6 | 62.98 | 92.47 | 15 | 8 | 22 |  |
| ss_hot | 16 | 63.51 | 64.98 | 89.78 | 15 | 8 | 22 |  |
| ss_hot | 17 | 59.63 | 60.98 | 77.36 | 15 | 8 | 22 |  |
| ss_hot | 18 | 61.44 | 64.98 | 89.19 | 14 | 8 | 20 |  |
| ss_hot | 19 | 87.03 | 88.99 | 92.87 | 16 | 12 | 30 |  |
| ss_hot | 20 | 60.78 | 62.98 | 89.93 | 15 | 8 | 22 |  |
| ss_hot | 21 | 63.63 | 64.99 | 89.68 | 15 | 8 | 22 |  |
| ss_hot | 22 | 61.5 | 62.98 | 86.43 | 15 | 8 | 22 |  |
| ss_hot | 23 | 63.75 | 64.98 | 90.18 | 15 | 8 | 22 |  |
| ss_hot | 24 | 63.76 | 64.99 | 91.68 | 15 | 8 | 22 |  |
| ss_hot | 25 | 57.93 | 60.98 | 87.17 | 15 | 8 | 22 |  |
| ss_hot | 26 | 59.43 | 82.98 | 78.72 | 15 | 10 | 24 |  |
| ss_hot | 27 | 57.47 | 60.98 | 88.05 | 15 | 8 | 22 |  |
| ss_hot | 28 | 59.43 | 60.98 | 81.33 | 15 | 8 | 22 |  |
| ss_hot | 29 | 63.75 | 64.99 | 88.52 | 15 | 8 | 22 |  |
| ss_hot | 30 | 58.89 | 82.99 | 80.62 | 15 | 11 | 25 |  |

| Corner | Runs | recovery_ns over 100 | Worst recovery_ns | Runs that failed |
|---|---|---|---|---|
| ff_hot | 30 | 9 | 398.5 | 5 |
| ss_hot | 30 | 0 | 87.03 | 0 |
