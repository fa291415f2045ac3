# Compactor benchmark

Made by `make bench` (check/bench.py) on 2026-12-20 13:22 UTC, commit 15f45fd, on a machine with 8 cores. Branch and bound is anstick's own search. The anstick run is what anstick reports of a whole compaction (reading the sticks, building the graphs, the search and the layout), and the process time adds the start of the process and the writing of its files, as the caller sees it. CP-SAT is OR-Tools with one worker, seed 1 and a limit of 100000 conflicts, solving the instance that anstick wrote, and its time is the solver's own. Each time is the median of 3 runs in this one run of the benchmark, and the ratio is the anstick run (the process time for an instance file, which anstick solves without a run time of its own) over CP-SAT. Widths are in 5 nm grid units. The figures are not a timed test.

| instance | dual pairs | optimum | initial guess | guess over optimum | nodes to optimum | nodes to proof | search s | anstick run s | process s | CP-SAT s | CP-SAT conflicts | run over CP-SAT |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ans_tap_1 | 0 | 88 | 88 | 0 (0.0 %) | 0 | 1 | 0.000088 | 0.0008 | 0.0050 | 0.0012 | 0 | 0.670 |
| ans_delay_1 | 28 | 1600 | 1668 | 68 (4.2 %) | 8 | 13 | 0.000656 | 0.0091 | 0.0152 | 0.5231 | 0 | 0.017 |
| ans_trimdelay_1 | 28 | 1600 | 1668 | 68 (4.2 %) | 7 | 11 | 0.001225 | 0.0141 | 0.0155 | 0.6020 | 0 | 0.023 |
| chain_1 | 15 | 254 | infeasible | - | 4 | 6 | 0.000149 | 0.0015 | 0.0059 | 0.0066 | 0 | 0.221 |
| chain_2 | 15 | 443 | 498 | 55 (12.4 %) | 4 | 7 | 0.000138 | 0.0015 | 0.0056 | 0.0119 | 0 | 0.125 |
| chain_4 | 29 | 820 | 887 | 67 (8.2 %) | 6 | 11 | 0.000415 | 0.0051 | 0.0102 | 0.0202 | 0 | 0.252 |
| chain_8 | 57 | 1574 | 1665 | 91 (5.8 %) | 10 | 19 | 0.001089 | 0.0154 | 0.0222 | 0.0489 | 0 | 0.315 |
| chain_16 | 113 | 3082 | 3221 | 139 (4.5 %) | 18 | 35 | 0.003432 | 0.0695 | 0.0604 | 0.1488 | 0 | 0.468 |
| chain_32 | 225 | 6098 | 6333 | 235 (3.9 %) | 34 | 67 | 0.018210 | 0.2973 | 0.2180 | 0.3611 | 0 | 0.823 |
| connectivity_cycle | 2 | 70 | 70 | 0 (0.0 %) | 0 | 2 | 0.000039 | - | 0.0032 | 0.0011 | 0 | 2.960 |
| never_critical | 1 | 50 | 50 | 0 (0.0 %) | 0 | 1 | 0.000027 | - | 0.0040 | 0.0009 | 0 | 4.343 |
| tie | 2 | 40 | infeasible | - | 3 | 4 | 0.000049 | - | 0.0040 | 0.0017 | 0 | 2.305 |
| two_arc_side_first | 2 | 70 | infeasible | - | 3 | 4 | 0.000046 | - | 0.0043 | 0.0011 | 0 | 3.801 |
| two_arc_side_second | 2 | 70 | infeasible | - | 3 | 4 | 0.000049 | - | 0.0035 | 0.0011 | 0 | 3.152 |
| unequal_first | 2 | 60 | infeasible | - | 3 | 4 | 0.000060 | - | 0.0045 | 0.0013 | 0 | 3.377 |
| unequal_second | 2 | 60 | infeasible | - | 3 | 4 | 0.000031 | - | 0.0043 | 0.0025 | 0 | 1.731 |
| y_infeasible | 1 | 70 | infeasible | - | 2 | 2 | 0.000042 | - | 0.0039 | 0.0010 | 0 | 3.867 |

The anstick run is faster than CP-SAT's solve on 6 of 6 inverter chains, and the whole process, with its start, on 6 of 6.

## Kit widths

