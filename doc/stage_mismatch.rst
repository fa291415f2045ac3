Stage mismatch
==============

The Vernier step of a slice is the rising delay of its ans_trimdelay_1 at the selected trim code minus the rising delay of its ans_delay_1, each from A at 50 % to Y at 50 % (see Delay stage sizing). The two stages are separate devices, so their threshold mismatch is independent and does not cancel in the difference. The step is a small part of the stage delay (14.5 of 90.4 ps at tt_025C_1v80, 17.8 of 133.4 ps at ss_100C_1v60), which turns a small random spread in each stage into a large part of an LSB. This page gives the spread of the step that the kit's mismatch models predict for the sizes of Delay stage sizing. The study Mismatch budget has since changed those sizes and adds the sampler.

The TDC limits are 0.5 LSB of DNL, taken as the largest abs(step/LSB - 1) over the 15 steps of a line, and 1.0 LSB of INL against the straight line through the first and last threshold. At tt_025C_1v80 and at ss_100C_1v60 no more than 5 % of lines may exceed either limit, where the LSB is the mean sampled step at the selected code.

Summary
-------

.. list-table:: Step spread and linearity, 200 samples a corner
   :header-rows: 1

   * - Corner
     - code
     - LSB (ps)
     - sigma (LSB)
     - DNL > 0.5 LSB
     - endpoint INL > 1.0 LSB
     - result
   * - tt_025C_1v80
     - 1
     - 14.41
     - 0.141
     - 0.0 %
     - 0.1 %
     - pass
   * - ss_100C_1v60
     - 2
     - 17.65
     - 0.187
     - 7.6 %
     - 2.0 %
     - DNL fails

The sizes meet the limits at tt but not the DNL limit at ss. No sizing within the layout limits of Delay stage sizing was found that meets it (see Choice of sizes). Sampler mismatch comes on top of these figures.

The earlier sizes (mn1 at 0.52 / 0.15 um, mp2 at 0.80 / 0.15 um, run of 2026-12-19 22:22 UTC) gave a step sigma of 0.344 LSB at tt and 0.551 LSB at ss, and 93.6 % and 99.9 % of lines above 0.5 LSB of DNL. mn1 carried 90 % of the variance there, because the kit multiplies the nfet mismatch by a length and width factor of 3.50 at that size. That result is the reason for the present sizes.

Mismatch model
--------------

The combined library ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice) has a mismatch section for each corner (tt_mm, ss_mm and so on). Each includes the same files as the plain corner and sets ``MC_MM_SWITCH=1``. In continuous/models_fet.spice the subcircuits sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 then add a random term to delvto::

    sw_mm_vth0_<device> * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1.0,1) / sqrt(l*w*mult)

with l and w in um. Only the threshold varies. The oxide-thickness term is commented out in the kit, and there is no mobility term. ngspice evaluates AGAUSS once per device instance when it expands the netlist, so every transistor receives its own draw.

The matching constants are read from continuous/models_global.spice. They are 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, and they apply to a single device (the file notes that a pair differs by a further factor of sqrt(2)).

The pfet term is added to delvto as it stands. The nfet term is part of swx_vth, which the subcircuit multiplies by the length and width factor that also scales the corner shift::

    (0.008*8/l + 0.992) * (0.035*7/w + 0.965) * (0.001*56/(w*l) + 0.999)

The factor is large for short, narrow nfets. It is 1.96 for mn1 at 0.65 / 0.35 um, 3.00 for mt2 at 0.65 / 0.15 um and 4.15 for mn2 at 0.42 / 0.15 um.

.. list-table:: Threshold sigma per device
   :header-rows: 1

   * - Device
     - w / l (um)
     - A / sqrt(w l) (mV)
     - kit (mV)
     - sampled (mV)
   * - mp1
     - 0.42 / 0.15
     - 23.3
     - 23.3
     - 24.6
   * - mn1
     - 0.65 / 0.35
     - 7.0
     - 13.8
     - 13.8
   * - mb
     - 0.65 / 0.70
     - 5.0
     - 8.1
     - 8.5
   * - mt0
     - 0.65 / 1.00
     - 4.2
     - 6.4
     - 6.5
   * - mt1
     - 0.65 / 0.52
     - 5.8
     - 10.1
     - 10.0
   * - mt2
     - 0.65 / 0.15
     - 10.7
     - 32.2
     - 32.1
   * - mp2
     - 1.00 / 0.15
     - 15.1
     - 15.1
     - 15.5
   * - mn2
     - 0.42 / 0.15
     - 13.4
     - 55.4
     - 56.8

