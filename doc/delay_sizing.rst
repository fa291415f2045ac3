Delay stage sizing
==================

ans_delay_1 and ans_trimdelay_1 are the fast-line and slow-line stages of the Vernier TDC. Each is two inverters in series (Y = A). The pull-down of the first inverter (mn1) reaches VGND through node x and four nfet branches in parallel. The base branch mb has its gate on VPWR. The trim branches mt0, mt1 and mt2 have one, two and four units of strength and their gates on T0, T1 and T2. Only the falling edge of n1 is starved, and only the rising edge of Y is trimmed. ans_delay_1 is the same circuit with the three trim gates on VPWR, which makes it ans_trimdelay_1 at code 7.

The Vernier LSB at trim code c (T2 T1 T0 read as a binary number) is the rising delay of ans_trimdelay_1 at code c minus the rising delay of ans_delay_1, each taken from A at 50 % to Y at 50 %.

Sizes
-----

Both cells use the sizes below. Every device is a single finger.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - w (um)
     - l (um)
     - Function
   * - mp1
     - pfet
     - 0.65
     - 0.15
     - first inverter pull-up
   * - mn1
     - nfet
     - 0.52
     - 0.15
     - first inverter pull-down, source on x
   * - mb
     - nfet
     - 0.52
     - 0.60
     - base branch, always on
   * - mt0
     - nfet
     - 0.52
     - 1.00
     - trim branch, 1 unit
   * - mt1
     - nfet
     - 0.52
     - 0.40
     - trim branch, 2 units
   * - mt2
     - nfet
     - 0.52
     - 0.16
     - trim branch, 4 units
   * - mp2
     - pfet
     - 0.80
     - 0.15
     - second inverter pull-up
   * - mn2
     - nfet
     - 0.42
     - 0.15
     - second inverter pull-down

mn1 and the four branches share one width, so that they lie in a single diffusion strip with shared contacts (devices that share a contact must have the same width in anstick). The branch strengths are therefore set by length alone. In the linear region the current of an nfet falls only about threefold between l = 0.15 um and l = 1.00 um, so the weights are not exactly binary, and mt2 is stronger than mt0 and mt1 together. The LSB nevertheless falls monotonically with the code at every corner.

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
     - 27.97
     - 49.30
     - 16.80
   * - 1
     - 001
     - **14.36**
     - 25.64
     - 8.45
   * - 2
     - 010
     - 8.62
     - **15.75**
     - 5.05
   * - 3
     - 011
     - 5.28
     - 9.70
     - 3.02
   * - 4
     - 100
     - 3.76
     - 6.62
     - 2.41
   * - 5
     - 101
     - 2.11
     - 3.72
     - 1.33
   * - 6
     - 110
     - 0.89
     - 1.58
     - 0.58
   * - 7
     - 111
     - 0.00
     - 0.00
     - 0.00

The target is an LSB of 15 ps within 25 % (11.25 to 18.75 ps) at tt_025C_1v80 and ss_100C_1v60, and a trim span LSB(0) - LSB(7) of at least 10 ps at both. Code 1 meets the target at tt (14.4 ps) and code 2 at ss (15.8 ps). The span is 28.0 ps at tt and 49.3 ps at ss. Near the target adjacent codes differ by a factor of 1.5 to 1.8, and exactly one code lands in the window at each corner.

ff_n40C_1v95 is simulated for information and is not held to the target. It reaches 16.8 ps only at code 0, which leaves no trim range above the target at ff.

Code 7 gives exactly zero because the two stages are then the same circuit. The falling edge is not trimmed. Over all codes the slow stage's t_fall moves by 0.8 ps at tt (87.3 to 86.5 ps) and by 1.0 ps at ss (139.0 to 138.1 ps).

Stage delay
-----------

