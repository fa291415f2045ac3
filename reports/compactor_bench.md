# Compactor benchmark

Made by `make bench` (check/bench.py) on 2026-12-20 12:52 UTC, commit 2538ac6, on a machine with 8 cores. Branch and bound is anstick's own search. The anstick run is what anstick reports of a whole compaction (reading the sticks, building the graphs, the search and the layout), and the process time adds the start of the process and the writing of its files, as the caller sees it. CP-SAT is OR-Tools with one worker, seed 1 and a limit of 100000 conflicts, solving the instance that anstick wrote, and its time is the solver's own. Each time is the median of 3 runs in this one run of the benchmark, and the ratio is the anstick run (the process time for an instance file, which anstick solves without a run time of its own) over CP-SAT. Widths are in 5 nm grid units. The figures are not a timed test.

| instance | dual pairs | optimum | initial guess | guess over optimum | nodes to optimum | nodes to proof | search s | anstick run s | process s | CP-SAT s | CP-SAT conflicts | run over CP-SAT |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ans_tap_1 | 0 | 88 | 88 | 0 (0.0 %) | 0 | 1 | 0.000059 | 0.0007 | 0.0043 | 0.0011 | 0 | 0.610 |
| ans_delay_1 | 21 | 1617 | 1668 | 51 (3.2 %) | 4 | 7 | 0.000399 | 0.0071 | 0.0159 | 0.3835 | 0 | 0.018 |
| ans_trimdelay_1 | 21 | 1617 | 1668 | 51 (3.2 %) | 3 | 5 | 0.000736 | 0.0149 | 0.0162 | 0.2782 | 0 | 0.054 |
| chain_1 | 15 | 254 | infeasible | - | 4 | 6 | 0.000160 | 0.0015 | 0.0043 | 0.0037 | 0 | 0.404 |
| chain_2 | 15 | 431 | 486 | 55 (12.8 %) | 4 | 7 | 0.000136 | 0.0015 | 0.0049 | 0.0048 | 0 | 0.318 |
| chain_4 | 29 | 808 | 875 | 67 (8.3 %) | 6 | 11 | 0.000445 | 0.0045 | 0.0085 | 0.0167 | 0 | 0.268 |
| chain_8 | 57 | 1562 | 1653 | 91 (5.8 %) | 10 | 19 | 0.001079 | 0.0144 | 0.0209 | 0.0277 | 0 | 0.519 |
| chain_16 | 113 | 3070 | 3209 | 139 (4.5 %) | 18 | 35 | 0.002062 | 0.0494 | 0.0568 | 0.1296 | 0 | 0.381 |
| chain_32 | 225 | 6086 | 6321 | 235 (3.9 %) | 34 | 67 | 0.015770 | 0.1966 | 0.2060 | 0.2804 | 0 | 0.701 |
| connectivity_cycle | 2 | 70 | 70 | 0 (0.0 %) | 0 | 2 | 0.000048 | - | 0.0037 | 0.0013 | 0 | 2.900 |
| never_critical | 1 | 50 | 50 | 0 (0.0 %) | 0 | 1 | 0.000025 | - | 0.0032 | 0.0011 | 0 | 2.877 |
| tie | 2 | 40 | infeasible | - | 3 | 4 | 0.000044 | - | 0.0034 | 0.0020 | 0 | 1.683 |
| two_arc_side_first | 2 | 70 | infeasible | - | 3 | 4 | 0.000062 | - | 0.0032 | 0.0012 | 0 | 2.614 |
| two_arc_side_second | 2 | 70 | infeasible | - | 3 | 4 | 0.000085 | - | 0.0037 | 0.0012 | 0 | 3.164 |
| unequal_first | 2 | 60 | infeasible | - | 3 | 4 | 0.000035 | - | 0.0033 | 0.0026 | 0 | 1.278 |
| unequal_second | 2 | 60 | infeasible | - | 3 | 4 | 0.000029 | - | 0.0037 | 0.0026 | 0 | 1.436 |
| y_infeasible | 1 | 70 | infeasible | - | 2 | 2 | 0.000037 | - | 0.0032 | 0.0011 | 0 | 2.872 |

The anstick run is faster than CP-SAT's solve on 6 of 6 inverter chains, and the whole process, with its start, on 4 of 6.

## Kit widths

Made by `make bench` (check/kit_bench.py) in the same run. Each kit function is drawn as sticks in the kit's device order with the kit's pfet_01v8_hvt under its full-width HVTP band, compacted, and judged by `signoff run signoff/kit_functions.toml --only drc,lvs,abutment`. Kit widths are the SIZE of the kit's LEF. The last four rows are the stick cases of unequal stacks, a widened poly contact band and a pad stub, drawn with pfet_01v8 under the HVTP collar.