The sampled column is the spread of delvto over the 400 copies of the device in the two stages under test of the tt run (fast and slow together). It agrees with the kit expression to within 6 %, which confirms that the mismatch sections are active and that the expression was read correctly.

Testbench
---------

benches/stage_mismatch.sp builds the chain of the sizing study. Each stage under test is driven by an identical stage and loaded by an identical stage plus 3 fF, and 3 fF also sits on every stage input. The fast and the slow chain are in the same circuit, and all six stages carry their own mismatch. The slow chain runs at code 1 at tt_025C_1v80 and at code 2 at ss_100C_1v60, the codes that put the nominal LSB in the window in Delay stage sizing. Only the rising edge of the input is applied, and the transient runs for 1 ns with a maximum step of 0.5 ps.

The deck holds a copy of the size parameters of benches/delay_sizing.sp, so that it can run on its own. benches/stage_mismatch.py stops before simulating if the two sets differ.

The models are read once per process. Each sample calls ``setseed`` with seed 1 + sample number and then ``reset``, which expands the netlist again and draws new values for every device, followed by one transient. A fixed ``.option seed`` must not be placed in the deck, because ngspice then restores that seed on every reset and each sample repeats the first. Every sample can be repeated on its own from its seed. Both corners use the same seeds, so they see the same standard-normal draw on each device, and so does every run at other sizes.

After the samples the deck sets ``mismatch_factor=0`` with alterparam, runs the nominal circuit, and moves delvto of each of the 48 devices by +10 mV and -10 mV in turn. These runs give the sensitivities for the hand check.

Results
-------

The figures cover the two delay stages alone. Sampler mismatch and wiring are not included. The LSB is the mean of the 200 sampled steps of the run, and the nominal step is the step of the same circuit with mismatch off.

.. list-table:: Vernier step, 200 samples a corner
   :header-rows: 1

   * - Corner
     - nominal step (ps)
     - mean step (ps)
     - sigma (ps)
     - sigma (LSB)
     - sigma of t_fast (ps)
     - sigma of t_slow (ps)
     - smallest step (ps)
   * - tt_025C_1v80
     - 14.47
     - 14.41
     - 2.03
     - 0.141
     - 1.37
     - 1.38
     - 7.29
   * - ss_100C_1v60
     - 17.78
     - 17.65
     - 3.30
     - 0.187
     - 2.24
     - 2.24
     - 5.68

The nominal steps equal those of the sizing study. The spread of the step is close to the two stage spreads added in quadrature (1.95 ps at tt and 3.17 ps at ss), as expected for independent stages. No sample has a step below zero.

With 200 samples the sigma is known to about 5 % (one standard error), and the mean to 0.14 ps at tt and 0.23 ps at ss. The mean step lies 0.06 ps (tt) and 0.13 ps (ss) below the nominal step, well within one standard error.

Linearity of a 15-step line
---------------------------

For each corner 10,000 lines of 15 steps were formed by drawing steps with replacement from the 200 samples (Python ``random.Random(1)``). With m the mean step of the run and e_j = s_j/m - 1, the DNL of a line is the largest abs(e_j). The INL is the largest abs(C_k), where C_k is the sum of e_1 to e_k for k = 0 to 15. The endpoint INL is the largest abs(C_k - (k/15) C_15), and it is the one held to the 1.0 LSB limit.

.. list-table:: DNL and INL of 10,000 resampled lines, in LSB
   :header-rows: 1

   * - Corner
     - DNL median
     - DNL 90 %
     - DNL > 0.5
     - INL median
     - INL 90 %
     - INL > 1.0
     - endpoint INL median
     - endpoint INL 90 %
     - endpoint INL > 1.0
   * - tt_025C_1v80
     - 0.25
     - 0.36
     - 0.0 %
     - 0.55
     - 0.98
     - 9.2 %
     - 0.37
     - 0.59
     - 0.1 %
   * - ss_100C_1v60
     - 0.33
     - 0.49
     - 7.6 %
     - 0.73
     - 1.30
     - 26.0 %
     - 0.49
     - 0.78
     - 2.0 %

