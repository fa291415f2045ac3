anstick reference
=================

anstick turns a stick diagram of a row cell into SKY130 layout. Each symbol (transistor, contact, pin) has a fixed shape, and each wire keeps its width and direction. The compactor builds two constraint graphs, G_x and G_y, from the rule table and the stick topology, and chooses the corner decisions that minimise the cell width with the height held at the row pitch (Kedem and Watanabe, Optimization Techniques for IC Layout and Compaction, Sections 2 and 3). The result is written as a Magic .mag file in the sky130A layer types, and Magic streams GDS and LEF from it.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``anstick compact CELL.stk --rules rules/sky130.rules [--relaxed] [--mag OUT] [--json OUT] [--node-limit N]``
     - compacts a cell and writes its layout and its instance
   * - ``anstick solve CASE.inst [--json OUT] [--node-limit N]``
     - solves a hand-written instance and compares the result with the optimum the file states
   * - ``anstick enumerate (CASE.inst | CELL.stk --rules TABLE)``
     - walks every one of the 2^n corner choices, for n of at most 28, and prints the least width

.. list-table:: Exit status
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - success
   * - 1
     - input error; the message names the file, the line and the field
   * - 2
     - infeasible; the message lists the arcs of a positive cycle with their rules
   * - 3
     - the search stopped at the node limit before the optimum was proven
   * - 4
     - ``solve`` found an optimum other than the one the case states
   * - 5
     - internal error; a writer was given an empty or inverted rectangle, which is a fault of anstick and not of the input

No output file is written unless the run succeeds, and a stale one is removed first. Both texts are made before either file is written, so a refused shape leaves neither behind.

Stick format
------------

A stick file is a list of elements, one a line, on an integer grid. Grid coordinates give topology only. ``#`` starts a comment. Lengths are in um and must lie on the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - Element
     - Form
   * - cell
     - ``cell NAME sites``
   * - device
     - ``device NAME nfet_01v8|pfet_01v8|pfet_01v8_hvt w=W l=L [nf=1] g=NET s=NET d=NET at X Y [orient=R0|MY]``
   * - contact
     - ``contact NAME ndiff|pdiff|ntap|ptap|poly|mcon NET at X Y [cuts=1|2] [pad=h|v]``
   * - wire
     - ``wire poly|li1|met1 NET X1 Y1 X2 Y2 [X3 Y3 ...] [w=W]``
   * - pin
     - ``pin NAME input|output|inout li1 at X Y [y=Y]``
   * - align
     - ``align x(A) - x(B) >= 0.5``, ``align y(P) = 1.16`` or ``align y(A) + y(Y) = pitch``

