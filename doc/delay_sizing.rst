Delay stage sizing
==================

ans_delay_1 and ans_trimdelay_1 are the fast-line and slow-line stages of the Vernier TDC. Each is two inverters in series (Y = A). The pull-down of the first inverter (mn1) reaches VGND through node x and four nfet branches in parallel. The base branch mb has its gate on VPWR. The trim branches mt0, mt1 and mt2 have one, two and four units of strength and their gates on T0, T1 and T2. Only the falling edge of n1 is starved, and only the rising edge of Y is trimmed. ans_delay_1 is the same circuit with the three trim gates on VPWR, which makes it ans_trimdelay_1 at code 7.

The Vernier LSB at trim code c (T2 T1 T0 read as a binary number) is the rising delay of ans_trimdelay_1 at code c minus the rising delay of ans_delay_1, each taken from A at 50 % to Y at 50 %.

Sizes
-----

Both cells use the sizes below. Every device is a single finger. These are the sizes of this study. The study Mismatch budget has since given mp1, mn1 and mp2 a second finger and shortened mb to 0.50 um, and the drawn cells follow it.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - w (um)
     - l (um)
     - Function
   * - mp1
     - pfet
     - 0.42
     - 0.15
     - first inverter pull-up
   * - mn1
     - nfet
     - 0.65
     - 0.35
     - first inverter pull-down, source on x
   * - mb
     - nfet
     - 0.65
     - 0.70
     - base branch, always on
   * - mt0
     - nfet
     - 0.65
     - 1.00
     - trim branch, 1 unit
   * - mt1
     - nfet
     - 0.65
     - 0.52
     - trim branch, 2 units
   * - mt2
     - nfet
     - 0.65
     - 0.15
     - trim branch, 4 units
   * - mp2
     - pfet
     - 1.00
     - 0.15
     - second inverter pull-up
   * - mn2
     - nfet
     - 0.42
     - 0.15
     - second inverter pull-down

The sizes must stay within the layout limits below, which benches/delay_sizing.py checks on every run.

.. list-table:: Layout limits
   :header-rows: 1

   * - Devices
     - w (um)
     - l (um)
   * - mn1, mb, mt0, mt1, mt2 (one common width)
     - 0.42 to 0.65
     - 0.15 to 1.00 in steps of 0.01
   * - mn2
     - 0.42 to 0.65
     - 0.15 to 1.00 in steps of 0.01
   * - mp1, mp2
     - 0.42 to 1.00
     - 0.15 to 1.00 in steps of 0.01

mn1 and the four branches share one width because they lie in a single diffusion strip with shared contacts (devices that share a contact must have the same width in anstick). The branch strengths are therefore set by length alone. In the linear region the current of an nfet falls only about threefold between l = 0.15 um and l = 1.00 um, so the weights are not exactly binary, and mt2 is stronger than mt0 and mt1 together. The LSB nevertheless falls monotonically with the code at every corner.

The sizes were chosen for threshold mismatch, which the earlier sizes (mn1 at 0.52 / 0.15 um) failed by a wide margin. They meet the mismatch limits at tt_025C_1v80 but not the DNL limit at ss_100C_1v60 (see Stage mismatch). The common nfet width is at its limit of 0.65 um, mp2 is at the pfet limit of 1.00 um, and mp1 is at the minimum width to take load off Y. mn1 is 0.35 um long. Longer mn1 slows the stage without reducing the spread of the step in ps, as shown in Stage mismatch. The branch lengths place the LSB at ss_100C_1v60 high in the window, because the spread in ps is nearly fixed and a larger LSB makes it a smaller fraction of an LSB.

Trim characteristic
-------------------

.. list-table:: LSB in ps
   :header-rows: 1

   * - Code
     - T2 T1 T0
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - 0
     - 000
     - 29.05
     - 48.39
     - **17.81**
   * - 1
     - 001
     - **14.47**
     - 24.34
     - 8.75
   * - 2
     - 010
     - 10.23
     - **17.78**
     - 5.97
   * - 3
     - 011
     - 6.18
     - 10.73
     - 3.59
   * - 4
     - 100
     - 3.01
     - 5.13
     - 1.86
   * - 5
     - 101
     - 1.60
     - 2.70
     - 0.99
   * - 6
     - 110
     - 0.85
     - 1.48
     - 0.51
   * - 7
     - 111
     - 0.00
     - 0.00
     - 0.00

The target is an LSB of 15 ps within 25 % (11.25 to 18.75 ps) at tt_025C_1v80 and ss_100C_1v60, and a trim span LSB(0) - LSB(7) of at least 10 ps at both. Code 1 meets the target at tt (14.47 ps, 3.2 ps above the lower edge of the window) and code 2 at ss (17.78 ps, 0.97 ps below the upper edge). The span is 29.1 ps at tt and 48.4 ps at ss. Exactly one code lands in the window at each corner.

ff_n40C_1v95 is simulated for information and is not held to the target. It reaches 17.81 ps only at code 0, which leaves no trim range above the target at ff.

Code 7 gives exactly zero because the two stages are then the same circuit. The falling edge is not trimmed. Over all codes the slow stage's t_fall moves by 2.4 ps at tt (128.4 to 126.0 ps) and by 3.1 ps at ss (204.8 to 201.8 ps).