A single sample outside 0.5 LSB of the mean puts 1 - (199/200)^15 = 7.2 % of lines over the DNL limit. With 200 samples the 5 % limit is therefore met only if every sample lies within 0.5 LSB of the mean.

At ss exactly one sample lies outside. Seed 110 gives a step of 5.68 ps (-0.68 LSB). Its draws make the fast stage slow and the slow stage fast: -3.5 sigma on mp2 of the fast stage, +1.8 sigma on mn1 of the fast stage and -1.7 sigma on mn1 of the slow stage. The next smallest step at ss is at -0.49 LSB (seed 7). At tt the same seed 110 gives -0.494 LSB, just inside the limit.

A normal distribution with the same mean and sigma gives a DNL above 0.5 LSB in 0.6 % of lines at tt and 10.6 % at ss, so the ss result does not rest on the one sample alone. The normal distribution puts 5 % of lines over the limit at a sigma of 0.17 LSB. At the simulated 3.30 ps that needs an LSB of 19.3 ps, above the 18.75 ps edge of the window.

The plain INL (without the endpoint fit) exceeds 1.0 LSB in 9.2 % of lines at tt and 26.0 % at ss. It is not held to a limit, which applies to the endpoint INL only.

Hand check
----------

The hand estimate adds the contributions of all 48 devices of the chain in quadrature. Each contribution is the sensitivity of the step to the device's delvto, from the central difference of the ±10 mV runs, times the device's threshold sigma from the kit expression above.

.. list-table:: Step sigma, hand estimate against simulation
   :header-rows: 1

   * - Corner
     - simulated (ps)
     - hand, kit sigma (ps)
     - hand / simulated
     - hand, constant alone (ps)
   * - tt_025C_1v80
     - 2.03
     - 1.89
     - 0.93
     - 1.43
   * - ss_100C_1v60
     - 3.30
     - 3.07
     - 0.93
     - 2.26

The hand estimate with the kit's sigma falls 7 % below the simulation at both corners (6 % at the earlier sizes), which is comparable to the 5 % standard error of the simulated sigma. The two corners share their draws, so the equal ratios are not independent confirmations. The estimate from the constant alone, A / sqrt(w l) without the nfet factor, is 1.4 to 1.5 times too small.

mn1 and mp2 carry almost all the variance. mn1 of both stages gives 57 % at tt and 60 % at ss, mp2 of both stages 39 % at tt and 35 % at ss. The driver and load stages give 3 to 4 %. With mn1 alone the estimate is sqrt(0.075² + 0.071²) ps/mV × 13.8 mV = 1.43 ps at tt and sqrt(0.125² + 0.119²) ps/mV × 13.8 mV = 2.38 ps at ss. With mp2 alone it is 1.17 ps at tt and 1.82 ps at ss.

.. list-table:: Largest terms
   :header-rows: 1

   * - Corner
     - Device
     - d step / d Vt (ps/mV)
     - sigma Vt (mV)
     - share of the variance
   * - tt_025C_1v80
     - xslow.xmn1
     - +0.075
     - 13.8
     - 30 %
   * - tt_025C_1v80
     - xfast.xmn1
     - -0.071
     - 13.8
     - 27 %
   * - tt_025C_1v80
     - xslow.xmp2
     - -0.060
     - 15.1
     - 23 %
   * - tt_025C_1v80
     - xfast.xmp2
     - +0.049
     - 15.1
     - 16 %
   * - ss_100C_1v60
     - xslow.xmn1
     - +0.125
     - 13.8
     - 32 %
   * - ss_100C_1v60
     - xfast.xmn1
     - -0.119
     - 13.8
     - 29 %
   * - ss_100C_1v60
     - xslow.xmp2
     - -0.092
     - 15.1
     - 21 %
   * - ss_100C_1v60
     - xfast.xmp2
     - +0.078
     - 15.1
     - 15 %

Choice of sizes
---------------

The sizes were found with the hand estimate, on scratch copies of the testbench in build/ that moved delvto of the 16 devices of the two stages under test by ±10 mV at the selected code. The table gives a selection of the variants at ss_100C_1v60, code 2. Sizes not named are the earlier ones in the first three rows. In the other rows they are the chosen widths with the earlier branch lengths, except in the last row.

