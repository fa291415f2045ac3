# Compactor benchmark

Made by `make bench` (check/bench.py) on 2026-12-19 22:06 UTC, commit 1655704 with uncommitted changes, on a machine with 8 cores. Branch and bound is anstick's own search; CP-SAT is OR-Tools with one worker, seed 1 and a limit of 100000 conflicts. Both solve the same instance, written by anstick, in the same run. Seconds are the solvers' own; the ratio is branch and bound over CP-SAT. Widths are in 5 nm grid units. The figures are one run's and are not a timed test.

| instance | dual pairs | optimum | initial guess | guess over optimum | nodes to optimum | nodes to proof | branch and bound s | CP-SAT s | CP-SAT conflicts | time ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| ans_tap_1 | 0 | 88 | 88 | 0 (0.0 %) | 0 | 1 | 0.0000 | 0.0049 | 0 | 0.006 |
| ans_delay_1 | 8 | 1137 | 1164 | 27 (2.4 %) | 3 | 5 | 0.0002 | 0.2162 | 0 | 0.001 |
| connectivity_cycle | 2 | 70 | 70 | 0 (0.0 %) | 0 | 2 | 0.0000 | 0.0011 | 0 | 0.034 |
| never_critical | 1 | 50 | 50 | 0 (0.0 %) | 0 | 1 | 0.0000 | 0.0009 | 0 | 0.036 |
| tie | 2 | 40 | infeasible | - | 3 | 4 | 0.0000 | 0.0018 | 0 | 0.020 |
| unequal_first | 2 | 60 | infeasible | - | 3 | 4 | 0.0000 | 0.0018 | 0 | 0.021 |
| unequal_second | 2 | 60 | infeasible | - | 3 | 4 | 0.0000 | 0.0017 | 0 | 0.019 |
| y_infeasible | 1 | 70 | infeasible | - | 2 | 2 | 0.0000 | 0.0008 | 0 | 0.035 |