Stage delay
-----------

.. list-table:: ans_delay_1, A to Y, 50 % to 50 %
   :header-rows: 1

   * - Corner
     - t_rise (ps)
     - t_fall (ps)
     - 18 stages, rising (ns)
   * - tt_025C_1v80
     - 90.4
     - 126.0
     - 1.63
   * - ss_100C_1v60
     - 133.4
     - 201.8
     - 2.40
   * - ff_n40C_1v95
     - 71.7
     - 86.7
     - 1.29

The rising delay must not exceed 150 ps at ss, so that 18 stages and a flip-flop fit in 5 ns. It is 133.4 ps, and 18 fast stages take 2.40 ns, which leaves about 2.6 ns for the flip-flop and the wiring.

The falling edge is slow because mp1 is at minimum width. 18 stages take 3.63 ns to pass a falling edge at ss. With mp1 at 0.65 um, t_fall at ss is 167.6 ps and t_rise 139.8 ps. The LSB at ss then rises to 18.75 ps at code 2, so the branches would have to be retuned. The hand estimate puts the spread of the step, in LSB, within 2 % of that at the chosen sizes.

Hand calculation
----------------

The rising output of the second inverter of ans_delay_1 at tt is estimated as t = C V / (2 I).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - C
     - 6.04 fF
     - charge that a 0 to 1.80 V ramp delivers into the load of Y, divided by 1.80 V (following stage, 3 fF, drain junctions and overlap of mp2 and mn2)
   * - V
     - 1.80 V
     - VDD
   * - I
     - 183.0 uA
     - drain current of mp2 at VGS = VDS = -1.80 V, DC operating point
   * - t = C V / (2 I)
     - 29.7 ps
     - hand calculation
   * - simulated, n1 at 50 % to Y at 50 %
     - 49.6 ps
     - transient, 1.67 times the hand value
   * - simulated, A at 50 % to Y at 50 %
     - 90.4 ps
     - transient, whole stage

The hand value covers the second inverter only. The first inverter takes the other 40.8 ps of the stage delay. The load is 0.8 fF more than at the earlier sizes, mostly the larger gate of mn1 in the following stage.

The simulated second-inverter delay is 1.67 times the hand value because the pull-up delivers less than I while Y swings. Between the two 50 % crossings mp2 carries 112.2 uA on average (61 % of I). When timing starts n1 is still at VDD/2 and mp2 is only partly on, and later mp2 leaves saturation as Y rises. With the mean current the formula gives 48.4 ps, within 1.2 ps of the simulation. The remainder is assumed, without a measurement, to come from the Miller coupling through the gate-drain overlap of mp2 and mn2 and from the current that mn2 still sinks at the start of the edge. At ss the ratio is 1.81 (69.6 ps against 38.5 ps), and the mean current (71.3 uA) gives 67.9 ps.

Testbench
---------

The testbench is benches/delay_sizing.sp, run at each corner by benches/delay_sizing.py. It holds the sizes of both cells as parameters, and benches/stage_mismatch.sp carries a copy that benches/stage_mismatch.py checks against it. The testbench uses the combined models in $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (sections tt, ss and ff). Every corner section of that library includes corners/all.spice, which sets ``.option scale=1.0u``. Device sizes are therefore given in um without a unit suffix, and the deck does not set a scale of its own. A suffix such as w=0.42u would be scaled a second time.

Each stage under test is driven by an identical stage, which is driven by a 50 ps ramp. It is loaded by an identical stage plus 3 fF, which stands for a flip-flop input (sky130_fd_sc_hd__dfxtp_1 has 1.68 fF on D and 1.79 fF on CLK at tt) and 1 fF of wire. The three slow-line stages share the trim code. Junction area and perimeter are estimated for a single finger with 0.26 um of diffusion on each side (ad = as = 0.26 w, pd = ps = 2 (w + 0.26)).

The transient runs for 3 ns with a maximum step of 0.5 ps, on one thread per ngspice process. The models are loaded once per corner and the codes are switched with alter. A check with a 0.1 ps step at the earlier sizes moved no LSB by more than 0.02 ps.

Run
---

The figures above come from the run started at 2026-12-19 22:55 UTC (``date -u``), from the repository root, with::

    python3 benches/delay_sizing.py

It used ngspice-45 (KLU build) with the sky130A kit under $PDK_ROOT, and took 24 s. The script writes the corner decks and logs to build/delay_sizing/. It exits with status 1 if a size breaks the layout limits, or if tt or ss misses the LSB window, the 10 ps span or the 150 ps rising delay. The run above exited with status 0. ``ngspice -b benches/delay_sizing.sp`` runs the tt corner alone and prints the same result lines.

The figures with mp1 at 0.65 um come from a copy of the ss deck with only w_mp1 changed, run in build/ at 2026-12-19 23:00 UTC.

Not simulated
-------------

- Layout parasitics. No wiring resistance or capacitance is included, and the diffusion areas are estimates, not extracted values.
- Mismatch. The study Stage mismatch treats it.
- The corners sf and fs, supply noise and temperatures other than those of the three corners.
- The flip-flop. Its input is a linear capacitor, and the charge that the flip-flop kicks back when it samples is not modelled.