Made by `make bench` (check/kit_bench.py) in the same run. Each kit function is drawn as sticks in the kit's device order with the kit's pfet_01v8_hvt under its full-width HVTP band, compacted, and judged by `signoff run signoff/kit_functions.toml --only drc,lvs,abutment`. Kit widths are the SIZE of the kit's LEF. The last eight rows are the stick cases of unequal stacks, a widened poly contact band, a pad stub, an mcon above a diffusion contact, a jogged gate, a gate contact between two gates and met1 at two heights, drawn with pfet_01v8 under the HVTP collar.

| Case | Kit (sites) | anstick (sites) | drc | lvs |
|---|---|---|---|---|
| kit_inv_1 | 3 | 3 | pass | pass |
| kit_inv_2 | 3 | 3 | pass | pass |
| kit_nand2_1 | 3 | 3 | pass | pass |
| kit_nor2_1 | 3 | 4 | pass | pass |
| kit_nand3_1 | 4 | 5 | pass | pass |
| kit_a21oi_1 | 4 | infeasible | error: lef of kit_a21oi_1: there is no file build/kit/lef/kit_a21oi_1.lef | error: layout of kit_a21oi_1: there is no file build/kit/gds/kit_a21oi_1.gds |
| kit_o21ai_0 | 4 | 5 | pass | pass |
| kit_mux2i_1 | 8 | infeasible | error: lef of kit_mux2i_1: there is no file build/kit/lef/kit_mux2i_1.lef | error: layout of kit_mux2i_1: there is no file build/kit/gds/kit_mux2i_1.gds |
| kit_maj3_1 | 8 | 8 | pass | pass |
| kit_dfxtp_1 | 16 | infeasible | error: lef of kit_dfxtp_1: there is no file build/kit/lef/kit_dfxtp_1.lef | error: layout of kit_dfxtp_1: there is no file build/kit/gds/kit_dfxtp_1.gds |
| stack_unequal | - | 4 | pass | pass |
| stack_unequal_contact | - | 4 | pass | pass |
| band_two_heights | - | 5 | pass | pass |
| pad_stub | - | 3 | pass | pass |
| stack2 | - | 4 | pass | pass |
| jog2 | - | 4 | pass | pass |
| pad_between_gates | - | 3 | pass | pass |
| met1_two_heights | - | 7 | pass | pass |

abutment: 3 items did not pass
- error kit_a21oi_1: layout of kit_a21oi_1: there is no file build/kit/gds/kit_a21oi_1.gds
- error kit_mux2i_1: layout of kit_mux2i_1: there is no file build/kit/gds/kit_mux2i_1.gds
- error kit_dfxtp_1: layout of kit_dfxtp_1: there is no file build/kit/gds/kit_dfxtp_1.gds

signoff's verdict: SIGNOFF PARTIAL kit_functions (not signed off): 0 passed; open: drc, abutment, lvs; not run: lock, pex, lef, original, routed, logic, liberty, arcs, spec, rebuilt, goals, faults

- kit_a21oi_1: exit 2: anstick: infeasible / no choice of corners is feasible; the last choice tried closes a positive cycle in G_x: / x(mpa1) -> x(poly A1 (line 32))  0 nm  connectivity  poly attach / x(poly A1 (line 32)) -> x(mna1)  0 nm  connectivity  poly attach / x(mna1) -> x(poly A2 (line 37))  475 nm  dual  poly.4 / x(poly A2 (line 37)) -> x(mpa2)  0 nm  connectivity  poly attach / x(mpa2) -> x(cp)  -215 nm  connectivity  licon.11 / x(cp) -> x(mpa1)  -215 nm  connectivity  licon.11
- kit_mux2i_1: exit 2: anstick: infeasible / positive cycle in G_y: / bottom edge -> y(li1 n0 (line 21))  340 nm  simple  li.3 / y(li1 n0 (line 21)) -> y(cn1)  420 nm  simple  li.3 / y(cn1) -> top edge  1975 nm  pitch  diff/tap.9 and the NSDM band / top edge -> bottom edge  -2720 nm  pitch  pitch / sum 15 nm > 0
- kit_dfxtp_1: exit 2: anstick: infeasible / positive cycle in G_y: / y(poly clkp (line 71)) -> y(pcp1)  450 nm  simple  poly.2 / y(pcp1) -> NPC band top  185 nm  simple  NPC band / NPC band top -> bottom edge  -1925 nm  connectivity  NPC band / bottom edge -> y(cnm)  420 nm  simple  li.3 / y(cnm) -> y(pcn1)  500 nm  simple  li.3 / y(pcn1) -> y(poly clkp (line 71))  450 nm  simple  poly.2