.. list-table:: ans_delay_1, A to Y, 50 % to 50 %
   :header-rows: 1

   * - Corner
     - t_rise (ps)
     - t_fall (ps)
     - 18 stages, rising (ns)
   * - tt_025C_1v80
     - 84.6
     - 86.5
     - 1.52
   * - ss_100C_1v60
     - 127.4
     - 138.1
     - 2.29
   * - ff_n40C_1v95
     - 61.5
     - 59.9
     - 1.11

At ss a rising edge takes 2.29 ns through 18 fast stages, which leaves about 2.7 ns of the 5 ns budget for the flip-flop and the wiring.

Hand calculation
----------------

The rising output of the second inverter of ans_delay_1 at tt is estimated as t = C V / (2 I).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - C
     - 5.25 fF
     - charge that a 0 to 1.80 V ramp delivers into the load of Y, divided by 1.80 V (following stage, 3 fF, drain junctions and overlap of mp2 and mn2)
   * - V
     - 1.80 V
     - VDD
   * - I
     - 149.6 uA
     - drain current of mp2 at VGS = VDS = -1.80 V, DC operating point
   * - t = C V / (2 I)
     - 31.6 ps
     - hand calculation
   * - simulated, n1 at 50 % to Y at 50 %
     - 50.9 ps
     - transient, 1.61 times the hand value
   * - simulated, A at 50 % to Y at 50 %
     - 84.6 ps
     - transient, whole stage

The hand value covers the second inverter only. The first inverter takes the other 33.7 ps of the stage delay.

The simulated second-inverter delay is 1.61 times the hand value because the pull-up delivers less than I while Y swings. Between the two 50 % crossings mp2 carries 101.9 uA on average (68 % of I). When timing starts n1 is still at VDD/2 and mp2 is only partly on, and later mp2 leaves saturation as Y rises. With the mean current the formula gives 46.4 ps. The remaining 4.5 ps are assumed, without a measurement, to come from the Miller coupling through the gate-drain overlap of mp2 and mn2 and from the current that mn2 still sinks at the start of the edge, neither of which the formula includes. At ss the ratio is 1.69 (71.4 ps against 42.3 ps).

Testbench
---------

The testbench is benches/delay_sizing.sp, run at each corner by benches/delay_sizing.py. It uses the combined models in $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (sections tt, ss and ff). Every corner section of that library includes corners/all.spice, which sets ``.option scale=1.0u``. Device sizes are therefore given in um without a unit suffix, and the deck does not set a scale of its own. A suffix such as w=0.42u would be scaled a second time.

Each stage under test is driven by an identical stage, which is driven by a 50 ps ramp. It is loaded by an identical stage plus 3 fF, which stands for a flip-flop input (sky130_fd_sc_hd__dfxtp_1 has 1.68 fF on D and 1.79 fF on CLK at tt) and 1 fF of wire. The three slow-line stages share the trim code. Junction area and perimeter are estimated for a single finger with 0.26 um of diffusion on each side (ad = as = 0.26 w, pd = ps = 2 (w + 0.26)).

The transient runs for 3 ns with a maximum step of 0.5 ps, on one thread per ngspice process. The models are loaded once per corner and the codes are switched with alter. A check with a 0.1 ps step moved no LSB by more than 0.02 ps.

Run
---

The figures above come from the run of 2026-12-19 21:58 UTC, started from the repository root with::

    python3 benches/delay_sizing.py

It used ngspice-45 (KLU build) with the sky130A kit under $PDK_ROOT. The script writes the corner decks and logs to build/delay_sizing/ and takes about 30 s. It exits with status 1 if tt or ss misses the LSB window or the 10 ps span. ``ngspice -b benches/delay_sizing.sp`` runs the tt corner alone and prints the same result lines.

Not simulated
-------------

- Layout parasitics. No wiring resistance or capacitance is included, and the diffusion areas are estimates, not extracted values.
- Mismatch. The LSB of single stages and its spread along the line are not known from this study.
- The corners sf and fs, supply noise and temperatures other than those of the three corners.
- The flip-flop. Its input is a linear 2 fF capacitor, and the charge that the flip-flop kicks back when it samples is not modelled.
