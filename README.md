# anstick

anstick compacts stick diagrams into SKY130 layout by the method of Kedem and Watanabe (Optimization Techniques for IC Layout and Compaction, Sections 2 and 3). It builds the row cells of a pitch-matched Vernier time-to-digital converter for PLL test logic. The compactor is written in C++17 with LEMON's Bellman-Ford. Magic writes GDS and LEF from its output, and every cell is judged by the sign-off command.

## Commands

Both commands install what is missing before they run: Debian packages through apt-get, and a Python virtual environment in .venv with the packages of requirements.txt (OR-Tools and pytest).

| Command | Does |
|---|---|
| `make` | builds anstick, compacts every cell in cells/ and streams its GDS and LEF to build/ |
| `make check` | builds, runs the unit tests, the optimality checks, the gate-distance check, the stick cases and the row array, characterises the cells, checks the stage LSB, places and routes tdc16_ans and checks its instances, runs `signoff run signoff/anstick.toml`, then prints signoff/pending and the minutes of every step and sign-off check |

`make optimality` holds branch and bound, CP-SAT and, up to 28 dual pairs, enumeration to one optimum on every cell and on the cases in tests/cases/, with the widths of tests/cases/widths.tsv and the listed misses of tests/cases/misses.tsv. `make stick-cases` compacts the kit functions and stick cases of tests/cases/ and has `signoff run signoff/kit_functions.toml --only drc,lvs,abutment` judge them, then `signoff run signoff/dual_arc.toml --only drc,faults` the case stack2 with the fault dropped_dual_arc (`make kit-layouts` builds the cases' layouts alone, for that fault), and `make bench` writes reports/compactor_bench.md with that kit-width table and the generated inverter chains of tests/cases/ (`make chains` writes them again from check/chain_cells.py). `make RULES=relaxed` compacts with the relaxed column of the rule table into build/relaxed/. `make views` copies the rebuilt LEF over the committed files in lef/. `make lsb-check` checks the LSB of the stage bench (benches/stage_lsb.sp, run by the sign-off) against an estimate from the pull-down current and the capacitance of n1, and runs a copy with a deliberate factor of 2 that must fail; `make check` runs it. `make mismatch` runs the study Mismatch budget (doc/mismatch_budget.rst): 200 mismatch samples of the chosen sampler and the line stages as drawn at each corner, written to reports/, and the DNL and INL of 2,000 lines built from them, with each corner's shares of the DNL budget. `make mismatch-scales` does the same with both stages and the sampler at each common scale of SCALES (2, 2.5 and 3), one after the other. Each scale takes 20 to 35 minutes on 8 cores, and neither is part of `make check`, whose unit tests cover both scripts. `make gate-distance` measures every pfet gate of the written layouts against the HVTP collar and both cell sides with the rule table's hvtp.4, and the collar's height with hvtp.1 (check/gate_distance.py), because neither deck checks hvtp.4 against drawn HVTP. `make row-array` places the row cells among kit cells read from `$PDK_ROOT` in seven flipped rows, every end of a row cell at diagonal corners to kit cells, to the other row cells and to its own mirror (check/row_array.py), and has `signoff run signoff/row_array.toml --only drc,faults` judge it, with a fault that draws the cells without their collar and must fail hvtp.1 or hvtp.2.

`make block` writes the structural netlist of tdc16_ans, the 16-slice converter, from one description of the slice (flow/tdc_netlist.py), and places and routes it with the ORFS flow under `$FLOW_HOME` on the sky130hd platform (flow/tdc16_ans/), from the committed LEF and Liberty of lef/ and lib/ and the rebuilt GDS. The routed database and GDS are copied to build/tdc16_ans/6_final.odb and .gds, which signoff/anstick.toml names as its routed block. `make instance-check` reads the routed database back with OpenROAD and finds exactly the netlist's instances with their masters, taps and fill aside (check/routed_instances.py), and fails on a copy of the database with one instance removed and on a netlist without it. `make check` runs both before the sign-off. Until ans_sampler_1 and ans_thermo_1 exist, sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__maj3_1 stand in for them, each named on signoff/pending.

`make char` extracts the cells with `signoff extract` and characterises each cell of [library] that has signal pins with char/characterise.py, at both corners of signoff/anstick.limits.toml, into build/char/lib and build/char/verilog. `make char VIEWS=1` also copies the results over lib/ and verilog/. Each ngspice process loads the kit's combined models once and simulates one cell at one corner and one trim code, and the processes share the cores. The Liberty files hold 5 x 5 tables of delay, slew and internal energy over the input slews and loads of the kit's small cells, pin capacitance and the leakage of every input state, with one A-to-Y timing group for each trim code of ans_trimdelay_1. The Verilog models take their specify delays from the middle of the typical tables. The Liberty groups are built and written with the Python package liberty-parser 0.0.29 (requirements.txt). Taps have no Liberty entry, as in the kit's own library. signoff/anstick.toml names the committed libraries at its corners, and its [[rebuilt]] entries compare them and the Verilog models with those in build/char. A run takes about 15 seconds on 8 cores.

## Tools

The project needs these tools on PATH, as the machine provides them: `signoff` (the sign-off command), Magic, Netgen, KLayout, ngspice and OpenROAD, with the sky130A process kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`. The last line that `signoff` prints is its verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| src/ | the compactor: sticks reader, rule table, constraint graphs, longest paths, branch and bound, .mag writer |
| rules/ | sky130.rules, the kit's rules that the compactor uses, default and relaxed |
| cells/NAME/ | the sticks (NAME.stk) and the hand-written schematic (NAME.spice) of each cell |
| flow/magic/ | stream.tcl, which writes GDS and LEF from a .mag |
| flow/ | tdc_netlist.py, the converter's netlist, and flow/tdc16_ans/, its ORFS configuration |
| lef/, verilog/ | committed abstracts and functional models |
| benches/ | ngspice studies |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| check/ | the CP-SAT cross-check, the optimality check, the benchmark and the routed instance check |
| doc/ | the reference manual (anstick.rst), studies and the design review table |
| reports/ | short reports, among them the compactor benchmark |
| tests/ | unit tests, hand-written cases in tests/cases/ |

## Running the compactor

    build/cmake/anstick compact cells/ans_delay_1/ans_delay_1.stk --rules rules/sky130.rules \
        --mag build/mag/ans_delay_1.mag --json build/compact/ans_delay_1.json [--relaxed] [--node-limit N]

| Exit status | Meaning |
|---|---|
| 0 | success |
| 1 | input error; the message names the file, the line and the field |
| 2 | infeasible cell; the message lists the arcs of a positive cycle with their rules, for a cell with no feasible corner choice the cycle of the last choice tried |
| 3 | the search stopped at the node limit before the optimum was proven |
| 4 | `anstick solve` found an optimum other than the one the case states |
| 5 | internal error: a writer was given an empty or inverted rectangle |

No output is written unless the run succeeds.
