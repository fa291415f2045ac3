Design review
=============

The table holds the faults found in the plan of the converter and in the compactor, and what the project does about each. A row whose part is not built yet names the part that will bring its test.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - high
     - In a mirrored slice the input pin lies above the output pin, so a single strap column per line would join the strap arriving from below with the one leaving upward over 1.02 um, and short A to Y in every mirrored slice.
     - Each line gets two strap columns, used by even and odd slices in turn, both between x(A) and x(Y). Thermometer neighbour nets rotate over three columns. The tiler refuses any overlap within a column.
     - Not built yet. The tiler (flow/magic/tile_tdc.tcl) brings its overlap check with a unit test of two overlapping segments, and LVS of ans_tdc16 covers the array.
   * - R2
     - high
     - Jogs on met3 at the pin heights 0.85 and 1.87 um lie off the met3 track grid, so a via2 pad at 0.85 um breaks m3.2 against the track at 0.34 um.
     - Jogs are met1 at the pin heights, and cells keep met1 out of those rows. Met3 is used only for runs inside a slice.
     - The plan has since moved the jogs to met3, reached by via stacks on each pin's met1 landing (R26, R29), and cell met1 may lie at any height between the rails. The .mag writer draws no met1 besides the rails unless a stick names it. ans_tap_1 carries none, and both line stages carry one jumper for node x, from 0.61 to 0.91 um, whose mcon mx2 an ``align`` line holds m1.2 in x from the 0.32 um landing of pin A. DRC of ans_tdc16 covers the jogs once the tiler exists.
   * - R3
     - high
     - Removing the T0 gate contact from the sticks makes the reader report an open and write no cell, so a fault planted there either crashes its build or leaves the clean layout in place.
     - The trim-gate fault patches the .mag writer to leave that contact out. Removing it from the sticks becomes a unit test that expects the open report.
     - The [[fault]] trim_gate_contact: tests/faults/trim_gate_contact.patch makes the .mag writer leave out the licon of pt0, the only poly contact of the T0 gate, and lvs of ans_trimdelay_1 fails because port T0 lacks the gate of mt0. The unit test ListedMiss.TrimGateWithoutItsContactIsAnOpen removes that contact from the sticks and expects the open report on the line of the T0 pin. It fails at present and runs as the ctest listed_misses, which must keep failing until the reader changes (signoff/pending plan:miss:trim_gate_open_report). Sticks.TrimGateWithoutItsContactIsRefusedAtItsWire checks what the reader does now. The reader refuses the cell earlier, on the T0 poly wire that ended on the contact ("end 17 4 touches nothing on poly"), and never reaches the net check. The open report itself is tested on tests/cases/open_net.stk (Sticks.OpenNetIsReportedWithItsLine and the command-line test cli_errors).
   * - R4
     - medium
     - A dropped dual pair that merely binds need not break a rule, because an arc of equal weight can hold the object, or the shapes merge and only LVS sees it.
     - The dropped pair is chosen so that the two shapes end with a gap strictly between zero and the rule on both axes, and a unit test computes that gap on the patched copy.
     - The [[fault]] dropped_dual_arc: tests/faults/drop_dual_arc.patch leaves out the poly.2 pair between the gate of mb and the poly pad of pt2 (the T2 contact) in ans_trimdelay_1, and drc of that cell must fail. test_patch_drops_exactly_one_pair checks that the patched builder loses that one pair and no other. The gap test tests/python/test_fault_dropped_dual_arc.py builds the patched copy and finds the pad of pt2 200 nm beside the gate and 10 nm above it, against 210 nm for poly.2, so the gap lies between zero and the rule on both axes; KLayout and Magic both report poly.2 there. The pair moved from ans_delay_1 with the redraw on pfet_01v8 (S5). Leaving out each of the 21 dual pairs of the 18-site ans_delay_1 in turn, on a copy of the builder, moved shapes for three pairs and left none of them with a gap under the rule on both axes (mn1b and pn1 came 155 nm apart under licon.14 with their faces overlapping by 5 nm). In ans_trimdelay_1 three of its 21 pairs moved a shape, and this pair alone leaves such a gap.
   * - R5
     - high
     - Bisecting all 16 thresholds on the whole array costs about 150 transients a corner, hours against a one-hour CI run.
     - Thresholds come from one transient per trim code, measuring arrivals at every sampler. The sampler offset is bisected on the extracted sampler alone. Full-array bisection of three thresholds at tt runs as a project test.
     - Not built yet. benches/tdc_linearity.py and benches/tdc_bisect.py come with ans_tdc16, and CI prints the minutes of each step.
   * - R6
     - high
     - Reading the outputs 2 ns after STOP misses codes at ss, because Q16 waits for sampler 17 after 18 fast stages.
     - Latency is a bench figure with a binding row at every corner, and the bench reads the outputs after it.
     - The locked row tdc_latency; measured once the bench exists.
   * - R7
     - high
     - With buf_1 as its fast stage the kit-cell converter misses lsb_ps at every code, and its three einvp_1 drivers give only four delays.
     - The kit-cell rows are recorded, not binding. Its trim drivers are einvp_1, einvp_2 and einvp_4, and its fast stage has every enable tied on. ans_delay_1 is likewise ans_trimdelay_1's circuit with every branch on.
     - ans_delay_1's schematic and its LVS (13 devices, mp1 and mn1 in two fingers and mp2 in four, all three trim branches with the gate on VPWR). The kit-cell side comes with tdc16_hd.
   * - R8
     - high
     - A configuration of kind analog with only tt and ss is refused by the sign-off command, so every landing would fail.
     - tdc16_hd carries tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, with its rows restricted to tt and ss and the reason written.
     - Not built yet. signoff/tdc16_hd.toml brings its validation run.
   * - R9
     - medium
     - OpenROAD's defaults remove every cell with the function Y = A, add port buffers, and let the platform's tap cell override the design's.
     - Every instance is dont_touch, DONT_BUFFER_PORTS = 1, GPL_TIMING_DRIVEN = 0, no repair and no clock tree, and a design TAPCELL_TCL.
     - flow/tdc16_ans: flow/tdc16_ans/keep.tcl marks every instance and every signal net dont_touch before the floorplan, the configuration sets DONT_BUFFER_PORTS = 1, GPL_TIMING_DRIVEN = 0 and skips the incremental, post-CTS and antenna repairs, the SDC defines no clock, and flow/tdc16_ans/tapcell.tcl places ans_tap_1. The resize step and the clock-tree step still run, and find nothing they may change. ``make instance-check`` (check/routed_instances.py, in CI) finds the netlist's 73 instances with their masters in the routed database, and fails on a copy of the database with slice9_sampler removed and on a netlist without it. The routed check of signoff passes on the block.
   * - R10
     - medium
     - At equal area the kit-cell converter sits above 100 % utilisation, and a retry loop would need many full OpenROAD runs.
     - One area budget for both designs, the kit-cell core area at 70 % utilisation of its own cells, computed before the flow.
     - Not built yet. The comparison brings a test that ans_tdc16's box fits the budget.
   * - R11
     - medium
     - Pin centres on the routing grid are no difference constraints. Snapping them after the solve lets an independent solver find a smaller width whenever the shift crosses a site boundary.
     - The pin's x is left to the compactor, and every pin is large enough for an mcon landing.
     - Pins are free in x in the compactor (tests/cases/li_spacing.stk compacts two pins to exactly m1.2 between their met1 landings, 0.46 um between centres). check/optimality.py, run by ``make check``, holds branch and bound, CP-SAT and enumeration to one optimum on every cell and every case in tests/cases/. The routed check comes with tdc16_ans.
   * - R12
     - medium
     - Fault builds that run plain ``make cells`` under the relaxed table rewrite the default build, and one set of committed views is compared with two builds.
     - The Makefile variable RULES selects the table for every step and build folder (build/relaxed, lef/relaxed). signoff/anstick_relaxed.toml signs off the relaxed library.
     - The Makefile's RULES switch exists for compaction and stream-out. The relaxed library and its sign-off run are on the pending list.
   * - R13
     - medium
     - Characterising about 1,400 table points a corner with one ngspice start a point takes about 41 minutes.
     - Models are loaded once per process, and each process measures many points. Setup and hold tables are 3 x 3.
     - Not built yet. The characteriser brings it, and CI prints its minutes.

   * - R14
     - high
     - A redundant-pair test made as one longest-path pass over a graph that already holds the candidate arcs lets a pin fixed at 0.85 um, whose arcs to the source and back form a cycle of weight 0, hold its own li.3 pair with a free li1 shape through the walk pin, source, pin, shape. The pair is dropped and the shape can come within li.3 of the pin.
     - Candidates are taken in order of their gap, a pair is held only through arcs kept before it and never through its own, and the longest paths are updated from each kept arc rather than recomputed for each candidate.
     - Unit test HeldTest.IncrementalKeepsExactlyTheArcsOfAFreshBellmanFord builds every cell and stick case with both tests and compares the arcs kept. HeldTest.FixedPinDoesNotHoldItsOwnPair checks that tests/cases/fixed_pin_pair.stk keeps its li.3 arc between the fixed pin A and the free pin B.
   * - R15
     - high
     - A sampler offset sigma of 1.5 ps at ss gives a 95th-percentile DNL of 0.49 LSB, no margin against 0.5, and the best trial sampler (2.68 ps) gives 0.73 LSB.
     - The sampler's target is 1.0 ps at ss and 1.3 ps at tt. Where no sampler reaches it, the DNL row at ss stays pending with its value.
     - The study Mismatch budget compared four circuits at two sizes and chose the transmission-gate flip-flop at scale 3. With pfet_01v8 and the line stages as now drawn its offset sigma is 2.97 ps at ss and 1.75 ps at tt (make mismatch of 2026-12-20 12:12 UTC, 200 samples), and its lines give 0.95 LSB of DNL at ss and 0.56 LSB at tt, listed as plan:case:mismatch_dnl. The missed target is plan:miss:sampler_sigma.
   * - R16
     - high
     - Sixteen offsets a line drawn in a fixed order from 200 samples repeat every 25 lines, so 200 lines are 25 distinct ones, and the percentile moves by about 0.06 LSB with the seed.
     - 2,000 lines, every slice drawing its step error and its offset independently with replacement by a fixed-seed generator, and the spread of the percentile over 20 resampled pools is reported.
     - benches/mismatch_lines.py, with tests/python/test_mismatch_lines.py (percentiles just past and just under each limit, the worst of unequal values in both orders, and a missing column, a garbled number or an empty file, which fail). The converter's bench will use the same rule.
   * - S1
     - high
     - Found in use, on a cell written apart from the project's own: a pin fixed at 0.85 um drawn above the poly contact it joins (tests/cases/wire_order_above.stk). The contact must stand in the NPC band above the pin, so the compactor turned the li1 wire between them over. It returned a proven optimum with exit status 0, and the .mag writer dropped the inverted wire, so in a larger cell the pin was left open and the cell failed LVS while DRC passed.
     - Every wire segment keeps its drawn direction: an order arc holds each end on its side of the other with a length of at least one grid unit. Such a cell is infeasible, and the cycle is printed with its rules. The .mag and JSON writers refuse an empty or inverted rectangle as an internal error (exit status 5).
     - tests/cli_errors.sh expects exit status 2 and the rules li1 drawn order, pin height and NPC band for wire_order_above.stk. Its twin wire_order_below.stk compacts with the pin joined (WireOrder tests, tests/python/test_shapes.py). Writers.RefuseAnInvertedRectangle and Writers.RefuseAnEmptyRectangle feed the writers such a shape. tests/python/test_shapes.py compacts every cell and stick case and finds no empty or inverted shape and no net in two pieces.
   * - R19
     - high
     - With every instance dont_touch before the floorplan, the power-grid step skips them (ODB-0383), so instances keep unconnected power pins and only the taps inserted later are joined.
     - The power pins are joined with global_connect first, then every instance is marked dont_touch. The supply nets VDD and VSS stay free, because the grid adds their terminals (OpenROAD refuses a terminal on a dont_touch net, ODB-0376).
     - flow/tdc16_ans/keep.tcl. The routed check's LVS of tdc16_ans matches 1550 devices (signoff run of 2026-12-20 16:31 UTC, with the 26-site line stages of scale 2).
   * - S2
     - high
     - Found by the abutment rows of signoff: the leaf cells carried no HVTP, because their pfets were pfet_01v8, while the kit's cells carry HVTP from 1.25 um to the top of the row over their whole width. Where a leaf cell's side lines up with kit cells in the neighbouring row, the kit cells' HVTP shapes meet at a corner (hvtp.1 and hvtp.2). Signoff's abutment rows met it with ans_delay_1 beside sky130_fd_sc_hd__dfxtp_1. HVTP strips 0.38 um wide at both cell sides moved the corners between the strips of leaf cells in neighbouring rows.
     - Every pfet of a leaf cell is pfet_01v8_hvt, under a full-width HVTP band from 1.25 um to 2.72 um, as in the kit's cells. The sticks reader refuses a cell that mixes pfet_01v8 and pfet_01v8_hvt, since the band would turn every pfet high-Vt. The architecture's statement that devices are nfet_01v8 and pfet_01v8 only gives way to this. The stages were re-centred on the new devices (mt2 0.65/0.25 um), and the study Mismatch budget was run again with them. Both spreads grew, and the DNL now misses 0.5 LSB at tt as well (plan:case:mismatch_dnl). This fix is superseded by S5 and R24: the library cells are pfet_01v8 under an HVTP collar again, and only the kit-function cases keep pfet_01v8_hvt.
     - abutment and drc of signoff passed with all three cells at the time. Sticks.HighVtPfetsAreReadAndNotMixedWithStandardOnes (both orders of a mix) still holds the reader's refusal of a mix.
   * - R20
     - high
     - A 0.65 um nfet in series with a 0.42 um one at poly.2: where only the wide device has diffusion, the strip ends within 0.21 um of its gate, under poly.7's 0.25 um, and meets the narrow gate's end cap (poly.4).
     - Unequal widths: the gates stand at least poly.7 plus poly.4 (0.325 um) apart, the step lies poly.7 past the wider gate, and the narrower device lies within the wider one, so no notch is left. A contact between them is held licon.11 from the narrower gate and moved off the wider gate by the same rule.
     - tests/cases/stack_unequal.stk and stack_unequal_contact.stk compact to 4 sites and pass signoff's DRC and LVS in signoff/kit_functions.toml (make stick-cases, in CI). The first drawing of the contact case, with the contact licon.11 from both gates, failed poly.4 in Magic, which brought the second rule.
   * - R21
     - high
     - A band widened over the full width meets sky130_fd_sc_hd__and2_0 and sky130_fd_sc_hd__conb_1, whose NPC keeps to 0.975 to 1.345 um near their sides, with a notch under npc.2.
     - The band stays 0.975 to 1.345 um at both cell sides, and the widening starts npc.2 in from each side. A poly contact outside the common band must keep npc.2 and its NPC from both sides, a decision that branch and bound takes as a dual pair.
     - tests/cases/band_two_heights.stk widens its band to 1.425 um and runs in the abutment rows of signoff/kit_functions.toml, where library.abuts names and2_0 and conb_1. No NPC rule fails there, and since the kit-function cases carry the kit's pfet_01v8_hvt under its band, no hvtp rule either. tests/python/test_band.py checks every poly contact's NPC against the drawn band in every cell and case.
   * - R22
     - medium
     - With free pin heights, nets that cross a slice boundary take different vertical lengths in R0 and MX slices, and the tiler's same-shape check stops the build.
     - Every pin of a net that crosses a slice boundary follows y(out) + y(in) = 2.72 um.
     - The line stages keep A at 0.85 um and Y at 1.87 um. The sampler's Q and the corrector's C and U come with those cells, which are not drawn yet (plan:cell rows).
   * - R23
     - low
     - With an unbounded band, a pin fixed at 0.85 um drawn above the poly contact it joins becomes feasible, and the contact drags the band far down.
     - The band's edges stay between 0.685 and 1.925 um.
     - tests/cases/wire_order_above.stk is still refused with exit status 2 and a cycle through li1 drawn order, pin height and the NPC band (tests/cli_errors.sh).
   * - S3
     - high
     - Found by the kit-width bench: a poly contact in a widened band came within 0.235 um of p diffusion, which Magic refuses (licon.9 plus psdm.5a). The rule table held only licon.14 (0.19 um) for a poly contact to any diffusion, which the fixed band had always met.
     - The table holds licon.9+psdm.5a, 0.235 um, for a poly contact to p diffusion and p taps.
     - kit_maj3_1 passes Magic's DRC since; Spacing.RuleTableSetsEveryLayerPair checks the rule in both orders, and tests/python/test_rule_table.py reads its value from the kit's Magic rules.
   * - S4
     - high
     - Found by CI on a clean clone: with a LEFclass property in the tap's .mag, Magic 8.3.629 dropped the upper NSDM rectangle of the tap's mask hint in some build folders, so rows of taps broke nsdm.1 in signoff's abutment check. The same .mag streamed correctly in other folders.
     - The tap's class (CORE WELLTAP) is set by flow/magic/stream.tcl from the build, and the .mag carries no LEFclass.
     - test_tap_implant_hints_reach_the_gds_from_any_folder in tests/python/test_stream.py streams the tap in pytest's folder and reads its NSDM back; the abutment check of signoff.
   * - R24
     - high
     - Every kit cell carries HVTP from 1.25 to 2.72 um over its full width. A pfet_01v8 cell without HVTP, placed in flipped rows with kit cells at its diagonal corners, leaves the kit's HVTP meeting at each corner (hvtp.1, hvtp.2). Signoff's sampled abutment rows met it only with three cells. Moving to pfet_01v8_hvt departs from the design's devices and doubled the stage's step sigma at ss.
     - pfet_01v8 under a full-width HVTP collar from at most 2.34 um to the top edge. Its lower edge is a node of G_y, and every pfet gate keeps hvtp.4 (0.18 um) below it and from both cell sides, as arcs. The .mag writer draws the collar as a mask hint.
     - Unit tests Collar.* (the arcs, a compacted gate hvtp.4 under the drawn collar, a 0.67 um finger that fits and a 0.68 um one that closes a cycle through hvtp.4 and hvtp.1, and the kit's band kept by a high-Vt cell and by the tap). check/gate_distance.py (``make gate-distance``, in CI) measures every pmos gate of the written layouts: 180 nm to the collar and at least 400 nm to the sides in both stages, whose collars are 0.395 um tall. tests/python/test_gate_distance.py runs it on a copy built with tests/faults/collar_gate_close.patch, where two gates lie 175 nm from the collar, and on missing, garbled and edge-case layouts, which must fail. The row array (check/row_array.py, judged by ``signoff run signoff/row_array.toml --only drc,faults`` in ``make row-array``, in CI) places the row cells in seven flipped rows of 674 sites with every end of a row cell at diagonal corners to sky130_fd_sc_hd__tapvpwrvgnd_1, __nand2_1, __fill_1 and __dfxtp_1, to the other row cells and to its own mirror. Its drc passes, and its [[fault]] no_collar (tests/faults/no_collar.patch, the .mag writer without the collar) fails hvtp.1 and hvtp.2 at 32 places each.
   * - R25
     - high
     - Scaling the sampler alone (x2, 14 fF a tap) slows the stages of scale 1 and leaves the DNL at 0.52 LSB at ss in the review's trial, and the design of scale 1 with pfet_01v8 gives 0.95 LSB at ss in 200 samples.
     - One common scale for both stages and the sampler, the smallest whose 200-sample DNL at ss, and the largest of its 20 pools, stay within 0.5 LSB and whose INL stays within 1.0 LSB at both corners. No scale run meets it: the DNL at ss is 0.97, 0.83 and 0.78 LSB at scales 2, 2.5 and 3 (row S7). The stages are drawn at scale 2, which leaves the sampler 1.03 ps of offset sigma at ss and 1.48 ps at tt, and the gap is carried by the sampler's circuit (plan:case:mismatch_dnl, plan:miss:sampler_sigma).
     - The study Mismatch budget, second round: ``make mismatch-scales`` of 2026-12-20 14:57 UTC and ``make mismatch`` of the drawn stages, 200 samples a corner each, with netlist hashes in the sample files. The stage's share is held by the rows stage_step_sigma_tt and stage_step_sigma_ss on signoff's own 40 samples of the extracted stages. The sampler's row comes with ans_sampler_1.
   * - R31
     - high
     - hvtp.4 is a spacing, so it widens to 0.22 um in the relaxed table, and a 0.675 um finger sized for the default table closes a positive cycle in G_y under RULES=relaxed.
     - pfet fingers are at most 0.635 um in both tables.
     - Collar.RelaxedTableTakesFingersUpTo0635: with the relaxed table a 0.63 um finger compacts and a 0.64 um one is infeasible through hvtp.4. The line stages' pfet fingers are 0.42 and 0.50 um. ``make RULES=relaxed`` still fails on both stages, through the 0.65 um nfet mt2 and not through a pfet (plan:relaxed).
   * - R33
     - medium
     - The plan let n diffusion start at -0.065 um, below the VGND edge. In MX rows a cell faces its own mirror, and diffusion and poly of two slices would overlap.
     - n diffusion keeps at least half of difftap.3 and poly at least half of poly.2 from each row edge.
     - The compactor already held both, as the boundary arcs "difftap.3 half to the row edge" and "poly.2 half to the row edge" of every diffusion and poly shape, so the fault was in the text. RowEdge.DiffusionAndPolyKeepHalfTheirSpacingFromBothEdges measures every diffusion and poly shape of both compacted stages against both row edges. Signoff's abutment rows and the row array, both with MX neighbours, pass.
   * - S5
     - high
     - S2 revisited. The move of the line stages to pfet_01v8_hvt under the kit's band (S2) departed from the design's devices and slowed the trimmed edge. In 40 samples of the study's bench the stage pair's step sigma at ss was 0.245 LSB with pfet_01v8_hvt and 0.122 LSB with pfet_01v8 at the same sizes.
     - Both stages are drawn on pfet_01v8 under the collar of R24, with mp2 as four fingers of 0.50 um at its total width of 2.00 um, so they grew from 16 to 18 sites. The kit-function cases keep the kit's pfet_01v8_hvt under its band so that their widths compare with the kit's, and no cell mixes the two.
     - The signoff runs of 2026-12-20 12:23 and 13:11 UTC: drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, routed, rebuilt and the stage rows pass, and the extracted netlists hold nfet_01v8 and pfet_01v8 only. test_line_stages_are_regular_vt_under_a_full_width_collar in tests/python/test_stream.py. The study Mismatch budget ran again on the drawn sizes with pfet_01v8 (make mismatch of 2026-12-20 12:12 UTC, 200 samples a corner): step sigma 0.097 LSB at tt and 0.161 LSB at ss (0.113 and 0.212 with pfet_01v8_hvt), sampler offset sigma 1.75 and 2.97 ps, DNL 0.56 and 0.95 LSB, INL 0.64 and 1.07 LSB. Both DNL figures still miss 0.5 LSB (plan:case:mismatch_dnl).
   * - R26
     - high
     - The sampler at scale 3 in sticks needs met1 at four heights (0.38 to 1.86 um), as dfxtp_1 runs its clocks at 1.53 and 1.87 um. Held to one met1 band it is infeasible by 600 nm.
     - met1 runs free inside cells between the rails and is declared OBS. The tiler uses via stacks on the pins' landings, met2 columns and met3 jogs.
     - tests/cases/met1_two_heights.stk runs n1 and Y on met1 at two heights that overlap in x, and passes signoff's drc and lvs in ``make stick-cases``. The line stages' x jumper lies between 0.99 and 1.45 um with no ``align`` line. The sampler's own sign-off comes with ans_sampler_1.
   * - R27
     - high
     - A 4-site cell with an mcon joined to a diffusion contact by one grid unit of li1 compacted to a proven optimum with the mcon half over the licon. The written layout failed m1.1, m1.2 and m1.7 in KLayout and met1.1 and met1.2 in Magic, and the trial sampler met it six times, with 24 nets in the layout against 18.
     - A cut never partly covers the cut of the layer below. An mcon keeps its own spacing (ct.2) from every licon, and the reference manual gives the reason for spacing rather than an exact stack.
     - tests/cases/stack2.stk (the failing case) compacts to 4 sites and passes signoff's drc and lvs in ``make stick-cases``. StackedCuts.AnMconKeepsItsOwnSpacingFromEveryLicon (both orders of every licon layer) and StackedCuts.McontOneGridRowAboveItsContactEndsExactlyCt2Away. The line stages lost their ``align`` lines for this and still pass every check. The same fault, found when the stages were redrawn before this rule, split node x in LVS.
   * - R28
     - medium
     - The two legs of one jogged poly gate got a poly.2 arc (360 nm) between a leg and the strap that leaves the jog, though the jog fills the gap between their facing edges. Four of twelve held-out kit functions were infeasible for it, and a poly contact between two gates of its net gets poly.2 to both.
     - A wire's end reaches the far edge of the wire it lands on, so an object beyond that wire is decided against the landing wire, and the jog joins the two without a notch. The layer's spacing stays where a notch remains. A contact between two gates of its net meets them without a notch through straps as wide as its pad.
     - tests/cases/jog2.stk (the failing case) has no spacing arc between its legs (JoinedShapes.LegsOfAJoggedGateGetNoSpacingArc), compacts from 1.63 to 1.39 um and passes drc and lvs. JoinedShapes.LegsOnOneSideOfTheirStrapKeepTheLayersSpacing keeps the arc of a U-shaped notch, and Spacing.ContactsJoinedOnAnotherLayerKeepTheirSpacing the li1 pads of two poly contacts on one poly wire. tests/cases/pad_between_gates.stk compacts to 3 sites and passes drc and lvs. kit_nand3_1, whose C and A gates jog, compacts for the first time (5 sites against 4) and passes drc, lvs and abutment.
   * - R29
     - high
     - A 0.26 um met1 landing (0.068 um2) is below m1.6 (0.083 um2), and OpenROAD's M1M2_PR via (0.32 x 0.26 um of met1) centred on it lies 0.11 to 0.125 um from cell met1 held m1.2 from the square.
     - Every pin carries a 0.32 um square landing centred on it, an arc source in both graphs that is not drawn. Met1 of other nets and other pins' landings keep m1.2 from it, and it keeps half of m1.2 from both cell sides.
     - Landing.EveryPinCarriesOneThatIsNeverDrawn and Landing.OtherNetsMet1KeepsM12FromItAndItsOwnNetNeedNot. Spacing.PadsEndExactlyAtTheRule holds tests/cases/li_spacing.stk at exactly m1.2 between landings, and li_spacing_under.stk, one grid step closer, is infeasible through m1.2. The line stages keep their jumper m1.2 from the landing of A without an ``align`` line. tdc16_ans routes with 0 violations and no pin without an access point. kit_nor2_1 grew from 3 to 4 sites and chain_8 from 17 to 18 for it (plan:kit_width:nor2_1).
   * - S6
     - high
     - Found while R28 was built: a first rule that also took a gate's own wire for part of the gate, so that a poly contact joined to it by a narrower stub got no poly.2 arc to it, put the pad of tests/cases/pad_stub.stk 25 nm from the gate wire. KLayout's poly.2 reported the notch left above and below the stub, and Magic's poly.2 failed in the abutment rows. The earlier reading, that pad and stub count as one shape, had held only because the gate wire kept its arc.
     - The rule was taken back. A pad gets no poly.2 arc to its own gate device, while the gate's wire keeps poly.2 wherever the stub is narrower than the pad.
     - pad_stub passes drc and lvs again in ``make stick-cases``; the reference manual says where the notch remains.
   * - S7
     - high
     - Found in the second round of the study Mismatch budget. The review's trial scaled the sampler's devices as single devices, up to 3.8 um of pfet at scale 2, which the HVTP collar cannot hold. Drawn as fingers of at most 0.635 um (pfet) and 0.65 um (nfet), they carry the kit's mismatch factor for narrow fingers, 1.43 times that of the single device for the input nfet and 1.51 times for the clock pfets, so the sampler's offset sigma at scale 2 (1.82 and 3.16 ps) is no smaller than at scale 1 (1.75 and 2.97 ps), against 0.76 and 1.19 ps in the trial.
     - The study scales with the fingers that the cells will draw, and writes a device's fingers as one instance with the kit's multiplier, so the bench simulates as many devices at every scale. The choice of scale weighs what each scale leaves to the sampler. The sampler must be a circuit whose offset meets its share, because size alone would need about scale 8.
     - The hand estimate of Second round (1.01 to 1.07 times the offset of scale 1 at scale 2, sampled 1.04 and 1.06), and plan:miss:sampler_sigma.
   * - S8
     - medium
     - Found when the stages were redrawn at scale 2: their width is set by the 14 gates of the n row, so no single dual pair binds. With any one of the 59 pairs of ans_trimdelay_1 between two objects left out, the cell compacted to the same optimum, and the two objects of every poly.2, li.3 and licon.14 pair kept their rule (a scan on a copy of the graph builder, which did not measure the ct.2 and m1.2 pairs), so the fault dropped_dual_arc of that cell no longer broke a rule.
     - The fault is planted where a pair binds and both gaps fall strictly between zero and the rule (R4): the li.3 pair between the diffusion contact cp0 and the poly contact pa of tests/cases/stack2.stk, whose li1 pads end 35 and 140 nm apart against 170 nm without it. It is the [[fault]] of signoff/dual_arc.toml, which holds stack2 alone, because the drc of signoff/kit_functions.toml stays open for the kit functions that do not compact and a fault counts only against a check that passes without it. ``make stick-cases`` runs it with drc and faults, in CI.
     - tests/python/test_fault_dropped_dual_arc.py on the patched copy. ``signoff run signoff/dual_arc.toml --only drc,faults`` of 2026-12-20 16:53 UTC: the fault is caught by li.3 of stack2 in KLayout and in Magic.
   * - S9
     - low
     - The reference manual, Line stage bench, named 4.1 fF of sampler input on every tap, while the bench loads 8.2 fF, the sampler's input at scale 2.
     - The sentence names 8.2 fF.
     - benches/stage_lsb.sp, tap_load.

Cases from the second review
----------------------------

A second reading of the plan raised the cases below. Each held for the plan as it stands. The array, its tiler and its bench are not built yet, so the rule each part must follow is written here, and each case is a row of signoff/pending until its part brings the test. Case C3 could be simulated on the stage cells alone and was.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Failing case
     - Rule for the part
     - Status
   * - C1
     - With taps at the stage outputs, sampler 1 sees STOP two LSB ahead, plus the sampler's own setup offset. With an offset of 60 ps (4 LSB at 15 ps) the first threshold lies near 6 LSB, so a full-scale interval of 16 LSB returns code 11 and codes 12 to 16 cannot occur in the stated range. lsb_ps, dnl_lsb and inl_lsb all subtract t_1, so none of them sees it.
     - STOP is delayed ahead of slice 0 by a matched replica of the sampler offset and of the extra line steps, so that t_1 lies between 0 and 1 LSB. missing_codes counts only intervals from 0 to 16 LSB, and the bench also reports t_1 in LSB.
     - not built yet (ans_tdc16 and benches/tdc_linearity.py); pending row plan:case:sampler_offset
   * - C2
     - The 18 slices carry 9 VPWR and 10 VGND rails of met1 and no vertical strap. Magic joins rails of one label name, so LVS and the bench pass while a user who feeds one rail powers two slices only.
     - The tiler adds vertical VPWR and VGND straps on met2 with a via to every rail, within its column plan, and fails unless each supply is one physically connected shape. The array's sign-off lists no supply as joined.
     - not built yet (flow/magic/tile_tdc.tcl); pending row plan:case:supply_straps
   * - C3
     - All 18 slices are the same cells and the corners are plain tt and ss, so dnl_lsb and inl_lsb see wiring only. Threshold mismatch of small devices gives each Vernier step a spread that typically puts the largest of 15 steps above 0.5 LSB.
     - Shown by the study Stage mismatch (200 fixed-seed samples of one slow and one fast stage at each corner, kit mismatch models). The first sizes gave 0.34 LSB of step sigma at tt and 0.55 LSB at ss, so 99.9 % of 15-step lines exceeded 0.5 LSB of DNL at ss. The stages were resized (mn1 0.65 / 0.35 um, the starving strip at 0.65 um, mp2 at 1.00 um), which brings tt within the limits and ss to 0.19 LSB of sigma, with 7.6 % of lines above 0.5 LSB. The array's DNL and INL rows must include mismatch samples, with the sampler's own mismatch.
     - still open at both corners, listed as plan:case:mismatch_dnl (0.56 LSB at tt and 0.95 LSB at ss with the sampler's mismatch, make mismatch of 2026-12-20 12:12 UTC). The study Mismatch budget gave mp1 and mn1 a second finger and shortened mb, and mp2 is now four fingers of 0.50 um under the HVTP collar.
   * - C4
     - Outputs hold their last code, so latency shows only on outputs that change. From all samplers low at mid-scale the last edge is Q8, while from all samplers high (after power-up or an over-range conversion) code 15 waits for sampler 17 after 18 fast stages, about 6 ns at ss against the 5 ns promised.
     - At each corner the bench measures latency for code 15 starting with all 18 samplers high and for code 16 starting with all low, reports the greater, and fails if Q16 does not change.
     - not built yet (benches/tdc_linearity.py); pending row plan:case:latency_start