Every wire segment keeps the direction in which it was drawn. Each end, with the symbol or pin that stands there, stays on its own side of the other end, and the segment keeps a length of at least one grid unit, so a wire is never turned over. Where the floorplan cannot hold the drawn order the cell is infeasible, and the cycle names the rule ``li1 drawn order`` (or that of the wire's layer). tests/cases/wire_order_above.stk is such a cell: its pin is fixed at 0.85 um but drawn above a poly contact, which must stand in the band above it.

Row 0 carries the VGND rail and the row above the highest symbol carries the VPWR rail. No symbol may stand on a rail row. A wire end must meet a symbol with the wire's layer, a perpendicular wire of the same layer, or a rail. A device needs, in the grid columns on both sides, a diffusion contact of its own type or a device of its own type in series. The orientation is taken from the nets on both sides, along each run of series devices from the contact on its left, unless ``orient`` fixes it. A poly contact's pads lie across the band by default (``pad=v``). ``pad=h`` lays them along the band, which lets li1 pass under the contact. A sum of two terms in ``align`` is no difference constraint and is only checked after the solve.

Two devices of one type on neighbouring columns of one row, with no contact between them, share their diffusion when their facing terminals are on one net. A contact is needed only where a node leaves the diffusion. Gates of equal width stand at least poly.2 apart. Where the widths differ, the narrower device lies within the wider one in y, the wider diffusion steps down poly.7 past its gate, and the gates stand at least poly.7 plus poly.4 (0.325 um) apart, so the narrower gate's end cap keeps poly.4 from the step. Each diffusion runs poly.7 past its gate towards the other, so the two gates may stand up to twice poly.7 apart. A contact between devices of unequal widths is held licon.11 from the narrower gate and as far from the wider gate as the same step needs. The reader refuses a device with neither a contact nor a series device on one side, devices of two types on one diffusion, and facing terminals on different nets, naming the file, the line and the field.

A poly contact and the gate that one poly wire joins it to count as one shape, so the pad gets no poly.2 arc to its own gate (tests/cases/pad_stub.stk, a 0.15 um stub beside the gate). The gate's own wire beside the pad keeps poly.2 where the stub is narrower than the pad, because the notch between them remains (Constraint graphs).

The reader refuses a garbled line, an unknown element or field, a repeated name, and a net that is drawn in two pieces which no wire joins (an open) or two nets that touch (a short). Each message names the file, the line and the field.

Rule table
----------

rules/sky130.rules holds one rule a line: the kit's rule name, the kind (width, spacing, enclosure, extension, overlap or area), the layers, the default value in nm (nm2 for an area), the relaxed value and the file the name comes from (klayout for sky130A_mr.drc, magic for sky130A.tech). The relaxed column widens every spacing by 20 %, rounded up to 5 nm, and keeps every other value. ``--relaxed`` selects it. Magic writes hvtp.4 as a spacing of 0.36 um between a pfet and a high-Vt gate, around which it grows HVTP by 0.18 um, so the table holds the difference, 0.18 um, the spacing of drawn HVTP to a pfet gate. tests/python/test_rule_table.py reads every value from the kit's files, and hvtp.4 as that difference.

Row cell floorplan
------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Height
     - 2.72 um, with VGND and VPWR rails of met1 (0.48 um) and li1 (0.17 um) centred on the bottom and top edges, and an mcon on every site
   * - Width
     - the optimum rounded up to whole 0.46 um sites
   * - nwell
     - y = 1.305 to 2.91 um, 0.19 um past each side
   * - Implants
     - NSDM up to 1.015 um and PSDM from 1.355 um as mask hints; the tap cell uses the kit's tap pattern and an HVTP band
   * - HVTP
     - a collar over the whole width from y0 to the top edge in every cell with pfet_01v8. y0 is a node of G_y, at most 2.34 um (the row top less hvtp.1, 0.38 um) and at least 1.25 um, and every pfet_01v8 gate ends hvtp.4 (0.18 um, 0.22 um relaxed) or more below it and stands hvtp.4 or more from both cell sides. The tap and the kit-function cases, whose pfets are pfet_01v8_hvt (drawn as pfethvt), carry the kit's band from 1.25 um instead. The reader refuses a cell that mixes pfet_01v8 and pfet_01v8_hvt
   * - NPC
     - y = 0.975 to 1.345 um over the whole width as a mask hint. The band's lower and upper edges are nodes of G_y that every poly contact pushes with its NPC (Magic's 0.1 um around the cut), between 0.685 and 1.925 um, and every diffusion contact keeps licon.4 from them. Each poly contact has a decision of its own, which branch and bound takes as a dual pair: either its NPC lies in the common band, or it lies npc.2 (0.27 um) or more in from both cell sides. The .mag writer adds the widening, from npc.2 in from each side, to the height that the placed contacts need, so the band stays 0.975 to 1.345 um at both cell sides. A poly contact keeps 0.235 um from p diffusion (Magic's licon.9 plus psdm.5a), which matters once it can rise above the common band
   * - Diffusion
     - n diffusion at most 0.89 um and p diffusion from 1.485 um. Every layer keeps half its spacing from the cell sides, and diffusion and poly keep half of difftap.3 and half of poly.2 from both row edges, so that a cell meets its own mirror in MX rows
   * - met1
     - the rails, and met1 inside a cell at any height between them, declared OBS. Every pin carries a 0.32 um square landing centred on it, which the cell's met1 of other nets keeps m1.2 from and which keeps half of m1.2 from both cell sides. The landing is not drawn

Cells
-----

Every cell also has the ports VPWR, VGND, VPB and VNB. The area is the width times the 2.72 um row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Signal ports
     - Width
     - Area (um2)
     - Devices
     - Kit counterpart
   * - ans_tap_1
     - none
     - 1 site (0.46 um)
     - 1.2512
     - none
     - sky130_fd_sc_hd__tapvpwrvgnd_1
   * - ans_delay_1
     - A, Y
     - 26 sites (11.96 um)
     - 32.5312
     - 24
     - sky130_fd_sc_hd__buf_1
   * - ans_trimdelay_1
     - A, T0, T1, T2, Y
     - 26 sites (11.96 um)
     - 32.5312
     - 24
     - no single kit cell; it is compared with the kit-cell trimmed stage (sky130_fd_sc_hd__inv_1 and __einvp_1, __einvp_2 and __einvp_4 on one node, then __inv_1)

ans_delay_1 is two inverters in series (Y = A). The pull-down of the first inverter reaches VGND through node x and the four starving branches, whose gates are tied to VPWR. Fingers are separate devices in parallel.

ans_trimdelay_1 is the slow-line stage. It is the same circuit with the gates of the trim branches mt0, mt1 and mt2 on T0, T1 and T2, while the base branch mb stays on VPWR, so the stage also works with every trim input low. Y = A for every trim code. Only the rising edge at Y is trimmed, because the branches starve the pull-down of the first inverter.

.. list-table:: Line stage devices (w and l in um)
   :header-rows: 1

   * - Device
     - Type
     - Fingers
     - w
     - l
     - Gate in ans_delay_1
     - Gate in ans_trimdelay_1
   * - mp1
     - pfet_01v8
     - 3
     - 0.56
     - 0.15
     - A
     - A
   * - mn1
     - nfet_01v8
     - 4
     - 0.65
     - 0.35
     - A
     - A
   * - mb
     - nfet_01v8
     - 2
     - 0.65
     - 0.50
     - VPWR
     - VPWR
   * - mt0
     - nfet_01v8
     - 2
     - 0.65
     - 1.00
     - VPWR
     - T0
   * - mt1
     - nfet_01v8
     - 2
     - 0.65
     - 0.52
     - VPWR
     - T1
   * - mt2
     - nfet_01v8
     - 2
     - 0.65
     - 0.25
     - VPWR
     - T2
   * - mp2
     - pfet_01v8
     - 7
     - 0.57
     - 0.15
     - n1
     - n1
   * - mn2
     - nfet_01v8
     - 2
     - 0.42
     - 0.15
     - n1
     - n1

Both stages are drawn at scale 2 of the study Mismatch budget (second round), which doubled every width of the first-round stages and split them into fingers of at most 0.65 um (nfet) and 0.635 um (pfet). From left to right the n row holds pin A and its poly contact, the four fingers of mn1, the two fingers of mn2 and the starving strip (mt1, mt0, mb, mt2, two fingers each), which shares its first VGND source with mn2. The p row holds the three fingers of mp1 above mn1 and the seven fingers of mp2. The A strap runs under the left half of mp2, so the mp2 gates are joined by a poly strap above the row, and pn1 hangs from it between mp2d and mn2. The x sources of mn1 lie between its n1 drains, so node x crosses them on a met1 jumper. Every branch has one gate contact over the drain between its two fingers, in the common poly contact band. The compacted width is 11.58 um.

ans_trimdelay_1 keeps this order. In ans_delay_1 every branch gate is on VPWR. In ans_trimdelay_1 each branch's contact ends a spur from the strap between its two gates, with the pad along the band (``pad=h``). The T0, T1 and T2 pins sit on their contacts, at a height that the compaction sets, and mb's contact is tied up to the VPWR rail. The two T0 gates are reached through their single contact pt0 only, which the fault trim_gate_contact removes from the layout. The n row sets the width of both cells, 26 sites. The search of ans_delay_1 has 47 dual pairs and that of ans_trimdelay_1 62, more than the enumeration takes (plan:miss:enumeration_pairs), so both are held against CP-SAT alone in ``make optimality``. No single dual pair of either stage binds, so the fault dropped_dual_arc is planted in the stick case stack2 (design review, row S8).

Every pfet is pfet_01v8 under a full-width HVTP collar. The kit's cells carry HVTP from 1.25 um to the top of the row over their whole width, so a cell without HVTP among them lets the HVTP of two flipped rows meet at a corner (hvtp.1 and hvtp.2). For one release the stages used pfet_01v8_hvt under the kit's band instead (design review, rows S2 and S5), which slowed the trimmed edge and doubled the stage's step spread at ss. The collar keeps HVTP continuous along the top of every row while no pfet_01v8 gate lies under it. Its lower edge is a node of G_y that every pfet gate pushes up by hvtp.4, and it stands at 2.325 um in both stages (0.395 um tall, against hvtp.1 of 0.38 um). p diffusion starts at 1.485 um, so a pfet finger is at most 0.675 um wide with the default table and 0.635 um with the relaxed one. mp2 was first drawn as four fingers of 0.50 um at its former total width, which cost two sites, and is seven fingers of 0.57 um at scale 2. Neither deck checks hvtp.4 against drawn HVTP, so check/gate_distance.py (``make gate-distance``, in CI) measures every pfet gate of the written layouts against the collar and both cell sides, and fails on a layout whose gate lies 5 nm too close (tests/faults/collar_gate_close.patch, applied to a copy by tests/python/test_gate_distance.py). mt2 stays at 0.65/0.25 um a finger, the length chosen for the high-Vt stages (study Mismatch budget, Trim). With pfet_01v8 the code nearest 15 ps is 2 at tt and 3 at ss.

Line stage bench
----------------

benches/stage_lsb.sp is a project bench of signoff/anstick.toml. signoff runs it on the extracted ans_delay_1 and ans_trimdelay_1 at each corner. A fast line of four ans_delay_1 and eight slow lines of four ans_trimdelay_1, one at each trim code, are driven by one input edge. Every tap carries the next stage, 8.2 fF for the sampler's input at scale 2 (the study Mismatch budget) and 2 fF of wire. The LSB of code c is the rising delay (A at 50 % to Y at 50 %) of the second slow stage at code c less that of the second fast stage. Two rows hold it: the code nearest 15 ps lies within 25 % of it (stage_lsb_error), and code 0 less code 7 is at least 10 ps (stage_trim_span).

.. list-table:: LSB per trim code (ps), extracted cells at scale 2; tt and ss from the signoff run of 2026-12-20 16:31 UTC, ff from benches/lsb_check.py --corner ff_n40C_1v95 of 16:25 UTC on the same cells
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - nearest 15 ps
     - span
   * - tt_025C_1v80
     - 42.94
     - 22.81
     - 15.94
     - 9.19
     - 7.94
     - 4.08
     - 2.13
     - 0
     - code 2, 6.2 %
     - 43.0
   * - ss_100C_1v60
     - 72.99
     - 38.91
     - 27.82
     - 16.08
     - 13.41
     - 6.85
     - 3.70
     - 0
     - code 3, 7.2 %
     - 73.1
   * - ff_n40C_1v95
     - 26.25
     - 13.79
     - 9.46
     - 5.40
     - 4.94
     - 2.53
     - 1.29
     - 0
     - code 1, 8.1 %
     - 26.3

ff_n40C_1v95 is recorded without a row, because the locked corners are tt and ss. The worse corner, ss, leaves 17.8 % of margin to its row. Codes 3 and 4 lie close together (9.2 and 7.9 ps at tt), because mt2 at 0.25 um alone nearly matches mt0 and mt1 together (study Mismatch budget, Trim); the codes still fall in order at every corner.

benches/lsb_check.py checks the bench's LSB by a second method at tt (``make lsb-check``, in CI). An operating-point run holds n1 of the extracted ans_trimdelay_1 at vdd/2, with A high and Y low as at the start of the edge, and gives the pull-down current I at the code nearest 15 ps and the next code. A small-signal run at 100 MHz gives the capacitance C of n1. C V / 2 I estimates the delay of each code, and the difference between the two codes is compared with the transient's. The estimate takes the pull-down at full gate drive, while A is still rising during most of the fall of n1, and it takes the swing of n1 to vdd/2, while mp2 turns on only further down, so the transient difference is the larger and the ratio lies below 1. The band 0.45 to 0.85 was chosen after seeing the ratios of the pfet_01v8 stages (0.56, 0.67 and 0.69), and a factor of 2 either way falls outside it. ``make lsb-check`` also runs a copy with a deliberate factor of 2 on the current (tests/faults/lsb_check_current.patch), which must fail and does (ratio 0.24). The same run compares the trim's effect on the two output edges. Codes 0 to 7 must move the rising edge at least ten times as far as the falling edge.

.. list-table:: Second check of the LSB, benches/lsb_check.py on the cells at scale 2, make lsb-check of 2026-12-20 16:27 UTC (tt) and runs with --corner of 16:25 UTC
   :header-rows: 1

   * - Corner
     - I at two codes (uA)
     - C of n1 (fF)
     - C V / 2 I difference (ps)
     - transient difference (ps)
     - ratio
     - rising / falling trim
   * - tt_025C_1v80 (codes 2, 3)
     - 326.7, 372.0
     - 11.13
     - 3.73
     - 6.74
     - 0.55, pass
     - 43.0 / 3.0 ps, 14.4, pass
   * - ss_100C_1v60 (codes 3, 4)
     - 194.3, 205.1
     - 11.01
     - 2.39
     - 2.64
     - 0.91 (above the band's end), fails the band
     - 73.2 / 3.9 ps, 18.6, pass
   * - ff_n40C_1v95 (codes 1, 2)
     - 486.8, 561.0
     - 11.46
     - 3.04
     - 4.34
     - 0.70, pass
     - 26.3 / 2.2 ps, 11.8, pass

Only the tt run gates CI. The ss and ff rows were run once with ``--corner``. The currents and the capacitance of n1 doubled with the scale, so every delay estimate stayed where it was. With the high-Vt stages the ss ratio fell under the band (0.44) and the ff edge ratio under 10 (9.4). With pfet_01v8 the ff row passes, and the ss ratio lies above the band (0.86 at scale 1, 0.91 at scale 2). At ss the code nearest 15 ps is 3, and codes 3 and 4 differ by only 2.6 ps in the transient, so the estimate's fixed error is a large share of so small a difference (plan:miss:lsb_check_corners).


Routed block tdc16_ans
----------------------

tdc16_ans is the 16-slice converter placed and routed by the ORFS flow (sky130hd platform) from the row cells, so that the cells are tried in a real block and not only in their own checks. flow/tdc_netlist.py writes its structural Verilog from one description of the slice and a map from roles to cells. Each of the 18 slices holds a slow stage (ans_trimdelay_1, its A on the slow tap of the slice before, T0 to T2 on TRIM0 to TRIM2), a fast stage (ans_delay_1), a sampler (D on the slow tap, CLK on the fast tap) and a corrector (the majority of the samplers of the slice below, its own and the slice above, out to Q1 to Q16 in slices 1 to 16). START and STOP enter slice 0, the lower input of slice 0's corrector is tied high and the upper input of slice 17's is tied low, by one sky130_fd_sc_hd__conb_1. Until ans_sampler_1 and ans_thermo_1 are signed off, sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__maj3_1 fill those roles (signoff/pending, plan:stand_in:sampler and plan:stand_in:corrector). The replica delay of STOP (plan:case:sampler_offset) is not in the netlist yet. tests/python/test_tdc_netlist.py reads the written netlist apart from the generator and checks each line's order, each sampler's taps, each corrector's three inputs and the tie-offs at both ends.

flow/tdc16_ans/config.mk skips synthesis (the netlist is made of library cells) and reads the committed LEF and Liberty and the rebuilt GDS. flow/tdc16_ans/keep.tcl joins the power pins with global_connect, then marks every instance and every signal net dont_touch before the floorplan. DONT_BUFFER_PORTS = 1, GPL_TIMING_DRIVEN = 0, the incremental, post-CTS and antenna repairs are off, and the SDC has no clock. The resize and clock-tree steps still run, and find nothing that they may change. flow/tdc16_ans/tapcell.tcl places ans_tap_1, whose LEF is CLASS CORE WELLTAP, at most 14 um from every cell. ``make instance-check`` then finds the netlist's 73 instances with their masters in the routed database.

.. list-table:: tdc16_ans with the 26-site line stages of scale 2, make block of 2026-12-20 16:24 UTC (8 threads, OR_SEED = 1), figures from the flow's logs and the final database
   :header-rows: 1

   * - Figure
     - Value
   * - die and core area
     - 4828.2 um2 and 4057.6 um2 (core utilisation 40 %, aspect ratio 1, margin 2 um)
   * - cell area and utilisation
     - 1778.0 um2 with the taps (1715.4 um2 before them), 43.8 % of the core
   * - instances
     - 73 of the netlist, 50 ans_tap_1 and 350 fill cells
   * - wire length
     - 1544 um (met1 643, met2 779, met3 121 um)
   * - detailed router
     - pin access with no pin left without an access point; 30 violations after the first pass and 0 after the second

The pins are li1 and 0.17 um wide, off the li1 track grid, and the router reached every one through an mcon without a violation, so no cell was redrawn for pin access. Signoff's routed check passes on the block (signoff run of 2026-12-20 16:31 UTC): the block uses every row cell as now drawn, Magic's and KLayout's DRC find no violation, and LVS matches 1550 devices. It does not judge the block's timing, antennas or density.


Constraint graphs
-----------------

All positions are in 5 nm units. G_x holds the x centre of every symbol and vertical wire, G_y the y centre of every symbol and horizontal wire. An arc from i to j of weight w states pos(j) - pos(i) >= w and carries the name of the rule that set w. Arcs come in four kinds: simple arcs between objects that face each other along one axis, connectivity arcs that hold a wire on the pad it ends on or a contact beside its transistor, boundary and pitch arcs that hold the floorplan, and dual pairs between objects that lie diagonally to each other. All segments of one wire count as one object, so two objects give one decision for each rule between them, however many segments of a wire face the other object. Where several segments face it, each side of the decision holds the arcs of all of them. One decision for each rule, rather than one for the two objects, lets one rule hold in x while another holds in y. With the rules of two objects merged into one decision, ans_delay_1 compacts to 17 sites, while with one decision a rule it compacts to 16 sites.

A candidate pair whose constraint already follows from the arcs through the objects between them (the walls of their compartment) is dropped. Candidates are taken in order of their gap on the grid, and a pair counts as held only through arcs kept before it, never through its own arc, so a pin fixed by its ``y`` field, whose arcs to the source form a cycle of weight 0, cannot hold its own pair. The first question about a node runs LEMON's Bellman-Ford from it on the arcs kept so far, and each arc kept afterwards updates every such row of longest paths from that arc alone. A unit test builds every cell and case with this test and with a fresh Bellman-Ford for every candidate, and compares the arcs kept.

Same-net shapes of one layer get a spacing arc unless they join without a notch: when one is attached to the other, when they share a symbol, when they lie on opposite sides of a wire that joins them, or when one of them does not stick out of that wire. A wire exactly as wide as the symbol it leaves (a gate stub as wide as the gate) counts as part of that symbol. A wire's end reaches the far edge of the wire it lands on, so an object that lies beyond that wire faces the end only where it faces the landing wire, and the pair is decided as the pair of the object and the landing wire. The two legs of a jogged gate therefore get no spacing arc, because the jog fills the gap between their facing edges (tests/cases/jog2.stk, which compacted to 1.63 um with a poly.2 arc between a leg and the strap that leaves the jog, and compacts to 1.39 um without it). Two legs that leave their strap on one side keep the layer's spacing, because the notch between them remains (JoinedShapes.LegsOnOneSideOfTheirStrapKeepTheLayersSpacing). A poly contact joined to its gates through a strap as wide as its pad meets them without a notch, on each side of a contact between two gates (tests/cases/pad_between_gates.stk). Through a narrower strap the pad keeps poly.2 from the gate wire: KLayout's poly.2 reports the notch that is left when that arc is dropped (pad_stub, 25 nm, found while this rule was written).

An mcon keeps its own spacing, ct.2 (0.19 um), from every licon. Magic treats an mcon over a licon as one stacked contact only where the two coincide, and a cut that partly covers the one below breaks both in the written layout (m1.1, m1.2 and m1.7 in KLayout, and an extra device in LVS). The sticks give every contact a grid point of its own and every wire a drawn direction, so an exact stack would need a symbol of its own, while the spacing needs no choice and lets the .mag writer draw every cut whole. tests/cases/stack2.stk, whose mcon stands one grid row above a diffusion contact of its net, compacts to 4 sites with the two cuts exactly ct.2 apart.

Every pin carries a met1 landing, a 0.32 um square centred on it, where a router or the tiler drops its via: as wide as OpenROAD's M1M2_PR via and above m1.6's area. The landing is a shape of the graphs and is never drawn. Met1 of other nets, and the landings of other pins, keep m1.2 from it, and it keeps half of m1.2 from both cell sides. Two pins on one grid row therefore stand at least 0.46 um apart, where li.3 alone allowed 0.34 um (tests/cases/li_spacing.stk). Met1 inside a cell may run at any height between the rails (tests/cases/met1_two_heights.stk, two runs overlapping in x at two heights).

In a cell with pfet_01v8 the lower edge of the HVTP collar is a node of G_y, between 1.25 um and the row top less hvtp.1. Every pfet gate has an arc of its half width plus hvtp.4 up to that node, and arcs of its half length plus hvtp.4 from the left side and to the right side of G_x. The longest path puts the edge at the least height that the gates allow, so the collar is as tall as it can be. A cell with pfet_01v8_hvt, and the tap, have no such node and carry the kit's band. The poly contact band's edges are nodes of G_y in the same way (Row cell floorplan).

Branch and bound
----------------

The search starts from a guess that sets every pair to the side with more slack in the solution without dual arcs. A node's lower bound is the width with only its fixed pairs, and a node whose G_y has a positive cycle is pruned. Among the pairs that the lower-bound solution breaks, the search branches on the first whose x arc would lie on the critical path, trying the y arc first. When no broken pair lies on the critical path, taking all their x arcs is tried first, and if that keeps the bound the node needs no branch. Each decision adds one arc, and the longest paths are updated from that arc and restored when the decision is taken back. The search stops when the tree is exhausted or at the node limit, which is a count. When the tree is exhausted with no feasible choice, anstick prints the positive cycle of the last choice that the search tried, with the rule of every arc, so that the author sees which objects cannot fit (tests/cases/fingers4.stk).

Output
------

compact/NAME.json holds the instance (both graphs with every arc, and the dual pairs), the initial guess, the optimum, the choice of every pair, the nodes until the optimum was found and until it was proven, the status (proven or not proven), the seconds of the search, the seconds of the whole compaction (``run_seconds``, reading the sticks through to the layout), and every placed shape with its object, layer, net and rectangle. The .mag and JSON writers refuse an empty or inverted rectangle (exit status 5).

``make bench`` writes reports/compactor_bench.md. Besides the cells and the instance cases it compacts the inverter chains of 1 to 32 stages in tests/cases/chain_N.stk, which check/chain_cells.py generates (``make chains``), and compares the whole anstick run with CP-SAT's solve of the same instance.

The report ends with the kit-width table (``make stick-cases``, check/kit_bench.py, also run by ``make check``). tests/cases/kit_NAME.stk holds ten functions of sky130_fd_sc_hd drawn in the kit's device order, with the kit's pfet_01v8_hvt under its full-width HVTP band and a hand-written schematic each, and eight cases of the compactor's own: stack_unequal and stack_unequal_contact (a 0.65 um nfet in series with a 0.42 um one without and with a contact between them), band_two_heights (two poly contacts at two heights), pad_stub, stack2 (an mcon one grid row above a diffusion contact), jog2 (a jogged gate), pad_between_gates (a gate contact between two gates of its net) and met1_two_heights (met1 runs of two nets at two heights). Each is compacted, and ``signoff run signoff/kit_functions.toml --only drc,lvs,abutment`` judges its DRC and LVS and its rows beside every other cell and the kit's cells, among them sky130_fd_sc_hd__and2_0 and sky130_fd_sc_hd__conb_1, which ``library.abuts`` names. tests/cases/widths.tsv holds the width of every case that compacts, which ``make optimality`` checks, and tests/cases/misses.tsv the cases that do not compact yet, each also a row of signoff/pending.

.. list-table:: Kit widths in sites, make bench of 2026-12-20 13:22 UTC on commit 15f45fd (reports/compactor_bench.md)
   :header-rows: 1

   * - Function
     - kit
     - anstick
   * - inv_1, inv_2, nand2_1
     - 3 each
     - 3 each
   * - nor2_1
     - 3
     - 4
   * - maj3_1
     - 8
     - 8
   * - o21ai_0
     - 4
     - 5
   * - nand3_1
     - 4
     - 5
   * - a21oi_1
     - 4
     - infeasible
   * - mux2i_1
     - 8
     - infeasible
   * - dfxtp_1
     - 16
     - infeasible

Every case that compacts passes DRC and LVS. The misses and their causes, read from the cycles that anstick prints, stand in signoff/pending (plan:kit_width rows). The stack cases compact to 4 sites, band_two_heights to 5 and pad_stub to 3, stack2 and jog2 to 4, pad_between_gates to 3 and met1_two_heights to 7. The wire-end rule of Constraint graphs made nand3_1 feasible, whose C and A gates jog between the rows, and the landings made nor2_1 one site wider, because its pins B, Y and A stand on one grid row and their landings keep m1.2 from each other (0.46 um between centres, 20 nm more than three sites hold). The chains gained 60 nm from the landings of their end pins, which put chain_8 at 18 sites instead of 17. Every other cell and case kept its number of sites. Before the variable band, tests/cases/fingers4.stk, whose poly contacts are staggered on two grid rows, had no feasible choice. With the band and 0.63 um pfets it compacted to 5 sites, so it was given 1.00 um pfets to keep a cell with no feasible choice. Under the HVTP collar a 1.00 um pfet_01v8 no longer fits the row, and the collar holds the pfets down, so with 0.63 um pfets again no choice is feasible. The stack, band and stub cases were redrawn with 0.63 um pfets for the same reason, at unchanged widths.

Enumeration walks the tree of dual pairs. Each pair adds its x arcs or its y arcs, the longest paths of both axes are raised from each added arc and restored on the way back, and a subtree under a positive cycle is counted infeasible as a whole. The walk raises its longest paths with code of its own, apart from branch and bound's, and unit tests hold it to the older enumeration that solves every choice from scratch (Enumeration.TreeAgreesWithChoicesSolvedFromScratch, on cells and cases of 14 to 16 pairs). It takes at most 28 pairs, a count. The band's decisions raised both line stages from 14 and 13 pairs to 21, and the four-finger mp2 and the landings to 28, as many as kit_nand2_1. kit_nand3_1 (42 pairs), kit_o21ai_0 (61 pairs) and the chains of 4 or more stages are held against CP-SAT alone (plan:miss:enumeration_pairs).

Stream out
----------

flow/magic/stream.tcl loads the .mag, sets the LEF properties and writes GDS and LEF. Magic 8.3.629 prints "Mask-hint property number of values is not divisible by four. Truncated." once for every complete group of four values that it reads from a ``string MASKHINTS_*`` line of a .mag, and it does so for the kit's own sky130_fd_sc_hd__tapvpwrvgnd_1.mag too. The values that anstick writes are whole groups of four. stream.tcl therefore loads a copy of the .mag without those lines and sets each hint again with the ``property`` command, in internal units. The GDS and LEF of both cells are byte for byte the same as those streamed from the .mag directly. stream.tcl fails on a hint line that is not in groups of four, and on any mask-hint message that Magic prints, for example when a subcell with hints is read. check/cpsat_check.py solves the same instance with CP-SAT, and check/optimality.py holds branch and bound, CP-SAT and enumeration to one optimum for every cell and case.
