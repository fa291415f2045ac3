# Compactor benchmark

Made by `make bench` (check/bench.py) on 2026-12-19 23:05 UTC, commit b617c23, on a machine with 8 cores. Branch and bound is anstick's own search; CP-SAT is OR-Tools with one worker, seed 1 and a limit of 100000 conflicts. Both solve the same instance, written by anstick, in the same run. Seconds are the solvers' own; the ratio is branch and bound over CP-SAT. Widths are in 5 nm grid units. The figures are one run's and are not a timed test.

| instance | dual pairs | optimum | initial guess | guess over optimum | nodes to optimum | nodes to proof | branch and bound s | CP-SAT s | CP-SAT conflicts | time ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| ans_tap_1 | 0 | 88 | 88 | 0 (0.0 %) | 0 | 1 | 0.000027 | 0.0040 | 0 | 0.007 |
| ans_delay_1 | 22 | 1160 | 1160 | 0 (0.0 %) | 0 | 1 | 0.000270 | 0.1544 | 0 | 0.002 |
| connectivity_cycle | 2 | 70 | 70 | 0 (0.0 %) | 0 | 2 | 0.000040 | 0.0012 | 0 | 0.034 |
| never_critical | 1 | 50 | 50 | 0 (0.0 %) | 0 | 1 | 0.000032 | 0.0010 | 0 | 0.032 |
| tie | 2 | 40 | infeasible | - | 3 | 4 | 0.000041 | 0.0017 | 0 | 0.024 |
| unequal_first | 2 | 60 | infeasible | - | 3 | 4 | 0.000040 | 0.0019 | 0 | 0.021 |
| unequal_second | 2 | 60 | infeasible | - | 3 | 4 | 0.000044 | 0.0017 | 0 | 0.026 |
| y_infeasible | 1 | 70 | infeasible | - | 2 | 2 | 0.000042 | 0.0009 | 0 | 0.044 |
