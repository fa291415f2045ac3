# Compactor benchmark

Made by `make bench` (check/bench.py) on 2026-12-20 02:00 UTC, commit 1880a86, on a machine with 8 cores. Branch and bound is anstick's own search. The anstick run is what anstick reports of a whole compaction (reading the sticks, building the graphs, the search and the layout), and the process time adds the start of the process and the writing of its files, as the caller sees it. CP-SAT is OR-Tools with one worker, seed 1 and a limit of 100000 conflicts, solving the instance that anstick wrote, and its time is the solver's own. Each time is the median of 3 runs in this one run of the benchmark, and the ratio is the anstick run (the process time for an instance file, which anstick solves without a run time of its own) over CP-SAT. Widths are in 5 nm grid units. The figures are not a timed test.

| instance | dual pairs | optimum | initial guess | guess over optimum | nodes to optimum | nodes to proof | search s | anstick run s | process s | CP-SAT s | CP-SAT conflicts | run over CP-SAT |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ans_tap_1 | 0 | 88 | 88 | 0 (0.0 %) | 0 | 1 | 0.000037 | 0.0006 | 0.0062 | 0.0012 | 0 | 0.544 |
| ans_delay_1 | 20 | 1160 | 1160 | 0 (0.0 %) | 0 | 1 | 0.000246 | 0.0041 | 0.0107 | 0.1896 | 0 | 0.022 |
| chain_1 | 8 | 254 | infeasible | - | 3 | 4 | 0.000438 | 0.0019 | 0.0054 | 0.0030 | 0 | 0.654 |
| chain_2 | 5 | 431 | 431 | 0 (0.0 %) | 0 | 1 | 0.000162 | 0.0017 | 0.0074 | 0.0053 | 0 | 0.325 |
| chain_4 | 11 | 808 | 808 | 0 (0.0 %) | 0 | 1 | 0.000283 | 0.0027 | 0.0084 | 0.0111 | 0 | 0.243 |
| chain_8 | 23 | 1562 | 1562 | 0 (0.0 %) | 0 | 1 | 0.000709 | 0.0108 | 0.0144 | 0.0232 | 0 | 0.464 |
| chain_16 | 47 | 3070 | 3070 | 0 (0.0 %) | 0 | 1 | 0.001359 | 0.0383 | 0.0463 | 0.1000 | 0 | 0.383 |
| chain_32 | 95 | 6086 | 6086 | 0 (0.0 %) | 0 | 1 | 0.004032 | 0.1528 | 0.1655 | 0.3103 | 0 | 0.492 |
| connectivity_cycle | 2 | 70 | 70 | 0 (0.0 %) | 0 | 2 | 0.000041 | - | 0.0030 | 0.0005 | 0 | 5.584 |
| never_critical | 1 | 50 | 50 | 0 (0.0 %) | 0 | 1 | 0.000022 | - | 0.0033 | 0.0006 | 0 | 5.862 |
| tie | 2 | 40 | infeasible | - | 3 | 4 | 0.000027 | - | 0.0031 | 0.0010 | 0 | 3.065 |
| two_arc_side_first | 2 | 70 | infeasible | - | 3 | 4 | 0.000039 | - | 0.0036 | 0.0006 | 0 | 5.608 |
| two_arc_side_second | 2 | 70 | infeasible | - | 3 | 4 | 0.000030 | - | 0.0038 | 0.0007 | 0 | 5.838 |
| unequal_first | 2 | 60 | infeasible | - | 3 | 4 | 0.000035 | - | 0.0038 | 0.0012 | 0 | 3.075 |
| unequal_second | 2 | 60 | infeasible | - | 3 | 4 | 0.000126 | - | 0.0038 | 0.0009 | 0 | 4.011 |
| y_infeasible | 1 | 70 | infeasible | - | 2 | 2 | 0.000022 | - | 0.0036 | 0.0004 | 0 | 8.298 |

The anstick run is faster than CP-SAT's solve on 6 of 6 inverter chains, and the whole process, with its start, on 4 of 6.