.. list-table:: Hand estimate at ss_100C_1v60, stages under test only
   :header-rows: 1

   * - Variant
     - t_rise (ps)
     - LSB (ps)
     - sigma (ps)
     - sigma (LSB)
   * - earlier sizes
     - 127.4
     - 15.75
     - 7.68
     - 0.488
   * - mn1 0.52 / 0.30
     - 148.0
     - 16.33
     - 4.44
     - 0.272
   * - nfets 0.65 wide, mn1 0.65 / 0.30
     - 142.2
     - 14.15
     - 3.68
     - 0.260
   * - mp1 0.42, mp2 1.00, mn1 0.65 / 0.25
     - 115.8
     - 13.44
     - 3.27
     - 0.243
   * - as above, mn1 0.65 / 0.35
     - 132.8
     - 14.07
     - 2.97
     - 0.211
   * - as above, mn1 0.65 / 0.45
     - 151.7
     - 14.72
     - 2.95
     - 0.200
   * - as above, mn1 0.65 / 0.55
     - 170.0
     - 15.36
     - 3.03
     - 0.197
   * - mn1 0.65 / 0.40, mp2 1.00 / 0.18
     - 166.8
     - 16.29
     - 3.58
     - 0.220
   * - mn1 0.65 / 0.40, mp2 0.90 / 0.15
     - 147.3
     - 14.21
     - 3.13
     - 0.220
   * - mn1 and branches 0.55 wide, mn1 0.55 / 0.40
     - 147.8
     - 15.90
     - 3.40
     - 0.214
   * - chosen sizes
     - 133.4
     - 17.78
     - 3.02
     - 0.170

Lengthening mn1 lowers its threshold sigma, but the stage slows and every sensitivity grows with it. The larger gate of mn1 also loads Y of the preceding stage and slows the edge on A. Beyond about 0.35 um the sigma of the step in ps no longer falls, while the stage delay passes the 150 ps limit near 0.45 um. A longer or narrower mp2 and a narrower nfet strip each make the spread larger. mp2 at the width limit alone accounts for 1.8 ps at ss. Every variant within the layout limits and the delay limit gave 2.9 ps or more at ss, so the remaining lever is the LSB. The branch lengths were set to put code 2 at ss near the top of the window.

Because every run uses the same seeds, each device receives the same standard-normal draw whatever its size. The draws of the earlier run (delvto minus its nominal value, divided by the kit sigma) were combined with the sensitivities and the second derivatives from the ±10 mV runs at the new sizes, to predict every sample before the full run. The prediction gave a sigma of 0.139 LSB at tt and 0.184 LSB at ss, and DNL above 0.5 LSB in 0.0 % and 7.6 % of lines, against 0.141 LSB, 0.187 LSB, 0.0 % and 7.6 % simulated. Applied to the earlier sizes it reproduced that run's sigma to within 1.5 % and each sample's step with a correlation of 0.996. The scratch decks and the prediction are not part of the repository.

Run
---

The figures above come from the run started at 2026-12-19 22:55:59 UTC and finished at 23:00:16 UTC (``date -u``), from the repository root, with::

    python3 benches/stage_mismatch.py

It used ngspice-45 with the sky130A kit under $PDK_ROOT. The script writes the two decks, their logs and the sampled delays (steps.csv) to build/stage_mismatch/. The two ngspice processes run at the same time on one thread each and took 3.9 min (tt) and 4.3 min (ss). ``--samples N`` sets a smaller count for a trial. The script exits with status 1 if the sizes differ from benches/delay_sizing.sp, if ngspice fails or a sample, sensitivity or threshold line is missing, or if at either corner the nominal step leaves the window or more than 5 % of lines exceed the DNL or endpoint INL limit. The run above exited with status 1 on the DNL at ss. ``ngspice -b benches/stage_mismatch.sp`` runs the tt corner alone.

The screening runs of Choice of sizes were made between 22:30 and 22:55 UTC on the same day with the same ngspice.

Not simulated
-------------

- Sampler mismatch. The flip-flops' offset and its spread add to every threshold and are not included. The figures above are the delay line alone.
- Wiring. No wiring resistance or capacitance is included, and the diffusion areas are the estimates of the sizing study.
- Correlation between neighbouring steps. The lines are built from independent samples, while in the array the driver and load of a stage are its neighbours. The driver and load terms are 3 to 4 % of the variance, so this is expected to matter little.
- Global process variation (the library's mc section), and mismatch of anything but the threshold, which the kit does not model for these devices.
- The corners sf, fs and ff, other trim codes, the falling edge and supply noise.