| Case | Kit (sites) | anstick (sites) | drc | lvs |
|---|---|---|---|---|
| kit_inv_1 | 3 | 3 | pass | pass |
| kit_inv_2 | 3 | 3 | pass | pass |
| kit_nand2_1 | 3 | 3 | pass | pass |
| kit_nor2_1 | 3 | 3 | pass | pass |
| kit_nand3_1 | 4 | infeasible | error: lef of kit_nand3_1: there is no file build/kit/lef/kit_nand3_1.lef | error: layout of kit_nand3_1: there is no file build/kit/gds/kit_nand3_1.gds |
| kit_a21oi_1 | 4 | infeasible | error: lef of kit_a21oi_1: there is no file build/kit/lef/kit_a21oi_1.lef | error: layout of kit_a21oi_1: there is no file build/kit/gds/kit_a21oi_1.gds |
| kit_o21ai_0 | 4 | 5 | pass | pass |
| kit_mux2i_1 | 8 | infeasible | error: lef of kit_mux2i_1: there is no file build/kit/lef/kit_mux2i_1.lef | error: layout of kit_mux2i_1: there is no file build/kit/gds/kit_mux2i_1.gds |
| kit_maj3_1 | 8 | 8 | pass | pass |
| kit_dfxtp_1 | 16 | infeasible | error: lef of kit_dfxtp_1: there is no file build/kit/lef/kit_dfxtp_1.lef | error: layout of kit_dfxtp_1: there is no file build/kit/gds/kit_dfxtp_1.gds |
| stack_unequal | - | 4 | pass | pass |
| stack_unequal_contact | - | 4 | pass | pass |
| band_two_heights | - | 5 | pass | pass |
| pad_stub | - | 3 | pass | pass |

abutment: 4 items did not pass
- error kit_nand3_1: layout of kit_nand3_1: there is no file build/kit/gds/kit_nand3_1.gds
- error kit_a21oi_1: layout of kit_a21oi_1: there is no file build/kit/gds/kit_a21oi_1.gds
- error kit_mux2i_1: layout of kit_mux2i_1: there is no file build/kit/gds/kit_mux2i_1.gds
- error kit_dfxtp_1: layout of kit_dfxtp_1: there is no file build/kit/gds/kit_dfxtp_1.gds

signoff's verdict: SIGNOFF PARTIAL kit_functions (not signed off): 0 passed; open: drc, abutment, lvs; not run: lock, pex, lef, original, routed, logic, liberty, arcs, spec, rebuilt, goals, faults

- kit_nand3_1: exit 2: anstick: infeasible / no choice of corners is feasible; the last choice tried closes a positive cycle in G_x: / x(pb) -> x(poly B (line 31))  -60 nm  connectivity  poly attach / x(poly B (line 31)) -> x(mpb)  0 nm  connectivity  poly attach / x(mpb) -> x(cpy1)  -215 nm  connectivity  licon.11 / x(cpy1) -> x(mpc)  -215 nm  connectivity  licon.11 / x(mpc) -> x(poly C (line 25))  0 nm  connectivity  poly attach / x(poly C (line 25)) -> x(mnc)  360 nm  dual  poly.2
- kit_a21oi_1: exit 2: anstick: infeasible / no choice of corners is feasible; the last choice tried closes a positive cycle in G_x: / x(mpa1) -> x(poly A1 (line 32))  0 nm  connectivity  poly attach / x(poly A1 (line 32)) -> x(mna1)  0 nm  connectivity  poly attach / x(mna1) -> x(poly A2 (line 37))  475 nm  dual  poly.4 / x(poly A2 (line 37)) -> x(mpa2)  0 nm  connectivity  poly attach / x(mpa2) -> x(cp)  -215 nm  connectivity  licon.11 / x(cp) -> x(mpa1)  -215 nm  connectivity  licon.11
- kit_mux2i_1: exit 2: anstick: infeasible / positive cycle in G_y: / bottom edge -> y(li1 n0 (line 21))  340 nm  simple  li.3 / y(li1 n0 (line 21)) -> y(cn1)  420 nm  simple  li.3 / y(cn1) -> top edge  1975 nm  pitch  diff/tap.9 and the NSDM band / top edge -> bottom edge  -2720 nm  pitch  pitch / sum 15 nm > 0
- kit_dfxtp_1: exit 2: anstick: infeasible / positive cycle in G_y: / y(pcp4) -> NPC band top  185 nm  simple  NPC band / NPC band top -> bottom edge  -1925 nm  connectivity  NPC band / bottom edge -> y(mnt3)  445 nm  boundary  poly.2 half to the row edge / y(mnt3) -> y(pcp3)  485 nm  simple  licon.14 / y(pcp3) -> y(poly clkn (line 123))  450 nm  simple  poly.2 / y(poly clkn (line 123)) -> y(pcp4)  450 nm  simple  poly.2
